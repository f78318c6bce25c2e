# ------------------------------------------------------------------------------
# test_bitstream.py    Tests of the bitstream density count
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError, bitstream
from waveforms import PERIOD, clocked_run


def pattern_of(density, length, seed=7):
    ones = int(round(density * length))
    pattern = numpy.array([1] * ones + [0] * (length - ones))
    numpy.random.default_rng(seed).shuffle(pattern)
    return list(pattern)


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
    numpy.savetxt(tmp_path / "conversion.dat", numpy.column_stack([time, clock, time, bits]))
    (tmp_path / "conversion.txt").write_text("vrail 1.0\nvdd\nskip 32\ncount 384\n")
    with pytest.raises(MeasurementError):
        bitstream.main([])


def test_main_prints_error_against_nominal(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pattern = [0] * 31 + pattern_of(0.75, 384) + [0] * 3
    time, clock, bits = clocked_run(pattern)
    numpy.savetxt(tmp_path / "conversion.dat", numpy.column_stack([time, clock, time, bits]))
    (tmp_path / "conversion.txt").write_text("vrail 1.25\nvdd 1.2\nskip 32\ncount 384\n")
    bitstream.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["density"]) == pytest.approx(0.75, abs=1e-6)
    assert float(printed["density_error"]) == pytest.approx(0.75 - 0.8, abs=1e-6)
