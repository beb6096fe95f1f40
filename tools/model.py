"""Runs the real-number model zh_modulator_model in Icarus and derives its parameters."""

import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "zh_modulator_model.sv"
BENCH_SOURCE = ROOT / "tb" / "zh_modulator_model_tb.sv"
BENCH_TOP = "zh_modulator_model_tb"

SAMPLE_RATE = 256e3
VREF = 0.4

PARAMETERS = ("A1", "C2", "B2", "P1", "G1", "P2", "G2", "VREF", "OFFSET", "NOISE",
              "Y1_CLIP", "Y2_CLIP", "SEED")

# kit MIM capacitance per um^2 and per um of edge, typical
MIM_AREA_F = 1.5e-15
MIM_EDGE_F = 40e-18


@dataclass
class ModelRun:
    """Counted decisions of one model run, and both integrator outputs after each one."""

    bits: np.ndarray
    y1: np.ndarray
    y2: np.ndarray

    @property
    def decisions(self):
        return 2.0 * self.bits - 1.0

    @property
    def mean(self):
        return float(np.mean(self.decisions))

    @property
    def y1_max(self):
        return float(np.max(self.y1))

    @property
    def y1_min(self):
        return float(np.min(self.y1))

    @property
    def y2_max(self):
        return float(np.max(self.y2))

    @property
    def y2_min(self):
        return float(np.min(self.y2))


def read_log(path, cycles=None):
    """Read the bench log: one line 'bs y1 y2' per counted decision."""
    bits, y1, y2 = [], [], []
    with open(path) as log:
        for number, line in enumerate(log, 1):
            fields = line.split()
            try:
                if len(fields) != 3 or fields[0] not in ("0", "1"):
                    raise ValueError
                values = (float(fields[1]), float(fields[2]))
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled line {line.rstrip()!r}") from None
            if not all(math.isfinite(v) for v in values):
                raise ValueError(f"{path}:{number}: value that is not finite")
            bits.append(int(fields[0]))
            y1.append(values[0])
            y2.append(values[1])
    if not bits:
        raise ValueError(f"{path}: no decisions")
    if cycles is not None and len(bits) != cycles:
        raise ValueError(f"{path}: {len(bits)} decisions, expected {cycles}")
    return ModelRun(np.array(bits, dtype=np.int8), np.array(y1), np.array(y2))


def run_model(cycles, dc=0.0, amplitude=0.0, frequency=0.0, reset_cycles=32,
              parameters=None, workdir=None):
    """Run zh_modulator_model in Icarus from reset and return a ModelRun.

    cycles: counted decisions to return (at least 1).
    dc: differential input in volts; amplitude and frequency (Hz) add a sine,
        vin[n] = dc + amplitude * sin(2 pi frequency n / 256 kHz), n = 0 at the
        first counted decision.
    reset_cycles: CLK cycles with rst_n low before it rises in mid phi1.
    parameters: model parameters by name (A1, C2, B2, P1, G1, P2, G2, VREF,
        OFFSET, NOISE, Y1_CLIP, Y2_CLIP, SEED); the rest keep their ideal defaults.
    workdir: folder for the compiled bench and its log; a temporary one if None.

    The first counted decision is the first one after the release, and the model
    starts from the cleared state (y1 = y2 = 0, d = -1), as the transistor run does.
    For the agreement case, +0.2 V for 256 counted cycles after the reset:

        run = run_model(256, dc=0.2, parameters=loop_parameters(...))
        run.mean, run.y1_min, run.y1_max
    """
    if cycles < 1 or reset_cycles < 1:
        raise ValueError("cycles and reset_cycles must be at least 1")
    values = dict(parameters or {})
    unknown = set(values) - set(PARAMETERS)
    if unknown:
        raise ValueError(f"unknown model parameters: {sorted(unknown)}")
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise RuntimeError(f"{name} is not installed")

    values.update(RESET_CYCLES=reset_cycles, CYCLES=cycles, DC=dc,
                  AMPLITUDE=amplitude, FREQUENCY=frequency)
    overrides = []
    for name, value in values.items():
        if name in ("SEED", "RESET_CYCLES", "CYCLES"):
            text = str(int(value))
        else:
            value = float(value)
            if not math.isfinite(value):
                raise ValueError(f"{name} = {value} is not finite")
            text = repr(value)
        overrides.append(f"-P{BENCH_TOP}.{name}={text}")

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(workdir) if workdir is not None else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        compiled = folder / "zh_modulator_model.vvp"
        log = folder / "zh_modulator_model.log"
        if log.exists():
            log.unlink()
        command = ["iverilog", "-g2012", "-o", str(compiled), "-s", BENCH_TOP, *overrides,
                   str(BENCH_SOURCE), str(MODEL_SOURCE)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
        result = subprocess.run(["vvp", "-n", str(compiled), f"+log={log}"],
                                capture_output=True, text=True)
        if result.returncode != 0 or not log.exists():
            raise RuntimeError(f"vvp failed:\n{result.stdout}{result.stderr}")
        return read_log(log, cycles)


def integrator_pole_gain(gain_db, ci, cs, cp_transfer=0.0, cp_hold=0.0):
    """Pole and gain factor of an SC integrator with op-amp DC gain gain_db.

    H(z) = (cs/ci) r2 z^-1 / (1 - (r2/r1) z^-1), with r = f A / (1 + f A),
    f1 = ci / (ci + cp_hold) and f2 = ci / (ci + cs + cp_transfer), after "A Six-Order
    Wideband Bandpass Sigma-Delta Modulator", Section IV, equations (3) to (7).
    cs is every capacitor that transfers charge into ci, and cp the parasitic
    capacitance at the op-amp input in each phase. Returns (r2/r1, r2).
    """
    if not math.isfinite(gain_db) or gain_db <= 0:
        raise ValueError(f"op-amp gain {gain_db} dB is not usable")
    if min(ci, cs) <= 0 or min(cp_transfer, cp_hold) < 0:
        raise ValueError("capacitors must be positive")
    gain = 10 ** (gain_db / 20)
    f1 = ci / (ci + cp_hold)
    f2 = ci / (ci + cs + cp_transfer)
    r1 = f1 * gain / (1 + f1 * gain)
    r2 = f2 * gain / (1 + f2 * gain)
    return r2 / r1, r2


INSTANCE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(cap_cmim|cparasitic)\b(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(digits, suffix):
    return float(digits) * SUFFIX[suffix.lower()[:1]]


def read_capacitors(path):
    """Capacitors of a SPICE level by subcircuit: {subckt: [(name, node1, node2, farads)]}."""
    cells = {}
    current = None
    text = Path(path).read_text()
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            match = INSTANCE.match(line.strip())
            if not match:
                continue
            name, node1, node2, kind, rest = match.groups()
            values = {key.lower(): _number(digits, suffix)
                      for key, digits, suffix in PARAMETER.findall(rest)}
            if kind.lower() == "cap_cmim":
                if "w" not in values or "l" not in values:
                    raise ValueError(f"{path}: {name} has no w or l")
                w_um, l_um = values["w"] * 1e6, values["l"] * 1e6
                farads = MIM_AREA_F * w_um * l_um + MIM_EDGE_F * 2 * (w_um + l_um)
            else:
                if "c" not in values:
                    raise ValueError(f"{path}: {name} has no c")
                farads = values["c"]
            cells[current].append((name, node1, node2, farads))
    if not cells:
        raise ValueError(f"{path}: no subcircuit")
    return cells


def between(capacitors, node1, node2):
    """Total capacitance between two nodes (either orientation)."""
    pair = {node1.lower(), node2.lower()}
    return sum(c for _, a, b, c in capacitors if {a.lower(), b.lower()} == pair)


def integrator_capacitors(root=ROOT):
    """Capacitors of one side of each integrator, in farads, from spice/zh_int1 and zh_int2."""
    int1 = read_capacitors(Path(root) / "spice" / "zh_int1.spice")["zh_int1"]
    int2 = read_capacitors(Path(root) / "spice" / "zh_int2.spice")["zh_int2"]
    capacitors = {
        "cs1": between(int1, "vgn", "bp"),
        "ci1": between(int1, "vgn", "cip"),
        "cp1": between(int1, "vgn", "VSS"),
        "cs2": between(int2, "tp", "sp"),
        "cd2": between(int2, "tp", "dp"),
        "ci2": between(int2, "vgn", "OUTP"),
        "cp2": between(int2, "vgn", "VSS") + between(int2, "tp", "VSS"),
        "cp2_hold": between(int2, "vgn", "VSS"),
    }
    missing = [name for name, value in capacitors.items() if value <= 0]
    if missing:
        raise ValueError(f"no capacitance found for {missing}")
    return capacitors


def loop_parameters(gain1_db, gain2_db, capacitors, offset_v=0.0, noise_v_rms=0.0,
                    y1_clip=0.5, y2_clip=0.5, seed=1):
    """Model parameters for one corner from the op-amp gains, capacitors, offset and noise.

    int1 uses correlated double sampling, so Ci1 floats in phi1 and keeps its charge
    whatever the op-amp input does. Its hold factor is then 1 (cp_hold = 0), and only
    the transfer phase sees Cs1, Ci1 and the input parasitic.
    """
    c = capacitors
    p1, g1 = integrator_pole_gain(gain1_db, c["ci1"], c["cs1"], c["cp1"], 0.0)
    p2, g2 = integrator_pole_gain(gain2_db, c["ci2"], c["cs2"] + c["cd2"], c["cp2"], c["cp2_hold"])
    return {
        "A1": c["cs1"] / c["ci1"],
        "C2": c["cs2"] / c["ci2"],
        "B2": c["cd2"] / c["ci2"],
        "P1": p1, "G1": g1, "P2": p2, "G2": g2,
        "VREF": VREF,
        "OFFSET": offset_v,
        "NOISE": noise_v_rms,
        "Y1_CLIP": y1_clip,
        "Y2_CLIP": y2_clip,
        "SEED": seed,
    }
