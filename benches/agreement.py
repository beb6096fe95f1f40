#!/usr/bin/env python3
"""Bitstream mean of the real-number model against the transistor modulator, +0.2 V input."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import decks, model  # noqa: E402

INPUT_V = 0.2
CYCLES = 256
MODULATOR_FIGURES = ("bitstream_mean",)


def main():
    # this corner's model parameters, then the transistor modulator on its own
    try:
        header, netlist, workdir, seed = decks.signoff_environment("build/agreement")
        parameters, _ = decks.corner_parameters(header, netlist, workdir, seed=seed)
        circuit = decks.run_deck("modulator", MODULATOR_FIGURES, header, netlist, workdir / "modulator")
        rows = decks.read_cycles(workdir / "modulator" / "cycles.txt", CYCLES)
    except (decks.BenchError, ValueError) as failure:
        print(f"error: {failure}")
        return 1

    # the model from the same cleared state, over the same counted window
    try:
        run = model.run_model(CYCLES, dc=INPUT_V, parameters=parameters, workdir=workdir / "icarus")
    except (RuntimeError, ValueError) as failure:
        print(f"error: model run failed: {failure}")
        return 1

    transistor_mean = sum(2 * row[3] - 1 for row in rows) / CYCLES
    if abs(transistor_mean - circuit["bitstream_mean"]) > 1e-9:
        print(f"error: cycles.txt gives {transistor_mean}, the deck printed {circuit['bitstream_mean']}")
        return 1
    first_difference = next((n for n, (row, bit) in enumerate(zip(rows, run.bits)) if row[3] != bit), None)

    print(f"transistor_mean = {transistor_mean:.6f}")
    print(f"model_mean = {run.mean:.6f}")
    print(f"mean_difference = {abs(run.mean - transistor_mean):.6f}")
    print(f"first_different_decision = {CYCLES if first_difference is None else first_difference}")
    print(f"transistor_y1_max_v = {max(row[2] for row in rows):.5f}")
    print(f"transistor_y1_min_v = {min(row[2] for row in rows):.5f}")
    print(f"transistor_y2_max_v = {max(row[1] for row in rows):.5f}")
    print(f"transistor_y2_min_v = {min(row[1] for row in rows):.5f}")
    print(f"model_y1_max_v = {run.y1_max:.5f}")
    print(f"model_y1_min_v = {run.y1_min:.5f}")
    print(f"model_y2_max_v = {run.y2_max:.5f}")
    print(f"model_y2_min_v = {run.y2_min:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
