"""Runs the project's ngspice decks inside a command bench, with signoff's header and cells."""

import math
import os
import re
import subprocess
from pathlib import Path

from tools import figures, model, restart

ROOT = Path(__file__).resolve().parents[1]
OSR = 128

# The ota1 bench holds the int1 outputs at 0.85 V and 0.35 V for its swing gain,
# so the model clips both integrators there (0.5 V differential) and claims no
# gain beyond the swing that a bench has shown.
SWING_V = 0.5

BLOCK_DECKS = {
    "ota1": ("gain_db", "gain_swing_db"),
    "ota2": ("gain_db",),
    "noise": ("input_uvrms",),
}

# the offset bench's timing, as its deck sets it
OFFSET_START = 20e-6
OFFSET_CYCLES = 7
# With a 50 ns step limit the offset agreed within 0.5 uV with a run at 10 ns and
# reltol = 1e-5 (slow, one mismatch sample), at half the CPU time.
OFFSET_STEPS = (50e-9, 46e-9, 42e-9, 38e-9, 34e-9, 30e-9, 26e-9, 22e-9, 18e-9, 14e-9, 10e-9)
OFFSET_SAVES = ["v(y1p)", "v(y1n)", "v(s1p)", "v(s1n)", "v(ib1)", "v(vdd)"]

# ngspice reports a recovered operating point as a warning, which is not a failure
ERROR = re.compile(r"^\s*error\b|timestep too small|aborted|^run stopped", re.IGNORECASE)


class BenchError(Exception):
    pass


def signoff_environment(default_folder):
    """Header, cells, run folder and seed that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(os.environ.get("SIGNOFF_DIR", default_folder))
    return header, netlist, folder, int(os.environ.get("SIGNOFF_SEED") or 1)


def read_cycles(path, cycles=None):
    """Counted decisions of a modulator run: (cycle, y2, y1, bit) rows of its cycles.txt."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["cycle", "y2_v", "y1_v", "bs"]:
        raise ValueError(f"{path}: not a cycles file")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[3] not in ("0", "1"):
            raise ValueError(f"{path}:{number}: garbled line {line!r}")
        try:
            rows.append((int(float(fields[0])), float(fields[1]), float(fields[2]), int(fields[3])))
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled line {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: no cycles")
    if cycles is not None and len(rows) != cycles:
        raise ValueError(f"{path}: {len(rows)} decisions, expected {cycles}")
    return rows


def compose_deck(deck, header, netlist):
    """The deck with the corner's header and cells after its title line, as signoff runs it."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def last_figure(text, name):
    """The last value that a log prints as 'name = value', None if it prints none."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    matches = [pattern.match(line) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if not matches:
        return None
    try:
        return float(matches[-1].group(1))
    except ValueError:
        raise ValueError(f"{name} is not a number: {matches[-1].group(1)!r}") from None


def read_figures(text, required):
    """The required figures of a log; an ngspice error or a missing or garbled figure fails."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise BenchError(line.strip())
    values = {}
    for name in required:
        try:
            value = last_figure(text, name)
        except ValueError as failure:
            raise BenchError(str(failure)) from None
        if value is None or not math.isfinite(value):
            raise BenchError(f"no {name}")
        values[name] = value
    return values


def run_deck(name, required, header, netlist, folder):
    """Runs benches/NAME.sp in folder and returns its figures."""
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
        return read_figures(log.read_text(errors="replace"), required)
    except BenchError as failure:
        raise BenchError(f"{name}: {failure} (see {log})") from None


def offset_run(header, netlist, folder, boundaries=None, report=print):
    """CDS offset at zero input from benches/cds_offset.sp in restartable chunks.

    The run is cut once, in mid phi2 of cycle 3, unless other boundaries are given.
    Returns offset_mv, restarts and chunks.
    """
    period = figures.PERIOD
    if boundaries is None:
        boundaries = [OFFSET_START + 3.75 * period]
    try:
        run = restart.run(ROOT / "benches" / "cds_offset.sp", OFFSET_START + OFFSET_CYCLES * period,
                          boundaries, OFFSET_SAVES, folder, header, netlist, steps=OFFSET_STEPS,
                          print_step=OFFSET_STEPS[0], report=report)
        supply = run.waves.at("v(vdd)", run.waves.time[-1])
        offset = figures.cds_offset(run.waves, supply, OFFSET_START, period)
    except (restart.RunError, figures.FigureError) as failure:
        raise BenchError(f"cds_offset: {failure}") from None
    return {"offset_mv": offset, "restarts": run.restarts, "chunks": run.chunks}


def corner_parameters(header, netlist, folder, seed=1, report=print):
    """Model parameters of one corner from the ota1, ota2, noise and offset benches."""
    blocks = {}
    for name, required in BLOCK_DECKS.items():
        blocks[name] = run_deck(name, required, header, netlist, Path(folder) / name)
        report(f"{name}: " + ", ".join(f"{key} {blocks[name][key]:.6g}" for key in required))
    blocks["cds_offset"] = offset_run(header, netlist, Path(folder) / "cds_offset", report=report)
    report(f"cds_offset: offset_mv {blocks['cds_offset']['offset_mv']:.6g}, "
           f"restarts {blocks['cds_offset']['restarts']}")

    # int1 runs up to the swing of the gain_swing case, so it takes the lower gain
    gain1_db = min(blocks["ota1"]["gain_db"], blocks["ota1"]["gain_swing_db"])
    gain2_db = blocks["ota2"]["gain_db"]
    offset_v = blocks["cds_offset"]["offset_mv"] * 1e-3
    noise_v = blocks["noise"]["input_uvrms"] * 1e-6 * math.sqrt(OSR)
    parameters = model.loop_parameters(gain1_db, gain2_db, model.integrator_capacitors(),
                                       offset_v=offset_v, noise_v_rms=noise_v,
                                       y1_clip=SWING_V, y2_clip=SWING_V, seed=seed)
    summary = {"gain1_db": gain1_db, "gain2_db": gain2_db, "offset_mv": offset_v * 1e3,
               "noise_sample_uvrms": noise_v * 1e6}
    return parameters, summary
