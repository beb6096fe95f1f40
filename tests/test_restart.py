from pathlib import Path

import numpy as np
import pytest

from tools import restart

CASES = Path(__file__).resolve().parent / "cases"
SC_DECK = CASES / "sc_accumulator.sp"
PERIOD = 1e-6



def test_spice_numbers_and_expressions():
    parameters = restart.read_parameters([".param period=3.90625u", ".param start={20u + period / 4}"])
    assert parameters["start"] == pytest.approx(20.9765625e-6)
    assert restart.evaluate("1.5meg", {}) == 1.5e6
    assert restart.evaluate("{2 * period}", parameters) == pytest.approx(7.8125e-6)
    with pytest.raises(restart.RunError):
        restart.evaluate("{nothing + 1}", parameters)


def test_pulse_moves_to_the_next_edge():
    # 1 us period from 0.25 us; at 2.9 us the pulse is low and rises again at 3.25 us
    shifted = restart.shift_pulse([0, 1, 0.25e-6, 1e-9, 1e-9, 0.4e-6, 1e-6], 2.9e-6, "v")
    assert shifted[2] == pytest.approx(0.35e-6)
    assert shifted[6] == 1e-6
    # before the delay only the delay moves
    assert restart.shift_pulse([0, 1, 5e-6, 1e-9, 1e-9, 0.4e-6, 1e-6], 2e-6, "v")[2] == pytest.approx(3e-6)


def test_chunk_inside_a_pulse_fails():
    with pytest.raises(restart.RunError):
        restart.shift_pulse([0, 1, 0.25e-6, 1e-9, 1e-9, 0.4e-6, 1e-6], 2.4e-6, "v")


def test_pwl_keeps_its_value_at_the_new_origin():
    points, constant = restart.shift_pwl([0, 0, 10e-6, 1.2, 20e-6, 0.6], 5e-6, "v")
    assert constant is None
    assert points[0] == (0.0, pytest.approx(0.6))
    assert points[1] == (pytest.approx(5e-6), 1.2)
    assert restart.shift_pwl([0, 0, 10e-6, 1.2], 30e-6, "v") == (None, 1.2)


def test_behavioural_time_is_shifted():
    line = restart.shift_line("b1 0 n i = time < 1u ? 1u : 0", 2e-6, {})
    assert "(time+2e-06) < 1u" in line


def test_unshiftable_source_fails():
    with pytest.raises(restart.RunError):
        restart.shift_line("v1 a 0 sin(0 1 1k)", 1e-6, {})


def test_node_listing_leaves_out_inner_nodes():
    listing = ("    out                 : voltage, real, 1 long\n"
               "    n.xm1.nsg13_lv_nmos#GP: voltage, real, 1 long\n"
               "    v1#branch           : current, real, 1 long\n")
    assert restart.plain_nodes(listing) == ["out"]


# ------------------------------------------------------------ a fake simulator

def fake_raw(path, length, value):
    time = np.linspace(0, length, 11)
    header = ("Title: fake\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              f"No. Points: {time.size}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    table = np.column_stack([time, np.full(time.size, value)]).astype("<f8")
    Path(path).write_bytes(header.encode() + table.tobytes())


class FakeSimulator:
    """Stands in for ngspice: stops the chunks listed in stops, and can drop the state lines."""

    def __init__(self, stops=(), state=True):
        self.stops = set(stops)
        self.state = state
        self.decks = []

    def __call__(self, deck_file, folder):
        name = Path(deck_file).stem
        self.decks.append(name)
        if name == "nodes":
            return "    out : voltage, real, 1 long\n"
        text = Path(deck_file).read_text()
        length = float(text.split("\ntran ")[1].split()[1])
        if name in self.stops:
            return "doAnalyses: TRAN:  Timestep too small; time = 1e-07\nchunk_end = 1e-07\n"
        fake_raw(Path(folder) / f"{name}.raw", length, 0.5)
        return f"chunk_end = {length!r}\n" + ("state0 = 5.000000000000000e-01\n" if self.state else "")


def test_stopped_chunk_reruns_with_the_next_step(tmp_path):
    simulator = FakeSimulator(stops={"chunk01_0"})
    events = []
    run = restart.run(SC_DECK, 3e-6, [1.8e-6], ["v(out)"], tmp_path, simulate=simulator,
                      report=events.append)
    assert run.chunks == 2
    assert run.restarts == 1
    assert simulator.decks == ["nodes", "chunk00_0", "chunk01_0", "chunk01_1"]
    assert "tran 2e-09 1.2e-06 0 3.7e-08" in (tmp_path / "chunk01_1.sp").read_text()
    assert ".ic v(out)=0.5" in (tmp_path / "chunk01_1.sp").read_text()
    assert len(events) == 1 and "40 ns" in events[0]
    # the report must not repeat ngspice's message, which would void the bench's run
    assert "at 0.100 us into the chunk" in events[0]
    assert "timestep" not in events[0].lower()
    assert run.waves.time[-1] == pytest.approx(3e-6)


def test_every_step_stopped_fails(tmp_path):
    simulator = FakeSimulator(stops={"chunk00_0", "chunk00_1"})
    with pytest.raises(restart.RunError):
        restart.run(SC_DECK, 1e-6, [], ["v(out)"], tmp_path, steps=[40e-9, 37e-9], simulate=simulator,
                    report=lambda line: None)


def test_log_without_state_fails(tmp_path):
    with pytest.raises(restart.RunError):
        restart.run(SC_DECK, 3e-6, [1.8e-6], ["v(out)"], tmp_path, simulate=FakeSimulator(state=False))


def test_empty_step_list_fails(tmp_path):
    with pytest.raises(restart.RunError):
        restart.run(SC_DECK, 3e-6, [1.8e-6], ["v(out)"], tmp_path, steps=[], simulate=FakeSimulator())


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "x.raw"
    fake_raw(path, 1e-6, 0.5)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(restart.RunError):
        restart.read_raw(path)


# ------------------------------------------------------------ ngspice itself

def test_chunks_follow_the_whole_run(tmp_path):
    """A switched-capacitor accumulator with a ramp input and a timed injection, cut in
    mid phase 2 of cycles 3 and 6, against the same deck in one run."""
    saves = ["v(acc)", "v(top)"]
    whole = restart.run(SC_DECK, 9e-6, [], saves, tmp_path / "whole", steps=[20e-9])
    chunks = restart.run(SC_DECK, 9e-6, [3.8e-6, 6.8e-6], saves, tmp_path / "chunks", steps=[20e-9])
    assert (whole.chunks, chunks.chunks, chunks.restarts) == (1, 3, 0)
    ends = [(k + 1) * PERIOD - 10e-9 for k in range(8)]
    accumulated = [whole.waves.at("v(acc)", t) for t in ends]
    # the ramp and the injection both leave their mark
    assert max(accumulated) - min(accumulated) > 0.05
    for t, expected in zip(ends, accumulated):
        assert chunks.waves.at("v(acc)", t) == pytest.approx(expected, abs=2e-6)


def test_continuation_lines_are_joined(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("* x\nxamp a b\n+ c d amp\n.control\ntran 1n 1u\n.endc\n.end\n")
    title, body = restart.deck_body(deck)
    assert title == "* x"
    assert body == ["xamp a b c d amp"]


def test_includes_are_read_in_once(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    deck = tmp_path / "x.sp"
    deck.write_text(f"* x\n.include {tmp_path / 'cell.spice'}\nx1 n 0 cell\n.end\n")
    _, body = restart.deck_body(deck)
    assert body == [".subckt cell a b", "r1 a b 1k", ".ends cell", "x1 n 0 cell"]
    deck.write_text("* x\n.include /nowhere/cell.spice\n.end\n")
    with pytest.raises(restart.RunError):
        restart.deck_body(deck)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(restart.RunError):
        restart.read_raw(tmp_path / "none.raw")
