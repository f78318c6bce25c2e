# ------------------------------------------------------------------------------
# test_trim.py    Tests of the static trim measurement
# ------------------------------------------------------------------------------

import numpy
import pytest

from measure import MeasurementError, trim
from measure import trim_design as design

RIN_MID = 121e3
RDAC = 0.6 * RIN_MID
ROFF_MID = 6 / 13 * RIN_MID


def network(rin_scale=1.0, roff_scale=1.0, gain_lsb=94.5, offset_lsb=63.0, gain_weights=None):
    weights = numpy.array(gain_weights or [64, 32, 16, 8, 4, 2, 1], dtype=float)

    def rin(code):
        bits = [(code >> (6 - k)) & 1 for k in range(7)]
        return rin_scale * (RIN_MID + gain_lsb * (numpy.dot(bits, weights) - 64))

    def roff(code):
        return roff_scale * ROFF_MID + offset_lsb * (code - 64)

    return rin, roff


def designed_network(scale=1.0, gain_bits=design.GAIN_BIT, offset_bits=design.OFFSET_BIT):
    """The designed chains with their own bit sizes, all resistors scaled together."""
    def rin(code):
        return scale * design.chain(design.RIN_ZERO, gain_bits, code)

    def roff(code):
        return scale * design.chain(design.ROFF_ZERO, offset_bits, code)

    return rin, roff


def servo_lines(rin, roff, codes=range(128)):
    """The servo currents that the trim decks write: gain codes at both rail ends, offset codes at 0.975 V."""
    lines = []

    def currents(rail, gain, offset):
        into = (rail - 0.3) / rin(gain) - 0.3 / roff(offset)
        return -(into + 0.3 / RDAC), -(into - 0.3 / RDAC)

    for rail in (0.7, 1.25):
        for code in codes:
            lines.append((rail, code, 64, *currents(rail, code, 64)))
    for code in codes:
        lines.append((0.975, 64, code, *currents(0.975, 64, code)))
    return lines


REDUCED = (0, 64, 127)


def sample_of(tmp_path, lines):
    path = tmp_path / "trim.dat"
    path.write_text("\n".join(" ".join(f"{value:.12g}" for value in line) for line in lines) + "\n")
    return trim.Sample(trim.read_points(path))


def nominal_density(rail, rin, roff):
    return 0.5 + (rail - 0.3) * RDAC / (0.6 * rin) - 0.3 * RDAC / (0.6 * roff)


# Known answers
@pytest.mark.parametrize("codes", [range(128), REDUCED])
def test_ideal_network_has_no_error(tmp_path, codes):
    sample = sample_of(tmp_path, servo_lines(*network(), codes))
    assert sample.gain_error_pct() == pytest.approx(0, abs=1e-6)
    assert sample.offset_error_mv() == pytest.approx(0, abs=1e-6)
    assert sample.best_gain_code() == 64


def test_gain_and_offset_errors(tmp_path):
    rin, roff = network(rin_scale=1.02, roff_scale=0.99)
    sample = sample_of(tmp_path, servo_lines(rin, roff, REDUCED))
    assert sample.gain_error_pct() == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-6)
    expected = 1000 * (nominal_density(0.975, rin(64), roff(64)) - 0.525)
    assert sample.offset_error_mv() == pytest.approx(expected, rel=1e-6)
    assert expected < -5


def test_swapped_dac_states_change_sign(tmp_path):
    rin, roff = network(roff_scale=0.99)
    lines = [(rail, gain, offset, bit1, bit0) for rail, gain, offset, bit0, bit1 in servo_lines(rin, roff, REDUCED)]
    swapped = sample_of(tmp_path, lines)
    assert swapped.gain_error_pct() == pytest.approx(-200, abs=1)


def test_gain_reach_is_the_smaller_direction(tmp_path):
    # mid code sits off centre, so one direction reaches further; both orders
    for scale, lsb in ((1.0, 94.5), (1.0, -94.5)):
        rin, roff = network(gain_lsb=lsb)
        sample = sample_of(tmp_path, servo_lines(rin, roff, REDUCED))
        gains = 1 / numpy.array([rin(code) for code in range(128)])
        reaches = numpy.abs(gains[[0, 127]] / gains[64] - 1) * 100
        assert reaches[0] != pytest.approx(reaches[1], rel=0.01)
        assert sample.gain_reach_pct() == pytest.approx(reaches.min(), rel=1e-6)


@pytest.mark.parametrize("scale", [1.03, 0.975])
def test_offset_reach_pays_for_the_gain_move(tmp_path, scale):
    rin, roff = network(rin_scale=scale)
    sample = sample_of(tmp_path, servo_lines(rin, roff, REDUCED))
    best = int(numpy.argmin([abs(RDAC / (0.6 * rin(code)) - 1) for code in range(128)]))
    assert sample.best_gain_code() == best
    assert (best < 64) == (scale > 1)
    shift = 1000 * (nominal_density(0.975, rin(best), roff(64)) - nominal_density(0.975, rin(64), roff(64)))
    moves = [1000 * (nominal_density(0.975, rin(64), roff(code)) - nominal_density(0.975, rin(64), roff(64))) for code in (0, 127)]
    up, down = max(moves), -min(moves)
    expected = min(up - max(-shift, 0), down - max(shift, 0))
    assert sample.offset_reach_mv() == pytest.approx(expected, rel=1e-4)
    assert abs(shift) > 10


def test_uniform_chains_step_one_lsb(tmp_path):
    sample = sample_of(tmp_path, servo_lines(*network()))
    assert sample.gain_step_lsb() == pytest.approx(1.0, abs=0.01)
    assert sample.offset_step_lsb() == pytest.approx(1.0, abs=0.05)


def test_short_msb_segment_shows_at_the_carry(tmp_path):
    sample = sample_of(tmp_path, servo_lines(*network(gain_weights=[66, 32, 16, 8, 4, 2, 1])))
    assert sample.gain_step_lsb() == pytest.approx(3 * 127 / 129, rel=0.02)


# Steps against their designed values
@pytest.mark.parametrize("scale", [1.0, 0.9, 1.1])
def test_designed_chains_have_no_step_error(tmp_path, scale):
    sample = sample_of(tmp_path, servo_lines(*designed_network(scale)))
    assert sample.gain_step_error_lsb() == pytest.approx(0, abs=1e-4)
    assert sample.offset_step_error_lsb() == pytest.approx(0, abs=1e-4)


def test_long_msb_shows_at_the_carry(tmp_path):
    # bit 6 long by 0.3 LSB gives the step 63 to 64 0.3 LSB more than designed
    gain_bits = design.GAIN_BIT[:6] + (design.GAIN_BIT[6] + 0.3 * design.GAIN_LSB,)
    offset_bits = design.OFFSET_BIT[:6] + (design.OFFSET_BIT[6] - 0.2 * design.OFFSET_LSB,)
    sample = sample_of(tmp_path, servo_lines(*designed_network(1.0, gain_bits, offset_bits)))
    assert sample.gain_step_error_lsb() == pytest.approx(0.3, rel=0.01)
    assert sample.offset_step_error_lsb() == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_step_error_takes_the_largest_either_sign(order):
    designed = [design.rin(code) for code in range(128)]
    measured = list(designed)
    # one step 0.3 LSB long at code 10, one 0.5 LSB short at code 100, and the reverse
    errors = [0.3, -0.5][::order]
    for code in range(11, 128):
        measured[code] += errors[0] * design.GAIN_LSB
    for code in range(101, 128):
        measured[code] += errors[1] * design.GAIN_LSB
    error = trim.step_error(measured, designed, design.GAIN_LSB)
    assert error == pytest.approx(max(abs(value) for value in errors), rel=0.05)


def test_step_error_of_a_short_sweep_fails():
    designed = [design.rin(code) for code in range(128)]
    with pytest.raises(MeasurementError):
        trim.step_error(designed[:-1], designed[:-1], design.GAIN_LSB)
    with pytest.raises(MeasurementError):
        trim.step_error([float("nan")] * 128, designed, design.GAIN_LSB)


# Bad input
def test_missing_point_fails(tmp_path):
    sample = sample_of(tmp_path, servo_lines(*network(), REDUCED)[:-1])
    with pytest.raises(MeasurementError):
        sample.offset_reach_mv()
    with pytest.raises(MeasurementError):
        sample.gain_step_lsb()


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "trim.dat"
    path.write_text("0.7 0 64 1e-6\n")
    with pytest.raises(MeasurementError):
        trim.read_points(path)


def test_dead_dac_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim.balance_density(1e-6, 1e-6)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        trim.main(["trim.py", "range"])


def test_unknown_figure_set_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sample_of(tmp_path, servo_lines(*network(), REDUCED))
    with pytest.raises(MeasurementError):
        trim.main(["trim.py"])


def test_main_prints_range_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sample_of(tmp_path, servo_lines(*network(rin_scale=1.02), REDUCED))
    trim.main(["trim.py", "range"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(printed) == {"gain_error_pct", "offset_error_mv", "gain_reach_pct", "offset_reach_mv", "best_gain_code"}
    assert float(printed["gain_error_pct"]) == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-4)
