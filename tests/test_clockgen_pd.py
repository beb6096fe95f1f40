import sys
from pathlib import Path

import pytest

from tools import decks

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import clockgen_pd  # noqa: E402

DECK = ROOT / "benches" / "clockgen_pd.sp"
FIGURES = ("edges", "overlap_edges", "select_edges", "short_edges", "gap_ns", "violations")


def step(expression):
    return f"0.5 * (1 + tanh(({expression}) / 0.005))"


# Phase 1 is on above 0.9 VDD of CLK and phase 2 below 0.1 VDD, so over the
# 2 ns CLK ramp the phases are 1.6 ns apart.
def clockgen(gate="1", hold="0"):
    """Stand-in generator whose phase 1 is cut by the gate term and held on by the hold term."""
    phase1 = f"v(VDD) * min(1, {step('v(CLK) - 0.9 * v(VDD)')} * {gate} + {hold})"
    phase2 = f"v(VDD) * {step('0.1 * v(VDD) - v(CLK)')}"
    lines = [".subckt zh_clockgen CLK PD P1 P1B P2 P2B P1E P1EB P2E P2EB STROBE VDD VSS",
             f"bp1 P1 VSS v = {phase1}", f"bp1b P1B VSS v = v(VDD) - {phase1}",
             f"bp2 P2 VSS v = {phase2}", f"bp2b P2B VSS v = v(VDD) - {phase2}",
             "bp1e P1E VSS v = 0", "bp1eb P1EB VSS v = v(VDD)", "bp2e P2E VSS v = 0", "bp2eb P2EB VSS v = v(VDD)",
             "bstrobe STROBE VSS v = v(P2)"]
    lines += [f"c{name} {name} VSS 1p" for name in ("P1", "P1B", "P2", "P2B")]
    return "\n".join(lines + [".ends", ""])


def logic(select="0"):
    """Stand-in DAC logic whose S1P and S1N both follow the given expression."""
    lines = [".subckt zh_dac_logic CLK RSTN PD DP DN Q QB P1 P2 S1P S1PB S1N S1NB S2P S2PB S2N S2NB RST RSTB BS VDD VSS",
             f"bs1p S1P VSS v = {select}", f"bs1n S1N VSS v = {select}", "bs2p S2P VSS v = 0", "bs2n S2N VSS v = 0"]
    lines += [f"r{name.lower()} {name} VSS 1meg" for name in "S1PB S1NB S2PB S2NB RST RSTB BS".split()]
    return "\n".join(lines + [".ends", ""])


OTHER_CELLS = """
.subckt zh_comparator INP INN STROBE DP DN Q QB VDD VSS
rs STROBE VSS 1meg
bdp DP VSS v = v(STROBE)
rdn DN VSS 1meg
bq Q VSS v = v(VDD)
rqb QB VSS 1meg
.ends
.subckt zh_switch_l A B EN ENB VDD VSS
r1 A B 1meg
.ends
.subckt zh_switch_s A B EN ENB VDD VSS
r1 A B 1meg
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
ry Y VSS 1meg
.ends
.subckt cparasitic PLUS MINUS c=1f
c1 PLUS MINUS {c}
.ends
"""


class Sweep:
    """The whole sweep through benches/clockgen_pd.py: its figures as the bench prints them
    (and an error line where it fails), and the text of every chunk's log."""

    def __init__(self, tmp_path, cells, deck_text=None):
        source = tmp_path / "clockgen_pd.sp"
        source.write_text(deck_text or DECK.read_text())
        header = tmp_path / "header.spice"
        header.write_text(".param vdd=1.2\n.temp 27\n.option method=gear\n")
        netlist = tmp_path / "cells.spice"
        netlist.write_text(cells)
        try:
            values, _ = clockgen_pd.sweep(header, netlist, tmp_path / "run", deck=source)
            self.text = "\n".join(f"{name} = {value}" for name, value in values.items())
        except decks.BenchError as failure:
            self.text = f"error: {failure}\nviolations = failed"
        self.logs = "\n".join(log.read_text() for log in sorted((tmp_path / "run").glob("*.log")))


def run(tmp_path, cells, deck_text=None):
    sweep = Sweep(tmp_path, cells, deck_text)
    return sweep.logs + "\n" + sweep.text


def test_clean_generator_sweeps_every_edge(tmp_path):
    figures = decks.read_figures(run(tmp_path, OTHER_CELLS + clockgen() + logic()), FIGURES)
    assert figures["edges"] == 280
    assert figures["gap_ns"] == pytest.approx(1.6, abs=0.05)
    assert figures["violations"] == 0


# A plain gate cuts phase 1 once PD passes half supply, 1 ns into its ramp. After a
# rising CLK edge that leaves pulses of offset - 0.8 ns, shorter than the 1.6 ns gap
# for the offsets 1, 1.5 and 2 ns.
def test_plain_gate_runts_are_counted(tmp_path):
    gate = step("0.5 * v(VDD) - v(PD)")
    text = run(tmp_path, OTHER_CELLS + clockgen(gate) + logic())
    figures = decks.read_figures(text, FIGURES)
    assert figures["short_edges"] == 3
    assert figures["overlap_edges"] == 0
    assert figures["violations"] == 3
    assert "PD edge 0 (0 rising, 1 falling) 1.5 ns after CLK edge 0" in text


# Both cases below overlap after each of the 140 rising PD edges. The falling PD
# edges 1 and 1.5 ns after a falling CLK edge start an overlap of their own, because
# PD is still above 0.6 VDD when phase 2 comes on 1.8 ns into the CLK ramp.
def test_phase_overlap_is_counted(tmp_path):
    text = run(tmp_path, OTHER_CELLS + clockgen(hold="v(PD) / v(VDD)") + logic())
    figures = decks.read_figures(text, FIGURES + ("sweep_gap_ns",))
    assert figures["overlap_edges"] == 142
    assert figures["sweep_gap_ns"] < -1000
    assert figures["violations"] == 142
    assert "PD edge 1 (0 rising, 1 falling) 1.5 ns after CLK edge 1" in text


def test_select_overlap_is_counted_once_per_edge(tmp_path):
    figures = decks.read_figures(run(tmp_path, OTHER_CELLS + clockgen() + logic("v(P2) * v(PD) / v(VDD)")), FIGURES)
    assert figures["select_edges"] == 142
    assert figures["overlap_edges"] == 0
    assert figures["violations"] == 142


def test_missing_cell_fails(tmp_path):
    with pytest.raises(decks.BenchError):
        decks.read_figures(run(tmp_path, OTHER_CELLS + clockgen()), ("violations",))


def test_edges_that_never_come_fail(tmp_path):
    text = DECK.read_text()
    assert text.count("alter @vpd[pwl] = wave") == 1
    output = run(tmp_path, OTHER_CELLS + clockgen() + logic(), text.replace("alter @vpd[pwl] = wave", ""))
    assert "violations = failed" in output
    with pytest.raises(decks.BenchError):
        decks.read_figures(output, ("violations",))


def stopped_log():
    return "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"


def chunk_log(violations=0, gap=3.7):
    values = {"edges": 40, "edges_designed": 40, "overlap_edges": violations, "select_edges": 0,
              "short_edges": 0, "before_sweep": 0, "violations": violations, "gap_ns": gap,
              "sweep_gap_ns": gap, "shortest_pulse_ns": 1000}
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_a_stopped_chunk_reruns_with_the_next_step(tmp_path):
    logs = iter([chunk_log(), stopped_log(), stopped_log(), chunk_log(2, 2.5)])
    steps = []

    def simulate(deck_file, folder):
        steps.append(deck_file.read_text().split(".csparam maxstep=")[1].split()[0])
        return next(logs)

    (tmp_path / "h.spice").write_text("")
    (tmp_path / "c.spice").write_text("")
    values, restarts = clockgen_pd.sweep(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "run",
                                         chunks=2, simulate=simulate, report=lambda text: None)
    assert restarts == 2
    assert steps == ["2e-07", "2e-07", "1.5e-07", "1e-07"]
    assert values["edges"] == 80
    assert values["violations"] == 2
    assert values["gap_ns"] == pytest.approx(2.5)


def test_combine_takes_sums_and_least_in_either_order():
    first, second = decks.read_figures(chunk_log(1, 3.0), clockgen_pd.COUNTS + clockgen_pd.LEAST), \
        decks.read_figures(chunk_log(0, 2.0), clockgen_pd.COUNTS + clockgen_pd.LEAST)
    for order in ([first, second], [second, first]):
        values = clockgen_pd.combine(order)
        assert values["violations"] == 1
        assert values["edges"] == 80
        assert values["gap_ns"] == pytest.approx(2.0)
    with pytest.raises(decks.BenchError):
        clockgen_pd.combine([])


def test_a_chunk_that_always_stops_fails(tmp_path):
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "c.spice").write_text("")
    with pytest.raises(decks.BenchError):
        clockgen_pd.sweep(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "run", chunks=1,
                          simulate=lambda deck, folder: stopped_log(), report=lambda text: None)


def test_a_garbled_chunk_log_fails():
    with pytest.raises(decks.BenchError):
        clockgen_pd.chunk_figures(chunk_log().replace("gap_ns = 3.7", "gap_ns = x"))
    with pytest.raises(decks.BenchError):
        clockgen_pd.chunk_figures("edges = 30\nviolations = failed\n")
