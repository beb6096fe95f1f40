#!/usr/bin/env python3
"""Peak SNDR of the real-number model with this corner's op-amp gains, CDS residue and noise."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model, spectrum  # noqa: E402

OSR = 128
LENGTH = 2**17
SIGNAL_HZ = 250.0
LEVELS_DBFS = (-60, -50, -40, -30, -20, -15, -12, -10, -8, -7, -6, -5, -4, -3, -2, -1, 0)

# The ota1 bench holds the int1 outputs at 0.85 V and 0.35 V for its swing gain,
# so the model clips both integrators there (0.5 V differential) and claims no
# gain beyond the swing that a bench has shown.
SWING_V = 0.5

DECKS = {
    "ota1": ("gain_db", "gain_swing_db"),
    "ota2": ("gain_db",),
    "cds_offset": ("offset_mv",),
    "noise": ("input_uvrms",),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# ngspice reports a recovered operating point as a warning, which is not a failure
ERROR = re.compile(r"^\s*error\b|timestep too small|aborted", re.IGNORECASE)


class BenchError(Exception):
    pass


def compose_deck(deck, header, netlist):
    """The deck with the corner's header and cells after its title line, as signoff runs it."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_deck(name, header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose_deck(ROOT / "benches" / f"{name}.sp", header, netlist))
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{name}: ngspice exit status {status} (see {log})")
    try:
        return read_figures(log.read_text(errors="replace"), DECKS[name])
    except BenchError as failure:
        raise BenchError(f"{name}: {failure} (see {log})") from None


def read_figures(text, required):
    """Figures printed as 'name = value'; an ngspice error or a missing figure fails."""
    figures = {}
    for line in text.splitlines():
        if ERROR.search(line):
            raise BenchError(line.strip())
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in required if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    return figures


def sweep(parameters, folder):
    frequency = spectrum.coherent_frequency(SIGNAL_HZ, LENGTH)
    results = []
    for index, level in enumerate(LEVELS_DBFS):
        amplitude = parameters["VREF"] * 10 ** (level / 20)
        run = model.run_model(LENGTH, amplitude=amplitude, frequency=frequency,
                              parameters=dict(parameters, SEED=parameters["SEED"] + index),
                              workdir=folder)
        result = spectrum.sndr(run.decisions, signal_hz=frequency)
        results.append((level, result["sndr_db"], run))
        print(f"{level:4d} dBFS: SNDR {result['sndr_db']:6.2f} dB, y1 {run.y1_min:+.4f} to "
              f"{run.y1_max:+.4f} V, y2 {run.y2_min:+.4f} to {run.y2_max:+.4f} V", flush=True)
    return results


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    if not header or not netlist:
        print("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # block figures at this corner, one ngspice run at a time
    figures = {}
    try:
        for name in DECKS:
            figures[name] = run_deck(name, header, netlist, workdir / name)
            shown = ", ".join(f"{key} {figures[name][key]:.6g}" for key in DECKS[name])
            print(f"{name}: {shown}", flush=True)
    except BenchError as failure:
        print(f"error: {failure}")
        return 1

    # int1 runs up to the swing of the gain_swing case, so it takes the lower gain
    gain1_db = min(figures["ota1"]["gain_db"], figures["ota1"]["gain_swing_db"])
    gain2_db = figures["ota2"]["gain_db"]
    offset_v = figures["cds_offset"]["offset_mv"] * 1e-3
    noise_v = figures["noise"]["input_uvrms"] * 1e-6 * math.sqrt(OSR)
    parameters = model.loop_parameters(gain1_db, gain2_db, model.integrator_capacitors(),
                                       offset_v=offset_v, noise_v_rms=noise_v,
                                       y1_clip=SWING_V, y2_clip=SWING_V, seed=seed)
    for name, value in parameters.items():
        print(f"parameter {name}: {value:.9g}")

    try:
        results = sweep(parameters, workdir / "icarus")
    except (RuntimeError, ValueError) as failure:
        print(f"error: model run failed: {failure}")
        return 1

    level, best, run = max(results, key=lambda row: row[1])
    near_full = next(row for row in results if row[0] == -3)
    print(f"gain1_db = {gain1_db:.4f}")
    print(f"gain2_db = {gain2_db:.4f}")
    print(f"offset_mv = {offset_v * 1e3:.5f}")
    print(f"noise_sample_uvrms = {noise_v * 1e6:.3f}")
    print(f"sndr_peak_db = {best:.3f}")
    print(f"peak_dbfs = {level}")
    print(f"y1_max_v = {run.y1_max:.5f}")
    print(f"y1_min_v = {run.y1_min:.5f}")
    print(f"y2_max_v = {run.y2_max:.5f}")
    print(f"y2_min_v = {run.y2_min:.5f}")
    print(f"sndr_3dbfs_db = {near_full[1]:.3f}")
    print(f"y1_max_3dbfs_v = {near_full[2].y1_max:.5f}")
    print(f"y1_min_3dbfs_v = {near_full[2].y1_min:.5f}")
    print(f"y2_max_3dbfs_v = {near_full[2].y2_max:.5f}")
    print(f"y2_min_3dbfs_v = {near_full[2].y2_min:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
