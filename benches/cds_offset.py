#!/usr/bin/env python3
"""CDS offset at zero input, benches/cds_offset.sp in restartable chunks."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import decks  # noqa: E402


def main():
    try:
        header, netlist, folder, _ = decks.signoff_environment("build/cds_offset")
        result = decks.offset_run(header, netlist, folder / "chunks")
    except decks.BenchError as failure:
        print(f"error: {failure}")
        return 1
    print(f"offset_mv = {result['offset_mv']:.6f}")
    print(f"offset_abs_mv = {abs(result['offset_mv']):.6f}")
    print(f"restarts = {result['restarts']}")
    print(f"chunks = {result['chunks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
