# ------------------------------------------------------------------------------
# trim.py    Static charge balance and trim reach of integrator1
# ------------------------------------------------------------------------------
"""Trim figures from operating points of the first integrator.

A servo holds out1 at its mean level and supplies whatever current the summing
node needs. With the DAC held at bit 0 it supplies I0, at bit 1 it supplies I1.
Over a conversion the capacitor carries no mean current, so the density is

    D = I0 / (I0 - I1)

and the rail-referred error at Vrail is D - (Vrail - 0.45 V), read in volts with
the nominal slope of one density unit per volt.

The sum S = I0 + I1 is -2 ((Vrail - vcm) / Rin - vcm / Roff), free of the DAC, so
the two rail levels give Rin, and with it each offset code's Roff. D is linear in
Vrail and in 1 / Rin, which lets three gain codes stand for the whole chain once
its steps are shown to follow their designed values by the full sweep.
"""

import numpy

from measure import MeasurementError, bench_path, command, text_lines
from measure import trim_design as design

CODES = design.CODES
MID_CODE = design.MID_CODE
ENDS = (0, MID_CODE, CODES - 1)
LOW_RAIL, OFFSET_RAIL, HIGH_RAIL = 0.7, 0.975, 1.25
DENSITY_OFFSET = 0.45
VCM = 0.3


def balance_density(current_bit0, current_bit1):
    if not (numpy.isfinite(current_bit0) and numpy.isfinite(current_bit1)) or current_bit0 == current_bit1:
        raise MeasurementError("the DAC moves no charge")
    return current_bit0 / (current_bit0 - current_bit1)


def read_points(path):
    """{(vrail, gain code, offset code): (I0, I1)} from lines of vrail, codes and the two servo currents."""
    points = {}
    for line in text_lines(path):
        try:
            rail, gain, offset, current_bit0, current_bit1 = (float(word) for word in line.split())
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line}'") from None
        balance_density(current_bit0, current_bit1)
        points[(round(rail, 4), int(gain), int(offset))] = (current_bit0, current_bit1)
    return points


class Sample:
    def __init__(self, points):
        self.points = points

    def currents(self, rail, gain, offset):
        try:
            return self.points[(rail, gain, offset)]
        except KeyError:
            raise MeasurementError(f"no operating point at {rail} V, gain code {gain}, offset code {offset}") from None

    def density(self, rail, gain=MID_CODE, offset=MID_CODE):
        return balance_density(*self.currents(rail, gain, offset))

    def rin(self, gain):
        high, low = (sum(self.currents(rail, gain, MID_CODE)) for rail in (HIGH_RAIL, LOW_RAIL))
        return -2 * (HIGH_RAIL - LOW_RAIL) / (high - low)

    def roff(self, offset):
        return VCM / ((OFFSET_RAIL - VCM) / self.rin(MID_CODE) + sum(self.currents(OFFSET_RAIL, MID_CODE, offset)) / 2)

    def gain(self, code=MID_CODE):
        return (self.density(HIGH_RAIL, code) - self.density(LOW_RAIL, code)) / (HIGH_RAIL - LOW_RAIL)

    # ------------------------------------------------------------------------------
    # Figures before trim
    # ------------------------------------------------------------------------------

    def gain_error_pct(self):
        return 100 * (self.gain() - 1)

    def offset_error_mv(self):
        return 1000 * (self.density(OFFSET_RAIL) - (OFFSET_RAIL - DENSITY_OFFSET))

    def gain_reach_pct(self):
        """Correction from mid code to each end of the chain, the smaller of the two."""
        reaches = [100 * (self.gain(code) / self.gain() - 1) for code in (0, CODES - 1)]
        if reaches[0] * reaches[1] >= 0:
            raise MeasurementError("the gain code does not move the gain both ways")
        return float(min(abs(reach) for reach in reaches))

    # ------------------------------------------------------------------------------
    # Every gain code from the chain's ends and middle
    # ------------------------------------------------------------------------------

    def density_change(self, rail, code):
        """D(code) - D(mid code) at one rail level, with Rin taken as linear in code between the ends and mid code."""
        resistance = numpy.interp(code, ENDS, [self.rin(end) for end in ENDS])
        inverse = [1 / self.rin(end) for end in ENDS]
        span = self.density(rail, CODES - 1) - self.density(rail, 0)
        return span * (1 / resistance - inverse[1]) / (inverse[2] - inverse[0])

    def best_gain_code(self):
        gains = [self.gain() + (self.density_change(HIGH_RAIL, code) - self.density_change(LOW_RAIL, code)) / (HIGH_RAIL - LOW_RAIL)
                 for code in range(CODES)]
        return int(numpy.argmin(numpy.abs(numpy.array(gains) - 1)))

    def offset_reach_mv(self):
        """Reach of the offset code each way, less what it must spend to undo the move that the best gain code makes at 0.975 V."""
        moves = [1000 * (self.density(OFFSET_RAIL, MID_CODE, code) - self.density(OFFSET_RAIL)) for code in (0, CODES - 1)]
        up, down = max(moves), -min(moves)
        if up <= 0 or down <= 0:
            raise MeasurementError("the offset code does not move the density both ways")
        best = self.best_gain_code()
        shift = 1000 * (self.density_change(LOW_RAIL, best) + self.density_change(HIGH_RAIL, best)) / 2
        return float(min(up - max(-shift, 0), down - max(shift, 0)))

    # ------------------------------------------------------------------------------
    # Chain steps from full sweeps
    # ------------------------------------------------------------------------------

    def gain_step_lsb(self):
        """Largest step of each chain's resistance, in that chain's own mean step."""
        return largest_step([self.rin(code) for code in range(CODES)])

    def offset_step_lsb(self):
        return largest_step([self.roff(code) for code in range(CODES)])


    def gain_step_error_lsb(self):
        """Largest departure of a gain code step from its designed step, in designed LSB."""
        return step_error([self.rin(code) for code in range(CODES)],
                          [design.rin(code) for code in range(CODES)], design.GAIN_LSB)

    def offset_step_error_lsb(self):
        return step_error([self.roff(code) for code in range(CODES)],
                          [design.roff(code) for code in range(CODES)], design.OFFSET_LSB)


def step_error(measured, designed, lsb):
    """Each measured step, scaled by the designed over the measured mid-code resistance, against its designed step.

    The scale takes out the process and temperature spread that the main units
    share with the chain, so only the ratio of the chain to them counts.
    """
    measured, designed = numpy.asarray(measured, float), numpy.asarray(designed, float)
    if measured.shape != designed.shape or len(measured) != CODES:
        raise MeasurementError(f"expected {CODES} codes, got {len(measured)}")
    if not numpy.all(numpy.isfinite(measured)) or not measured[MID_CODE] > 0:
        raise MeasurementError("a chain resistance is not a positive number")
    scaled = measured * designed[MID_CODE] / measured[MID_CODE]
    return float(numpy.max(numpy.abs(numpy.diff(scaled) - numpy.diff(designed))) / lsb)


def largest_step(values):
    values = numpy.asarray(values)
    mean = (values[-1] - values[0]) / (len(values) - 1)
    if mean == 0:
        raise MeasurementError("the chain does not move")
    return float(numpy.max(numpy.abs(numpy.diff(values) / mean)))


FIGURES = {
    "range": ["gain_error_pct", "offset_error_mv", "gain_reach_pct", "offset_reach_mv", "best_gain_code"],
    "steps": ["gain_step_lsb", "offset_step_lsb", "gain_step_error_lsb", "offset_step_error_lsb"],
}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        raise MeasurementError(f"usage: trim.py {'|'.join(FIGURES)}")
    sample = Sample(read_points(bench_path("trim.dat")))
    for name in FIGURES[argv[1]]:
        print(f"{name} = {getattr(sample, name)():.6g}")


if __name__ == "__main__":
    command(main, "trim")
