import sys
import tomllib
from pathlib import Path

import pytest

from tools import decks

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import clockgen_pd  # noqa: E402

DECK = ROOT / "benches" / "clockgen_pd.sp"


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
    """Every chunk of the sweep through benches/clockgen_pd.py, one run each as signoff places
    them: the figures of each chunk, the failures, and the text of every log."""

    def __init__(self, tmp_path, cells, deck_text=None):
        source = tmp_path / "clockgen_pd.sp"
        source.write_text(deck_text or DECK.read_text())
        header = tmp_path / "header.spice"
        header.write_text(".param vdd=1.2\n.temp 27\n.option method=gear\n")
        netlist = tmp_path / "cells.spice"
        netlist.write_text(cells)
        self.chunks, self.failures = [], []
        for chunk in range(clockgen_pd.CHUNKS):
            try:
                values, _ = clockgen_pd.run_chunk(header, netlist, tmp_path / f"chunk{chunk}", chunk, deck=source,
                                                  report=lambda text: None)
                self.chunks.append(values)
            except decks.BenchError as failure:
                self.failures.append(str(failure))
        self.logs = "\n".join(log.read_text() for log in sorted(tmp_path.glob("chunk*/*.log")))

    def each(self, name):
        assert not self.failures, self.failures
        return [values[name] for values in self.chunks]


def test_clean_generator_sweeps_every_edge(tmp_path):
    sweep = Sweep(tmp_path, OTHER_CELLS + clockgen() + logic())
    assert sweep.each("edges") == [40] * 7
    assert sweep.each("edges_designed") == [40] * 7
    assert sweep.each("gap_ns") == pytest.approx([1.6] * 7, abs=0.05)
    assert sweep.each("violations") == [0] * 7


# A plain gate cuts phase 1 once PD passes half supply, 1 ns into its ramp. After a
# rising CLK edge that leaves pulses of offset - 0.8 ns, shorter than the 1.6 ns gap
# for the offsets 1, 1.5 and 2 ns, which are all trials of chunk 0.
def test_plain_gate_runts_are_counted(tmp_path):
    gate = step("0.5 * v(VDD) - v(PD)")
    sweep = Sweep(tmp_path, OTHER_CELLS + clockgen(gate) + logic())
    assert sweep.each("short_edges") == [3, 0, 0, 0, 0, 0, 0]
    assert sweep.each("overlap_edges") == [0] * 7
    assert sweep.each("violations") == [3, 0, 0, 0, 0, 0, 0]
    assert "PD edge 0 (0 rising, 1 falling) 1.5 ns after CLK edge 0" in sweep.logs


# Both cases below overlap after each of the 140 rising PD edges, 20 a chunk. The
# falling PD edges 1 and 1.5 ns after a falling CLK edge (trials 72 and 73, in chunk
# 3) start an overlap of their own, because PD is still above 0.6 VDD when phase 2
# comes on 1.8 ns into the CLK ramp.
def test_phase_overlap_is_counted(tmp_path):
    sweep = Sweep(tmp_path, OTHER_CELLS + clockgen(hold="v(PD) / v(VDD)") + logic())
    assert sweep.each("overlap_edges") == [20, 20, 20, 22, 20, 20, 20]
    assert max(sweep.each("sweep_gap_ns")) < -1000
    assert sweep.each("violations") == [20, 20, 20, 22, 20, 20, 20]
    assert "PD edge 1 (0 rising, 1 falling) 1.5 ns after CLK edge 1" in sweep.logs


def test_select_overlap_is_counted_once_per_edge(tmp_path):
    sweep = Sweep(tmp_path, OTHER_CELLS + clockgen() + logic("v(P2) * v(PD) / v(VDD)"))
    assert sweep.each("select_edges") == [20, 20, 20, 22, 20, 20, 20]
    assert sweep.each("overlap_edges") == [0] * 7
    assert sweep.each("violations") == [20, 20, 20, 22, 20, 20, 20]


def test_missing_cell_fails(tmp_path):
    sweep = Sweep(tmp_path, OTHER_CELLS + clockgen())
    assert len(sweep.failures) == 7
    assert not sweep.chunks


def test_edges_that_never_come_fail(tmp_path):
    text = DECK.read_text()
    assert text.count("alter @vpd[pwl] = wave") == 1
    sweep = Sweep(tmp_path, OTHER_CELLS + clockgen() + logic(), text.replace("alter @vpd[pwl] = wave", ""))
    assert sweep.failures == ["the chunk swept fewer PD edges than designed"] * 7
    assert "violations = failed" in sweep.logs


def test_the_row_runs_every_chunk_once():
    rows = tomllib.loads((ROOT / "signoff" / "parts" / "logic.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "clockgen_pd_sweep")
    assert row["at"] == {"chunk": list(range(clockgen_pd.CHUNKS))}
    assert clockgen_pd.CHUNKS * clockgen_pd.EDGES_PER_CHUNK == 280


def test_chunk_index_from_the_environment():
    for text, chunk in (("0", 0), ("3", 3), ("6", 6), ("2.0", 2), (" 5 ", 5)):
        assert clockgen_pd.chunk_index({"SIGNOFF_CHUNK": text}) == chunk


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_CHUNK": ""}, {"SIGNOFF_CHUNK": "x"},
                                         {"SIGNOFF_CHUNK": "1.5"}, {"SIGNOFF_CHUNK": "nan"},
                                         {"SIGNOFF_CHUNK": "inf"}, {"SIGNOFF_CHUNK": "1 2"},
                                         {"SIGNOFF_CHUNK": "7"}, {"SIGNOFF_CHUNK": "-1"},
                                         {"SIGNOFF_CHUNK": "70"}, {"SIGNOFF_VDD": "1.2"}])
def test_a_missing_garbled_or_out_of_range_chunk_index_fails(environment):
    with pytest.raises(decks.BenchError):
        clockgen_pd.chunk_index(environment)


def test_chunk_deck_sets_chunk_and_step_once():
    text = DECK.read_text()
    deck = clockgen_pd.chunk_deck(text, 5, 70e-9)
    assert ".csparam chunk=5\n" in deck and ".csparam maxstep=7e-08\n" in deck
    with pytest.raises(decks.BenchError):
        clockgen_pd.chunk_deck(text.replace(".csparam maxstep=", "* maxstep="), 5, 70e-9)
    with pytest.raises(decks.BenchError):
        clockgen_pd.chunk_deck(text + ".csparam chunk=0\n", 5, 70e-9)


def stopped_log():
    return "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"


def chunk_log(violations=0, gap=3.7, edges=40, designed=40):
    values = {"edges": edges, "edges_designed": designed, "overlap_edges": violations, "select_edges": 0,
              "short_edges": 0, "before_sweep": 0, "violations": violations, "gap_ns": gap,
              "sweep_gap_ns": gap, "shortest_pulse_ns": 1000}
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def stop_free(line):
    """A printed line that signoff does not take for an ngspice error."""
    return "timestep too small" not in line.lower() and not line.lower().lstrip().startswith("error")


class FakeSimulator:
    """Hands out the given logs in turn and keeps the chunk and step limit of each deck."""

    def __init__(self, logs):
        self.logs = iter(logs)
        self.decks = []

    def __call__(self, deck_file, folder):
        text = deck_file.read_text()
        chunk = text.split(".csparam chunk=")[1].split()[0]
        step = text.split(".csparam maxstep=")[1].split()[0]
        self.decks.append((deck_file.name, chunk, step))
        return next(self.logs)


def empty_cells(tmp_path):
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "c.spice").write_text("")
    return tmp_path / "h.spice", tmp_path / "c.spice"


def test_a_stopped_chunk_reruns_with_the_next_step(tmp_path):
    simulate = FakeSimulator([stopped_log(), stopped_log(), chunk_log(2, 2.5)])
    reports = []
    values, restarts = clockgen_pd.run_chunk(*empty_cells(tmp_path), tmp_path / "run", 4, simulate=simulate,
                                             report=reports.append)
    assert simulate.decks == [("chunk4_0.sp", "4", "2e-07"), ("chunk4_1.sp", "4", "1.5e-07"),
                              ("chunk4_2.sp", "4", "1e-07")]
    assert restarts == 2
    assert values["edges"] == 40
    assert values["violations"] == 2
    assert values["gap_ns"] == pytest.approx(2.5)
    assert len(reports) == 2
    assert "200 ns" in reports[0] and "150 ns" in reports[1]
    assert all(stop_free(line) for line in reports)


def test_a_chunk_that_always_stops_fails(tmp_path):
    simulate = FakeSimulator([stopped_log()] * len(clockgen_pd.STEPS))
    reports = []
    with pytest.raises(decks.BenchError):
        clockgen_pd.run_chunk(*empty_cells(tmp_path), tmp_path / "run", 0, simulate=simulate,
                              report=reports.append)
    assert [step for _, _, step in simulate.decks] == [f"{step:.4g}" for step in clockgen_pd.STEPS]
    assert len(reports) == len(clockgen_pd.STEPS)


def test_a_chunk_with_fewer_edges_fails(tmp_path):
    for log in (chunk_log(edges=38), chunk_log(edges=41), chunk_log(edges=30, designed=30),
                chunk_log().replace("violations = 0", "violations = failed")):
        with pytest.raises(decks.BenchError):
            clockgen_pd.run_chunk(*empty_cells(tmp_path), tmp_path / "run", 1, simulate=FakeSimulator([log]),
                                  report=lambda text: None)


def test_a_garbled_chunk_log_fails():
    with pytest.raises(decks.BenchError):
        clockgen_pd.chunk_figures(chunk_log().replace("gap_ns = 3.7", "gap_ns = x"))
    with pytest.raises(decks.BenchError):
        clockgen_pd.chunk_figures(chunk_log().replace("shortest_pulse_ns = 1000\n", ""))
    with pytest.raises(decks.BenchError):
        clockgen_pd.chunk_figures("Error: unknown subckt: xclock\n" + chunk_log())


def signoff_run(tmp_path, monkeypatch, chunk):
    header, netlist = empty_cells(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    if chunk is None:
        monkeypatch.delenv("SIGNOFF_CHUNK", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CHUNK", chunk)


def test_a_run_prints_its_chunk_figures_and_the_stop_in_other_words(tmp_path, monkeypatch, capsys):
    signoff_run(tmp_path, monkeypatch, "3.0")
    simulate = FakeSimulator([stopped_log(), chunk_log(1, 2.5)])
    assert clockgen_pd.main(simulate=simulate) == 0
    output = capsys.readouterr().out
    assert [chunk for _, chunk, _ in simulate.decks] == ["3", "3"]
    values = decks.read_figures(output, clockgen_pd.FIGURES + ("restarts", "cpu_min"))
    assert values["edges"] == 40
    assert values["violations"] == 1
    assert values["gap_ns"] == pytest.approx(2.5)
    assert values["restarts"] == 1
    assert values["cpu_min"] >= 0
    assert "chunk 3 stopped" in output
    assert all(stop_free(line) for line in output.splitlines())


@pytest.mark.parametrize("chunk, logs", [(None, []), ("7", []), ("2", [stopped_log()] * len(clockgen_pd.STEPS)),
                                         ("2", [chunk_log(edges=39)])])
def test_a_failed_run_says_so_and_exits_non_zero(tmp_path, monkeypatch, capsys, chunk, logs):
    signoff_run(tmp_path, monkeypatch, chunk)
    assert clockgen_pd.main(simulate=FakeSimulator(logs)) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("error: ")
    assert all(stop_free(line) for line in lines[:-1])
    assert not any(line.startswith("violations = ") for line in lines)
