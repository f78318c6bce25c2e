# ------------------------------------------------------------------------------
# test_settling.py    Tests of the direct-path step measurement
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from measure import MeasurementError, settling
from waveforms import PERIOD, clocked_run


def stepped_output(time, steps, drift=0.02e6, drift_after=None):
    """0.6 V plus a drift in V/s, which changes to drift_after at the first step, with steps
    (time, height, time constant) settling exponentially."""
    output = 0.6 + drift * time
    if drift_after is not None and steps:
        output = output + (drift_after - drift) * numpy.clip(time - steps[0][0], 0, None)
    for when, height, tau in steps:
        after = numpy.clip(time - when, 0, None)
        output = output + height * (1 - numpy.exp(-after / tau)) * (time > when)
    return output


def run(first_tau, second_tau, points=100):
    pattern = [0] * 4 + [1] * 6 + [0] * 6
    time, clock, bit = clocked_run(pattern, points=points)
    up, down = 4.6 * PERIOD, 10.6 * PERIOD
    output = stepped_output(time, [(up, -0.066, first_tau), (down, 0.066, second_tau)])
    return time, clock, bit, output


# Known answers
def test_known_time_constant():
    tau = 12e-9
    time, clock, bit, output = run(tau, tau)
    error = settling.worst_step_error(time, clock, bit, output, 1.2, PERIOD)
    assert error == pytest.approx(math.exp(-(0.5 * PERIOD - settling.DECISION_GUARD) / tau), rel=0.1)


@pytest.mark.parametrize("drift, drift_after", [(0.2e6, 0.2e6), (0.004e6, -0.026e6), (-0.03e6, 0.02e6)])
def test_drift_is_not_counted(drift, drift_after):
    time, clock, bit, _ = run(2e-9, 2e-9)
    steps = [(4.6 * PERIOD, -0.066, 2e-9), (10.6 * PERIOD, 0.066, 2e-9)]
    steady = settling.worst_step_error(time, clock, bit, stepped_output(time, steps, drift, drift_after), 1.2, PERIOD)
    assert steady < 1e-4


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_step_in_either_order(slow_first):
    slow, fast = 25e-9, 8e-9
    time, clock, bit, output = run(*((slow, fast) if slow_first else (fast, slow)))
    error = settling.worst_step_error(time, clock, bit, output, 1.2, PERIOD)
    assert error == pytest.approx(math.exp(-(0.5 * PERIOD - settling.DECISION_GUARD) / slow), rel=0.1)


def test_kickback_at_the_edge_is_not_read():
    tau = 5e-9
    time, clock, bit, output = run(tau, tau, points=2000)
    clean = settling.worst_step_error(time, clock, bit, output, 1.2, PERIOD)
    rises = (time % PERIOD > 0.1 * PERIOD + 50e-12) & (time % PERIOD < 0.1 * PERIOD + 300e-12)
    kicked = settling.worst_step_error(time, clock, bit, output + 0.01 * rises, 1.2, PERIOD)
    assert kicked == pytest.approx(clean, abs=2e-3)


def test_half_a_cycle_not_a_whole_one():
    tau = 20e-9
    time, clock, bit, output = run(tau, tau)
    error = settling.worst_step_error(time, clock, bit, output, 1.2, PERIOD)
    assert error > 2 * math.exp(-PERIOD / tau)


# Bad input
def test_no_step_fails():
    time, clock, bit, _ = run(1e-9, 1e-9)
    with pytest.raises(MeasurementError):
        settling.worst_step_error(time, clock, numpy.zeros_like(bit), stepped_output(time, []), 1.2, PERIOD)


def test_flat_output_fails():
    time, clock, bit, _ = run(1e-9, 1e-9)
    with pytest.raises(MeasurementError):
        settling.worst_step_error(time, clock, bit, numpy.full(time.size, 0.6), 1.2, PERIOD)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        settling.main([])


def test_garbled_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "settling.txt").write_text("vdd 1.2\nperiod 125e-9\n")
    (tmp_path / "settling.dat").write_text("0 0 0 0 0 0\n1 1 1 1 1\n")
    with pytest.raises(MeasurementError):
        settling.main([])
