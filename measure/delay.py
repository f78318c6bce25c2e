# ------------------------------------------------------------------------------
# delay.py    Integrator delays after the bit's edge
# ------------------------------------------------------------------------------
"""Delays of both integrators after each edge of the DAC's bit.

Every edge of bit follows a falling clock edge, after a run of equal bits long
enough for both integrators to settle. Between edges out1 is a straight line,
so the delay of out1 is where the lines fitted before and after the edge meet.
A first-order lag of time constant tau puts that corner tau after the edge, and
a pure delay puts it at the delay. out2 is a parabola between edges, plus the
direct path's step at each edge. Its delay is where it has made half the step
between the parabolas fitted on either side. Both are counted from the falling
clock edge, in clock periods, where an ideal loop filter would respond at once.
"""

import numpy

from measure import MeasurementError, bench_path, command
from measure.waveform import falling_edges, read_columns, read_values, rising_edges

# Fit windows start this many periods after an edge and end this many before the next.
SETTLE = 1.0
GUARD = 0.02

# A bit edge more than this many periods after the falling clock edge was not launched by it.
LAUNCH = 0.05


def window(time, signal, start, stop, degree):
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3 * (degree + 1):
        raise MeasurementError("too few points between edges to fit")
    return numpy.polyfit(time[inside], signal[inside], degree)


def corner_delay(time, signal, edge, previous, following, period):
    """Time from the edge to the meeting point of the lines fitted on either side."""
    before = window(time, signal, previous + SETTLE * period, edge - GUARD * period, 1)
    after = window(time, signal, edge + SETTLE * period, following - GUARD * period, 1)
    change = after[0] - before[0]
    if abs(change) < 0.1 * max(abs(after[0]), abs(before[0])) or change == 0:
        raise MeasurementError("the slope does not change at the edge")
    corner = (before[1] - after[1]) / change
    if not edge - 0.5 * period < corner < edge + SETTLE * period:
        raise MeasurementError("the slopes meet outside the settling window")
    return corner - edge


def midpoint_delay(time, signal, edge, previous, following, period):
    """Time from the edge to half the step between the parabolas fitted on either side."""
    before = window(time, signal, previous + SETTLE * period, edge - GUARD * period, 2)
    after = window(time, signal, edge + SETTLE * period, following - GUARD * period, 2)
    height = numpy.polyval(after, edge) - numpy.polyval(before, edge)
    if abs(height) < 1e-4:
        raise MeasurementError("the output makes no step at the edge")
    inside = (time >= edge - GUARD * period) & (time <= edge + SETTLE * period)
    moment = time[inside]
    share = (signal[inside] - numpy.polyval(before, moment)) / (numpy.polyval(after, moment) - numpy.polyval(before, moment))
    crossed = numpy.nonzero((share[:-1] < 0.5) & (share[1:] >= 0.5))[0]
    if crossed.size == 0 or share[0] >= 0.5:
        raise MeasurementError("the output never crosses half its step")
    k = crossed[0]
    midpoint = moment[k] + (0.5 - share[k]) / (share[k + 1] - share[k]) * (moment[k + 1] - moment[k])
    return midpoint - edge


def transitions(time, clock, bit, vdd, period):
    """(falling clock edge, direction) for every edge of bit that has edges on both sides."""
    rises, falls = rising_edges(time, bit, vdd / 2), falling_edges(time, bit, vdd / 2)
    edges = numpy.concatenate([rises, falls])
    directions = numpy.concatenate([numpy.ones(rises.size), -numpy.ones(falls.size)])
    order = numpy.argsort(edges)
    edges, directions = edges[order], directions[order]
    if edges.size < 3:
        raise MeasurementError("bit has fewer than three edges")
    clock_falls = falling_edges(time, clock, vdd / 2)
    launches = []
    for edge in edges:
        earlier = clock_falls[clock_falls <= edge]
        if earlier.size == 0 or edge - earlier[-1] > LAUNCH * period:
            raise MeasurementError(f"bit changes at {edge:.4g} s, not at a falling clock edge")
        launches.append(earlier[-1])
    return [(launches[k], directions[k], edges[k - 1], edges[k + 1]) for k in range(1, edges.size - 1)]


def delays(time, clock, bit, out1, out2, vdd, period):
    """[(direction of bit, out1 delay, out2 delay)] in periods, one for each measured edge."""
    rows = []
    for launch, direction, previous, following in transitions(time, clock, bit, vdd, period):
        rows.append((
            direction,
            corner_delay(time, out1, launch, previous, following, period) / period,
            midpoint_delay(time, out2, launch, previous, following, period) / period,
        ))
    return rows


def worst(rows, column, direction=None):
    """The delay farthest from zero, with its sign, so a lead counts as much as a lag."""
    values = [row[column] for row in rows if direction is None or row[0] == direction]
    if not values:
        raise MeasurementError("no edge in that direction")
    return max(values, key=abs)


def main(argv):
    settings = read_values(bench_path("integrator_delay.txt"), ["vdd", "period"])
    time, (clock, bit, out1, out2) = read_columns(bench_path("integrator_delay.dat"), 4)
    rows = delays(time, clock, bit, out1, out2, settings["vdd"], settings["period"])
    print(f"out1_delay_ts = {worst(rows, 1):.4f}")
    print(f"out2_delay_ts = {worst(rows, 2):.4f}")
    for name, direction in (("rise", 1), ("fall", -1)):
        print(f"out1_delay_{name}_ts = {worst(rows, 1, direction):.4f}")
        print(f"out2_delay_{name}_ts = {worst(rows, 2, direction):.4f}")


if __name__ == "__main__":
    command(main, "delay")
