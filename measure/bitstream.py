# ------------------------------------------------------------------------------
# bitstream.py    Bitstream density of a whole-modulator run
# ------------------------------------------------------------------------------

import numpy

from measure import MeasurementError, bench_path, command
from measure.waveform import check_trace, falling_edges, read_columns, read_values, rising_edges, sample

DENSITY_OFFSET = 0.45


def bits_at_rising_edges(time, clock, bits, vdd):
    """The bitstream sampled at each rising clock edge, half a cycle after it changed."""
    check_trace(time, clock, bits)
    if not vdd > 0:
        raise MeasurementError(f"supply of {vdd} V")
    edges = rising_edges(time, clock, vdd / 2)
    return sample(time, bits, edges) > vdd / 2


def counted_window(time, clock, bits, vdd, skip, count):
    """Every decided bit, with the window of `count` rising edges after the first `skip` checked."""
    if skip < 0 or count < 1 or skip != int(skip) or count != int(count):
        raise MeasurementError(f"cannot count {count} edges after {skip}")
    skip, count = int(skip), int(count)
    decided = bits_at_rising_edges(time, clock, bits, vdd)
    if decided.size < skip + count:
        raise MeasurementError(f"only {decided.size} rising clock edges, {skip + count} needed")
    return decided, skip, count


def density(time, clock, bits, vdd, skip, count):
    """Share of ones over `count` rising edges after the first `skip`."""
    decided, skip, count = counted_window(time, clock, bits, vdd, skip, count)
    return float(numpy.count_nonzero(decided[skip:skip + count])) / count


TAPS = 3


def balance_density(time, clock, bits, out1, vdd, skip, count):
    """Density and out1's slope step per bit over `count` DAC pulses after the first `skip`.

    Each counted bit's pulse runs between the falling edges around the rising edge that
    samples it, so out1 is read there with no pulse in flight. OTA1's lag carries part of
    each pulse into the next cycles, so out1's slope in each pulse is fitted against its
    own bit and the TAPS - 1 bits before it, and the slope step (vref / (Rdac1 C1)) is the
    sum of those weights. The count is corrected by out1's change over the window
    divided by that step.
    """
    check_trace(time, clock, bits, out1)
    every, skip, count = counted_window(time, clock, bits, vdd, skip, count)
    if skip < TAPS - 1:
        raise MeasurementError(f"the fit needs {TAPS - 1} bits before the window")
    decided = every[skip:skip + count]
    rises = rising_edges(time, clock, vdd / 2)[skip:skip + count]
    falls = falling_edges(time, clock, vdd / 2)
    before = numpy.searchsorted(falls, rises) - 1
    if before[0] < 0 or before[-1] + 1 >= falls.size:
        raise MeasurementError("the window has no falling clock edge at one of its ends")
    if numpy.any(numpy.diff(before) != 1):
        raise MeasurementError("rising and falling clock edges do not alternate")
    starts, ends = falls[before], falls[before + 1]
    slopes = (sample(time, out1, ends) - sample(time, out1, starts)) / (ends - starts)
    if decided.all() or not decided.any():
        raise MeasurementError("every counted bit is alike, so out1's slope step is unknown")
    columns = [numpy.ones(count)] + [every[skip - tap:skip - tap + count].astype(float) for tap in range(TAPS)]
    weights, _, rank, singular = numpy.linalg.lstsq(numpy.column_stack(columns), slopes, rcond=None)
    if rank < TAPS + 1 or singular[-1] < 1e-3 * singular[0]:
        raise MeasurementError("the bit pattern is too regular to fit out1's slope against it")
    slope_step = float(numpy.sum(weights[1:]))
    if not slope_step > 0:
        raise MeasurementError(f"out1's slope falls by {-slope_step:.4g} V/s with a one, where it must rise")
    change = sample(time, out1, ends[-1]) - sample(time, out1, starts[0])
    corrected = decided.mean() - change / (slope_step * (ends[-1] - starts[0]))
    return float(corrected), slope_step


def longest_runs(time, clock, bits, vdd, skip, count):
    """Longest runs of ones and of zeros among the counted bits."""
    every, skip, count = counted_window(time, clock, bits, vdd, skip, count)
    decided = every[skip:skip + count]
    runs = {True: 0, False: 0}
    length = 0
    for index, bit in enumerate(decided):
        length = length + 1 if index and bit == decided[index - 1] else 1
        runs[bool(bit)] = max(runs[bool(bit)], length)
    return runs[True], runs[False]


def windows(settings):
    """(vrail, skip, count) of each counted window: one, or `windows` of them numbered from 1."""
    if "windows" not in settings:
        names = ["vrail", "skip", "count"]
        if missing := [name for name in names if name not in settings]:
            raise MeasurementError(f"no value for {', '.join(missing)}")
        return [tuple(settings[name] for name in names)]
    number = settings["windows"]
    if number != int(number) or number < 1:
        raise MeasurementError(f"{number} windows")
    found = []
    for index in range(1, int(number) + 1):
        names = [f"vrail{index}", f"skip{index}", f"count{index}"]
        if missing := [name for name in names if name not in settings]:
            raise MeasurementError(f"no value for {', '.join(missing)}")
        found.append(tuple(settings[name] for name in names))
    return found


def level_suffix(level):
    return "_" + f"{level:g}".replace(".", "v")


def main(argv):
    settings = read_values(bench_path("modulator.txt"), ["vdd", "vref", "period"])
    time, (clock, bits, out1) = read_columns(bench_path("modulator.dat"), 3)
    vdd = settings["vdd"]
    counted = windows(settings)
    for rail, skip, count in counted:
        suffix = level_suffix(rail) if len(counted) > 1 else ""
        nominal = rail - DENSITY_OFFSET
        measured = density(time, clock, bits, vdd, skip, count)
        corrected, slope_step = balance_density(time, clock, bits, out1, vdd, skip, count)
        ones, zeros = longest_runs(time, clock, bits, vdd, skip, count)
        print(f"density{suffix} = {measured:.6f}")
        print(f"density_error{suffix} = {measured - nominal:.6f}")
        print(f"balance_density{suffix} = {corrected:.6f}")
        print(f"balance_density_error{suffix} = {corrected - nominal:.6f}")
        print(f"tau1_ts{suffix} = {settings['vref'] / (slope_step * settings['period']):.4f}")
        print(f"longest_ones{suffix} = {ones}")
        print(f"longest_zeros{suffix} = {zeros}")


if __name__ == "__main__":
    command(main, "bitstream")
