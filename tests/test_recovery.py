# ------------------------------------------------------------------------------
# test_recovery.py    Recovery measurement after an overload
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError
from measure import recovery

PERIOD = 125e-9


def outputs(out1_cycles, out2_cycles, cycles=100, event_end=10 * PERIOD):
    time = numpy.arange(0, cycles * PERIOD, PERIOD / 8)
    out1 = numpy.full(time.size, 0.5)
    out2 = numpy.full(time.size, 0.6)
    out1[(time > event_end) & (time < event_end + (out1_cycles - 0.5) * PERIOD)] = 0.70
    out2[(time > event_end) & (time < event_end + (out2_cycles - 0.5) * PERIOD)] = 0.30
    return time, out1, out2, event_end


@pytest.mark.parametrize("cycles, expected", [((5, 12), 12), ((12, 5), 12), ((0, 0), 0), ((7, 0), 7)])
def test_range_recovery_takes_the_later_output(cycles, expected):
    assert recovery.range_recovery(*outputs(*cycles), PERIOD) == expected


def test_range_recovery_fails_when_still_out_at_the_end():
    with pytest.raises(MeasurementError):
        recovery.range_recovery(*outputs(200, 0), PERIOD)


def alternating_after(burst, total=400):
    bits = numpy.tile([0, 1], total // 2)
    bits[:burst] = 1
    return bits


def expected_recovery(bits, first, nominal):
    last_wrong = -1
    for start in range(first, bits.size - 64 + 1):
        if abs(bits[start:start + 64].sum() - nominal * 64) > 2:
            last_wrong = start - first
    return last_wrong + 1


@pytest.mark.parametrize("burst", [0, 10, 30])
def test_density_recovery_of_a_burst(burst):
    bits = alternating_after(burst)
    assert recovery.density_recovery(bits, 0, 0.5) == expected_recovery(bits, 0, 0.5)
    # a burst of 30 ones leaves 64-bit windows wrong for 26 bits at least
    if burst == 30:
        assert recovery.density_recovery(bits, 0, 0.5) > 20


def test_density_recovery_fails_on_a_short_or_wrong_run():
    with pytest.raises(MeasurementError):
        recovery.density_recovery(numpy.tile([0, 1], 50), 0, 0.5)
    with pytest.raises(MeasurementError):
        recovery.density_recovery(numpy.ones(400, dtype=int), 0, 0.5)


def test_word_errors_after_the_event_with_their_sign():
    words = [(128, 20000), (256, 36700), (384, 35400)]
    errors = recovery.word_errors(words, 200, 1.0)
    assert [cycles for cycles, _ in errors] == [56, 184]
    assert errors[0][1] == pytest.approx(1000 * (36700 / 65536 - 0.55))
    assert errors[0][1] > 9.9 and errors[1][1] < 0


def test_words_of_the_rtl_decimator(tmp_path):
    words = recovery.decimate(numpy.tile([0, 1], 400), tmp_path)
    codes = [code for _, code in words]
    assert len(words) >= 4
    assert all(code == 32768 for code in codes)
    full = recovery.decimate(numpy.ones(600, dtype=int), tmp_path)
    assert full[-1][1] == 65535


def test_garbled_or_missing_words_fail():
    with pytest.raises(MeasurementError):
        recovery.read_words("word 12 x\n")
    with pytest.raises(MeasurementError):
        recovery.read_words("bits = 10\n")


def test_missing_run_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        recovery.main([])
    (tmp_path / "recovery.txt").write_text("vrail 1.0\nvdd 1.2\nperiod 125e-9\n")
    with pytest.raises(MeasurementError):
        recovery.main([])
