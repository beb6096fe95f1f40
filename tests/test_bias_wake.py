import math
import re
from pathlib import Path

import pytest

from tools import decks
from stand_in import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias_wake.sp"

# the op-amp loads as resistors, so the deck runs without the kit
LOAD = """
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0
r1 d s 100k
.ends
"""


def bias(tau="2u", leak="50n", ib1="2u", drift="0"):
    """Stand-in zh_bias: IB1 follows PD low with one time constant, a fixed current flows from VDD."""
    return LOAD + f"""
.subckt zh_bias IB1 IB2 PD VDD VSS
bon on VSS v = v(PD) < 0.5*v(VDD) ? 1 : 0
ron on state 1k
cstate state VSS {{{tau}/1k}}
bib1 VDD IB1 i = {ib1}*v(state)*(1 + {drift}*time)
bib2 VDD IB2 i = 1u*v(state)
bleak VDD VSS i = {leak}
.ends
"""


def run(tmp_path, cells):
    return run_deck(tmp_path, DECK, cells)


def printed(text, name):
    """Every value printed under name, one for each case."""
    return re.findall(rf"^{name} = (\S+)$", text, re.M)


@pytest.mark.parametrize("tau", [2e-6, 4e-6])
def test_wake_time_of_one_time_constant(tmp_path, tau):
    text = run(tmp_path, bias(tau=f"{tau}"))
    wake = [float(value) for value in printed(text, "wake_us")]
    assert wake == pytest.approx([1e6 * tau * math.log(100)] * 2, rel=2e-3)
    assert decks.read_figures(text, ("wake_us",))["wake_us"] == pytest.approx(wake[1])


@pytest.mark.parametrize("leak_na", [50, 100])
def test_supply_current_in_power_down(tmp_path, leak_na):
    text = run(tmp_path, bias(leak=f"{leak_na}n"))
    assert [float(value) for value in printed(text, "pd_idd_na")] == pytest.approx([leak_na] * 2, rel=1e-3)
    assert [float(value) for value in printed(text, "ib1_pd_na")] == pytest.approx([0, 0], abs=1e-3)


# a wake-up too slow for the run, and an IB1 that still drifts at its end
@pytest.mark.parametrize("cells, reason", [
    (bias(tau="30u"), "band entered: 0"),
    (bias(drift="1e3"), "IB1 settled: 0"),
])
def test_unusable_wake_fails(tmp_path, cells, reason):
    text = run(tmp_path, cells)
    assert reason in text
    assert printed(text, "wake_us") == ["failed", "failed"]
    with pytest.raises(decks.BenchError):
        decks.read_figures(text, ("wake_us",))


def test_bias_on_in_power_down_fails(tmp_path):
    cells = bias().replace("v(PD) < 0.5*v(VDD) ? 1 : 0", "v(PD) < 0.5*v(VDD) ? 1 : 0.5")
    text = run(tmp_path, cells)
    assert "running: 0" in text
    assert printed(text, "wake_us") == ["failed", "failed"]


def test_drifting_supply_current_fails(tmp_path):
    text = run(tmp_path, bias(leak="50n*(1 + 0.5*sin(6.2832*time/80u))"))
    assert "PD settled: 0" in text
    assert printed(text, "pd_idd_na") == ["failed", "failed"]
    with pytest.raises(decks.BenchError):
        decks.read_figures(text, ("pd_idd_na",))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(decks.BenchError):
        decks.read_figures(run(tmp_path, LOAD), ("wake_us",))
