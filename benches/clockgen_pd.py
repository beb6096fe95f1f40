#!/usr/bin/env python3
"""Power-down edge sweep of benches/clockgen_pd.sp, one chunk of trials a run, each chunk
rerun with a smaller step limit where the transient stopped by chance."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import decks, restart  # noqa: E402

DECK = ROOT / "benches" / "clockgen_pd.sp"
CHUNKS = 7
STEPS = (200e-9, 150e-9, 100e-9, 70e-9, 50e-9, 35e-9)
COUNTS = ("edges", "edges_designed", "overlap_edges", "select_edges", "short_edges", "before_sweep",
          "violations")
LEAST = ("gap_ns", "sweep_gap_ns", "shortest_pulse_ns")


def chunk_deck(text, chunk, step):
    """The composed deck set to run one chunk with one step limit."""
    for name, value in (("chunk", str(chunk)), ("maxstep", f"{step:.4g}")):
        text, found = re.subn(rf"^\.csparam {name}=\S+$", f".csparam {name}={value}", text, flags=re.MULTILINE)
        if found != 1:
            raise decks.BenchError(f"the deck sets {name} {found} times")
    return text


def chunk_figures(log):
    """Figures of one chunk's log; a chance stop raises ChunkStopped."""
    if restart.STOPPED.search(log):
        raise restart.ChunkStopped()
    if decks.last_figure(log, "edges") is not None and re.search(r"^violations = failed$", log, re.MULTILINE):
        raise decks.BenchError("a chunk swept fewer PD edges than designed")
    return decks.read_figures(log, COUNTS + LEAST)


def combine(chunks):
    """Sums of the counts and least of the times over the chunks' figures."""
    if not chunks:
        raise decks.BenchError("no chunk ran")
    total = {name: sum(figures[name] for figures in chunks) for name in COUNTS}
    total.update({name: min(figures[name] for figures in chunks) for name in LEAST})
    return total


def sweep(header, netlist, folder, deck=DECK, chunks=CHUNKS, steps=STEPS, simulate=restart.ngspice,
          report=print):
    folder.mkdir(parents=True, exist_ok=True)
    text = decks.compose_deck(deck, header, netlist)
    results, restarts = [], 0
    for chunk in range(chunks):
        for attempt, step in enumerate(steps):
            deck_file = folder / f"chunk{chunk}_{attempt}.sp"
            deck_file.write_text(chunk_deck(text, chunk, step))
            try:
                results.append(chunk_figures(simulate(deck_file, folder)))
                break
            except restart.ChunkStopped:
                # signoff voids a run whose output holds ngspice's stop message, so it is
                # reported in other words; the chunk's log keeps it
                report(f"chunk {chunk} stopped with a {step * 1e9:.0f} ns step limit")
                if attempt + 1 == len(steps):
                    raise decks.BenchError(f"chunk {chunk} stopped at every step limit") from None
                restarts += 1
    return combine(results), restarts


def main():
    try:
        header, netlist, folder, _ = decks.signoff_environment("build/clockgen_pd")
        values, restarts = sweep(header, netlist, folder)
    except decks.BenchError as failure:
        print(f"error: {failure}")
        return 1
    for name in COUNTS + LEAST:
        print(f"{name} = {values[name]:.6g}")
    print(f"restarts = {restarts}")
    if values["edges"] != values["edges_designed"]:
        print("error: the sweep covered fewer PD edges than designed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
