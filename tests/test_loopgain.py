# ------------------------------------------------------------------------------
# test_loopgain.py    Tests of the two-run phase-margin measurement
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError, loopgain


def two_pole_gain(frequency, gain):
    forward = 100.0 * gain / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 10e6))
    return forward * 10e3 / (10e3 + 1e3)


def analytic_margin(gain):
    frequency = numpy.logspace(1, 8, 200001)
    magnitude = numpy.abs(two_pole_gain(frequency, gain))
    k = numpy.nonzero(magnitude < 1)[0][0]
    return frequency[k], 180 + numpy.degrees(numpy.angle(two_pole_gain(frequency[k], gain)))


# Known loop
@pytest.mark.parametrize("gain", [100, 30])
def test_two_pole_loop_matches_analytic(ngspice, gain):
    folder = ngspice("tian_loop.sp", gain=gain)
    frequency, v_a, v_b, i_probe = loopgain.read_runs(folder / "tian_loop.dat")
    measured = loopgain.loop_gain(v_a, v_b, i_probe)
    assert numpy.allclose(measured, two_pole_gain(frequency, gain), rtol=1e-3)
    crossover, margin = loopgain.worst_margin(frequency, measured)
    expected_crossover, expected_margin = analytic_margin(gain)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_voltage_run_alone_is_not_enough(ngspice):
    folder = ngspice("tian_loop.sp")
    frequency, v_a, v_b, _ = loopgain.read_runs(folder / "tian_loop.dat")
    assert not numpy.allclose(-v_a / v_b, two_pole_gain(frequency, 100), rtol=0.02)


# Sign and scale
def test_doubled_gain_moves_crossover():
    frequency = numpy.logspace(1, 8, 2001)
    single = loopgain.worst_margin(frequency, two_pole_gain(frequency, 100))
    double = loopgain.worst_margin(frequency, 2 * two_pole_gain(frequency, 100))
    assert double[0] / single[0] > 1.25
    assert double[1] < single[1] - 5


def test_positive_feedback_fails():
    frequency = numpy.logspace(1, 8, 2001)
    _, good = loopgain.worst_margin(frequency, two_pole_gain(frequency, 100))
    assert good == pytest.approx(analytic_margin(100)[1], abs=0.3)
    with pytest.raises(MeasurementError):
        loopgain.worst_margin(frequency, -two_pole_gain(frequency, 100))


def test_unstable_loop_has_negative_margin():
    frequency = numpy.logspace(1, 9, 4001)
    three_poles = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 2e6))
    crossover, margin = loopgain.worst_margin(frequency, three_poles)
    assert margin < -20
    expected = 180 + numpy.degrees(-numpy.arctan(crossover / 1e3) - numpy.arctan(crossover / 1e6) - numpy.arctan(crossover / 2e6))
    assert margin == pytest.approx(expected, abs=0.5)


def test_leading_phase_counts_like_lag():
    frequency = numpy.logspace(1, 9, 4001)
    leading = numpy.exp(1j * numpy.radians(134)) * 1e7 / frequency
    _, margin = loopgain.worst_margin(frequency, leading)
    assert margin == pytest.approx(46, abs=0.5)


# Worst of several crossings
def test_worst_crossing_in_either_order():
    frequency = numpy.logspace(0, 8, 4001)
    low = 1e4 / (1j * frequency) * numpy.exp(-1j * frequency / 2e4)
    high = 1e6 / (1j * frequency) * numpy.exp(-1j * frequency / 2e7)
    both = low + (frequency > 3e4) * (high - low)
    crossings = loopgain.phase_margins(frequency, both)
    assert len(crossings) == 2
    margins = sorted(margin for _, margin in crossings)
    assert loopgain.worst_margin(frequency, both)[1] == pytest.approx(margins[0])
    flipped = numpy.where(frequency > 3e4, low, high)
    flipped_margins = sorted(margin for _, margin in loopgain.phase_margins(frequency, flipped))
    assert loopgain.worst_margin(frequency, flipped)[1] == pytest.approx(flipped_margins[0])
    assert margins[0] != pytest.approx(margins[1], abs=1)


# Bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        loopgain.read_runs(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("1 2 3\n4 5 x\n")
    with pytest.raises(MeasurementError):
        loopgain.read_runs(path)


def test_no_crossing_fails():
    frequency = numpy.logspace(1, 3, 10)
    with pytest.raises(MeasurementError):
        loopgain.worst_margin(frequency, numpy.full(10, 0.5 + 0j))


def test_nan_fails():
    with pytest.raises(MeasurementError):
        loopgain.loop_gain([1, numpy.nan], [1, 1], [0, 0])
