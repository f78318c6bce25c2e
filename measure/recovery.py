# ------------------------------------------------------------------------------
# recovery.py    Recovery of the modulator after a rail overload
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import tempfile

import numpy

from measure import MeasurementError, bench_path, command
from measure.bitstream import DENSITY_OFFSET, bits_at_rising_edges
from measure.waveform import read_columns, read_values, rising_edges

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sinc3_decimator.sv", "tb/recovery_words.sv"]

OUT1_RANGE = (0.37, 0.63)
OUT2_RANGE = (0.38, 0.82)
WINDOW = 64
COUNT_TOLERANCE = 2
FULL_SCALE = 65536
SPAN = 382


def range_recovery(time, out1, out2, event_end, period):
    """Cycles from the end of the event to the last instant that out1 or out2 is out of its range."""
    after = time > event_end
    if not numpy.any(after):
        raise MeasurementError("the run ends before the event does")
    outside = ((out1 < OUT1_RANGE[0]) | (out1 > OUT1_RANGE[1]) | (out2 < OUT2_RANGE[0]) | (out2 > OUT2_RANGE[1])) & after
    if outside[-1]:
        raise MeasurementError("out1 or out2 is still out of range at the end of the run")
    if not numpy.any(outside):
        return 0
    return math.ceil((time[numpy.nonzero(outside)[0][-1]] - event_end) / period)


def density_recovery(bits, first, nominal):
    """Bits after `first` until every later window of WINDOW bits counts within COUNT_TOLERANCE of nominal."""
    bits = numpy.asarray(bits, dtype=int)
    if bits.size < first + 2 * WINDOW:
        raise MeasurementError(f"only {bits.size - first} bits after the event, {2 * WINDOW} needed")
    counts = numpy.convolve(bits[first:], numpy.ones(WINDOW, dtype=int), mode="valid")
    wrong = numpy.nonzero(abs(counts - nominal * WINDOW) > COUNT_TOLERANCE)[0]
    if wrong.size and wrong[-1] == counts.size - 1:
        raise MeasurementError("the last window of the run still counts wrong")
    return 0 if not wrong.size else int(wrong[-1]) + 1


def read_words(text):
    words = []
    for line in text.splitlines():
        if line.startswith("word"):
            match = re.fullmatch(r"word (\d+) (\d+)", line.strip())
            if not match:
                raise MeasurementError(f"unreadable word line '{line}'")
            words.append((int(match.group(1)), int(match.group(2))))
    if not words:
        raise MeasurementError("the decimator gave no word")
    return words


def decimate(bits, folder):
    """Words of the RTL decimator for the decided bits, as (bits consumed, code)."""
    folder = pathlib.Path(folder)
    (folder / "bits.txt").write_text("".join(f"{int(bit)}\n" for bit in bits))
    program = folder / "recovery_words.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasurementError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-1000:]}")
        done = subprocess.run(["vvp", "-n", str(program), "+bits=bits.txt"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasurementError(f"{error.filename} is not installed") from None
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise MeasurementError(f"vvp failed: {(done.stdout + done.stderr).strip()[-1000:]}")
    if f"bits = {len(bits)}" not in done.stdout:
        raise MeasurementError("the decimator did not read every bit")
    return read_words(done.stdout)


def word_errors(words, event_cycle, rail):
    """(cycles from the end of the event to the word's last bit, rail-referred error in mV) of each later word."""
    nominal = rail - DENSITY_OFFSET
    return [(cycle - event_cycle, 1000 * (code / FULL_SCALE - nominal)) for cycle, code in words if cycle > event_cycle]


def main(argv):
    settings = read_values(bench_path("recovery.txt"), ["vrail", "vdd", "period", "event_end"])
    time, (clock, bits, out1, out2) = read_columns(bench_path("recovery.dat"), 4)
    vdd, period, event_end = settings["vdd"], settings["period"], settings["event_end"]
    decided = bits_at_rising_edges(time, clock, bits, vdd)
    event_cycle = int(numpy.count_nonzero(rising_edges(time, clock, vdd / 2) < event_end))

    print(f"range_recovery_cycles = {range_recovery(time, out1, out2, event_end, period)}")
    print(f"density_recovery_cycles = {density_recovery(decided, event_cycle, settings['vrail'] - DENSITY_OFFSET)}")
    with tempfile.TemporaryDirectory(dir=bench_path(".")) as folder:
        errors = word_errors(decimate(decided, folder), event_cycle, settings["vrail"])
    if not errors or errors[-1][0] < SPAN:
        raise MeasurementError(f"no word weighs only bits after the event (the last ends {errors[-1][0] if errors else 0}"
                               f" cycles after it, {SPAN} needed)")
    for index, (cycles, error) in enumerate(errors, start=1):
        print(f"word{index}_end_cycles = {cycles}")
        print(f"word{index}_error_mv = {error:.3f}")


if __name__ == "__main__":
    command(main, "recovery")
