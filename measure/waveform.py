# ------------------------------------------------------------------------------
# waveform.py    Edges, samples and wrdata files of transient runs
# ------------------------------------------------------------------------------

import numpy

from measure import MeasurementError, text_lines


def read_columns(path, signals):
    """Time and one array for each signal from a wrdata file of `signals` vectors (time, value pairs)."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 2 * signals or table.shape[0] < 4:
        raise MeasurementError(f"{path}: expected {2 * signals} columns of wrdata output, found {table.shape[1]}")
    time = table[:, 0]
    for column in range(2, 2 * signals, 2):
        if not numpy.array_equal(time, table[:, column]):
            raise MeasurementError(f"{path}: the vectors were written on different time points")
    check_trace(time, *(table[:, column] for column in range(1, 2 * signals, 2)))
    return time, [table[:, column] for column in range(1, 2 * signals, 2)]


def read_values(path, names):
    """Lines of `name value` written by the deck's echo commands."""
    values = {}
    for line in text_lines(path):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line}'") from None
    if missing := [name for name in names if name not in values]:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


def check_trace(time, *signals):
    if not all(numpy.all(numpy.isfinite(x)) for x in (time, *signals)):
        raise MeasurementError("a trace holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time does not rise")


def rising_edges(time, clock, level):
    """Times at which the clock rises through the level, interpolated between points."""
    below = clock < level
    starts = numpy.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - clock[starts]) / (clock[starts + 1] - clock[starts])
    return time[starts] + share * (time[starts + 1] - time[starts])


def falling_edges(time, clock, level):
    return rising_edges(time, -numpy.asarray(clock), -level)


def sample(time, signal, instants):
    instants = numpy.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sample falls outside the run")
    return numpy.interp(instants, time, signal)
