# ------------------------------------------------------------------------------
# test_trim_drift.py    Tests of the two-point trim and its error
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError, trim_drift
from measure.trim_drift import GAIN_STEP, OFFSET_STEP


def network_density(rail, gain_factor, offset_error, gain_code=32, offset_code=32):
    """Density of an ideal rail network whose gain is off by `gain_factor` and whose offset is off by
    `offset_error`, with the chains at nominal steps."""
    rail = numpy.asarray(rail, dtype=float)
    follows = (rail - 0.3) * gain_factor / (1 + (gain_code - 32) * GAIN_STEP)
    return 0.5 + follows - 0.65 + offset_error + (offset_code - 32) * OFFSET_STEP


# Known answers
@pytest.mark.parametrize("gain_factor, offset_error", [(1.02, 0.005), (0.97, -0.012), (1.0, 0.0), (1.035, -0.02)])
def test_codes_take_out_gain_and_offset(gain_factor, offset_error):
    low, high = network_density([0.7, 1.25], gain_factor, offset_error)
    gain_code, offset_code = trim_drift.trim_codes(low, high)
    assert gain_code == 32 + round((gain_factor - 1) / GAIN_STEP)
    levels = numpy.linspace(0.6, 1.3, 15)
    errors = network_density(levels, gain_factor, offset_error, gain_code, offset_code) - (levels - 0.45)
    assert numpy.max(numpy.abs(errors)) < 0.5 * GAIN_STEP * 0.7 + 0.5 * OFFSET_STEP + 1e-4


def test_code_directions():
    gain_high, offset_high = trim_drift.trim_codes(*network_density([0.7, 1.25], 1.01, 0.004))
    gain_low, offset_low = trim_drift.trim_codes(*network_density([0.7, 1.25], 0.99, -0.004))
    assert gain_high > 32 > gain_low
    assert offset_high < 32 < offset_low


def test_codes_stop_at_the_chain_ends():
    assert trim_drift.trim_codes(*network_density([0.7, 1.25], 1.2, 0.2)) == (63, 0)


def test_rail_network_from_sums():
    levels = numpy.linspace(0.6, 1.3, 15)
    rin, roff, common = 118e3, 57e3, 0.301
    sums = -2 * ((levels - common) / rin - common / roff)
    assert trim_drift.rail_network(levels, sums, common) == pytest.approx((rin, roff), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_the_sign(order):
    assert trim_drift.worst([0.4, -2.5, 1.9][::order]) == -2.5
    assert trim_drift.worst([0.4, 2.5, -1.9][::order]) == 2.5


def test_header_takes_the_trim_point():
    header = "* corner\n.temp 110\n.param vdd=1.08\n.param vref=0.6\n"
    moved = trim_drift.header_at(header, 27, 1.2)
    assert ".temp 27\n" in moved and ".param vdd=1.2\n" in moved and "110" not in moved
    assert trim_drift.corner_point(moved) == (27.0, 1.2)


# Bad input
def test_falling_density_fails():
    with pytest.raises(MeasurementError):
        trim_drift.trim_codes(0.8, 0.25)


def test_header_without_temperature_fails():
    with pytest.raises(MeasurementError):
        trim_drift.header_at("* corner\n.param vdd=1.2\n", 27, 1.2)


def test_short_or_garbled_table_fails(tmp_path):
    path = tmp_path / "points.dat"
    path.write_text("0.6 -1e-6 7e-6 0.3\n0.65 -1.6e-6 x 0.3\n")
    with pytest.raises(MeasurementError):
        trim_drift.read_balance(path, [0.6, 0.65])
    path.write_text("0.6 -1e-6 7e-6 0.3\n")
    with pytest.raises(MeasurementError):
        trim_drift.read_balance(path, [0.6, 0.65])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        trim_drift.main([])
