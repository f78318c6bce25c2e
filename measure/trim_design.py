# ------------------------------------------------------------------------------
# trim_design.py    Designed trim chains and the production trim law
# ------------------------------------------------------------------------------
"""Trim codes from two densities, by the charge-balance law.

    D = 0.5 + (Vrail - vcm) Rdac1 / (2 vcm Rin) - Rdac1 / (2 Roff)

Rin and Roff are taken for each code from the designed resistance of every bit,
not from one linear step, because the offset step follows 1 / Roff squared.
"""

import numpy

from measure import MeasurementError

# ------------------------------------------------------------------------------
# Designed values
# ------------------------------------------------------------------------------

BITS        = 7
CODES       = 2 ** BITS
MID_CODE    = 2 ** (BITS - 1)

# rppd 1u x 23.3u at tt and 27 C, the main unit of Rin, Rdac1 and Roff
UNIT        = 6056.2
RDAC1       = 12 * UNIT
GAIN_LSB    = UNIT / 64
OFFSET_LSB  = UNIT / 96

# Each bit's segment at the unit length, widened for its share of a unit
GAIN_SEGMENT   = (94.60, 189.21, 378.42, 756.84, 1514.27, 3030.88, 6056.19)
OFFSET_SEGMENT = (63.09, 126.18, 252.35, 504.70, 1009.25, 2017.88, 4039.93)

# Every bit holds exactly one ON switch at any code, segment or bypass, and the
# two are equal, so each bit's step holds no switch resistance and each chain's
# zero holds seven switches.
GAIN_SWITCH    = 20.0
OFFSET_SWITCH  = 10.0
ROFF_TRIM      = 382.72

GAIN_BIT    = GAIN_SEGMENT
OFFSET_BIT  = OFFSET_SEGMENT
RIN_ZERO    = 19 * UNIT + BITS * GAIN_SWITCH
ROFF_ZERO   = 8.5 * UNIT + ROFF_TRIM + BITS * OFFSET_SWITCH

VCM            = 0.3
DENSITY_OFFSET = 0.45
LOW_RAIL       = 0.7
HIGH_RAIL      = 1.25
CENTRE_RAIL    = 0.975


def chain(zero, bits, code):
    if not 0 <= code < 2 ** len(bits):
        raise MeasurementError(f"code {code} outside the chain")
    return zero + sum(size for bit, size in enumerate(bits) if code >> bit & 1)


def rin(code):
    return chain(RIN_ZERO, GAIN_BIT, code)


def roff(code):
    return chain(ROFF_ZERO, OFFSET_BIT, code)


def density(rail, gain_code=MID_CODE, offset_code=MID_CODE):
    """Nominal density of the designed network."""
    return 0.5 + (rail - VCM) * RDAC1 / (2 * VCM * rin(gain_code)) - RDAC1 / (2 * roff(offset_code))


# ------------------------------------------------------------------------------
# Codes from two densities
# ------------------------------------------------------------------------------

def trim_codes(low_density, high_density):
    """Gain and offset codes from the densities at 0.7 and 1.25 V, both at mid codes.

    The slope follows 1 / Rin, so the gain code is the one whose designed Rin
    brings the slope nearest to one per volt. The gain pivots at vcm, and the
    offset code then takes out the error left at the centre of the range through
    Rdac1 / (2 Roff).
    """
    if not (numpy.isfinite(low_density) and numpy.isfinite(high_density)):
        raise MeasurementError("a trim density is not a number")
    slope = (high_density - low_density) / (HIGH_RAIL - LOW_RAIL)
    if not slope > 0:
        raise MeasurementError(f"the density falls with the rail ({slope:.4g} per volt)")

    slopes = numpy.array([slope * rin(MID_CODE) / rin(code) for code in range(CODES)])
    gain_code = int(numpy.argmin(abs(slopes - 1)))

    at_pivot = low_density - slope * (LOW_RAIL - VCM)
    wanted = (CENTRE_RAIL - DENSITY_OFFSET) - at_pivot - (CENTRE_RAIL - VCM) * slopes[gain_code]
    moves = numpy.array([RDAC1 / 2 * (1 / roff(MID_CODE) - 1 / roff(code)) for code in range(CODES)])
    offset_code = int(numpy.argmin(abs(moves - wanted)))
    return gain_code, offset_code
