# ------------------------------------------------------------------------------
# test_trim_chains.py    Tests of the trim chains' drift figures
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from measure import MeasurementError, trim_chains
from measure import trim_design as design

UNIT = 6000.0
TRIM = 380.0
SUM1 = 0.3


def chain_volts(kind, code, current, bottom, switch, off_conductance, unit=UNIT):
    """Nodes of one chain from its low end up, each bit with its ON switch and an OFF path of the given conductance."""
    segments = [size * unit / design.UNIT for size in trim_chains.CHAINS[kind][2]]
    upper, lower, middle = trim_chains.chain_nodes(kind)
    volts = {lower[0]: bottom}
    for bit in range(design.BITS):
        low = volts[lower[bit]]
        on = code >> bit & 1
        if on:
            across = current / (1 / (segments[bit] + switch) + off_conductance[bit])
            through = across / (segments[bit] + switch)
        else:
            across = current / (1 / switch + off_conductance[bit])
            through = across * off_conductance[bit]
        volts[upper[bit]] = low + across
        volts[middle[bit]] = low + across - through * segments[bit]
    return volts


def network(gain_code=64, offset_code=64, gain_switch=20.0, offset_switch=10.0, gain_off=None, offset_off=None,
            extra=0.0, unit=UNIT, rail=0.975, gain_segment_scale=1.0):
    """A Point of a known network: chains, main units and an extra current into sum1."""
    gain_off = gain_off or [0.0] * design.BITS
    offset_off = offset_off or [0.0] * design.BITS

    def solve(kind, code, switch, off, current, bottom):
        scale = gain_segment_scale if kind == "gain" else 1.0
        return chain_volts(kind, code, current, bottom, switch, off, unit * scale)

    # The gain chain's current follows from the rail through 19 units and the chain.
    probe = solve("gain", gain_code, gain_switch, gain_off, 1.0, 0.0)
    gain_current = (rail - SUM1) / (19 * unit + probe["gain7"])
    volts = solve("gain", gain_code, gain_switch, gain_off, gain_current, SUM1)
    volts["rail"] = volts["gain7"] + 19 * unit * gain_current

    probe = solve("offset", offset_code, offset_switch, offset_off, 1.0, 0.0)
    offset_current = SUM1 / (8.5 * unit + TRIM * unit / UNIT + probe["sum1"])
    offset = solve("offset", offset_code, offset_switch, offset_off, offset_current,
                   offset_current * (8.5 * unit + TRIM * unit / UNIT))
    assert offset.pop("sum1") == pytest.approx(SUM1)
    volts.update(offset)
    volts["roff_top"] = 8.5 * unit * offset_current
    volts["dac1"] = 0.0
    dac = (volts["dac1"] - SUM1) / (12 * unit)
    other = offset_current - gain_current - dac - extra
    return trim_chains.Point(volts, gain_current, other, gain_code, offset_code)


# Known answers
@pytest.mark.parametrize("codes", [(0, 0), (64, 64), (127, 127), (37, 101)])
def test_ideal_chains(codes):
    point = network(*codes)
    assert point.unit == pytest.approx(UNIT)
    assert point.switches("gain") == pytest.approx(7 * 20.0, rel=1e-9)
    assert point.switches("offset") == pytest.approx(7 * 10.0, rel=1e-9)
    assert point.off_change("gain") == pytest.approx(0, abs=1e-9)
    assert point.off_change("offset") == pytest.approx(0, abs=1e-9)
    assert point.leakage() == pytest.approx(0, abs=1e-15)
    designed = sum(size for bit, size in enumerate(design.GAIN_SEGMENT) if codes[0] >> bit & 1) / design.UNIT
    assert point.segments("gain") == pytest.approx(designed, rel=1e-9)


@pytest.mark.parametrize("kind", ["gain", "offset"])
def test_off_current_across_the_msb(kind):
    # 1 uS across bit 6's segment, ON at code 127: R || 1 MOhm
    off = [0.0] * 6 + [1e-6]
    point = network(127, 127, gain_off=off if kind == "gain" else None, offset_off=off if kind == "offset" else None)
    switch = 20.0 if kind == "gain" else 10.0
    resistance = trim_chains.CHAINS[kind][2][6] * UNIT / design.UNIT + switch
    expected = 1 / (1 / resistance + 1e-6) - resistance
    assert point.off_change(kind) == pytest.approx(expected, rel=1e-3)
    assert expected < -10
    other = "offset" if kind == "gain" else "gain"
    assert point.off_change(other) == pytest.approx(0, abs=1e-9)


def test_off_current_beside_a_bypass():
    # bit 0 OFF at code 126: its bypass of 20 Ohm is shunted by 10 mS through the segment
    point = network(126, 64, gain_off=[1e-2] + [0.0] * 6)
    expected = 1 / (1 / 20.0 + 1e-2) - 20.0
    assert point.off_change("gain") == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("extra", [2e-9, -0.7e-9])
def test_leakage_into_sum1(extra):
    assert network(extra=extra).leakage() == pytest.approx(extra, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_residual_tc_keeps_its_sign(order):
    cold, hot = (1.0, 1.0011)[::order]
    value = trim_chains.residual_tc_ppm(cold, hot, 0, 110)
    assert value == pytest.approx(order * 10, rel=0.01)


def test_figures_of_known_points():
    points = {}
    for temp, vdd in trim_chains.ENDS:
        # the switches drift 1 Ohm a switch from cold to hot, 0.5 more at the high supply
        switch = 20.0 + (temp / 110) + (vdd - 1.08) / 0.24 * 0.5
        # the main units rise 2 % when hot, the gain segments 1.89 %
        unit = UNIT * (1 + 0.02 * temp / 110)
        for gain, offset in trim_chains.CASES:
            points[(temp, vdd, gain, offset)] = network(
                gain, offset, gain_switch=switch, offset_switch=switch / 2, unit=unit,
                extra=-1.5e-9 if temp == 110 and vdd == 1.32 else 0.4e-9,
                gain_segment_scale=1.0189 / 1.02 if temp == 110 else 1.0)
    figures = trim_chains.figures(points)
    assert figures["gain_switch_drift_ohm"] == pytest.approx(7 * 1.5, rel=0.02)
    assert figures["offset_switch_drift_ohm"] == pytest.approx(7 * 0.75, rel=0.02)
    assert figures["sum1_leakage_na"] == pytest.approx(-1.5, rel=1e-3)
    assert figures["gain_segment_tc_ppm"] == pytest.approx(1e6 * (1.0189 / 1.02 - 1) / 110, rel=0.01)
    assert figures["offset_segment_tc_ppm"] == pytest.approx(0, abs=0.5)


# Bad input
def test_missing_node_fails():
    point = network()
    volts = dict(point.volts)
    del volts["gain_seg3"]
    with pytest.raises(MeasurementError):
        trim_chains.Point(volts, point.current, point.other, 64, 64)


def test_garbled_value_fails():
    point = network()
    with pytest.raises(MeasurementError):
        trim_chains.Point(dict(point.volts, gain4=math.nan), point.current, point.other, 64, 64)
    with pytest.raises(MeasurementError):
        trim_chains.Point(point.volts, -point.current, point.other, 64, 64)


def test_missing_point_fails():
    with pytest.raises(MeasurementError):
        trim_chains.figures({(0, 1.08, 127, 64): network(127, 64)})


def test_print_file_is_read(tmp_path):
    path = tmp_path / "end0_0"
    path.write_text("v(rail) = 9.75e-01\nv(xintegrator1.gain7) = 4.1e-01\n\nv(sum1) = 3.0e-01\n")
    assert trim_chains.read_point(path) == {"rail": 0.975, "gain7": 0.41, "sum1": 0.3}
    with pytest.raises(MeasurementError):
        trim_chains.read_point(tmp_path / "absent")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        trim_chains.main([])
