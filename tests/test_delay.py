# ------------------------------------------------------------------------------
# test_delay.py    Tests of the integrator delay measurement
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from measure import MeasurementError, delay
from waveforms import EDGE, PERIOD, clocked_run

PATTERN = [0] * 2 + ([1] * 4 + [0] * 4) * 3
FALLS = [(n + 0.6) * PERIOD + EDGE / 2 for n in range(len(PATTERN))]


def launches(pattern=PATTERN):
    """(time, direction) of every change of the pattern, at its falling clock edge."""
    return [(FALLS[n], 1 if pattern[n] else -1) for n in range(1, len(pattern)) if pattern[n] != pattern[n - 1]]


def ramp(time, slope=0.3e6, lag=(0.0, 0.0), delay_by=(0.0, 0.0), lead=(0.0, 0.0)):
    """Triangle whose slope turns from -slope to +slope as bit rises, and back as it falls.
    Each turn is delayed, jumps ahead by the ramp of `lead` seconds and then follows a
    first-order lag, (rising, falling) in seconds."""
    output = 0.5 - slope * time
    for when, direction in launches():
        index = 0 if direction > 0 else 1
        start = when + delay_by[index]
        tau = lag[index]
        after = numpy.clip(time - start, 0, None)
        bent = after - tau * (1 - numpy.exp(-after / tau)) if tau > 0 else after
        output = output + direction * 2 * slope * (bent + lead[index] * (time > start))
    return output


def stepped(time, height=-0.04, tau=(3e-9, 3e-9), curvature=2e11):
    """Parabola with a step at each edge that settles with a time constant, (rising, falling) in seconds."""
    output = 0.6 + 0.01e6 * time + curvature * (time - time[-1] / 2) ** 2
    for when, direction in launches():
        after = numpy.clip(time - when, 0, None)
        output = output + direction * height * (1 - numpy.exp(-after / tau[0 if direction > 0 else 1]))
    return output


def run(points=2000):
    return clocked_run(PATTERN, points=points)


def measured(out1, out2, time, clock, bit):
    return delay.delays(time, clock, bit, out1, out2, 1.2, PERIOD)


# Known answers
@pytest.mark.parametrize("lag", [8e-9, 20e-9])
def test_lag_gives_its_time_constant(lag):
    time, clock, bit = run()
    rows = measured(ramp(time, lag=(lag, lag)), stepped(time), time, clock, bit)
    assert [row[0] for row in rows] == [-1, 1, -1, 1]
    for row in rows:
        assert row[1] == pytest.approx(lag / PERIOD, abs=0.002)


def test_pure_delay():
    time, clock, bit = run()
    rows = measured(ramp(time, delay_by=(10e-9, 10e-9)), stepped(time), time, clock, bit)
    assert delay.worst(rows, 1) == pytest.approx(0.08, abs=0.002)


@pytest.mark.parametrize("slope", [0.3e6, -0.3e6])
def test_either_slope_sign(slope):
    time, clock, bit = run()
    rows = measured(ramp(time, slope=slope, lag=(15e-9, 15e-9)), stepped(time), time, clock, bit)
    assert delay.worst(rows, 1) == pytest.approx(0.12, abs=0.002)


def test_step_midpoint():
    tau = 6e-9
    time, clock, bit = run()
    rows = measured(ramp(time), stepped(time, tau=(tau, tau)), time, clock, bit)
    for row in rows:
        assert row[2] == pytest.approx(tau * math.log(2) / PERIOD, abs=0.002)


@pytest.mark.parametrize("height", [0.04, -0.04])
def test_step_of_either_sign(height):
    time, clock, bit = run()
    rows = measured(ramp(time), stepped(time, height=height, tau=(4e-9, 4e-9)), time, clock, bit)
    assert delay.worst(rows, 2) == pytest.approx(4e-9 * math.log(2) / PERIOD, abs=0.002)


# Worst edge in either order
@pytest.mark.parametrize("slow_rise", [True, False])
def test_worst_edge_in_either_order(slow_rise):
    slow, fast = 20e-9, 10e-9
    lag = (slow, fast) if slow_rise else (fast, slow)
    tau = (8e-9, 4e-9) if slow_rise else (4e-9, 8e-9)
    time, clock, bit = run()
    rows = measured(ramp(time, lag=lag), stepped(time, tau=tau), time, clock, bit)
    assert delay.worst(rows, 1) == pytest.approx(slow / PERIOD, abs=0.002)
    assert delay.worst(rows, 2) == pytest.approx(8e-9 * math.log(2) / PERIOD, abs=0.002)
    assert delay.worst(rows, 1, 1 if slow_rise else -1) == pytest.approx(slow / PERIOD, abs=0.002)
    assert delay.worst(rows, 1, -1 if slow_rise else 1) == pytest.approx(fast / PERIOD, abs=0.002)


@pytest.mark.parametrize("lead_on_rise", [True, False])
def test_a_lead_beats_a_smaller_lag(lead_on_rise):
    lead, lag = 15e-9, 5e-9
    time, clock, bit = run()
    out1 = ramp(time, lag=(lag, lag), lead=(lead + lag, 0.0) if lead_on_rise else (0.0, lead + lag))
    rows = measured(out1, stepped(time), time, clock, bit)
    assert delay.worst(rows, 1) == pytest.approx(-lead / PERIOD, abs=0.002)
    assert delay.worst(rows, 1, -1 if lead_on_rise else 1) == pytest.approx(lag / PERIOD, abs=0.002)


def test_twice_the_lag_reads_twice():
    time, clock, bit = run()
    single = delay.worst(measured(ramp(time, lag=(10e-9, 10e-9)), stepped(time), time, clock, bit), 1)
    double = delay.worst(measured(ramp(time, lag=(20e-9, 20e-9)), stepped(time), time, clock, bit), 1)
    assert double / single == pytest.approx(2, rel=0.03)


# Bad input
def test_bit_on_the_rising_edge_fails():
    time, clock, bit = run()
    early = numpy.interp(time - 0.5 * PERIOD, time, bit)
    with pytest.raises(MeasurementError):
        measured(ramp(time), stepped(time), time, clock, early)


def test_no_slope_change_fails():
    time, clock, bit = run()
    with pytest.raises(MeasurementError):
        measured(0.5 + 0.1e6 * time, stepped(time), time, clock, bit)


def test_no_step_fails():
    time, clock, bit = run()
    with pytest.raises(MeasurementError):
        measured(ramp(time), stepped(time, height=0.0), time, clock, bit)


def test_too_few_edges_fail():
    time, clock, bit = run()
    with pytest.raises(MeasurementError):
        measured(ramp(time), stepped(time), time, clock, numpy.zeros_like(bit))


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        delay.main([])


def test_garbled_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "integrator_delay.txt").write_text("vdd 1.2\nperiod 125e-9\n")
    (tmp_path / "integrator_delay.dat").write_text("0 0 0 0 0 0 0 0\n1 1 1 1 1 1 1\n")
    with pytest.raises(MeasurementError):
        delay.main([])


def test_whole_run_from_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, clock, bit = run(points=400)
    out1, out2 = ramp(time, lag=(12e-9, 12e-9)), stepped(time)
    (tmp_path / "integrator_delay.txt").write_text("vdd 1.2\nperiod 125e-9\n")
    columns = numpy.column_stack([value for signal in (clock, bit, out1, out2) for value in (time, signal)])
    numpy.savetxt(tmp_path / "integrator_delay.dat", columns)
    delay.main([])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["out1_delay_ts"]) == pytest.approx(0.096, abs=0.002)
    assert float(figures["out2_delay_ts"]) == pytest.approx(3e-9 * math.log(2) / PERIOD, abs=0.002)
