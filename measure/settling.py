# ------------------------------------------------------------------------------
# settling.py    Direct-path step of integrator2 at the next edge
# ------------------------------------------------------------------------------

import numpy

from measure import MeasurementError, bench_path, command
from measure.waveform import falling_edges, read_columns, read_values, rising_edges, sample

# The comparator's kickback starts with the clock edge, so out2 is read this long before it.
DECISION_GUARD = 0.5e-9


def step_error(time, output, step_time, decision_time, period):
    """Share of the step still missing at the decision.

    Straight lines fitted before the step and over the two cycles after the decision
    give the output's drift on either side, so a slow current into sum2 (offset,
    kickback) is not taken for a settling error. Both lines are read at the decision.
    """
    if not step_time < decision_time < step_time + period:
        raise MeasurementError("the decision does not follow the step within a cycle")
    before = line_at(time, output, step_time - 0.8 * period, step_time, decision_time)
    after = line_at(time, output, decision_time + 0.5 * period, decision_time + 2.5 * period, decision_time)
    if abs(after - before) < 1e-6:
        raise MeasurementError("the output made no step")
    return abs(after - sample(time, output, [decision_time])[0]) / abs(after - before)


def line_at(time, output, start, stop, instant):
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3 or stop > time[-1]:
        raise MeasurementError("too few points to fit the drift")
    slope, intercept = numpy.polyfit(time[inside], output[inside], 1)
    return slope * instant + intercept


def worst_step_error(time, clock, bit, output, vdd, period):
    """Worst share missing just before the rising edge after each edge of bit."""
    steps = numpy.sort(numpy.concatenate([rising_edges(time, bit, vdd / 2), falling_edges(time, bit, vdd / 2)]))
    if steps.size == 0:
        raise MeasurementError("bit never changes")
    clock_rises = rising_edges(time, clock, vdd / 2)
    errors = []
    for step in steps:
        later = clock_rises[clock_rises > step]
        if later.size == 0:
            raise MeasurementError("no rising clock edge after a step")
        errors.append(step_error(time, output, step, later[0] - DECISION_GUARD, period))
    return max(errors)


def main(argv):
    settings = read_values(bench_path("settling.txt"), ["vdd", "period"])
    time, (clock, bit, output) = read_columns(bench_path("settling.dat"), 3)
    print(f"out2_step_error_pct = {100 * worst_step_error(time, clock, bit, output, settings['vdd'], settings['period']):.4f}")


if __name__ == "__main__":
    command(main, "settling")
