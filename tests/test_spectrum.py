import math

import numpy as np
import pytest

from tools import spectrum

LENGTH = 2**16


def sine_plus_noise(amplitude, sigma, bin_index=61, seed=7, dc=0.0):
    n = np.arange(LENGTH)
    rng = np.random.default_rng(seed)
    return dc + amplitude * np.sin(2 * np.pi * bin_index * n / LENGTH + 0.3) + rng.normal(0, sigma, LENGTH)


def test_known_snr():
    # in-band noise is sigma^2 * 256 bins / 32768 bins = sigma^2 / 128
    amplitude, sigma = 0.5, 1e-3
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 / 128))
    result = spectrum.sndr(sine_plus_noise(amplitude, sigma))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["signal_power"] == pytest.approx(amplitude**2 / 2, rel=1e-3)
    assert result["signal_hz"] == pytest.approx(61 * 256e3 / LENGTH)


def test_twice_the_noise_power_reads_3_db_lower():
    quiet = spectrum.sndr(sine_plus_noise(0.5, 1e-3))["sndr_db"]
    loud = spectrum.sndr(sine_plus_noise(0.5, 1e-3 * math.sqrt(2)))["sndr_db"]
    assert quiet - loud == pytest.approx(3.01, abs=0.3)


def test_band_edge_counts():
    # twice the band holds twice the white noise
    record = sine_plus_noise(0.5, 1e-3)
    narrow = spectrum.sndr(record)["sndr_db"]
    wide = spectrum.sndr(record, band=(0.5, 2e3))["sndr_db"]
    assert narrow - wide == pytest.approx(3.01, abs=0.5)


def test_noise_above_the_band_is_ignored():
    n = np.arange(LENGTH)
    record = sine_plus_noise(0.5, 1e-3) + 0.1 * np.sin(2 * np.pi * 2001 * n / LENGTH)
    assert spectrum.sndr(record)["sndr_db"] == pytest.approx(spectrum.sndr(sine_plus_noise(0.5, 1e-3))["sndr_db"], abs=0.05)


def test_harmonic_counts_as_distortion():
    n = np.arange(LENGTH)
    record = sine_plus_noise(0.5, 1e-6) + 0.5e-3 * np.sin(2 * np.pi * 183 * n / LENGTH)
    result = spectrum.sndr(record)
    # the left-out bins are filled at the mean of the counted ones, harmonic included
    expected = 60.0 - 10 * math.log10(result["band_bins"] / result["noise_bins"])
    assert result["sndr_db"] == pytest.approx(expected, abs=0.05)


def test_offset_is_not_noise():
    clean = spectrum.sndr(sine_plus_noise(0.5, 1e-3))["sndr_db"]
    offset = spectrum.sndr(sine_plus_noise(0.5, 1e-3, dc=0.01))["sndr_db"]
    assert offset == pytest.approx(clean, abs=0.1)


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(np.zeros(1000))


def test_nan_fails():
    record = sine_plus_noise(0.5, 1e-3)
    record[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr(record)


def test_signal_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(sine_plus_noise(0.5, 1e-3), signal_hz=5e3)


def test_coherent_frequency_is_an_odd_bin():
    frequency = spectrum.coherent_frequency(250.0, LENGTH)
    bin_index = frequency * LENGTH / 256e3
    assert bin_index == pytest.approx(round(bin_index))
    assert round(bin_index) % 2 == 1
    assert abs(frequency - 250.0) < 2 * 256e3 / LENGTH
