# ------------------------------------------------------------------------------
# test_spectrum.py    Tests of the in-band SNDR and alias rejection
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError, spectrum

SAMPLES = 65536
RATE    = 8e6
BAND    = 256


def tone(bin_, amplitude, samples=SAMPLES):
    return amplitude * numpy.sin(2 * numpy.pi * bin_ * numpy.arange(samples) / samples + 0.3)


def white(sigma, samples=SAMPLES, seed=5):
    return numpy.random.default_rng(seed).normal(0, sigma, samples)


def modulated(bin_, amplitude, samples=SAMPLES):
    """Bits of an ideal second-order modulator, density 0.5 + amplitude / 2 sin."""
    signal = tone(bin_, amplitude, samples)
    bits = numpy.zeros(samples)
    first = second = 0.0
    for n, value in enumerate(signal):
        bit = 1.0 if second >= 0 else -1.0
        first += value - bit
        second += first - bit
        bits[n] = bit
    return (bits + 1) / 2


# Known answers
def test_sndr_of_a_tone_in_white_noise():
    # noise of variance s^2 puts s^2 BAND / (SAMPLES / 2) in band, less the bins left out
    sigma = 0.05
    expected = 10 * numpy.log10(0.5 ** 2 / 2 / (sigma ** 2 * (BAND - 4 - 9) / (SAMPLES / 2)))
    assert spectrum.sndr_db(tone(47, 0.5) + white(sigma), 47, RATE) == pytest.approx(expected, abs=0.3)


def test_sndr_falls_6_db_with_half_the_tone():
    noise = white(0.05)
    full = spectrum.sndr_db(tone(47, 0.5) + noise, 47, RATE)
    half = spectrum.sndr_db(tone(47, 0.25) + noise, 47, RATE)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_tone_level_in_dbfs():
    assert spectrum.tone_dbfs(tone(47, 0.5), 47, RATE) == pytest.approx(-6.02, abs=0.05)


def test_harmonic_counts_against_the_tone():
    clean = spectrum.sndr_db(tone(47, 0.5) + white(1e-3), 47, RATE)
    distorted = spectrum.sndr_db(tone(47, 0.5) + tone(141, 0.5e-3) + white(1e-3), 47, RATE)
    assert clean > distorted + 3
    assert distorted == pytest.approx(60, abs=1)


def test_dc_is_left_out():
    assert spectrum.sndr_db(tone(47, 0.5) + 0.3 + white(0.01), 47, RATE) == pytest.approx(
        spectrum.sndr_db(tone(47, 0.5) + white(0.01), 47, RATE), abs=0.01)


def test_second_order_modulator_bits():
    assert spectrum.sndr_db(spectrum.bitstream_signal(modulated(47, 0.5)), 47, RATE) > 75


def test_rejection_of_an_image():
    signal = tone(37, 0.1, 64000) + tone(80, 0.1e-3, 64000) + white(1e-6, 64000)
    assert spectrum.rejection_db(signal, 37, 80, RATE) == pytest.approx(60, abs=0.1)
    assert spectrum.image_bin(63920, 64000) == 80
    assert spectrum.image_bin(64080, 64000) == 80


def test_figures_from_files(tmp_path):
    bits = modulated(47, 0.5)
    (tmp_path / "bits.txt").write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    (tmp_path / "spectrum.txt").write_text(
        f"samples {SAMPLES}\nrate {RATE}\ntone_cycles 47\ntone_amplitude 0.25\nalias_cycles 0\nalias_amplitude 0\n")
    figures = spectrum.figures(tmp_path)
    assert figures["sndr_db"] > 75
    assert figures["tone_dbfs"] == pytest.approx(-6.02, abs=0.1)


# Bad input
def test_garbled_bits_fail(tmp_path):
    (tmp_path / "bits.txt").write_text("0\n1\nx\n1\n")
    with pytest.raises(MeasurementError):
        spectrum.read_bits(tmp_path / "bits.txt")


def test_short_record_fails(tmp_path):
    bits = modulated(47, 0.5)
    (tmp_path / "bits.txt").write_text("\n".join(str(int(bit)) for bit in bits[:1000]) + "\n")
    (tmp_path / "spectrum.txt").write_text(
        f"samples {SAMPLES}\nrate {RATE}\ntone_cycles 47\ntone_amplitude 0.25\nalias_cycles 0\nalias_amplitude 0\n")
    with pytest.raises(MeasurementError):
        spectrum.figures(tmp_path)


def test_tone_of_the_wrong_size_fails(tmp_path):
    bits = modulated(47, 0.25)
    (tmp_path / "bits.txt").write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    (tmp_path / "spectrum.txt").write_text(
        f"samples {SAMPLES}\nrate {RATE}\ntone_cycles 47\ntone_amplitude 0.25\nalias_cycles 0\nalias_amplitude 0\n")
    with pytest.raises(MeasurementError):
        spectrum.figures(tmp_path)


def test_tone_at_dc_or_out_of_band_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(3, 0.5), 3, RATE)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(300, 0.5), 300, RATE)


def test_overlapping_image_fails():
    with pytest.raises(MeasurementError):
        spectrum.rejection_db(tone(37, 0.1, 64000), 37, 40, RATE)
