import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pd  # noqa: E402
from tools import figures, loop  # noqa: E402
from tools.restart import Waves  # noqa: E402

TIMES = pd.timing(1.2)


def test_events_in_order_with_room_to_settle():
    order = ["release1", "enter", "stophigh", "stoplow", "resume", "leave", "release2"]
    assert [TIMES[name] for name in order] == sorted(TIMES[name] for name in order)
    for first, last in (("enter", "stophigh"), ("stophigh", "stoplow"), ("stoplow", "resume")):
        assert TIMES[last] - TIMES[first] >= pd.SETTLE + pd.WINDOW + pd.GUARD
    assert TIMES["release2"] - TIMES["leave"] == pytest.approx(34 * TIMES["period"])


def test_chunks_end_clear_of_events():
    t_stop = TIMES["release2"] + 40 * TIMES["period"]
    ends = pd.boundaries(TIMES, t_stop)
    assert ends
    for end in ends:
        assert all(abs(end - TIMES[name]) > TIMES["period"] for name in
                   ("release1", "enter", "stophigh", "stoplow", "resume", "leave", "release2"))


def power_down_waves(levels):
    """i(vdd) drawing each state's current (A) from its start to the next."""
    time = np.arange(0.0, TIMES["resume"] + 1e-6, 0.1e-6)
    current = np.full(time.size, 40e-6)
    for (first, last), level in zip((("enter", "stophigh"), ("stophigh", "stoplow"),
                                     ("stoplow", "resume")), levels):
        current[(time >= TIMES[first]) & (time < TIMES[last])] = level
    cmc_first = np.where(time > TIMES["stoplow"], 0.02, 0.3)
    cmc_second = np.where(time > TIMES["enter"] + 10e-6, 0.08, 0.3)
    return Waves(time, {"i(vdd)": -current, "v(xmod.xint1.xota.cmc)": cmc_first,
                        "v(xmod.xint2.xota.cmc)": cmc_second})


@pytest.mark.parametrize("levels, worst", [((0.2e-6, 0.5e-6, 0.3e-6), "idd_stopped_high_ua"),
                                           ((0.5e-6, 0.2e-6, 0.3e-6), "idd_running_ua"),
                                           ((0.2e-6, 0.3e-6, 0.5e-6), "idd_stopped_low_ua")])
def test_supply_takes_the_worst_state(levels, worst):
    values = pd.supply_figures(power_down_waves(levels), TIMES)
    assert values["idd_max_ua"] == pytest.approx(0.5)
    assert values[worst] == pytest.approx(0.5)
    # the first op-amp's CMC is 0.3 V until the stopped-low state
    assert values["cmc_pd_max_v"] == pytest.approx(0.3)


def resume_waves(bits):
    """RSTN released twice, then the given bits and a y2 of 20 mV at every decision."""
    period = TIMES["period"]
    t_first = TIMES["release2"] + 1.5 * period
    time = np.arange(0.0, t_first + (len(bits) + 2) * period, period / 16)
    rst = np.where((time < TIMES["release1"] + period) | ((time > TIMES["enter"]) & (time < t_first)), 1.2, 0.0)
    cycle = np.floor((time - t_first) / period - 0.5).astype(int)
    bs = np.array([bits[k] if 0 <= k < len(bits) else 0 for k in cycle]) * 1.2
    flat = np.full(time.size, 0.6)
    return Waves(time, {"v(xmod.rst)": rst, "v(bs)": bs, "v(vdd)": np.full(time.size, 1.2),
                        "v(xmod.y1p)": flat, "v(xmod.y1n)": flat,
                        "v(xmod.y2p)": flat + 0.01, "v(xmod.y2n)": flat - 0.01})


def test_resume_counts_differences_from_the_ideal_loop():
    ideal = loop.run(TIMES["vin"] / loop.REFERENCE_V, pd.COMPARED)[0]
    bits = [(d + 1) // 2 for d in ideal]
    values = pd.resume_figures(resume_waves(bits), TIMES)
    assert values["resume_errors"] == 0
    assert values["first_different_decision"] == pd.COMPARED
    assert values["y2_least_mv"] == pytest.approx(20.0)
    assert values["ideal_y2_least_mv"] > 5
    bits[7] = 1 - bits[7]
    bits[20] = 1 - bits[20]
    values = pd.resume_figures(resume_waves(bits), TIMES)
    assert values["resume_errors"] == 2
    assert values["first_different_decision"] == 7


def test_resume_without_a_second_release_fails():
    waves = resume_waves([1] * pd.COMPARED)
    waves.vectors["v(xmod.rst)"] = np.where(waves.time < TIMES["release1"] + TIMES["period"], 1.2, 0.0)
    with pytest.raises(figures.FigureError):
        pd.resume_figures(waves, TIMES)


def test_restart_points_in_mid_phi2_clear_of_events():
    t_stop = TIMES["release2"] + 40 * TIMES["period"]
    points = pd.restart_points(TIMES, t_stop)
    assert len(points) > 100
    for point in points:
        cycles = (point - TIMES["tclk"]) / TIMES["period"]
        assert cycles % 1 == pytest.approx(0.75)
        assert all(abs(point - TIMES[name]) > TIMES["period"] for name in pd.EVENTS)
    # every chunk end is also a restart point
    assert set(pd.boundaries(TIMES, t_stop)) <= set(points)
    assert points[-1] < t_stop
