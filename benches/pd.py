#!/usr/bin/env python3
"""Whole modulator through power-down in restartable chunks: supply current in power-down
and the decisions after it against the ideal loop."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import decks, figures, loop, restart  # noqa: E402

DECK = ROOT / "benches" / "pd.sp"
CHUNK_CYCLES = 32
COMPARED = 32
SETTLE = 20e-6
WINDOW = 20e-6
# the window stops short of the next event's edge
GUARD = 0.2e-6

OUTPUTS = ["v(xmod.y1p)", "v(xmod.y1n)", "v(xmod.y2p)", "v(xmod.y2n)"]
# the floating CMFB nodes of both op-amps, whose devices would conduct if CMC stayed up
CMFB = ["v(xmod.xint1.xota.cmc)", "v(xmod.xint2.xota.cmc)"]
EVENTS = ("release1", "enter", "stophigh", "stoplow", "resume", "leave", "release2")
SAVES = ["v(bs)", "v(vdd)", "v(pd)", "v(xmod.rst)", "i(vdd)"] + OUTPUTS + CMFB


def timing(vdd):
    """Event times of the deck, in seconds, from its own .param lines."""
    values = restart.read_parameters(DECK.read_text().splitlines(), {"vdd": vdd})
    times = {name: values["tclk"] + values[name] * values["period"] for name in EVENTS}
    times["tclk"], times["period"], times["vin"] = values["tclk"], values["period"], values["vin"]
    return times


def boundaries(times, t_stop):
    """Chunk ends in mid phi2 every CHUNK_CYCLES cycles, clear of the deck's events."""
    return restart.mid_phi2_instants(times["tclk"], times["period"], t_stop,
                                     [times[name] for name in EVENTS], every=CHUNK_CYCLES)


def restart_points(times, t_stop):
    """Mid-phi2 instants that a stopped chunk can go on from, clear of the deck's events."""
    return restart.mid_phi2_instants(times["tclk"], times["period"], t_stop, [times[name] for name in EVENTS])


def supply_figures(waves, times):
    """Settled supply current in power-down with CLK running, stopped high and stopped low."""
    states = {"running": ("enter", "stophigh"), "stopped_high": ("stophigh", "stoplow"),
              "stopped_low": ("stoplow", "resume")}
    values, changes = {}, []
    for state, (first, last) in states.items():
        mean, change = figures.settled_supply(waves, "i(vdd)", times[first], times[last] - GUARD,
                                              SETTLE, WINDOW)
        values[f"idd_{state}_ua"] = mean * 1e6
        changes.append(change)
    values["idd_max_ua"] = max(values.values())
    values["idd_window_change"] = max(changes, key=abs)
    keep = figures.window(waves, times["enter"] + SETTLE, times["resume"] - GUARD)
    values["cmc_pd_max_v"] = max(float(waves[name][keep].max()) for name in CMFB)
    return values


def resume_figures(waves, times):
    """Decisions after the second release against tools/loop.py from the cleared state."""
    half = waves.at("v(vdd)", times["enter"]) / 2
    t_first = figures.release_time(waves, "v(xmod.rst)", half)
    if t_first < times["release2"]:
        raise figures.FigureError("the synchronised reset never ended after power-down")
    rows = figures.counted_cycles(waves, t_first, COMPARED, half)
    decisions, _, y2 = loop.run(times["vin"] / loop.REFERENCE_V, COMPARED)
    errors, first = figures.decision_differences(rows, decisions)
    return {
        "resume_errors": errors,
        "first_different_decision": first,
        "ideal_y2_least_mv": min(abs(value) for value in y2) * loop.REFERENCE_V * 1e3,
        "y2_least_mv": min(abs(row[1]) for row in rows) * 1e3,
        "pd_release_us": (t_first - times["leave"]) * 1e6,
    }


def main():
    try:
        header, netlist, folder, _ = decks.signoff_environment("build/pd")
        # the supply only enters the deck's levels, not its event times
        times = timing(float(os.environ.get("SIGNOFF_VDD") or 1.2))
        t_stop = times["release2"] + (COMPARED + 3.25) * times["period"]
        run = restart.run(DECK, t_stop, boundaries(times, t_stop), SAVES, folder / "chunks", header, netlist,
                          restart_points=restart_points(times, t_stop))
        values = supply_figures(run.waves, times)
        values.update(resume_figures(run.waves, times))
    except (decks.BenchError, restart.RunError, figures.FigureError) as failure:
        print(f"error: {failure}")
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"restarts = {run.restarts}")
    print(f"chunks = {run.chunks}")
    print(f"whole_run_cpu_min = {run.cpu_s / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
