# ------------------------------------------------------------------------------
# test_trim_design.py    Trim law of the designed chains
# ------------------------------------------------------------------------------

import math

import pytest

from measure import MeasurementError
from measure import trim_design as design


def law(rail, rin, roff, rdac1=design.RDAC1, vcm=design.VCM):
    return 0.5 + (rail - vcm) * rdac1 / (2 * vcm * rin) - rdac1 / (2 * roff)


def readings(rin, roff):
    return law(design.LOW_RAIL, rin, roff), law(design.HIGH_RAIL, rin, roff)


def test_mid_codes_of_the_designed_network():
    assert design.density(0.95) == pytest.approx(0.5, abs=1e-4)
    # The seven ON switches leave Rin 0.12 % above 20 units, 1.5 gain codes.
    assert design.trim_codes(*readings(design.rin(64), design.roff(64))) == best_codes(1.0, 1.0)
    assert design.trim_codes(*readings(design.rin(64), design.roff(64)))[0] in (62, 63)


def best_codes(gain_scale, offset_scale, rdac1_scale=1.0):
    """Codes found by trying every code on the law itself."""
    rdac1 = rdac1_scale * design.RDAC1
    def error(gain, offset, rail):
        return law(rail, gain_scale * design.rin(gain), offset_scale * design.roff(offset), rdac1) - (rail - 0.45)
    gain = min(range(128), key=lambda code: abs(error(code, 64, 1.25) - error(code, 64, 0.7)))
    offset = min(range(128), key=lambda code: abs(error(gain, code, 0.975)))
    return gain, offset


@pytest.mark.parametrize("scales", [(1.02, 1.0, 1.0), (0.98, 1.0, 1.0), (1.0, 1.0, 1.03),
                                    (1.0, 0.99, 1.0), (1.03, 1.0, 0.985)])
def test_codes_match_a_search_of_the_law(scales):
    gain_scale, offset_scale, rdac1_scale = scales
    low = law(design.LOW_RAIL, gain_scale * design.rin(64), offset_scale * design.roff(64),
              rdac1_scale * design.RDAC1)
    high = law(design.HIGH_RAIL, gain_scale * design.rin(64), offset_scale * design.roff(64),
               rdac1_scale * design.RDAC1)
    gain, offset = design.trim_codes(low, high)
    best_gain, best_offset = best_codes(*scales)
    assert gain == best_gain
    assert abs(offset - best_offset) <= 1


def test_codes_move_the_right_way():
    gain, offset = design.trim_codes(*readings(design.rin(64), design.roff(64)))

    # Rin 2 % high takes the slope from 0.9989 to 0.9793, which asks for a designed
    # Rin of 118.75 kOhm, code 37.4.
    assert design.trim_codes(*readings(1.02 * design.rin(64), design.roff(64))) == (37, offset)

    # A density 1 % high at every rail needs Roff smaller by 0.01 * 2 Roff^2 / Rdac1, 13.7 codes.
    low, high = readings(design.rin(64), design.roff(64))
    assert design.trim_codes(low + 0.01, high + 0.01) == (gain, offset - 14)
    assert design.trim_codes(low - 0.01, high - 0.01)[1] > offset


def test_steps_follow_each_bit():
    assert design.rin(0b1000000) - design.rin(0b0111111) == pytest.approx(
        design.GAIN_BIT[6] - sum(design.GAIN_BIT[:6]))
    assert design.roff(5) - design.roff(4) == pytest.approx(design.OFFSET_BIT[0])
    # every designed step within 5 % of one LSB
    for chain, lsb in ((design.rin, design.GAIN_LSB), (design.roff, design.OFFSET_LSB)):
        steps = [(chain(code + 1) - chain(code)) / lsb for code in range(design.CODES - 1)]
        assert 0.95 < min(steps) and max(steps) < 1.06


def test_bad_readings_fail():
    with pytest.raises(MeasurementError):
        design.trim_codes(0.6, 0.3)
    with pytest.raises(MeasurementError):
        design.trim_codes(math.nan, 0.8)
    with pytest.raises(MeasurementError):
        design.rin(128)
