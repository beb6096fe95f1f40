#!/usr/bin/env python3
"""The modulator deck (or with --offset the offset deck) in restartable chunks against the
same deck in one run."""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import modulator  # noqa: E402
from tools import decks, figures, restart  # noqa: E402

# A decision within this much of zero may go either way between two runs that
# differ by microvolts, and the runs part there, so states are compared up to it.
NEAR_TIE_V = 50e-6


def whole_run(folder, header, netlist, chunked):
    run, rows, values = modulator.whole_run(folder, header, netlist, chunked=chunked)
    return rows, values, run.chunks, run.restarts, run.cpu_s


def compare(whole, chunked):
    """Largest y1 and y2 differences up to the first near-tie, and that decision."""
    tie = next((n for n, (a, b) in enumerate(zip(whole, chunked))
                if min(abs(a[1]), abs(b[1])) < NEAR_TIE_V), len(whole))
    y1 = max((abs(a[2] - b[2]) for a, b in zip(whole[:tie], chunked[:tie])), default=0.0)
    y2 = max((abs(a[1] - b[1]) for a, b in zip(whole[:tie], chunked[:tie])), default=0.0)
    bits = sum(a[3] != b[3] for a, b in zip(whole[:tie], chunked[:tie]))
    return tie, y1, y2, bits


def offset(header, netlist, folder):
    """The offset bench's figure cut in mid phi2 of cycle 3 against one run, same sample."""
    try:
        with ProcessPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(decks.offset_run, header, netlist, folder / name, bounds)
                    for name, bounds in (("whole", []), ("chunks", None))]
            whole, chunked = [job.result() for job in jobs]
    except decks.BenchError as failure:
        print(f"error: {failure}")
        return 1
    for label, result in (("whole", whole), ("chunked", chunked)):
        for name, value in result.items():
            print(f"{label}_{name} = {value:.6g}" if name == "offset_mv" else f"{label}_{name} = {value}")
    print(f"offset_difference_uv = {abs(whole['offset_mv'] - chunked['offset_mv']) * 1e3:.4f}")
    return 0


def main():
    if "--offset" in sys.argv[1:]:
        try:
            header, netlist, folder, _ = decks.signoff_environment("build/offset_chunking")
        except decks.BenchError as failure:
            print(f"error: {failure}")
            return 1
        return offset(header, netlist, folder)
    try:
        header, netlist, folder, _ = decks.signoff_environment("build/restart_accuracy")
        cases = [("whole", False), ("chunks", True)]
        with ProcessPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(whole_run, folder / name, header, netlist, chunked)
                    for name, chunked in cases]
            whole, chunked = [job.result() for job in jobs]
    except (restart.RunError, figures.FigureError) as failure:
        print(f"error: {failure}")
        return 1

    tie, y1, y2, bits = compare(whole[0], chunked[0])
    for label, result in (("whole", whole), ("chunked", chunked)):
        for name, value in result[1].items():
            print(f"{label}_{name} = {value:.6g}")
        print(f"{label}_chunks = {result[2]}")
        print(f"{label}_restarts = {result[3]}")
        print(f"{label}_cpu_min = {result[4] / 60:.2f}")
    print(f"first_near_tie = {tie}")
    print(f"y1_difference_uv = {y1 * 1e6:.3f}")
    print(f"y2_difference_uv = {y2 * 1e6:.3f}")
    print(f"bits_different_before_tie = {bits}")
    print(f"mean_difference = {abs(whole[1]['bitstream_mean'] - chunked[1]['bitstream_mean']):.6f}")
    print(f"rail_margin_difference_mv = "
          f"{abs(whole[1]['rail_margin_v'] - chunked[1]['rail_margin_v']) * 1e3:.4f}")
    print(f"supply_difference_pct = "
          f"{abs(whole[1]['supply_uw'] / chunked[1]['supply_uw'] - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
