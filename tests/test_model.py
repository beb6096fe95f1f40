import numpy as np
import pytest

from tools import loop, model, spectrum


def test_ideal_model_follows_the_loop_equations():
    # 0.0771 V keeps y2 at least 1.7 mV off zero, so rounding never picks the side
    run = model.run_model(64, dc=0.0771)
    decisions, y1, y2 = loop.run(0.0771 / model.VREF, 64)
    assert list(run.decisions) == decisions
    assert run.y1 == pytest.approx(np.array(y1) * model.VREF, abs=1e-9)
    assert run.y2 == pytest.approx(np.array(y2) * model.VREF, abs=1e-9)


def test_first_decision_after_reset():
    run = model.run_model(2, dc=0.0)
    assert run.y2[0] == pytest.approx(0.125 * 0.4)
    assert run.bits[0] == 1
    assert run.y1[0] == pytest.approx(-0.5 * 0.4)


def test_agreement_case_mean():
    run = model.run_model(256, dc=0.2)
    assert run.mean == pytest.approx(0.5, abs=0.006)
    assert run.y1_max <= 0.5


def test_ideal_sndr_at_minus_6_dbfs():
    length = 2**16
    frequency = spectrum.coherent_frequency(250.0, length)
    run = model.run_model(length, amplitude=0.2, frequency=frequency)
    result = spectrum.sndr(run.decisions, signal_hz=frequency)
    assert 78 < result["sndr_db"] < 95


def test_clip_limits_y1():
    run = model.run_model(256, dc=0.38, parameters={"Y1_CLIP": 0.3})
    assert run.y1_max <= 0.3 + 1e-12


def test_noise_is_seeded():
    first = model.run_model(128, dc=0.1, parameters={"NOISE": 1e-3, "SEED": 5})
    again = model.run_model(128, dc=0.1, parameters={"NOISE": 1e-3, "SEED": 5})
    other = model.run_model(128, dc=0.1, parameters={"NOISE": 1e-3, "SEED": 6})
    assert np.array_equal(first.y1, again.y1)
    assert not np.array_equal(first.y1, other.y1)


def test_unknown_parameter_fails():
    with pytest.raises(ValueError):
        model.run_model(16, parameters={"GAIN": 1.0})


def test_pole_and_gain_from_op_amp_gain():
    # 60 dB with cs = ci / 2 and no parasitic: 1 - p = 0.5 / 1000, 1 - g = 1.5 / 1000
    pole, gain = model.integrator_pole_gain(60.0, ci=2.0, cs=1.0)
    assert 1 - pole == pytest.approx(0.5e-3, rel=0.01)
    assert 1 - gain == pytest.approx(1.5e-3, rel=0.01)
    ideal_pole, _ = model.integrator_pole_gain(200.0, ci=2.0, cs=1.0)
    assert ideal_pole == pytest.approx(1.0, abs=1e-9)


def test_capacitors_from_the_spice_levels():
    c = model.integrator_capacitors()
    assert c["cs1"] / c["ci1"] == pytest.approx(0.5, rel=1e-3)
    assert c["cs2"] / c["ci2"] == pytest.approx(0.25, rel=1e-3)
    assert c["cd2"] / c["ci2"] == pytest.approx(0.125, rel=1e-3)
    assert c["ci2"] == pytest.approx(2e-12, rel=0.01)
    assert c["cs1"] == pytest.approx(3e-12, rel=0.01)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_log(tmp_path / "none.log")


def test_garbled_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("1 0.1 0.2\n0 0.1\n1 0.1 0.2\n")
    with pytest.raises(ValueError):
        model.read_log(log)


def test_short_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("1 0.1 0.2\n0 0.1 0.3\n")
    with pytest.raises(ValueError):
        model.read_log(log, cycles=3)


def test_capacitor_without_size_fails(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text(".subckt cell a b\nxc a b cap_cmim w=10u\n.ends cell\n")
    with pytest.raises(ValueError):
        model.read_capacitors(deck)
