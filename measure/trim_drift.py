# ------------------------------------------------------------------------------
# trim_drift.py    Two-point trim at 27 C, error over supply and temperature
# ------------------------------------------------------------------------------
"""Static error after a production trim, from operating points of the whole loop filter.

The trim is taken as production test will take it: the charge-balance density at
0.7 and 1.25 V at mid codes, at the corner's process with 27 C and 1.2 V, and codes
from the nominal LSB sizes alone. With those codes held, the density is read over
the rail range at the corner's own supply and temperature.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy

from measure import MeasurementError, command
from measure.trim import DENSITY_OFFSET, MID_CODE, CODES, balance_density

ROOT = pathlib.Path(__file__).resolve().parents[1]

TRIM_TEMP, TRIM_VDD = 27, 1.2
LOW_RAIL, HIGH_RAIL = 0.7, 1.25
PIVOT = 0.3
LEVELS = numpy.round(numpy.arange(0.6, 1.3001, 0.05), 4)

# nominal chain sizes
RIN_MID     = 121e3
GAIN_LSB    = 192.0
RDAC1       = 72.6e3
ROFF_MID    = 55.8e3
OFFSET_LSB  = 123.0
GAIN_STEP   = GAIN_LSB / RIN_MID
OFFSET_STEP = RDAC1 * OFFSET_LSB / (2 * ROFF_MID ** 2)


# ------------------------------------------------------------------------------
# Codes from two densities
# ------------------------------------------------------------------------------

def trim_codes(low_density, high_density):
    """Gain and offset codes from the densities at 0.7 and 1.25 V at mid codes.

    A gain code step scales Rin by GAIN_STEP, which scales the part of the density
    that follows the rail about the pivot at vcm. The offset code then takes out the
    error left at mid-range, at OFFSET_STEP of density per code.
    """
    slope = (high_density - low_density) / (HIGH_RAIL - LOW_RAIL)
    if not slope > 0:
        raise MeasurementError(f"the density falls with the rail ({slope:.4g} per volt)")
    gain_code = int(numpy.clip(MID_CODE + round((slope - 1) / GAIN_STEP), 0, CODES - 1))
    middle = (LOW_RAIL + HIGH_RAIL) / 2
    density = low_density + slope * (middle - LOW_RAIL)
    density += slope * (middle - PIVOT) * (1 / (1 + (gain_code - MID_CODE) * GAIN_STEP) - 1)
    error = density - (middle - DENSITY_OFFSET)
    offset_code = int(numpy.clip(MID_CODE - round(error / OFFSET_STEP), 0, CODES - 1))
    return gain_code, offset_code


def rail_network(levels, sums, common):
    """Rin and Roff from the DAC-free sum I0 + I1 = -2 ((Vrail - vcm) / Rin - vcm / Roff)."""
    slope, intercept = numpy.polyfit(levels, sums, 1)
    rin = -2 / slope
    roff = common / (intercept / 2 - common / rin)
    if not (rin > 0 and roff > 0):
        raise MeasurementError(f"rail network reads Rin {rin:.4g} and Roff {roff:.4g} Ohm")
    return rin, roff


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = numpy.asarray(errors)
    return float(errors[numpy.argmax(numpy.abs(errors))])


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def header_at(text, temp=None, vdd=None):
    """The corner's header, with its temperature and supply replaced where asked."""
    for key, value, pattern in (("temp", temp, r"(?m)^\.temp .*$"), ("vdd", vdd, r"(?m)^\.param vdd=.*$")):
        if value is None:
            continue
        if len(re.findall(pattern, text)) != 1:
            raise MeasurementError(f"the header holds no single line for {key}")
        text = re.sub(pattern, f".temp {value}" if key == "temp" else f".param vdd={value}", text)
    return text


def corner_point(text):
    """Temperature and supply that the corner's header sets."""
    temp = re.findall(r"(?m)^\.temp (\S+)$", text)
    vdd = re.findall(r"(?m)^\.param vdd=(\S+)$", text)
    if len(temp) != 1 or len(vdd) != 1:
        raise MeasurementError("the header holds no single temperature and supply")
    return float(temp[0]), float(vdd[0])


def balance_points(name, header, netlist, levels, gain_code, offset_code, folder):
    """(I0, I1, vcm) at each rail level from operating points of the loop fixture."""
    rails = " ".join(f"{level:.4f}" for level in levels)
    deck = "\n".join([
        f"* {name}: static charge balance",
        header,
        f".include {netlist}",
        f".include {ROOT}/benches/loop_fixture.spice",
        "vjoin1 sum1_amp sum1 0",
        "vjoin2 sum2_amp sum2 0",
        ".control",
        "let level = vdd",
        "let gm = servo_gm",
        "let limit = servo_limit",
        "let current0 = 0",
        "let current1 = 0",
        "let common = 0",
        f"alter vgain_code dc = {gain_code}",
        f"alter voffset_code dc = {offset_code}",
        f"foreach rail {rails}",
        "  alter vrail_source dc = $rail",
        "  alter vbit dc = 0",
        "  op",
        "  let current0 = limit * tanh(gm * v(filtered1) / limit)",
        "  let common = v(vcm)",
        "  alter vbit dc = $&level",
        "  op",
        "  let current1 = limit * tanh(gm * v(filtered1) / limit)",
        f"  echo \"$rail $&current0 $&current1 $&common\" >> {name}.dat",
        "end",
        ".endc",
        ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|singular|no convergence|timestep too small", done.stdout + done.stderr):
        raise MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
    return read_balance(folder / f"{name}.dat", levels)


def read_balance(path, levels):
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape != (len(levels), 4) or not numpy.allclose(table[:, 0], levels):
        raise MeasurementError(f"{path}: expected one line for each of {len(levels)} rail levels")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not a number")
    return table[:, 1], table[:, 2], table[:, 3]


def densities(current0, current1):
    return numpy.array([balance_density(zero, one) for zero, one in zip(current0, current1)])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv):
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, OSError) as error:
        raise MeasurementError(f"no signoff environment: {error}") from None

    trim_header = header_at(header, TRIM_TEMP, TRIM_VDD)
    current0, current1, _ = balance_points("trim", trim_header, netlist, [LOW_RAIL, HIGH_RAIL], MID_CODE, MID_CODE, folder)
    low_density, high_density = densities(current0, current1)
    gain_code, offset_code = trim_codes(low_density, high_density)

    trimmed = balance_points("trimmed", trim_header, netlist, LEVELS, gain_code, offset_code, folder)
    trimmed_errors = 1000 * (densities(*trimmed[:2]) - (LEVELS - DENSITY_OFFSET))

    if corner_point(header) == (TRIM_TEMP, TRIM_VDD):
        current0, current1, common = trimmed
    else:
        current0, current1, common = balance_points("corner", header, netlist, LEVELS, gain_code, offset_code, folder)
    corner_density = densities(current0, current1)
    corner_errors = 1000 * (corner_density - (LEVELS - DENSITY_OFFSET))
    gain = numpy.polyfit(LEVELS, corner_density, 1)[0]
    rin, roff = rail_network(LEVELS, current0 + current1, float(numpy.mean(common)))

    slope = (high_density - low_density) / (HIGH_RAIL - LOW_RAIL)
    print(f"untrimmed_gain_error_pct = {100 * (slope - 1):.4f}")
    print(f"untrimmed_offset_error_mv = {1000 * (low_density + slope * 0.275 - 0.525):.4f}")
    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    print(f"trimmed_error_mv = {worst(trimmed_errors):.4f}")
    print(f"static_error_after_trim_mv = {worst(corner_errors):.4f}")
    print(f"gain_after_trim = {gain:.6f}")
    print(f"offset_after_trim_mv = {1000 * (numpy.interp(0.975, LEVELS, corner_density) - 0.525):.4f}")
    print(f"rin_kohm = {rin / 1e3:.4f}")
    print(f"roff_kohm = {roff / 1e3:.4f}")
    print(f"vcm_v = {float(numpy.mean(common)):.5f}")


if __name__ == "__main__":
    command(main, "trim_drift")
