import pytest

from benches import modulator, restart_accuracy
from tools import restart

PERIOD = modulator.PERIOD


def test_chunks_end_in_mid_phi2_away_from_the_release():
    ends = modulator.boundaries()
    assert len(ends) == 9
    for end in ends:
        cycles = (end - modulator.CLK_START) / PERIOD
        assert cycles % 1 == pytest.approx(0.75)
        assert abs(cycles - (modulator.RESET_CYCLES + 0.75)) > 1
    assert ends[-1] < modulator.T_STOP
    # a 34-cycle chunk would end exactly at the RSTN release
    assert all(abs(end - 155.74e-6) > 1e-6 for end in modulator.boundaries(chunk_cycles=17))


def rows(y2, y1=None, bits=None):
    y1 = y1 or [0.1] * len(y2)
    bits = bits or [int(v > 0) for v in y2]
    return [(n, a, b, c) for n, (a, b, c) in enumerate(zip(y2, y1, bits))]


def test_states_are_compared_up_to_the_first_near_tie():
    whole = rows([0.2, -0.1, 0.3, 20e-6, 0.1], y1=[0.1, 0.2, 0.3, 0.4, 0.5])
    chunked = rows([0.2, -0.1 + 3e-6, 0.3, 25e-6, 0.4], y1=[0.1, 0.2, 0.3 - 8e-6, 0.4, 0.9])
    for first, second in ((whole, chunked), (chunked, whole)):
        tie, y1, y2, bits = restart_accuracy.compare(first, second)
        assert tie == 3
        assert y1 == pytest.approx(8e-6)
        assert y2 == pytest.approx(3e-6)
        assert bits == 0


def test_different_bits_before_a_tie_are_counted():
    tie, _, _, bits = restart_accuracy.compare(rows([0.2, -0.1]), rows([0.2, -0.1], bits=[1, 1]))
    assert (tie, bits) == (2, 1)


def test_input_override_replaces_its_parameter(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("* x\n.param vin=0.2\nvinp a 0 {0.6 + vin / 2}\n.end\n")
    source = restart.Deck.read(deck, overrides={"vin": -0.35})
    assert source.parameters["vin"] == -0.35
    assert ".param vin=-0.35" in source.text(0.0, ["op"])
    with pytest.raises(restart.RunError):
        restart.Deck.read(deck, overrides={"vcm": 0.6})


def test_restart_points_in_mid_phi2_clear_of_the_release():
    points = modulator.restart_points()
    cycles = [(t - modulator.CLK_START) / PERIOD for t in points]
    assert cycles[0] == pytest.approx(0.75)
    assert all(c % 1 == pytest.approx(0.75) for c in cycles)
    assert all(abs(c - (modulator.RESET_CYCLES + 0.75)) > 1 + 1e-9 for c in cycles)
    assert points[-1] < modulator.T_STOP
    # every cycle from the first to the last, less the three about the release
    assert len(points) == round((points[-1] - points[0]) / PERIOD) + 1 - 3
    # the stop met at slow on sample 1, at a falling CLK edge, goes back to 73.711 us
    assert max(t for t in points if t < 76.645e-6) == pytest.approx(73.7109375e-6)


def test_a_restart_point_moves_the_sources_to_the_right_edges(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.param vdd=1.08\n")
    source = restart.Deck.read(modulator.DECK, header, overrides={"vin": 0.2})
    origin = modulator.restart_points()[13] - 13.2e-9
    lines = source.text(origin, ["op"]).splitlines()
    clock = next(line for line in lines if line.startswith("vclk")).split("(")[1].split()
    assert origin + float(clock[2]) == pytest.approx(modulator.CLK_START + 14 * PERIOD, abs=1e-15)
    reset = next(line for line in lines if line.startswith("vrstn")).split("(")[1].split()
    assert origin + float(reset[2]) == pytest.approx(155.74e-6, abs=1e-15)
    assert "vdd vdd 0 dc" in "\n".join(lines)
