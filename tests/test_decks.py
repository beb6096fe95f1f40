from pathlib import Path

import pytest

from tools import decks as bench

ROOT = Path(__file__).resolve().parents[1]

LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xint1.xota.zn
gain_db = 88.5746
gain_swing_db = 87.6211
gain_db = 88.0
"""


def test_last_value_of_each_figure():
    figures = bench.read_figures(LOG, ("gain_db", "gain_swing_db"))
    assert figures["gain_db"] == 88.0
    assert figures["gain_swing_db"] == pytest.approx(87.6211)


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.read_figures(LOG, ("gain_db", "offset_mv"))


def test_garbled_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.read_figures("gain_db = 8x.5\n", ("gain_db",))


@pytest.mark.parametrize("line", [
    "Error: no such vector ugf1",
    "doAnalyses: TRAN:  Timestep too small; time = 2.00028e-05",
    "tran simulation(s) aborted",
    "run stopped at 0.000473129 s",
])
def test_simulator_failure_fails(line):
    with pytest.raises(bench.BenchError):
        bench.read_figures(LOG + line + "\n", ("gain_db",))


def test_deck_gets_header_and_cells_after_its_title(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("* x: title\n.include $ROOT/spice/zh_int1.spice\n.end\n")
    text = bench.compose_deck(deck, "/h/header.spice", "/h/cells.spice").splitlines()
    assert text[:3] == ["* x: title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert text[3] == f".include {ROOT}/spice/zh_int1.spice"


CYCLES_HEADER = "cycle y2_v y1_v bs\n"


def test_reads_counted_decisions(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text(CYCLES_HEADER + "0 0.1 -0.2 1\n1 -0.05 0.1 0\n2 0.02 0.3 1\n")
    rows = bench.read_cycles(path, cycles=3)
    assert rows == [(0, 0.1, -0.2, 1), (1, -0.05, 0.1, 0), (2, 0.02, 0.3, 1)]


@pytest.mark.parametrize("text", ["", CYCLES_HEADER, CYCLES_HEADER + "0 0.1 -0.2 1\n",
                                  CYCLES_HEADER + "0 0.1 -0.2 1\n1 0.1 -0.2 2\n",
                                  CYCLES_HEADER + "0 0.1 -0.2 1\n1 0.1 x 0\n",
                                  "cycle y1_v y2_v bs\n0 0.1 -0.2 1\n1 0.1 -0.2 0\n"])
def test_garbled_or_short_cycles_fail(tmp_path, text):
    path = tmp_path / "cycles.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench.read_cycles(path, cycles=2)


def test_environment_must_name_header_and_cells(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    with pytest.raises(bench.BenchError):
        bench.signoff_environment("build/x")


def test_environment_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/h/run")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert bench.signoff_environment("build/x") == ("/h/header.spice", "/h/cells.spice", Path("/h/run"), 7)
