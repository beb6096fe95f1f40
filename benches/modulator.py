#!/usr/bin/env python3
"""Whole modulator on transistors in restartable chunks, +0.2 V DC, against the real-number model."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import decks, figures, model, restart  # noqa: E402

DECK = ROOT / "benches" / "modulator.sp"
INPUT_V = 0.2
CYCLES = 256
PERIOD = figures.PERIOD

# timing of the deck: CLK from 20 us, RSTN released in mid phi2 of cycle 34
CLK_START = 20e-6
RESET_CYCLES = 34
CHUNK_CYCLES = 32
T_STOP = CLK_START + (RESET_CYCLES + 3.25 + CYCLES) * PERIOD
RELEASE = CLK_START + (RESET_CYCLES + 0.75) * PERIOD

OUTPUTS = ["v(xmod.y1p)", "v(xmod.y1n)", "v(xmod.y2p)", "v(xmod.y2n)"]
SAVES = ["v(bs)", "v(vdd)", "v(xmod.rst)", "v(xmod.s1p)", "v(xmod.s1n)", "i(vdd)"] + OUTPUTS


def boundaries(t_stop=T_STOP, chunk_cycles=CHUNK_CYCLES):
    """Chunk ends in mid phi2, every chunk_cycles cycles, away from decisions and RSTN."""
    return restart.mid_phi2_instants(CLK_START, PERIOD, t_stop, [RELEASE], every=chunk_cycles)


def restart_points(t_stop=T_STOP):
    """Mid-phi2 instants that a stopped chunk can go on from, clear of the RSTN release."""
    return restart.mid_phi2_instants(CLK_START, PERIOD, t_stop, [RELEASE])


def transistor_figures(waves, cycles=CYCLES):
    """Counted decisions and the locked figures of one whole run."""
    supply = waves.at("v(vdd)", 30e-6)
    half = supply / 2
    t_first = figures.release_time(waves, "v(xmod.rst)", half)
    rows = figures.counted_cycles(waves, t_first, cycles, half)
    t_end = t_first + cycles * PERIOD
    values = {
        "bitstream_mean": figures.bitstream_mean(rows),
        "rail_margin_v": figures.rail_margin(waves, OUTPUTS, t_first, t_end, supply),
        "supply_uw": -figures.average(waves, "i(vdd)", t_first, t_end) * supply * 1e6,
        "dac_overlap_ns": figures.both_high_time(waves, "v(xmod.s1p)", "v(xmod.s1n)", half,
                                                 t_first, t_end) * 1e9,
    }
    return rows, values


def whole_run(folder, header, netlist, vin=INPUT_V, chunked=True):
    """The whole modulator at DC input vin, in chunks or (chunked False) in one run with
    the first step limit: the run, its counted decisions and figures."""
    bounds = boundaries() if chunked else []
    points = restart_points() if chunked else []
    steps = restart.STEPS if chunked else restart.STEPS[:1]
    run = restart.run(DECK, T_STOP, bounds, SAVES, folder, header, netlist, steps=steps,
                      overrides={"vin": vin}, restart_points=points)
    rows, values = transistor_figures(run.waves)
    return run, rows, values


def main():
    try:
        header, netlist, folder, seed = decks.signoff_environment("build/modulator")
        parameters, summary = decks.corner_parameters(header, netlist, folder / "blocks", seed=seed,
                                                      report=restart.say)
        whole, rows, values = whole_run(folder / "chunks", header, netlist)
        figures.write_cycles(folder / "cycles.txt", rows)
    except (decks.BenchError, restart.RunError, figures.FigureError) as failure:
        print(f"error: {failure}")
        return 1

    # the model from the same cleared state, over the same counted window
    try:
        run = model.run_model(CYCLES, dc=INPUT_V, parameters=parameters, workdir=folder / "icarus")
    except (RuntimeError, ValueError) as failure:
        print(f"error: model run failed: {failure}")
        return 1
    first_difference = next((n for n, (row, bit) in enumerate(zip(rows, run.bits)) if row[3] != bit),
                            CYCLES)

    for name, value in summary.items():
        print(f"{name} = {value:.5f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"restarts = {whole.restarts}")
    print(f"chunks = {whole.chunks}")
    print(f"whole_run_cpu_min = {whole.cpu_s / 60:.2f}")
    print(f"model_mean = {run.mean:.6f}")
    print(f"mean_difference = {abs(run.mean - values['bitstream_mean']):.6f}")
    print(f"first_different_decision = {first_difference}")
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
