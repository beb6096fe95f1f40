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

def fake_raw(path, time, values):
    header = ("Title: fake\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              f"No. Points: {time.size}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    table = np.column_stack([time, values]).astype("<f8")
    Path(path).write_bytes(header.encode() + table.tobytes())


class FakeSimulator:
    """Stands in for ngspice. v(out) starts at its .ic value (0 without one) and rises by
    1 V a microsecond, so a correctly joined run has v(out) = time / 1 us. The chunks in
    stops end at the given time into the chunk, on an uneven grid of time points."""

    def __init__(self, stops=None, state=True, stop_file="good"):
        self.stops = dict(stops or {})
        self.state = state
        self.stop_file = stop_file
        self.decks = []

    def __call__(self, deck_file, folder):
        name = Path(deck_file).stem
        self.decks.append(name)
        if name == "nodes":
            return "    out : voltage, real, 1 long\n"
        text = Path(deck_file).read_text()
        length = float(text.split("\ntran ")[1].split()[1])
        initial = float(text.split(".ic v(out)=")[1].split()[0]) if ".ic v(out)=" in text else 0.0
        if name not in self.stops:
            time = np.linspace(0, length, 11)
            fake_raw(Path(folder) / f"{name}.raw", time, initial + time * 1e6)
            state = f"state0 = {initial + length * 1e6!r}\n" if self.state else ""
            return f"chunk_end = {length!r}\n{state}"

        # uneven steps, none of them on a round time
        at = self.stops[name]
        time = np.sort(np.concatenate([[0.0, at], at * np.linspace(0.013, 0.991, 37) ** 1.3]))
        fake_raw(Path(folder) / f"{name}.raw", time, initial + time * 1e6)
        stop_raw = Path(folder) / f"{name}_stop.raw"
        if f"write {stop_raw.name}" in text and self.stop_file != "missing":
            fake_raw(stop_raw, time, initial + time * 1e6)
            if self.stop_file == "garbled":
                stop_raw.write_bytes(stop_raw.read_bytes()[:-12])
        return f"doAnalyses: TRAN:  Timestep too small; time = {at!r}\nchunk_end = {at!r}\n"


def tran_length(path):
    return float(path.read_text().split("\ntran ")[1].split()[1])


def test_stopped_chunk_reruns_with_the_next_step(tmp_path):
    simulator = FakeSimulator(stops={"chunk01_0": 1e-7})
    lines = []
    run = restart.run(SC_DECK, 3e-6, [1.8e-6], ["v(out)"], tmp_path, simulate=simulator,
                      report=lines.append)
    assert run.chunks == 2
    assert run.restarts == 1
    assert simulator.decks == ["nodes", "chunk00_0", "chunk01_0", "chunk01_1"]
    assert "tran 2e-09 1.2e-06 0 3.7e-08" in (tmp_path / "chunk01_1.sp").read_text()
    assert ".ic v(out)=1.8" in (tmp_path / "chunk01_1.sp").read_text()
    # without restart points no stop state is written
    assert "_stop.raw" not in (tmp_path / "chunk01_0.sp").read_text()
    stops = [line for line in lines if "stopped" in line]
    assert len(stops) == 1 and "40 ns" in stops[0] and "37 ns" in stops[0]
    assert "at 1.900 us" in stops[0] and "reruns from the chunk's start at 1.80000 us" in stops[0]
    assert run.waves.time[-1] == pytest.approx(3e-6)


def test_stop_restarts_from_the_point_before_the_latest_instant(tmp_path):
    simulator = FakeSimulator(stops={"chunk00_0": 2.1e-6})
    lines = []
    run = restart.run(SC_DECK, 3e-6, [], ["v(out)"], tmp_path, simulate=simulator, report=lines.append,
                      restart_points=[0.75e-6, 1.75e-6, 2.75e-6])
    assert simulator.decks == ["nodes", "chunk00_0", "chunk00_1"]
    assert (run.chunks, run.restarts) == (1, 1)

    # the origin is the stopped attempt's own last point at or before 1.75 us
    at = 2.1e-6
    grid = np.sort(np.concatenate([[0.0, at], at * np.linspace(0.013, 0.991, 37) ** 1.3]))
    origin = grid[grid <= 1.75e-6][-1]
    assert 1.70e-6 < origin < 1.75e-6
    assert run.events[0][3] == origin
    assert tran_length(tmp_path / "chunk00_1.sp") == pytest.approx(3e-6 - origin, rel=1e-11)
    assert f".ic v(out)={origin * 1e6:.12g}" in (tmp_path / "chunk00_1.sp").read_text()
    assert "before the instant at 1.75000 us with 37 ns" in lines[0]
    assert not list(tmp_path.glob("*_stop.raw"))

    # one waveform without a gap, a repeat or a step back
    time, out = run.waves.time, run.waves["v(out)"]
    assert time[0] == 0 and time[-1] == pytest.approx(3e-6)
    assert np.all(np.diff(time) > 0)
    assert np.diff(time).max() < 0.15e-6
    assert out == pytest.approx(time * 1e6, abs=1e-9)
    assert np.count_nonzero(time == origin) == 1
    # from the stopped attempt up to the origin, then only the new chunk's points
    assert np.all(time[time > origin] - origin >= (3e-6 - origin) / 10 * (1 - 1e-9))


def test_second_stop_restarts_from_a_later_instant(tmp_path):
    simulator = FakeSimulator(stops={"chunk00_0": 1.2e-6, "chunk00_1": 2.1e-6})
    run = restart.run(SC_DECK, 3e-6, [], ["v(out)"], tmp_path, simulate=simulator, report=lambda line: None,
                      restart_points=[0.75e-6, 1.75e-6, 2.75e-6])
    assert simulator.decks == ["nodes", "chunk00_0", "chunk00_1", "chunk00_2"]
    first, second = run.events[0][3], run.events[1][3]
    assert 0.70e-6 < first <= 0.75e-6 and 2.70e-6 < second <= 2.75e-6
    assert "tran 2e-09" in (tmp_path / "chunk00_2.sp").read_text()
    assert tran_length(tmp_path / "chunk00_2.sp") == pytest.approx(3e-6 - second, rel=1e-11)
    assert np.all(np.diff(run.waves.time) > 0)
    assert run.waves["v(out)"] == pytest.approx(run.waves.time * 1e6, abs=1e-9)


def test_stop_repeated_from_a_restart_point_retries_it_with_half_the_reltol(tmp_path):
    # the attempt from the point before 1.75 us stops again before 2.75 us
    simulator = FakeSimulator(stops={"chunk00_0": 2.1e-6, "chunk00_1": 0.3e-6})
    lines = []
    run = restart.run(SC_DECK, 3e-6, [], ["v(out)"], tmp_path, simulate=simulator, report=lines.append,
                      restart_points=[0.75e-6, 1.75e-6, 2.75e-6])
    assert simulator.decks == ["nodes", "chunk00_0", "chunk00_1", "chunk00_2"]
    assert run.restarts == 2
    assert "as it did from the point before 1.75000 us, restarts from that point with 34 ns and reltol 5e-06" \
        in lines[1]
    first, second = ((tmp_path / f"chunk00_{n}.sp").read_text() for n in (1, 2))
    origin = run.events[0][3]
    assert run.events[1][3] == origin
    for deck in (first, second):
        assert f".ic v(out)={origin * 1e6:.12g}" in deck
    assert "\noption reltol" not in first
    assert "option reltol=5e-06\ntran 2e-09" in second
    assert tran_length(tmp_path / "chunk00_2.sp") == pytest.approx(3e-6 - origin, rel=1e-11)
    assert np.all(np.diff(run.waves.time) > 0)
    assert run.waves["v(out)"] == pytest.approx(run.waves.time * 1e6, abs=1e-9)


def test_deck_reltol_is_the_last_one_set():
    assert restart.deck_reltol([".option seed=1 reltol=1e-4 method=gear"]) == 1e-4
    assert restart.deck_reltol([".options reltol=1e-4", "* reltol=1", ".option RELTOL = 2e-5"]) == 2e-5
    assert restart.deck_reltol(["r1 a b 1k"]) == 1e-3
    with pytest.raises(restart.RunError):
        restart.deck_reltol([".option reltol=fast"])


@pytest.mark.parametrize("third, origin", [(2.1e-6, None), (2.9e-6, 2.75e-6), (1.2e-6, 0.75e-6)])
def test_stop_repeated_with_half_the_reltol_goes_back_to_the_chunk_start(tmp_path, third, origin):
    # the attempts from the point before 1.75 us stop again before 2.75 us, also with half the reltol
    simulator = FakeSimulator(stops={"chunk00_0": 2.1e-6, "chunk00_1": 0.3e-6, "chunk00_2": 0.3e-6,
                                     "chunk00_3": third})
    lines = []
    run = restart.run(SC_DECK, 3e-6, [], ["v(out)"], tmp_path, simulate=simulator, report=lines.append,
                      restart_points=[0.75e-6, 1.75e-6, 2.75e-6])
    assert simulator.decks == ["nodes", "chunk00_0", "chunk00_1", "chunk00_2", "chunk00_3", "chunk00_4"]
    assert ("as it did from the point before 1.75000 us, also with reltol halved, reruns from the chunk's "
            "start at 0.00000 us") in lines[2]
    deck = (tmp_path / "chunk00_3.sp").read_text()
    assert tran_length(tmp_path / "chunk00_3.sp") == pytest.approx(3e-6) and ".ic" not in deck
    assert "\noption reltol" not in deck
    # from then on the spent instant and those before it are left out
    # a stop whose latest instant is the spent one reruns from the start, any other restarts
    if origin is None:
        assert "the point before 1.75000 us stopped once already" in lines[3]
        assert tran_length(tmp_path / "chunk00_4.sp") == pytest.approx(3e-6)
    else:
        assert origin - 0.15e-6 < run.events[3][3] <= origin
        assert tran_length(tmp_path / "chunk00_4.sp") == pytest.approx(3e-6 - run.events[3][3], rel=1e-11)
    assert run.restarts == 4
    assert np.all(np.diff(run.waves.time) > 0)
    assert run.waves["v(out)"] == pytest.approx(run.waves.time * 1e6, abs=1e-9)


@pytest.mark.parametrize("points", [[0.75e-6], [2.75e-6], [1.81e-6]])
def test_stop_without_an_instant_in_the_chunk_reruns_from_its_start(tmp_path, points):
    # before the chunk, after the stop, and too close to the chunk's start
    simulator = FakeSimulator(stops={"chunk01_0": 0.5e-6})
    lines = []
    run = restart.run(SC_DECK, 3e-6, [1.8e-6], ["v(out)"], tmp_path, simulate=simulator, report=lines.append,
                      restart_points=points)
    assert simulator.decks == ["nodes", "chunk00_0", "chunk01_0", "chunk01_1"]
    assert run.restarts == 1 and run.events[0][3] is None
    assert tran_length(tmp_path / "chunk01_1.sp") == pytest.approx(1.2e-6)
    assert ".ic v(out)=1.8" in (tmp_path / "chunk01_1.sp").read_text()
    assert "reruns from the chunk's start at 1.80000 us" in lines[1]
    assert np.all(np.diff(run.waves.time) > 0)
    assert run.waves["v(out)"] == pytest.approx(run.waves.time * 1e6, abs=1e-9)


def test_every_step_stopped_fails(tmp_path):
    simulator = FakeSimulator(stops={"chunk00_0": 0.9e-6, "chunk00_1": 0.2e-6})
    with pytest.raises(restart.RunError):
        restart.run(SC_DECK, 1e-6, [], ["v(out)"], tmp_path, steps=[40e-9, 37e-9], simulate=simulator,
                    report=lambda line: None, restart_points=[0.75e-6])
    assert simulator.decks == ["nodes", "chunk00_0", "chunk00_1"]
    assert tran_length(tmp_path / "chunk00_1.sp") < 0.27e-6


@pytest.mark.parametrize("stop_file", ["missing", "garbled"])
def test_bad_stop_state_fails(tmp_path, stop_file):
    simulator = FakeSimulator(stops={"chunk00_0": 2.1e-6}, stop_file=stop_file)
    with pytest.raises(restart.RunError):
        restart.run(SC_DECK, 3e-6, [], ["v(out)"], tmp_path, simulate=simulator, report=lambda line: None,
                    restart_points=[1.75e-6])


def test_stop_state_without_a_node_fails(tmp_path):
    path = tmp_path / "stop.raw"
    time = np.linspace(0, 1e-6, 11)
    fake_raw(path, time, time)
    assert restart.stop_point(path, ["out"], ["v(out)"], [0.5e-6])[1] == pytest.approx(0.5e-6)
    # instants are absolute, the raw file's time starts at the chunk's origin
    instant, offset, state, piece = restart.stop_point(path, ["out"], ["v(out)"], [3.25e-6, 2.35e-6], 2e-6)
    assert (instant, offset) == (2.35e-6, pytest.approx(0.3e-6))
    assert state["out"] == pytest.approx(0.3e-6) and piece["time"][-1] == offset
    with pytest.raises(restart.RunError):
        restart.stop_point(path, ["out", "top"], ["v(out)"], [0.5e-6])
    fake_raw(path, time[::-1].copy(), time)
    with pytest.raises(restart.RunError):
        restart.stop_point(path, ["out"], ["v(out)"], [0.5e-6])


def test_progress_lines(tmp_path, capsys):
    simulator = FakeSimulator(stops={"chunk01_0": 1.0e-6})
    run = restart.run(SC_DECK, 3e-6, [1.8e-6], ["v(out)"], tmp_path, simulate=simulator,
                      restart_points=[1.75e-6, 2.75e-6])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" done")[0] for line in lines if " done " in line] == ["chunk 1 of 2", "chunk 2 of 2"]
    assert len(lines) == run.chunks + run.restarts == 3
    assert "chunk 1 of 2 done at 1.800 us simulated" in lines[0]
    assert "chunk 2 of 2 stopped at 2.800 us" in lines[1]
    assert lines[2].endswith("min of CPU, 1 restart")
    for line in lines:
        assert "=" not in line
        assert not line.lower().startswith("error")
        assert "timestep too small" not in line.lower()


def test_log_without_state_fails(tmp_path):
    with pytest.raises(restart.RunError):
        restart.run(SC_DECK, 3e-6, [1.8e-6], ["v(out)"], tmp_path, simulate=FakeSimulator(state=False))


def test_empty_step_list_fails(tmp_path):
    with pytest.raises(restart.RunError):
        restart.run(SC_DECK, 3e-6, [1.8e-6], ["v(out)"], tmp_path, steps=[], simulate=FakeSimulator())


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "x.raw"
    fake_raw(path, np.linspace(0, 1e-6, 11), np.full(11, 0.5))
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


def test_stopped_chunk_goes_on_from_its_own_point(tmp_path):
    """The accumulator with a loop that cannot settle from 3.3 us, so that every attempt
    stops there: the second attempt must start from the first one's point before 2.75 us."""
    deck = tmp_path / "stop.sp"
    deck.write_text(SC_DECK.read_text().replace(".end\n", "") +
                    "bloop x 0 v = time > 3.3u ? (v(y) > 0.5 ? 0 : 1) : 0\n"
                    "rloop x y 1k\ncloop y 0 1p\n.end\n")
    lines = []
    with pytest.raises(restart.RunError):
        restart.run(deck, 6e-6, [], ["v(acc)"], tmp_path / "run", steps=[20e-9, 18e-9], report=lines.append,
                    restart_points=[0.75e-6, 1.75e-6, 2.75e-6, 3.75e-6])
    assert "chunk 1 of 1 stopped at 3.301 us with a 20 ns step limit" in lines[0]
    assert "before the instant at 2.75000 us with 18 ns" in lines[0]
    assert "stopped at 3.301 us with a 18 ns step limit, the last one" in lines[1]
    assert not list((tmp_path / "run").glob("*_stop.raw"))

    # the restarted attempt's time origin is a computed point of the first attempt
    first = restart.read_raw(tmp_path / "run" / "chunk00_0.raw")
    second = restart.read_raw(tmp_path / "run" / "chunk00_1.raw")
    origin = 6e-6 - tran_length(tmp_path / "run" / "chunk00_1.sp")
    index = np.argmin(abs(first["time"] - origin))
    assert first["time"][index] == pytest.approx(origin, abs=1e-17)
    assert 2.7e-6 < origin <= 2.75e-6
    assert second["v(acc)"][0] == pytest.approx(first["v(acc)"][index], abs=1e-9)
    later = np.linspace(origin, 3.25e-6, 30)
    assert np.interp(later - origin, second["time"], second["v(acc)"]) == pytest.approx(
        np.interp(later, first["time"], first["v(acc)"]), abs=2e-6)


def test_mid_phi2_instants():
    # cycles of 1 us from 2 us; instants at 2.75, 3.75, ... us
    assert restart.mid_phi2_instants(2e-6, 1e-6, 6e-6) == pytest.approx([2.75e-6, 3.75e-6, 4.75e-6, 5.75e-6])
    assert restart.mid_phi2_instants(2e-6, 1e-6, 9e-6, every=3) == pytest.approx([5.75e-6, 8.75e-6])
    # within one period of an event, either side and exactly one period, is left out
    assert restart.mid_phi2_instants(2e-6, 1e-6, 9e-6, clear_of=[5.75e-6]) == pytest.approx(
        [2.75e-6, 3.75e-6, 7.75e-6, 8.75e-6])
    assert restart.mid_phi2_instants(2e-6, 1e-6, 2.5e-6) == []
