#!/usr/bin/env python3
"""Bitstream mean of the real-number model against the transistor modulator, +0.2 V input."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import decks, model  # noqa: E402

INPUT_V = 0.2
CYCLES = 256
MODULATOR_FIGURES = ("bitstream_mean",)


def read_cycles(path, cycles=CYCLES):
    """Counted decisions of the transistor run: (y2, y1, bit) from its cycles.txt."""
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
            rows.append((float(fields[1]), float(fields[2]), int(fields[3])))
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled line {line!r}") from None
    if len(rows) != cycles:
        raise ValueError(f"{path}: {len(rows)} decisions, expected {cycles}")
    return rows


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/agreement"))
    if not header or not netlist:
        print("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # this corner's model parameters, then the transistor modulator on its own
    try:
        parameters, _ = decks.corner_parameters(header, netlist, workdir, seed=seed)
        circuit = decks.run_deck("modulator", MODULATOR_FIGURES, header, netlist, workdir / "modulator")
        rows = read_cycles(workdir / "modulator" / "cycles.txt")
    except (decks.BenchError, ValueError) as failure:
        print(f"error: {failure}")
        return 1

    # the model from the same cleared state, over the same counted window
    try:
        run = model.run_model(CYCLES, dc=INPUT_V, parameters=parameters, workdir=workdir / "icarus")
    except (RuntimeError, ValueError) as failure:
        print(f"error: model run failed: {failure}")
        return 1

    transistor_mean = sum(2 * bit - 1 for _, _, bit in rows) / CYCLES
    if abs(transistor_mean - circuit["bitstream_mean"]) > 1e-9:
        print(f"error: cycles.txt gives {transistor_mean}, the deck printed {circuit['bitstream_mean']}")
        return 1
    first_difference = next((n for n, (row, bit) in enumerate(zip(rows, run.bits)) if row[2] != bit), None)

    print(f"transistor_mean = {transistor_mean:.6f}")
    print(f"model_mean = {run.mean:.6f}")
    print(f"mean_difference = {abs(run.mean - transistor_mean):.6f}")
    print(f"first_different_decision = {CYCLES if first_difference is None else first_difference}")
    print(f"transistor_y1_max_v = {max(row[1] for row in rows):.5f}")
    print(f"transistor_y1_min_v = {min(row[1] for row in rows):.5f}")
    print(f"transistor_y2_max_v = {max(row[0] for row in rows):.5f}")
    print(f"transistor_y2_min_v = {min(row[0] for row in rows):.5f}")
    print(f"model_y1_max_v = {run.y1_max:.5f}")
    print(f"model_y1_min_v = {run.y1_min:.5f}")
    print(f"model_y2_max_v = {run.y2_max:.5f}")
    print(f"model_y2_min_v = {run.y2_min:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
