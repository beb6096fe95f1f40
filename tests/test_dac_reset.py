from pathlib import Path

import pytest

from tools import decks
from stand_in import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dac_reset.sp"
FIGURES = ("clk_low_ua", "clk_high_ua", "pd_clk_low_ua", "pd_clk_high_ua", "current_ua")

# stand-ins with no transistors, so the deck runs without the kit
OTHER_CELLS = """
.subckt zh_clockgen CLK PD P1 P1B P2 P2B P1E P1EB P2E P2EB STROBE VDD VSS
bp1 P1 VSS v = v(CLK)
bp1e P1E VSS v = v(CLK)
bp2 P2 VSS v = v(VDD) - v(CLK)
bp2e P2E VSS v = v(VDD) - v(CLK)
bp1b P1B VSS v = v(VDD) - v(CLK)
bp1eb P1EB VSS v = v(VDD) - v(CLK)
bp2b P2B VSS v = v(CLK)
bp2eb P2EB VSS v = v(CLK)
bstrobe STROBE VSS v = 0
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
ry Y VSS 1meg
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
ry Y VSS 1meg
.ends
.subckt zh_switch_s A B G GB VDD VSS
r1 A B 1meg
.ends
"""

OUTPUTS = "S1P S1PB S1N S1NB S2P S2PB S2N S2NB RSTB BS".split()


def logic(load, reset="max(v(VDD) - v(RSTN), v(PD))"):
    """Stand-in zh_dac_logic that drives RST from RSTN and PD and draws the given current."""
    lines = [".subckt zh_dac_logic CLK RSTN PD DP DN Q QB P1 P2 S1P S1PB S1N S1NB S2P S2PB S2N S2NB RST RSTB BS VDD VSS",
             f"brst RST VSS v = {reset}"]
    lines += [f"r{name.lower()} {name} VSS 1meg" for name in OUTPUTS]
    if load:
        lines.append(f"bload {load}")
    return "\n".join(lines + [".ends"])


def run(tmp_path, cells, deck_text=None):
    return run_deck(tmp_path, DECK, cells, deck_text)


def by_level(low_ua, high_ua):
    return f"VDD VSS i = {low_ua}u * (1 - v(CLK) / v(VDD)) + {high_ua}u * v(CLK) / v(VDD)"


@pytest.mark.parametrize("low, high", [(0.2, 0.5), (0.5, 0.2)])
def test_worse_level_in_microamps(tmp_path, low, high):
    figures = decks.read_figures(run(tmp_path, OTHER_CELLS + logic(by_level(low, high))), FIGURES)
    assert figures["clk_low_ua"] == pytest.approx(low, rel=1e-3)
    assert figures["clk_high_ua"] == pytest.approx(high, rel=1e-3)
    assert figures["pd_clk_low_ua"] == pytest.approx(low, rel=1e-3)
    assert figures["pd_clk_high_ua"] == pytest.approx(high, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(0.5, rel=1e-3)


def test_power_down_alone_sets_the_figure(tmp_path):
    figures = decks.read_figures(run(tmp_path, OTHER_CELLS + logic("VDD VSS i = 0.1u + 0.3u * v(PD) / v(VDD)")), FIGURES)
    assert figures["clk_low_ua"] == pytest.approx(0.1, rel=1e-3)
    assert figures["pd_clk_high_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(0.4, rel=1e-3)


def test_current_into_the_supply_reads_negative(tmp_path):
    figures = decks.read_figures(run(tmp_path, OTHER_CELLS + logic("VSS VDD i = 0.3u")), FIGURES)
    assert figures["current_ua"] == pytest.approx(-0.3, rel=1e-3)


@pytest.mark.parametrize("cells, reason", [
    (OTHER_CELLS + logic("VDD VSS i = 0.3u", reset="v(RSTN)"), "RST high: 0"),
    (OTHER_CELLS + logic("VDD VSS i = 0.3u", reset="v(VDD) - v(RSTN)"), "RST high: 0"),
    (OTHER_CELLS + logic("VDD VSS i = 0.3u * time / 1u"), "settled: 0"),
    (OTHER_CELLS + logic(None), "metered: 0"),
])
def test_unusable_reading_fails(tmp_path, cells, reason):
    text = run(tmp_path, cells)
    assert reason in text
    assert "current_ua = failed" in text
    with pytest.raises(decks.BenchError):
        decks.read_figures(text, ("current_ua",))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(decks.BenchError):
        decks.read_figures(run(tmp_path, OTHER_CELLS), ("current_ua",))


def test_clock_that_never_stops_fails(tmp_path):
    text = DECK.read_text()
    assert text.count(" 3.906u 2") == 4
    output = run(tmp_path, OTHER_CELLS + logic("VDD VSS i = 0.3u"), text.replace(" 3.906u 2", " 3.906u"))
    assert "CLK held: 0" in output
    assert "current_ua = failed" in output
