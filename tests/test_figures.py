import numpy as np
import pytest

from tools import figures
from tools.restart import RunError, Waves

PERIOD = figures.PERIOD



def named(time, vectors):
    return Waves(np.asarray(time, dtype=float), {k: np.asarray(v, dtype=float) for k, v in vectors.items()})


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert figures.crossings(time, values, 0.25, falling=True) == pytest.approx([1.75, 3.75])
    assert figures.crossings(time, values, 0.25, falling=False) == pytest.approx([0.25, 2.25])


def test_average_of_a_ramp():
    run = named([0, 1, 2, 3, 4], {"i(vdd)": [0, -1, -2, -3, -4]})
    assert figures.average(run, "i(vdd)", 1, 3) == pytest.approx(-2.0)


def test_window_outside_the_run_fails():
    run = named([0, 1, 2], {"x": [0, 0, 0]})
    with pytest.raises(figures.FigureError):
        figures.average(run, "x", 1, 5)


def test_overlap_counts_only_both_high():
    time = np.arange(0, 10.5, 0.5)
    first = (time >= 2) & (time <= 6)
    second = (time >= 5) & (time <= 9)
    run = named(time, {"a": first * 1.2, "b": second * 1.2})
    # points 5.0, 5.5 and 6.0 are both high: 1 us of full weight and two half-weight ends
    assert figures.both_high_time(run, "a", "b", 0.6, 0, 10) == pytest.approx(1.5)
    apart = named(time, {"a": first * 1.2, "b": (time >= 7) * 1.2})
    assert figures.both_high_time(apart, "a", "b", 0.6, 0, 10) == 0


@pytest.mark.parametrize("high, low, expected", [(1.0, 0.3, 0.2), (0.9, 0.1, 0.1)])
def test_rail_margin_takes_the_nearer_rail(high, low, expected):
    for order in ((high, low), (low, high)):
        run = named([0, 1, 2], {"p": [0.6, order[0], 0.6], "n": [0.6, order[1], 0.6]})
        assert figures.rail_margin(run, ["p", "n"], 0, 2, 1.2) == pytest.approx(expected)


def test_release_is_the_last_fall():
    run = named([0, 1, 2, 3, 4, 5], {"rst": [1.2, 0, 1.2, 1.2, 0, 0]})
    assert figures.release_time(run, "rst", 0.6) == pytest.approx(3.5)
    with pytest.raises(figures.FigureError):
        figures.release_time(named([0, 1], {"rst": [1.2, 1.2]}), "rst", 0.6)


def modulator_run(bits, y1=0.1, y2=-0.05):
    """BS takes each decision as phi1 ends, half a period into its cycle; y1 and y2 held."""
    step = PERIOD / 8
    time = np.arange(0, (len(bits) + 2) * PERIOD, step)
    cycle = np.floor(time / PERIOD - 0.5).astype(int)
    bs = np.array([bits[k] if 0 <= k < len(bits) else 0 for k in cycle]) * 1.2
    half = np.full(time.size, 0.6)
    return named(time, {"v(bs)": bs, "v(xmod.y1p)": half + y1 / 2, "v(xmod.y1n)": half - y1 / 2,
                        "v(xmod.y2p)": half + y2 / 2, "v(xmod.y2n)": half - y2 / 2})


def test_counted_cycles_read_bits_and_states():
    bits = [1, 1, 0, 1, 0, 0, 1, 1]
    rows = figures.counted_cycles(modulator_run(bits), 0.0, len(bits), 0.6)
    assert [row[3] for row in rows] == bits
    assert rows[0][1] == pytest.approx(-0.05)
    assert rows[0][2] == pytest.approx(0.1)
    assert figures.bitstream_mean(rows) == pytest.approx(0.25)


def test_counted_window_past_the_run_fails():
    with pytest.raises(figures.FigureError):
        figures.counted_cycles(modulator_run([1, 0]), 0.0, 5, 0.6)


def test_missing_vector_fails():
    run = named([0, 1], {"v(bs)": [0, 0]})
    with pytest.raises(RunError):
        figures.counted_cycles(run, 0.0, 1, 0.6)


def offset_run(offset_v, pattern=figures.OFFSET_PATTERN, ib=(0.5, 0.5)):
    """The offset bench's vectors: y1 steps by a1 (d + offset) each cycle from cycle 2."""
    start = 20e-6
    step = PERIOD / 16
    time = np.arange(0, start + 7 * PERIOD + step / 2, step)
    cycle = np.floor((time - start) / PERIOD).astype(int)
    decisions = {k + 2: d for k, d in enumerate(pattern)}
    # y1 settles in mid phi2, well away from the instants at which it is read
    settled = np.floor((time - start) / PERIOD - 0.6).astype(int)
    y1 = np.zeros(time.size)
    for index, k in enumerate(settled):
        y1[index] = sum(0.5 * (0.1 * decisions.get(j, 0) + offset_v) for j in range(2, k + 1))
    s1p = np.array([decisions.get(k, 0) > 0 for k in cycle]) * 1.2
    s1n = np.array([decisions.get(k, 0) < 0 for k in cycle]) * 1.2
    ib1 = np.interp(time, [0, time[-1]], ib)
    return named(time, {"v(y1p)": 0.6 + y1 / 2, "v(y1n)": 0.6 - y1 / 2, "v(s1p)": s1p,
                        "v(s1n)": s1n, "v(ib1)": ib1}), start


@pytest.mark.parametrize("offset_mv", [0.3, -0.15])
def test_offset_known_answer(offset_mv):
    run, start = offset_run(offset_mv * 1e-3)
    assert figures.cds_offset(run, 1.2, start) == pytest.approx(offset_mv, rel=1e-6)


def test_offset_pattern_must_hold():
    run, start = offset_run(0.0, pattern=(1, 1, -1, 1, 1))
    with pytest.raises(figures.FigureError):
        figures.cds_offset(run, 1.2, start)


def test_offset_moving_bias_fails():
    run, start = offset_run(0.0, ib=(0.5, 0.52))
    with pytest.raises(figures.FigureError):
        figures.cds_offset(run, 1.2, start)


def test_cycles_file_round_trip(tmp_path):
    from tools.decks import read_cycles
    rows = [(0, 0.01, -0.02, 1), (1, -0.03, 0.04, 0)]
    figures.write_cycles(tmp_path / "cycles.txt", rows)
    assert read_cycles(tmp_path / "cycles.txt", 2) == rows


def supply_run(levels, step=1e-6):
    """i(vdd) that draws each of levels (A) for 10 us in turn."""
    current = np.repeat(np.asarray(levels, dtype=float), 10)
    time = np.arange(current.size) * step
    return named(time, {"i(vdd)": -current})


def test_settled_supply_reads_the_last_window():
    run = supply_run([5e-6, 1e-7, 1e-7, 1e-7])
    mean, change = figures.settled_supply(run, "i(vdd)", 0.0, 39e-6, 20e-6, 18e-6)
    assert mean == pytest.approx(1e-7)
    assert change == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("levels, sign", [([1e-7, 1e-7, 1e-7, 2e-7], 1), ([1e-7, 1e-7, 1e-7, 0.5e-7], -1)])
def test_settled_supply_shows_a_drift(levels, sign):
    mean, change = figures.settled_supply(supply_run(levels), "i(vdd)", 0.0, 39e-6, 20e-6, 19e-6)
    assert sign * change > 0.2


def test_settled_supply_refuses_a_short_state_or_no_current():
    run = supply_run([1e-7, 1e-7, 1e-7, 1e-7])
    with pytest.raises(figures.FigureError):
        figures.settled_supply(run, "i(vdd)", 20e-6, 39e-6, 20e-6, 10e-6)
    with pytest.raises(figures.FigureError):
        figures.settled_supply(supply_run([-1e-7] * 4), "i(vdd)", 0.0, 39e-6, 20e-6, 10e-6)
    with pytest.raises(RunError):
        figures.settled_supply(run, "i(vss)", 0.0, 39e-6, 20e-6, 10e-6)


def test_decision_differences_count_and_first():
    rows = [(n, 0.0, 0.0, bit) for n, bit in enumerate([1, 0, 0, 1, 1])]
    assert figures.decision_differences(rows, [1, -1, -1, 1, 1]) == (0, 5)
    assert figures.decision_differences(rows, [1, -1, 1, 1, -1]) == (2, 2)
    assert figures.decision_differences(rows, [-1, 1, 1, -1, -1]) == (5, 0)


def test_decision_differences_refuse_a_short_or_garbled_sequence():
    rows = [(n, 0.0, 0.0, bit) for n, bit in enumerate([1, 0, 0])]
    with pytest.raises(figures.FigureError):
        figures.decision_differences(rows, [1, -1])
    with pytest.raises(figures.FigureError):
        figures.decision_differences(rows, [1, 0, -1])
    with pytest.raises(figures.FigureError):
        figures.decision_differences([], [])
