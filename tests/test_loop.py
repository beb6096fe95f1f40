import pytest

from tools import loop


def test_half_scale_mean():
    decisions, _, _ = loop.run(0.5, 256)
    assert loop.mean(decisions) == pytest.approx(0.5, abs=0.006)


def test_sign_follows_input():
    up, _, _ = loop.run(0.3, 256)
    down, _, _ = loop.run(-0.3, 256)
    assert loop.mean(up) == pytest.approx(0.3, abs=0.01)
    assert loop.mean(down) == pytest.approx(-0.3, abs=0.01)


def test_first_decision_after_reset():
    # the forced d = -1 puts +b2 on y2 before the first decision
    decisions, y1, y2 = loop.run(0.0, 2)
    assert y2[0] == pytest.approx(0.125)
    assert decisions[0] == 1
    assert y1[0] == pytest.approx(-0.5)


def test_swing_at_minus_3_dbfs():
    _, y1, y2 = loop.run(0.707, 4096)
    assert max(abs(v) for v in y1) * 0.2 < 0.25
    assert max(abs(v) for v in y2) * 0.2 < 0.13


@pytest.mark.parametrize("x", [0.875, -0.875, 0.3, 0.0771 / 0.4])
def test_int2_scale_keeps_the_bitstream(x):
    # only the sign of y2 is used, so halving c2 and b2 together halves y2 alone
    decisions, y1, y2 = loop.run(x, 256)
    twice, y1_twice, y2_twice = loop.run(x, 256, c2=2 * loop.C2, b2=2 * loop.B2)
    assert decisions == twice
    assert y1 == y1_twice
    assert y2 == pytest.approx([v / 2 for v in y2_twice], abs=1e-12)


def test_near_full_scale_swing():
    # +-0.35 V from reset: y2 peaks at 0.275 V differential at +0.35 V
    for x, peak in ((0.875, 0.275), (-0.875, 0.225)):
        _, _, y2 = loop.run(x, 256)
        assert max(abs(v) for v in y2) * loop.REFERENCE_V == pytest.approx(peak, abs=1e-9)


@pytest.mark.parametrize("bad", [float("nan"), 1.5, -2.0])
def test_input_out_of_range_fails(bad):
    with pytest.raises(ValueError):
        loop.run(bad, 16)


def test_empty_bitstream_fails():
    with pytest.raises(ValueError):
        loop.mean([])
