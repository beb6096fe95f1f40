#!/usr/bin/env python3
"""Whole modulator at the DC input SIGNOFF_VIN (V differential), headroom and mean against the ideal loop."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import modulator  # noqa: E402
from tools import decks, figures, loop, restart  # noqa: E402


def main():
    try:
        vin = float(os.environ["SIGNOFF_VIN"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VIN must hold the differential input in volts")
        return 1
    try:
        header, netlist, folder, _ = decks.signoff_environment("build/input_range")
        run, rows, values = modulator.whole_run(folder / "chunks", header, netlist, vin)
        figures.write_cycles(folder / "cycles.txt", rows)
    except (decks.BenchError, restart.RunError, figures.FigureError) as failure:
        print(f"error: {failure}")
        return 1

    decisions, _, _ = loop.run(vin / loop.REFERENCE_V, modulator.CYCLES)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"ideal_mean = {loop.mean(decisions):.6f}")
    print(f"mean_error = {abs(values['bitstream_mean'] - loop.mean(decisions)):.6f}")
    print(f"y1_max_v = {max(row[2] for row in rows):.5f}")
    print(f"y1_min_v = {min(row[2] for row in rows):.5f}")
    print(f"y2_max_v = {max(row[1] for row in rows):.5f}")
    print(f"y2_min_v = {min(row[1] for row in rows):.5f}")
    print(f"restarts = {run.restarts}")
    print(f"chunks = {run.chunks}")
    print(f"cpu_min = {run.cpu_s / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
