import numpy as np
import pytest

import spectrum

RATE = 2.048e6
TONE = 10e3
BAND = 50e3
COUNT = 16384


def record(amplitude=1.0, sigma=0.0, tone=TONE, extra=(), seed=3):
    """A tone on bin 80 with white noise, a DC level and extra (frequency, amplitude) lines."""
    moments = np.arange(COUNT) / RATE
    generator = np.random.default_rng(seed)
    samples = 6.5 + amplitude * np.sin(2 * np.pi * tone * moments + 0.3) + sigma * generator.standard_normal(COUNT)
    for frequency, size in extra:
        samples += size * np.sin(2 * np.pi * frequency * moments)
    return samples


def expected_db(amplitude, sigma):
    # Noise power left in the band once the DC and signal bins are taken out.
    bins = int(BAND / (RATE / COUNT)) + 1 - spectrum.DC_BINS - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    return 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * bins / (COUNT / 2)))


def test_tone_in_white_noise():
    print("checking a tone in white noise against its known SNR")
    sigma = 0.05
    assert spectrum.sndr_db(record(sigma=sigma), RATE, TONE, BAND) == pytest.approx(expected_db(1.0, sigma), abs=0.5)


def test_amplitude_scales():
    print("checking that twice the tone gives 6 dB more")
    low = spectrum.sndr_db(record(1.0, 0.05), RATE, TONE, BAND)
    high = spectrum.sndr_db(record(2.0, 0.05), RATE, TONE, BAND)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.05)


def test_distortion_in_band_counts():
    print("checking that a harmonic inside the band counts as distortion")
    clean = spectrum.sndr_db(record(1.0, 1e-4), RATE, TONE, BAND)
    distorted = spectrum.sndr_db(record(1.0, 1e-4, extra=[(3 * TONE, 0.01)]), RATE, TONE, BAND)
    assert clean > 70
    assert distorted == pytest.approx(40.0, abs=0.3)


def test_out_of_band_is_ignored():
    print("checking that lines above the band and a DC level are left out")
    plain = spectrum.sndr_db(record(1.0, 0.05), RATE, TONE, BAND)
    loud = spectrum.sndr_db(record(1.0, 0.05, extra=[(200e3, 3.0), (500e3, 3.0)]) + 4.0, RATE, TONE, BAND)
    assert loud == pytest.approx(plain, abs=0.1)


def test_wrong_tone_fails():
    print("checking that a tone away from the expected frequency is refused")
    with pytest.raises(spectrum.SpectrumError, match="strongest line"):
        spectrum.sndr_db(record(1.0, 0.05, tone=20e3), RATE, TONE, BAND)


def test_tone_outside_band_fails():
    with pytest.raises(spectrum.SpectrumError, match="inside the band"):
        spectrum.sndr_db(record(1.0, 0.05, tone=60e3), RATE, 60e3, BAND)


def test_short_or_broken_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.ones(10), RATE, TONE, BAND)
    broken = record(1.0, 0.05)
    broken[5] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(broken, RATE, TONE, BAND)


def test_hann_window():
    window = spectrum.hann(8)
    assert window[0] == 0
    assert window[4] == pytest.approx(1.0)
    assert window[1] == pytest.approx(window[7])


def test_read_codes(tmp_path):
    print("checking the code file reader on good, short, garbled and missing files")
    path = tmp_path / "run.codes"
    path.write_text("6\n7\n13\n0\n")
    assert list(spectrum.read_codes(path, 4)) == [6, 7, 13, 0]
    with pytest.raises(spectrum.SpectrumError, match="holds 4 codes"):
        spectrum.read_codes(path, 5)
    path.write_text("6\n7\nx\n0\n")
    with pytest.raises(spectrum.SpectrumError, match="not an integer"):
        spectrum.read_codes(path, 4)
    path.write_text("6\n14\n")
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        spectrum.read_codes(path, 2)
    with pytest.raises(spectrum.SpectrumError, match="cannot read"):
        spectrum.read_codes(tmp_path / "missing.codes", 4)
