# ------------------------------------------------------------------------------
# waveforms.py    Piecewise-linear test traces with known edges
# ------------------------------------------------------------------------------

import numpy

PERIOD = 125e-9
EDGE = 200e-12


def piecewise(time, start_level, changes):
    """Trace that ramps linearly over EDGE to each (time, level) of changes, in order."""
    corners_time, corners_level = [time[0]], [start_level]
    for when, level in changes:
        corners_time += [when, when + EDGE]
        corners_level += [corners_level[-1], level]
    corners_time.append(time[-1])
    corners_level.append(corners_level[-1])
    return numpy.interp(time, corners_time, corners_level)


def clocked_run(pattern, vdd=1.2, points=100):
    """Clock rising at (n + 0.1) PERIOD and falling at (n + 0.6) PERIOD; bit n of the pattern is driven
    from the falling edge of cycle n, so the rising edge of cycle n + 1 samples it."""
    cycles = len(pattern) + 1
    time = numpy.linspace(0, cycles * PERIOD, cycles * points + 1)
    clock_changes = []
    for n in range(cycles):
        clock_changes += [((n + 0.1) * PERIOD, vdd), ((n + 0.6) * PERIOD, 0.0)]
    clock = piecewise(time, 0.0, clock_changes)
    bits = piecewise(time, 0.0, [((n + 0.6) * PERIOD, vdd * value) for n, value in enumerate(pattern)])
    return time, clock, bits
