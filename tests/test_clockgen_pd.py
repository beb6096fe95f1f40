import subprocess
from pathlib import Path

import pytest

from tools import decks

ROOT = Path(__file__).resolve().parents[1]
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
"""


def run(tmp_path, cells, deck_text=None):
    source = tmp_path / "clockgen_pd.sp"
    source.write_text(deck_text or DECK.read_text())
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.temp 27\n.option method=gear\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    deck = tmp_path / "run.sp"
    deck.write_text(decks.compose_deck(source, header, netlist))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr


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
