# ------------------------------------------------------------------------------
# test_comparator.py    Tests of the comparator threshold search
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError, comparator
from waveforms import EDGE, PERIOD, piecewise

VDD = 1.2
VREF = 0.6


def comparator_run(upward, downward, rise_delay=0.3e-9, fall_delay=0.5e-9, span=0.03, cycles=30, toggles=8):
    """Clock rising at n PERIOD, out2 ramping 2 span up and down over `cycles` each, then toggling
    by 0.1 V. The bit takes each decision at the falling edge after it, plus its delay."""
    total = 4 + 2 * cycles + toggles + 2
    time = numpy.linspace(0, total * PERIOD, total * 1250 + 1)
    clock = piecewise(time, 0.0, [change for n in range(1, total)
                                  for change in ((n * PERIOD, VDD), ((n + 0.5) * PERIOD, 0.0))])
    corners_time = [0, 4 * PERIOD, (4 + cycles) * PERIOD, (4 + 2 * cycles) * PERIOD]
    corners_level = [VREF - span, VREF - span, VREF + span, VREF - span]
    out2 = numpy.interp(time, corners_time, corners_level)
    toggling = time > (4 + 2 * cycles + 0.25) * PERIOD
    phase = numpy.floor((time / PERIOD) - (4 + 2 * cycles + 0.25)) % 2
    out2 = numpy.where(toggling, numpy.where(phase == 0, VREF + 0.1, VREF - 0.1), out2)
    changes, state = [], 0
    for n in range(1, total - 1):
        level = numpy.interp(n * PERIOD, time, out2)
        limit = downward if n > 4 + cycles else upward
        decided = int(level > limit)
        if decided != state:
            delay = rise_delay if decided else fall_delay
            changes.append(((n + 0.5) * PERIOD + EDGE / 2 + delay - EDGE / 2, VDD * decided))
            state = decided
    bit = piecewise(time, 0.0, changes)
    return time, clock, out2, bit


def measured(tmp_path, monkeypatch, capsys, run):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, clock, out2, bit = run
    vref = numpy.full_like(time, VREF)
    numpy.savetxt(tmp_path / "comparator.dat", numpy.column_stack([time, clock, time, out2, time, bit, time, vref]))
    (tmp_path / "comparator.txt").write_text(f"vdd {VDD}\nperiod {PERIOD}\n")
    comparator.main([])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


# Known answers
def test_offset_and_hysteresis(tmp_path, monkeypatch, capsys):
    printed = measured(tmp_path, monkeypatch, capsys, comparator_run(0.6125, 0.6065))
    assert printed["offset_mv"] == pytest.approx(9.5, abs=0.6)
    assert printed["hysteresis_mv"] == pytest.approx(6.0, abs=1.1)


def test_negative_hysteresis_keeps_its_sign(tmp_path, monkeypatch, capsys):
    printed = measured(tmp_path, monkeypatch, capsys, comparator_run(0.5935, 0.5995))
    assert printed["offset_mv"] == pytest.approx(-3.5, abs=0.6)
    assert printed["hysteresis_mv"] == pytest.approx(-6.0, abs=1.1)


@pytest.mark.parametrize("rise, fall", [(0.3e-9, 0.8e-9), (0.8e-9, 0.3e-9)])
def test_bit_delays_by_edge(tmp_path, monkeypatch, capsys, rise, fall):
    printed = measured(tmp_path, monkeypatch, capsys, comparator_run(0.601, 0.599, rise, fall))
    assert printed["bit_rise_delay_ns"] == pytest.approx(1e9 * rise, abs=0.02)
    assert printed["bit_fall_delay_ns"] == pytest.approx(1e9 * fall, abs=0.02)
    assert printed["bit_delay_ts"] == pytest.approx(0.8e-9 / PERIOD, rel=0.03)


# Bad input
def test_threshold_beyond_the_ramp_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError):
        measured(tmp_path, monkeypatch, capsys, comparator_run(0.64, 0.64))


def test_inverted_decisions_fail():
    time, clock, out2, bit = comparator_run(0.601, 0.599)
    _, inputs, decided = comparator.decisions(time, clock, out2, VDD - bit, VDD)
    start, end = comparator.longest_ramp(inputs, rising=True)
    with pytest.raises(MeasurementError):
        comparator.threshold(inputs[start:end], decided[start:end], rising=True)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        comparator.main([])
