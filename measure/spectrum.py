# ------------------------------------------------------------------------------
# spectrum.py    In-band SNDR and alias rejection of a bitstream record
# ------------------------------------------------------------------------------

import os

import numpy

from measure import MeasurementError, bench_path, command
from measure.waveform import read_values

BAND = 31.25e3

# 4-term Blackman-Harris, whose side lobes lie below -92 dB
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)

# bins on each side of a tone that hold its main lobe
LOBE = 4


def read_bits(path):
    """The record as an array of 0 and 1, one bit a line."""
    try:
        lines = open(path).read().split()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if any(line not in ("0", "1") for line in lines):
        raise MeasurementError(f"{path}: a line is not a bit")
    return numpy.array([int(line) for line in lines], dtype=float)


def window(samples):
    phase = 2 * numpy.pi * numpy.arange(samples) / samples
    return sum((-1) ** k * weight * numpy.cos(k * phase) for k, weight in enumerate(WINDOW))


def power_spectrum(signal):
    """Power in each bin of the windowed record, scaled so that a tone of amplitude A
    sums to A^2 / 2 over its lobe."""
    signal = numpy.asarray(signal, dtype=float)
    if signal.size < 64 or not numpy.all(numpy.isfinite(signal)):
        raise MeasurementError(f"a record of {signal.size} samples cannot be analysed")
    weights = window(signal.size)
    spectrum = numpy.abs(numpy.fft.rfft(signal * weights)) ** 2
    return 2 * spectrum / (signal.size * numpy.sum(weights ** 2))


def band_bins(samples, rate):
    return int(samples * BAND / rate)


def image_bin(cycles, samples):
    """Bin at which a tone of `cycles` in the record lands after sampling."""
    return abs(cycles - samples * round(cycles / samples))


def lobe(bin_, band):
    if bin_ - LOBE <= LOBE or bin_ + LOBE > band:
        raise MeasurementError(f"bin {bin_} lies too near DC or the band edge ({band} bins)")
    return slice(bin_ - LOBE, bin_ + LOBE + 1)


def bitstream_signal(bits):
    """Bits as a signal of full scale +-1."""
    return 2 * numpy.asarray(bits, dtype=float) - 1


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sndr_db(signal, tone_bin, rate=8e6):
    """Signal against all else in band, DC and its window leakage left out."""
    power = power_spectrum(signal)
    band = band_bins(len(signal), rate)
    tone = power[lobe(tone_bin, band)].sum()
    rest = power[LOBE + 1:band + 1].sum() - tone
    if not (tone > 0 and rest > 0):
        raise MeasurementError("no tone or no noise in band")
    return float(10 * numpy.log10(tone / rest))


def tone_dbfs(signal, tone_bin, rate=8e6):
    power = power_spectrum(signal)
    return float(10 * numpy.log10(2 * power[lobe(tone_bin, band_bins(len(signal), rate))].sum()))


def rejection_db(signal, tone_bin, image, rate=8e6):
    """In-band tone power over the power at the image of the out-of-band tone."""
    power = power_spectrum(signal)
    band = band_bins(len(signal), rate)
    tone, alias = lobe(tone_bin, band), lobe(image, band)
    if tone.start < alias.stop and alias.start < tone.stop:
        raise MeasurementError(f"the tone at bin {tone_bin} and the image at bin {image} overlap")
    return float(10 * numpy.log10(power[tone].sum() / power[alias].sum()))


def figures(folder="."):
    """Figures of a record written by the spectrum test program."""
    settings = read_values(os.path.join(folder, "spectrum.txt"), ["samples", "rate", "tone_cycles", "tone_amplitude", "alias_cycles"])
    bits = read_bits(os.path.join(folder, "bits.txt"))
    samples = int(settings["samples"])
    if bits.size != samples:
        raise MeasurementError(f"bits.txt: {bits.size} bits, {samples} expected")
    signal = bitstream_signal(bits)
    rate, tone = settings["rate"], int(settings["tone_cycles"])
    values = {"tone_dbfs": tone_dbfs(signal, tone, rate)}
    expected = 20 * numpy.log10(2 * settings["tone_amplitude"])
    if abs(values["tone_dbfs"] - expected) > 1:
        raise MeasurementError(f"the tone reads {values['tone_dbfs']:.2f} dBFS where {expected:.2f} was applied")
    if int(settings["alias_cycles"]) > 0:
        values["rejection_db"] = rejection_db(signal, tone, image_bin(int(settings["alias_cycles"]), samples), rate)
    else:
        values["sndr_db"] = sndr_db(signal, tone, rate)
    return values


def main(argv):
    for name, value in figures(bench_path(".")).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    command(main, "spectrum")
