# ------------------------------------------------------------------------------
# trim_chains.py    Trim chains against the main units over temperature
# ------------------------------------------------------------------------------
"""Drift of the trim chains from operating points at the ends of supply and temperature.

Every figure comes from labelled nets of integrator1 and the rail current, so it
holds on a drawn layout as well. The rail current runs through the 19 main units
of Rin and then the gain chain, which gives the main unit's resistance at each
point. A segment's current is its voltage over its designed share of that unit,
so the current of the OFF switch beside it is what is left of the chain's.
"""

import pathlib
import re
import subprocess

import numpy

from measure import MeasurementError, command, ngspice_failed, signoff_environment
from measure import trim_design as design
from measure.trim_drift import ROOT, corner_point, fixture_head, header_at

ENDS = ((0, 1.08), (0, 1.32), (110, 1.08), (110, 1.32))
HOT = 110
RAIL = 0.975
RIN_UNITS = 19
ROFF_UNITS = 8.5
TOP = design.CODES - 1
CASES = ((0, design.MID_CODE), (design.MID_CODE, design.MID_CODE), (TOP, design.MID_CODE),
         (design.MID_CODE, 0), (design.MID_CODE, TOP))

CHAINS = {
    "gain":   ("gain7", "sum1", design.GAIN_SEGMENT),
    "offset": ("sum1", "offset0", design.OFFSET_SEGMENT),
}


def chain_nodes(kind):
    top, bottom, _ = CHAINS[kind]
    upper = [top if bit == design.BITS - 1 else f"{kind}{bit + 1}" for bit in range(design.BITS)]
    lower = [bottom if bit == 0 else f"{kind}{bit}" for bit in range(design.BITS)]
    return upper, lower, [f"{kind}_seg{bit}" for bit in range(design.BITS)]


NODES = sorted({"rail", "gain7", "sum1", "offset0", "roff_top", "dac1"}
               | {node for kind in CHAINS for group in chain_nodes(kind) for node in group})


# ------------------------------------------------------------------------------
# Figures of one operating point
# ------------------------------------------------------------------------------

class Point:
    """One operating point: node voltages, the rail current and the servo's currents into sum1."""

    def __init__(self, volts, rail_current, other_current, gain_code, offset_code):
        missing = [node for node in NODES if node not in volts]
        if missing:
            raise MeasurementError(f"no voltage for {', '.join(missing)}")
        if not all(numpy.isfinite(value) for value in list(volts.values()) + [rail_current, other_current]):
            raise MeasurementError("an operating point holds a value that is not a number")
        if not rail_current > 0:
            raise MeasurementError(f"the rail current is {rail_current:.4g} A")
        self.volts = volts
        self.current = rail_current
        self.other = other_current
        self.codes = {"gain": gain_code, "offset": offset_code}
        self.unit = (volts["rail"] - volts["gain7"]) / (RIN_UNITS * self.current)

    def chain_current(self, kind):
        if kind == "gain":
            return self.current
        return self.offset_current()

    def offset_current(self):
        return self.volts["roff_top"] / (ROFF_UNITS * self.unit)

    def bits(self, kind):
        """(voltage across the bit, segment voltage, designed segment, bit set) for each bit."""
        upper, lower, segment = chain_nodes(kind)
        designed = CHAINS[kind][2]
        code = self.codes[kind]
        return [(self.volts[upper[bit]] - self.volts[lower[bit]], self.volts[upper[bit]] - self.volts[segment[bit]],
                 designed[bit] * self.unit / design.UNIT, bool(code >> bit & 1)) for bit in range(design.BITS)]

    def segments(self, kind):
        """Summed resistance of the segments in the path, in main units."""
        current = self.chain_current(kind)
        return sum(segment / current for _, segment, _, on in self.bits(kind) if on) / self.unit

    def switches(self, kind):
        """Summed resistance of the ON switch of every bit."""
        current = self.chain_current(kind)
        total = 0.0
        for across, segment, resistance, on in self.bits(kind):
            through_segment = segment / resistance
            if on:
                total += (across - segment) / through_segment
            else:
                total += across / (current - through_segment)
        return total

    def off_change(self, kind):
        """Change of the chain's resistance that the OFF switches' current makes."""
        current = self.chain_current(kind)
        total = 0.0
        for across, segment, resistance, on in self.bits(kind):
            through_segment = segment / resistance
            path = through_segment if on else current - through_segment
            total += across / current - across / path
        return total

    def leakage(self):
        """Current that the chains put into sum1 beyond what their resistors carry."""
        dac = (self.volts["dac1"] - self.volts["sum1"]) / (12 * self.unit)
        return self.offset_current() - self.current - dac - self.other


def residual_tc_ppm(cold, hot, cold_temp, hot_temp):
    """Coefficient of the chain's segments against the main units, in ppm/K."""
    if cold <= 0 or hot <= 0 or hot_temp == cold_temp:
        raise MeasurementError("the segments give no resistance to compare")
    return 1e6 * (hot / cold - 1) / (hot_temp - cold_temp)


def worst(values):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no value to judge")
    return float(values[numpy.argmax(numpy.abs(values))])


def figures(points):
    """{(temp, vdd, gain code, offset code): Point} to the printed figures."""
    def at(temp, vdd, gain, offset):
        try:
            return points[(temp, vdd, gain, offset)]
        except KeyError:
            raise MeasurementError(f"no operating point at {temp} C, {vdd} V, codes {gain} and {offset}") from None

    result = {}
    for kind, case in (("gain", (TOP, design.MID_CODE)), ("offset", (design.MID_CODE, TOP))):
        cold = numpy.mean([at(0, vdd, *case).segments(kind) for vdd in (1.08, 1.32)])
        hot = numpy.mean([at(HOT, vdd, *case).segments(kind) for vdd in (1.08, 1.32)])
        result[f"{kind}_segment_tc_ppm"] = residual_tc_ppm(cold, hot, 0, HOT)

    for kind in CHAINS:
        drifts = []
        for case in CASES:
            sums = [at(temp, vdd, *case).switches(kind) for temp, vdd in ENDS]
            drifts.append(max(sums) - min(sums))
        result[f"{kind}_switch_drift_ohm"] = max(drifts)

    hot_points = [at(HOT, vdd, *case) for vdd in (1.08, 1.32) for case in CASES]
    result["sum1_leakage_na"] = 1e9 * worst([point.leakage() for point in hot_points])
    for kind in CHAINS:
        result[f"{kind}_off_change_ohm"] = worst([point.off_change(kind) for point in hot_points])
    return result


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def point_deck(name, header, netlist):
    probes = " ".join(f"v(xintegrator1.{node})" if node not in ("rail", "sum1", "dac1") else f"v({node})"
                      for node in NODES)
    codes = " ".join(f"{gain} {offset}" for gain, offset in CASES)
    return "\n".join(fixture_head(f"{name}: trim chains at one point", header, netlist) + [
        "let gm = servo_gm",
        "let limit = servo_limit",
        "let servo = 0",
        "let rail_current = 0",
        "let index = 0",
        f"alter vrail_source dc = {RAIL}",
        "alter vbit dc = 0",
        "set pair = 0",
        f"foreach code {codes}",
        "  if $pair = 0",
        "    alter vgain_code dc = $code",
        "    set gain = $code",
        "    set pair = 1",
        "  else",
        "    alter voffset_code dc = $code",
        "    set pair = 0",
        "    op",
        "    let servo = limit * tanh(gm * v(filtered1) / limit) + i(vjoin1)",
        "    let rail_current = -i(vrail_source)",
        f"    echo \"$&index $gain $code $&rail_current $&servo\" >> {name}.dat",
        f"    print {probes} > {name}_$&index",
        "    let index = index + 1",
        "  end",
        "end",
        ".endc",
        ".end", ""])


def read_point(path):
    """Node voltages from an ngspice print of one operating point."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    volts = {}
    for match in re.finditer(r"(?m)^v\((?:xintegrator1\.)?(\w+)\)\s*=\s*(\S+)\s*$", text):
        try:
            volts[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value for {match.group(1)}") from None
    return volts


def run_point(name, header, netlist, folder):
    (folder / f"{name}.sp").write_text(point_deck(name, header, netlist))
    for stale in folder.glob(f"{name}_*"):
        stale.unlink()
    (folder / f"{name}.dat").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if ngspice_failed(done.returncode, done.stdout + done.stderr):
        raise MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
    try:
        table = numpy.loadtxt(folder / f"{name}.dat", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{name}.dat: {error}") from None
    if table.shape != (len(CASES), 5):
        raise MeasurementError(f"{name}.dat: expected one line for each of {len(CASES)} code pairs")
    points = {}
    for index, gain, offset, rail_current, other in table:
        gain, offset = int(gain), int(offset)
        volts = read_point(folder / f"{name}_{int(index)}")
        points[(gain, offset)] = Point(volts, rail_current, other, gain, offset)
    return points


def main(argv):
    header, netlist, folder = signoff_environment()
    corner_point(header)

    points = {}
    for index, (temp, vdd) in enumerate(ENDS):
        for (gain, offset), point in run_point(f"end{index}", header_at(header, temp, vdd), netlist, folder).items():
            points[(temp, vdd, gain, offset)] = point

    for name, value in figures(points).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    command(main, "trim_chains")
