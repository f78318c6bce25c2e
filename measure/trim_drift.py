# ------------------------------------------------------------------------------
# trim_drift.py    Two-point trim at 27 C, error over supply and temperature
# ------------------------------------------------------------------------------
"""Static error after a production trim, from operating points of the whole loop filter.

The trim is taken as production test will take it: the charge-balance density at
0.7 and 1.25 V at mid codes, at the corner's process with 27 C and 1.2 V, and codes
from the designed resistance of every bit by the charge-balance law. With those
codes held, the density is read over the rail range at the corner's own supply and
temperature and at the four ends of supply and temperature.
"""

import pathlib
import re
import subprocess
import sys

import numpy

from measure import MeasurementError, command, ngspice_failed, signoff_environment
from measure.trim import DENSITY_OFFSET, MID_CODE, balance_density
from measure.trim_design import trim_codes

ROOT = pathlib.Path(__file__).resolve().parents[1]

TRIM_TEMP, TRIM_VDD = 27, 1.2
ENDS = ((0, 1.08), (0, 1.32), (110, 1.08), (110, 1.32))
LOW_RAIL, HIGH_RAIL = 0.7, 1.25
LEVELS = numpy.round(numpy.arange(0.6, 1.3001, 0.05), 4)


def judged_points(corner):
    """The corner's own temperature and supply, then each end not already listed."""
    points = [corner]
    for point in ENDS:
        if not any(numpy.allclose(point, known) for known in points):
            points.append(point)
    return points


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


def fixture_head(title, header, netlist):
    """Title, header and the loop fixture with both integrators' inputs joined, up to .control."""
    return [f"* {title}", header, f".include {netlist}", f".include {ROOT}/benches/loop_fixture.spice",
            "vjoin1 sum1_amp sum1 0", "vjoin2 sum2_amp sum2 0", ".control"]


def balance_points(name, header, netlist, levels, gain_code, offset_code, folder):
    """(I0, I1, vcm) at each rail level from operating points of the loop fixture."""
    rails = " ".join(f"{level:.4f}" for level in levels)
    deck = "\n".join(fixture_head(f"{name}: static charge balance", header, netlist) + [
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
    if ngspice_failed(done.returncode, done.stdout + done.stderr):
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
    header, netlist, folder = signoff_environment()

    trim_header = header_at(header, TRIM_TEMP, TRIM_VDD)
    current0, current1, _ = balance_points("trim", trim_header, netlist, [LOW_RAIL, HIGH_RAIL], MID_CODE, MID_CODE, folder)
    low_density, high_density = densities(current0, current1)
    gain_code, offset_code = trim_codes(low_density, high_density)

    trimmed = balance_points("trimmed", trim_header, netlist, LEVELS, gain_code, offset_code, folder)
    trimmed_errors = 1000 * (densities(*trimmed[:2]) - (LEVELS - DENSITY_OFFSET))

    slope = (high_density - low_density) / (HIGH_RAIL - LOW_RAIL)
    print(f"untrimmed_gain_error_pct = {100 * (slope - 1):.4f}")
    print(f"untrimmed_offset_error_mv = {1000 * (low_density + slope * 0.275 - 0.525):.4f}")
    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    print(f"trimmed_error_mv = {worst(trimmed_errors):.4f}")

    corner = corner_point(header)
    for index, (temp, vdd) in enumerate(judged_points(corner)):
        if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
            current0, current1, common = trimmed
        else:
            current0, current1, common = balance_points(f"point{index}", header_at(header, temp, vdd), netlist,
                                                        LEVELS, gain_code, offset_code, folder)
        point_density = densities(current0, current1)
        errors = 1000 * (point_density - (LEVELS - DENSITY_OFFSET))
        print(f"point {index}: {temp:g} C, {vdd:g} V{' (the corner)' if index == 0 else ''}")
        print(f"static_error_after_trim_mv = {worst(errors):.4f}")
        if index == 0:
            gain = numpy.polyfit(LEVELS, point_density, 1)[0]
            rin, roff = rail_network(LEVELS, current0 + current1, float(numpy.mean(common)))
            print(f"gain_after_trim = {gain:.6f}")
            print(f"offset_after_trim_mv = {1000 * (numpy.interp(0.975, LEVELS, point_density) - 0.525):.4f}")
            print(f"rin_kohm = {rin / 1e3:.4f}")
            print(f"roff_kohm = {roff / 1e3:.4f}")
            print(f"vcm_v = {float(numpy.mean(common)):.5f}")


if __name__ == "__main__":
    command(main, "trim_drift")
