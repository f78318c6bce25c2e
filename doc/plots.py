# ------------------------------------------------------------------------------
# plots.py    Generates the datasheet's curves from a signoff run
# ------------------------------------------------------------------------------

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bitstream import DENSITY_OFFSET
from measure.spectrum import BAND, bitstream_signal, power_spectrum, read_bits
from measure.waveform import read_values

CORNERS = ("typical", "slow_hot", "fast_cold")
COLOURS = {"typical": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
SIZE = (6.4, 3.6)


def readings(log):
    """{point: [(level, error in mV)]} from the `reading` lines of one model_trim run."""
    points = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "reading":
            level, density = float(words[2]), float(words[3])
            points.setdefault(words[1], []).append((level, 1000 * (density - (level - DENSITY_OFFSET))))
    if not points:
        raise MeasurementError(f"{log}: no readings")
    return points


def error_after_trim(run, png):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        logs = sorted((run / "spec" / "model_trim").glob(f"{corner}*/command.log"))
        if not logs:
            raise MeasurementError(f"{run}: no model_trim run at {corner}")
        curves = [numpy.array(sorted(curve)) for log in logs for curve in readings(log).values()]
        levels = curves[0][:, 0]
        if any(curve.shape != curves[0].shape or not numpy.allclose(curve[:, 0], levels) for curve in curves):
            raise MeasurementError(f"{corner}: the runs read different rail levels")
        errors = numpy.array([curve[:, 1] for curve in curves])
        axes.fill_between(levels, errors.min(axis=0), errors.max(axis=0), color=COLOURS[corner], alpha=0.3,
                          label=f"{corner}, {len(logs)} runs")
        axes.plot(levels, errors.min(axis=0), color=COLOURS[corner], linewidth=0.8)
        axes.plot(levels, errors.max(axis=0), color=COLOURS[corner], linewidth=0.8)
    for limit in (-4, 4):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("rail (V)")
    axes.set_ylabel("error after trim (mV)")
    axes.set_title("Model: error after trim, every sample, supply and temperature point", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def spectrum(run, png, corner="typical"):
    record = run / "spec" / "model_spectrum" / corner / "record"
    settings = read_values(record / "spectrum.txt", ["samples", "rate"])
    signal = bitstream_signal(read_bits(record / "bits.txt"))
    power = power_spectrum(signal)
    frequency = numpy.arange(power.size) * settings["rate"] / settings["samples"]
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * numpy.log10(power[1:] + 1e-30), linewidth=0.5, color="tab:blue")
    axes.axvline(BAND, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], settings["rate"] / 2)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title(f"Model: bitstream spectrum, -6 dBFS tone, {corner}, Blackman-Harris", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv):
    run = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff/railmeter")
    error_after_trim(run, "doc/error_after_trim.png")
    spectrum(run, "doc/spectrum.png")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        sys.exit(f"plots: {error}")
