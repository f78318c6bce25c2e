# ------------------------------------------------------------------------------
# test_trim_drift.py    Tests of the two-point trim and its error
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError, trim_drift
from measure import trim_design


def test_codes_come_from_the_designed_bits():
    assert trim_drift.trim_codes is trim_design.trim_codes


@pytest.mark.parametrize("corner, count", [((27, 1.2), 5), ((110, 1.08), 4), ((0, 1.32), 4)])
def test_points_hold_the_corner_and_each_end(corner, count):
    points = trim_drift.judged_points(corner)
    assert points[0] == corner and len(points) == count
    assert all(any(numpy.allclose(end, point) for point in points) for end in trim_drift.ENDS)


def fake_balance(offsets_mv):
    """Operating points of the designed network, its density moved by a fixed offset at each temperature and supply."""
    def balance(name, header, netlist, levels, gain_code, offset_code, folder):
        temp, vdd = trim_drift.corner_point(header)
        shift = offsets_mv.get((temp, vdd), 0.0) / 1000
        levels = numpy.asarray(levels, dtype=float)
        dac = 0.3 / trim_design.RDAC1
        into = ((levels - 0.3) / trim_design.rin(gain_code) - 0.3 / trim_design.roff(offset_code)
                + 2 * dac * shift)
        return -(into + dac), -(into - dac), numpy.full(len(levels), 0.3)
    return balance


def test_main_prints_every_point_with_its_label(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 0\n.param vdd=1.32\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    (tmp_path / "cells.spice").write_text("* leaves\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # unequal drifts, largest magnitude negative at the hot, high-supply end
    offsets = {(0, 1.32): 0.4, (0, 1.08): -0.7, (110, 1.08): 1.1, (110, 1.32): -2.2}
    monkeypatch.setattr(trim_drift, "balance_points", fake_balance(offsets))
    trim_drift.main([])
    lines = capsys.readouterr().out.strip().split("\n")
    figures = [(lines[index - 1], float(line.split(" = ")[1]))
                for index, line in enumerate(lines) if line.startswith("static_error_after_trim_mv")]
    assert [label for label, _ in figures] == ["point 0: 0 C, 1.32 V (the corner)", "point 1: 0 C, 1.08 V",
                                               "point 2: 110 C, 1.08 V", "point 3: 110 C, 1.32 V"]
    trimmed = [value for _, value in figures]
    # the trim leaves each point with its own shift less the trim point's, plus quantization
    assert trimmed == pytest.approx([0.4, -0.7, 1.1, -2.2], abs=0.45)
    assert min(trimmed) < -1.7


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
