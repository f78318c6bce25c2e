# ------------------------------------------------------------------------------
# test_bitstream.py    Tests of the bitstream density count
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError, bitstream
from waveforms import EDGE, PERIOD, clocked_run


def pattern_of(density, length, seed=7):
    ones = int(round(density * length))
    pattern = numpy.array([1] * ones + [0] * (length - ones))
    numpy.random.default_rng(seed).shuffle(pattern)
    return list(pattern)


SETTINGS = "vrail 1.25\nvdd 1.2\nskip 32\ncount 384\nvref 0.6\nperiod 125e-9\n"


# Falling edges cross mid-level EDGE / 2 after they start, on a point of this grid, so
# that out1's corners are points of the trace.
FINE = 1250


def integrator_output(pattern, true_density, tau1_periods=8.0, vref=0.6, time=None, lag=0.0):
    """out1 of a first integrator whose input balances at `true_density`: each pulse of bit n,
    between the falling edges around the rising edge that samples it, moves out1 by
    (bit - true_density) vref / tau1 per second, a share `lag` of it one pulse later."""
    if time is None:
        time = clocked_run(pattern, points=FINE)[0]
    corners_time = [0.0] + [(n + 0.6) * PERIOD + EDGE / 2 for n in range(len(pattern))] + [time[-1]]
    own = [(bit - true_density) * vref / (tau1_periods * PERIOD) for bit in pattern]
    slopes = [0.0] + [(1 - lag) * now + lag * earlier for now, earlier in zip(own, [own[0]] + own[:-1])]
    levels = [0.5, 0.5]
    for slope, start, end in zip(slopes[1:], corners_time[1:-1], corners_time[2:]):
        levels.append(levels[-1] + slope * (end - start))
    return numpy.interp(time, corners_time, levels)


def write_run(folder, time, clock, bits, out1, settings):
    numpy.savetxt(folder / "modulator.dat", numpy.column_stack([time, clock, time, bits, time, out1]))
    (folder / "modulator.txt").write_text(settings)


# Known answers
@pytest.mark.parametrize("expected", [0.25, 0.5, 0.8125])
def test_known_density(expected):
    pattern = [1] * 31 + pattern_of(expected, 384) + [0] * 3
    time, clock, bits = clocked_run(pattern)
    assert bitstream.density(time, clock, bits, 1.2, 32, 384) == expected


def test_settling_cycles_are_skipped():
    pattern = [1] * 31 + [0] * 384 + [1] * 3
    time, clock, bits = clocked_run(pattern)
    assert bitstream.density(time, clock, bits, 1.2, 32, 384) == 0.0
    assert bitstream.density(time, clock, bits, 1.2, 0, 384) == pytest.approx(31 / 384)


def test_supply_sets_the_threshold():
    pattern = [1] * 31 + [1, 0] * 192 + [0] * 3
    time, clock, bits = clocked_run(pattern, vdd=1.08)
    assert bitstream.density(time, clock, bits, 1.08, 32, 384) == 0.5
    weak = numpy.where(bits > 0, 0.4 * 1.08, 0.0)
    assert bitstream.density(time, clock, weak, 1.08, 32, 384) == 0.0


def test_rising_edge_not_falling():
    # high around each rising edge, low around each falling edge
    time, clock, _ = clocked_run([0] * 420)
    marker = numpy.where(((time / PERIOD) % 1.0 > 0.85) | ((time / PERIOD) % 1.0 < 0.35), 1.2, 0.0)
    assert bitstream.density(time, clock, marker, 1.2, 32, 384) == 1.0


# Bad input
def test_fractional_window_fails():
    time, clock, bits = clocked_run([1, 0] * 210)
    with pytest.raises(MeasurementError):
        bitstream.density(time, clock, bits, 1.2, 32.5, 384)


def test_too_short_a_run_fails():
    time, clock, bits = clocked_run([1, 0] * 100)
    with pytest.raises(MeasurementError):
        bitstream.density(time, clock, bits, 1.2, 32, 384)


def test_nan_fails():
    time, clock, bits = clocked_run([1, 0] * 210)
    bits[500] = numpy.nan
    with pytest.raises(MeasurementError):
        bitstream.density(time, clock, bits, 1.2, 32, 384)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        bitstream.main([])


def test_garbled_settings_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, clock, bits = clocked_run([1] * 420)
    out1 = integrator_output(pattern_of(0.5, 420), 0.5, time=time)
    write_run(tmp_path, time, clock, bits, out1, "vrail 1.0\nvdd\nskip 32\ncount 384\nvref 0.6\nperiod 125e-9\n")
    with pytest.raises(MeasurementError):
        bitstream.main([])


def test_main_prints_error_against_nominal(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pattern = [0] * 31 + pattern_of(0.75, 384) + [0] * 3
    time, clock, bits = clocked_run(pattern, points=FINE)
    out1 = integrator_output(pattern, 0.75)
    write_run(tmp_path, time, clock, bits, out1, SETTINGS)
    bitstream.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["density"]) == pytest.approx(0.75, abs=1e-6)
    assert float(printed["density_error"]) == pytest.approx(0.75 - 0.8, abs=1e-6)
    assert float(printed["balance_density"]) == pytest.approx(0.75, abs=1e-6)
    assert float(printed["tau1_ts"]) == pytest.approx(8.0, rel=1e-6)


def test_main_reads_two_windows(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pattern = [0] * 31 + pattern_of(0.25, 96, seed=3) + [0] * 16 + pattern_of(0.75, 96, seed=5) + [0] * 3
    time, clock, bits = clocked_run(pattern, points=FINE)
    out1 = integrator_output(pattern, 0.5)
    settings = ("windows 2\nvrail1 0.7\nskip1 32\ncount1 96\nvrail2 1.25\nskip2 144\ncount2 96\n"
                "vdd 1.2\nvref 0.6\nperiod 125e-9\n")
    write_run(tmp_path, time, clock, bits, out1, settings)
    bitstream.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["density_0v7"]) == pytest.approx(0.25, abs=1e-6)
    assert float(printed["density_error_0v7"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["density_1v25"]) == pytest.approx(0.75, abs=1e-6)
    assert float(printed["density_error_1v25"]) == pytest.approx(0.75 - 0.8, abs=1e-6)
    assert "density" not in printed


def test_window_settings_missing_a_number_fail():
    with pytest.raises(MeasurementError):
        bitstream.windows({"windows": 2, "vrail1": 0.6, "skip1": 64, "count1": 160, "vrail2": 1.3, "skip2": 257})
    with pytest.raises(MeasurementError):
        bitstream.windows({"windows": 1.5})
    with pytest.raises(MeasurementError):
        bitstream.windows({"vrail": 1.0, "skip": 64})


# Charge-balance density
def test_balance_corrects_the_window():
    pattern = [0] * 31 + [1] * 6 + pattern_of(0.3, 378) + [0] * 5
    time, clock, bits = clocked_run(pattern, points=FINE)
    out1 = integrator_output(pattern, 0.3)
    plain = bitstream.density(time, clock, bits, 1.2, 32, 384)
    corrected, step = bitstream.balance_density(time, clock, bits, out1, 1.2, 32, 384)
    assert abs(plain - 0.3) > 0.005
    assert corrected == pytest.approx(0.3, abs=1e-6)
    assert step == pytest.approx(0.6 / (8 * PERIOD), rel=1e-6)


def test_lag_does_not_bias_the_step():
    pattern = [0] * 31 + pattern_of(0.8, 389, seed=3)
    time, clock, bits = clocked_run(pattern, points=FINE)
    corrected, step = bitstream.balance_density(time, clock, bits, integrator_output(pattern, 0.79, lag=0.3), 1.2, 32, 384)
    assert step == pytest.approx(0.6 / (8 * PERIOD), rel=1e-6)
    assert corrected == pytest.approx(0.79, abs=0.003)


def test_alternating_bits_fail():
    pattern = [1, 0] * 210
    time, clock, bits = clocked_run(pattern, points=FINE)
    with pytest.raises(MeasurementError):
        bitstream.balance_density(time, clock, bits, integrator_output(pattern, 0.5), 1.2, 32, 384)


def test_slope_step_scales_with_tau1():
    pattern = [1] * 31 + pattern_of(0.6, 384) + [0] * 5
    time, clock, bits = clocked_run(pattern, points=FINE)
    _, slow = bitstream.balance_density(time, clock, bits, integrator_output(pattern, 0.6, 16.0), 1.2, 32, 384)
    _, fast = bitstream.balance_density(time, clock, bits, integrator_output(pattern, 0.6, 8.0), 1.2, 32, 384)
    assert fast / slow == pytest.approx(2.0, rel=1e-6)


def test_out1_read_at_falling_edges():
    # a rising-edge read would leave half a pulse in flight at each end of the window
    pattern = [0] * 31 + [1] + pattern_of(0.5, 382) + [1] + [0] * 5
    time, clock, bits = clocked_run(pattern, points=FINE)
    corrected, _ = bitstream.balance_density(time, clock, bits, integrator_output(pattern, 0.47), 1.2, 32, 384)
    assert corrected == pytest.approx(0.47, abs=1e-6)


def test_inverted_out1_fails():
    pattern = [0] * 31 + pattern_of(0.4, 384) + [0] * 5
    time, clock, bits = clocked_run(pattern, points=FINE)
    out1 = 1.0 - integrator_output(pattern, 0.4)
    with pytest.raises(MeasurementError):
        bitstream.balance_density(time, clock, bits, out1, 1.2, 32, 384)


def test_constant_bits_fail():
    pattern = [1] * 420
    time, clock, bits = clocked_run(pattern, points=FINE)
    with pytest.raises(MeasurementError):
        bitstream.balance_density(time, clock, bits, integrator_output(pattern, 0.9), 1.2, 32, 384)


def test_missing_out1_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, clock, bits = clocked_run([1, 0] * 210)
    numpy.savetxt(tmp_path / "modulator.dat", numpy.column_stack([time, clock, time, bits]))
    (tmp_path / "modulator.txt").write_text(SETTINGS)
    with pytest.raises(MeasurementError):
        bitstream.main([])


# Longest runs
@pytest.mark.parametrize("order", [1, -1])
def test_longest_runs_in_both_orders(order):
    counted = ([1] * 3 + [0] + [1] * 7 + [0] * 2 + [1] * 2 + [0] * 5) * 20
    counted = counted[:384][::order]
    pattern = [0] * 31 + counted + [1] * 5
    time, clock, bits = clocked_run(pattern, points=FINE)
    assert bitstream.longest_runs(time, clock, bits, 1.2, 32, 384) == (7, 5)
