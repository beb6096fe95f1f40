"""Spectrum and SNDR of a modulator record, in the 0.5 Hz to 1 kHz band at 256 kHz."""

import math

import numpy as np

SAMPLE_RATE = 256e3
BAND = (0.5, 1e3)
MIN_LENGTH = 2**16

# Four-term Blackman-Harris: a coherent tone covers exactly the bins k0-3 .. k0+3
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 5


def blackman_harris(length):
    n = np.arange(length)
    phase = 2 * np.pi * n / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def power_spectrum(samples):
    """One-sided power per bin, scaled so that a sine of amplitude A sums to A^2/2 over its lobe."""
    x = np.asarray(samples, dtype=float)
    window = blackman_harris(len(x))
    spectrum = np.fft.rfft(x * window)
    power = 2 * np.abs(spectrum) ** 2 / (len(x) * np.sum(window**2))
    power[0] /= 2
    return power


def coherent_frequency(target_hz, length, sample_rate=SAMPLE_RATE):
    """Frequency of the odd bin nearest target_hz, so the tone repeats exactly in the record."""
    resolution = sample_rate / length
    bin_index = max(1, int(round(target_hz / resolution)))
    if bin_index % 2 == 0:
        bin_index += 1
    return bin_index * resolution


def sndr(samples, signal_hz=None, sample_rate=SAMPLE_RATE, band=BAND, min_length=MIN_LENGTH):
    """SNDR of a record in dB, with the signal power and the in-band noise and distortion.

    The signal is the in-band bin nearest signal_hz (or the largest in-band bin) and the
    LOBE_BINS on either side. The bins around DC are left out as well, so an offset
    counts neither as signal nor as noise. The noise of the left-out in-band bins is
    taken as the mean of the counted ones. Harmonics stay in the noise.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < min_length:
        raise ValueError(f"need a record of at least {min_length} samples, got {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a value that is not finite")
    low, high = band
    if not 0 <= low < high <= sample_rate / 2:
        raise ValueError(f"band {band} does not fit below {sample_rate / 2} Hz")

    power = power_spectrum(x)
    frequency = np.arange(len(power)) * sample_rate / len(x)
    in_band = (frequency >= low) & (frequency <= high)
    if not in_band.any():
        raise ValueError("no bin falls in the band")

    if signal_hz is None:
        candidates = np.where(in_band & (np.arange(len(power)) > LOBE_BINS))[0]
        signal_bin = int(candidates[np.argmax(power[candidates])])
    else:
        signal_bin = int(round(signal_hz * len(x) / sample_rate))
        if not in_band[signal_bin]:
            raise ValueError(f"signal at {signal_hz} Hz is outside the band")

    index = np.arange(len(power))
    signal_lobe = np.abs(index - signal_bin) <= LOBE_BINS
    dc_lobe = index <= LOBE_BINS
    counted = in_band & ~signal_lobe & ~dc_lobe
    if counted.sum() < 16:
        raise ValueError("too few noise bins in the band; use a longer record")

    signal_power = float(np.sum(power[signal_lobe]))
    noise_power = float(np.mean(power[counted]) * np.count_nonzero(in_band))
    if signal_power <= 0 or noise_power <= 0:
        raise ValueError("signal or noise power is zero")
    return {
        "sndr_db": 10 * math.log10(signal_power / noise_power),
        "signal_power": signal_power,
        "noise_power": noise_power,
        "signal_hz": signal_bin * sample_rate / len(x),
        "noise_bins": int(np.count_nonzero(counted)),
        "band_bins": int(np.count_nonzero(in_band)),
    }
