#!/usr/bin/env python3
"""One chunk of the power-down edge sweep of benches/clockgen_pd.sp, rerun with a smaller step
limit where the transient stopped by chance."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import decks, restart  # noqa: E402

DECK = ROOT / "benches" / "clockgen_pd.sp"
CHUNKS = 7
EDGES_PER_CHUNK = 40
STEPS = (200e-9, 150e-9, 100e-9, 70e-9, 50e-9, 35e-9)
FIGURES = ("edges", "edges_designed", "overlap_edges", "select_edges", "short_edges", "before_sweep",
           "gap_ns", "sweep_gap_ns", "shortest_pulse_ns", "violations")


def chunk_index(environment=None, chunks=CHUNKS):
    """The chunk of this run, from the row's `at` sweep (SIGNOFF_CHUNK)."""
    environment = os.environ if environment is None else environment
    text = (environment.get("SIGNOFF_CHUNK") or "").strip()
    if not text:
        raise decks.BenchError(f"SIGNOFF_CHUNK must hold the chunk index, 0 to {chunks - 1}")

    # signoff passes an `at` value given on its command line as a float (0.0)
    try:
        value = float(text)
    except ValueError:
        raise decks.BenchError(f"SIGNOFF_CHUNK is not a chunk index: {text!r}") from None
    if not value.is_integer() or not 0 <= value < chunks:
        raise decks.BenchError(f"SIGNOFF_CHUNK = {text} is not a chunk index from 0 to {chunks - 1}")
    return int(value)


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
    if re.search(r"^violations = failed$", log, re.MULTILINE):
        raise decks.BenchError("the chunk swept fewer PD edges than designed")
    values = decks.read_figures(log, FIGURES)
    if values["edges_designed"] != EDGES_PER_CHUNK:
        raise decks.BenchError(f"the deck designs {values['edges_designed']:g} PD edges a chunk, "
                               f"not {EDGES_PER_CHUNK}")
    if values["edges"] != values["edges_designed"]:
        raise decks.BenchError(f"the chunk swept {values['edges']:g} of its {EDGES_PER_CHUNK} PD edges")
    return values


def run_chunk(header, netlist, folder, chunk, deck=DECK, steps=STEPS, simulate=restart.ngspice,
              report=restart.say):
    """Figures of one chunk and the number of restarts it took."""
    if not steps:
        raise decks.BenchError("no step limits to try")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = decks.compose_deck(deck, header, netlist)
    for attempt, step in enumerate(steps):
        deck_file = folder / f"chunk{chunk}_{attempt}.sp"
        deck_file.write_text(chunk_deck(text, chunk, step))
        try:
            return chunk_figures(simulate(deck_file, folder)), attempt
        except restart.ChunkStopped:
            # signoff voids a run whose output holds ngspice's stop message, so the stop is
            # reported in other words; the chunk's log keeps the message
            report(f"chunk {chunk} stopped by chance with a {step * 1e9:.0f} ns step limit "
                   f"(see {deck_file.with_suffix('.log').name})")
    raise decks.BenchError(f"chunk {chunk} stopped at every step limit down to {steps[-1] * 1e9:.0f} ns")


def main(simulate=restart.ngspice):
    try:
        chunk = chunk_index()
        header, netlist, folder, _ = decks.signoff_environment(f"build/clockgen_pd/chunk{chunk}")
        values, restarts = run_chunk(header, netlist, folder, chunk, simulate=simulate)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    except decks.BenchError as failure:
        restart.say(f"error: {failure}")
        return 1
    for name in FIGURES:
        restart.say(f"{name} = {values[name]:.6g}")
    restart.say(f"restarts = {restarts}")
    restart.say(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
