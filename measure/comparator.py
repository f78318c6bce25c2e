# ------------------------------------------------------------------------------
# comparator.py    Threshold, hysteresis and bit delay of the comparator
# ------------------------------------------------------------------------------

import numpy

from measure import MeasurementError, bench_path, command
from measure.waveform import falling_edges, read_columns, read_values, rising_edges, sample


def decisions(time, clock, out2, bit, vdd):
    """out2 at each rising clock edge and the decision taken there, read from bit at the next rising edge."""
    rises = rising_edges(time, clock, vdd / 2)
    if rises.size < 3:
        raise MeasurementError(f"only {rises.size} rising clock edges")
    inputs = sample(time, out2, rises[:-1])
    decided = sample(time, bit, rises[1:]) > vdd / 2
    return rises[:-1], inputs, decided


def threshold(inputs, decided, rising):
    """out2 halfway between the last decision against and the first for, on a monotonic ramp."""
    if inputs.size < 2:
        raise MeasurementError("no ramp to search")
    steps = numpy.diff(inputs)
    if rising and not numpy.all(steps > 0) or not rising and not numpy.all(steps < 0):
        raise MeasurementError("out2 does not ramp monotonically")
    wanted = decided if rising else ~decided
    if wanted.all() or not wanted.any():
        raise MeasurementError("the ramp never crosses the threshold")
    first = int(numpy.argmax(wanted))
    if first == 0 or not wanted[first:].all():
        raise MeasurementError("the decisions change more than once along the ramp")
    return 0.5 * (inputs[first - 1] + inputs[first])


def longest_ramp(inputs, rising):
    """Start and end (exclusive) of the longest strictly monotonic stretch of out2 samples."""
    moving = numpy.diff(inputs) > 0 if rising else numpy.diff(inputs) < 0
    best, start = (0, 0), None
    for index, step in enumerate(list(moving) + [False]):
        if step and start is None:
            start = index
        elif not step and start is not None:
            if index + 1 - start > best[1] - best[0]:
                best = (start, index + 1)
            start = None
    if best[1] - best[0] < 4:
        raise MeasurementError("out2 has no ramp " + ("up" if rising else "down"))
    return best


def bit_delays(time, clock, bit, vdd):
    """Delay from each falling clock edge to the bit crossing mid-supply, for rising and falling bits."""
    falls = falling_edges(time, clock, vdd / 2)
    delays = {True: [], False: []}
    for rising in (True, False):
        level = numpy.asarray(bit) if rising else -numpy.asarray(bit)
        for edge in rising_edges(time, level, vdd / 2 if rising else -vdd / 2):
            earlier = falls[falls <= edge]
            if earlier.size:
                delays[rising].append(edge - earlier[-1])
    if not delays[True] or not delays[False]:
        raise MeasurementError("the bit does not change both ways")
    return max(delays[True]), max(delays[False])


def main(argv):
    settings = read_values(bench_path("comparator.txt"), ["vdd", "period"])
    time, (clock, out2, bit, vref) = read_columns(bench_path("comparator.dat"), 4)
    vdd, period = settings["vdd"], settings["period"]

    edges, inputs, decided = decisions(time, clock, out2, bit, vdd)
    up_start, up_end = longest_ramp(inputs, rising=True)
    down_start, down_end = longest_ramp(inputs, rising=False)
    upward = threshold(inputs[up_start:up_end], decided[up_start:up_end], rising=True)
    downward = threshold(inputs[down_start:down_end], decided[down_start:down_end], rising=False)
    reference = float(numpy.mean(sample(time, vref, edges)))
    rise_delay, fall_delay = bit_delays(time, clock, bit, vdd)

    print(f"offset_mv = {1000 * (0.5 * (upward + downward) - reference):.4f}")
    print(f"hysteresis_mv = {1000 * (upward - downward):.4f}")
    print(f"bit_rise_delay_ns = {1e9 * rise_delay:.4f}")
    print(f"bit_fall_delay_ns = {1e9 * fall_delay:.4f}")
    print(f"bit_delay_ts = {max(rise_delay, fall_delay) / period:.5f}")


if __name__ == "__main__":
    command(main, "comparator")
