"""Spectrum of a code stream"""

import numpy as np

# Bins on each side of the tone that hold its power under a Hann window, and bins next to DC that hold the mean.
SIGNAL_HALF_WIDTH = 3
DC_BINS = 3


class SpectrumError(Exception):
    pass


def hann(count):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def power_spectrum(samples):
    """One-sided power in each bin of a Hann-windowed record, mean removed."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise SpectrumError("a spectrum needs 64 or more finite samples in one record")
    windowed = (samples - samples.mean()) * hann(len(samples))
    return np.abs(np.fft.rfft(windowed)) ** 2


def sndr_db(samples, rate, tone, band):
    """Signal to noise and distortion over 0 to band, DC excluded, with the tone expected at the given frequency."""
    power = power_spectrum(samples)
    count = len(samples)
    resolution = rate / count
    tone_bin = int(round(tone / resolution))
    band_bin = int(np.floor(band / resolution))
    if not DC_BINS + SIGNAL_HALF_WIDTH <= tone_bin <= band_bin - SIGNAL_HALF_WIDTH:
        raise SpectrumError(f"the tone at {tone:g} Hz does not lie inside the band of {band:g} Hz")

    # refuse a record whose strongest line is not the tone
    in_band = power[DC_BINS:band_bin + 1]
    peak = DC_BINS + int(np.argmax(in_band))
    if abs(peak - tone_bin) > 1:
        raise SpectrumError(f"the strongest line is at {peak * resolution:g} Hz, where the tone at {tone:g} Hz was expected")

    # split the band into signal and the rest
    signal = slice(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    signal_power = power[signal].sum()
    rest = power[DC_BINS:band_bin + 1].sum() - signal_power
    if not rest > 0:
        raise SpectrumError("the band holds no noise, so the record cannot be real")
    return float(10 * np.log10(signal_power / rest))


def read_codes(path, count):
    """Exactly count integer codes from 0 to 13, one a line."""
    try:
        text = open(path).read().split()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None
    try:
        codes = np.array([int(word) for word in text])
    except ValueError:
        raise SpectrumError(f"{path} holds a line that is not an integer code") from None
    if len(codes) != count:
        raise SpectrumError(f"{path} holds {len(codes)} codes, where {count} were expected")
    if codes.min() < 0 or codes.max() > 13:
        raise SpectrumError(f"{path} holds a code outside 0 to 13")
    return codes
