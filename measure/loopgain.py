# ------------------------------------------------------------------------------
# loopgain.py    Phase margin from two-run loop-gain injection
# ------------------------------------------------------------------------------
"""Phase margin from the two AC runs of a probe placed in a feedback loop.

The probe sits between the return node a (the summing node) and the forward
node b (the amplifier's inverting input): a voltage source with V(b) - V(a)
equal to its AC value, and a current source that injects into b. Run 1 drives
the voltage source alone, run 2 the current source alone. From them,

    Tv = -V(a) / V(b)                    (run 1)
    Ti = -I(a->b) / (1 + I(a->b))        (run 2, unit injection into b)
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

which holds for a bilateral loop whatever the impedances on either side.
"""

import math

import numpy

from measure import MeasurementError, bench_path, command


def loop_gain(v_a, v_b, i_probe):
    """T from run 1's node voltages and run 2's probe current (a to b)."""
    v_a, v_b, i_probe = (numpy.asarray(x, dtype=complex) for x in (v_a, v_b, i_probe))
    if not (v_a.shape == v_b.shape == i_probe.shape) or v_a.size < 2:
        raise MeasurementError("the two runs do not hold the same frequencies")
    if not numpy.all(numpy.isfinite(v_a) & numpy.isfinite(v_b) & numpy.isfinite(i_probe)):
        raise MeasurementError("a run holds a value that is not a number")
    voltage_gain = -v_a / v_b
    current_gain = -i_probe / (1.0 + i_probe)
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def phase_margins(frequency, gain):
    """(crossover frequency, phase margin in degrees) at each downward unity crossing.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop
    sits near 0 degrees. The margin is 180 degrees less the phase's distance from 0,
    so a lag past -180 degrees gives a negative margin and a lead counts as much as a lag.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if frequency.size != gain.size or frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise and match the loop gain point for point")
    magnitude_db = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360.0 * numpy.round(phase[0] / 360.0)
    if magnitude_db[0] > 0 and abs(phase[0]) > 135:
        raise MeasurementError(f"the feedback is positive at {frequency[0]:g} Hz (loop gain phase {phase[0]:.0f} degrees)")
    crossings = []
    for k in numpy.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]:
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((10 ** log_f, 180.0 - abs(crossing_phase)))
    if not crossings:
        raise MeasurementError("the loop gain never falls through 0 dB")
    return crossings


def worst_margin(frequency, gain):
    """The crossing with the smallest phase margin."""
    return min(phase_margins(frequency, gain), key=lambda crossing: crossing[1])


def read_runs(path):
    """wrdata columns: frequency, re and im of V(a), again for V(b) (run 1) and for the probe's current (run 2).

    The probe is written as `Vprobe b a`, so ngspice's i(vprobe) flows from b to a and I(a->b) is its negative.
    """
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 9:
        raise MeasurementError(f"{path}: expected 9 columns of wrdata output, found {table.shape[1]}")
    frequency = table[:, 0]
    if not (numpy.array_equal(frequency, table[:, 3]) and numpy.array_equal(frequency, table[:, 6])):
        raise MeasurementError(f"{path}: the runs were written at different frequencies")
    v_a = table[:, 1] + 1j * table[:, 2]
    v_b = table[:, 4] + 1j * table[:, 5]
    i_probe = -(table[:, 7] + 1j * table[:, 8])
    return frequency, v_a, v_b, i_probe


def main(argv):
    name = argv[1] if len(argv) > 1 else "loopgain.dat"
    frequency, v_a, v_b, i_probe = read_runs(bench_path(name))
    crossover, margin = worst_margin(frequency, loop_gain(v_a, v_b, i_probe))
    print(f"crossover_mhz = {crossover / 1e6:.6g}")
    print(f"phase_margin_deg = {margin:.6g}")


if __name__ == "__main__":
    command(main, "loopgain")
