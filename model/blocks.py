# ------------------------------------------------------------------------------
# blocks.py    Block simulations that give the model its parameters
# ------------------------------------------------------------------------------
"""Parameters of the real-number model from runs of the loop fixture at one point.

Every deck is benches/loop_fixture.spice with sources and analyses added, never
leaves left out or reordered, so that every ngspice process of one mismatch
sample draws the same devices.

Static balance. With a servo holding out1, the current that the servo puts into
sum1 is

    I = -((Vrail - Vs) / Rin + (Vdac1 - Vs) / Rdac1 - Vs / Roff + Ileak)

and the density is D = I0 / (I0 - I1) from the bit 0 and bit 1 states. Rin is
read from the rail pin's current and Roff from the current that enters the
offset chain at sum1, both at the node voltages of the run. At one level of
sum1, a current into sum1 that no resistor carries (the gate current through
vjoin1, the gain switches' gate current leaving the chain) cannot be told from
a change of Roff by the balance alone, so the two entry currents do the
separating and leak1 is what is left. Rdac1 and leak1 then follow from the bit 0
and bit 1 states by least squares.

Chain steps. One run at codes 0 and one at 63 give the voltage across each
stage of both chains, so each stage's resistance with its segment in and with
its bypass switch on. A bit's step is the difference of the two.

Sessions. Several points can share one ngspice process: alterparam, reset
and option temp move it from point to point, and a process keeps its mismatch
sample across them. An operating point from the junction guesses costs about
800 Newton iterations of gmin stepping, so the bit 1 state of every pair is
reached by a DC sweep of the bit from the bit 0 state, and a deck of one point
can carry that point's node voltages from operating_points as nodesets, from
which Newton converges in a few iterations.
"""

import math
import pathlib
import re
import subprocess
from collections import defaultdict, namedtuple

import numpy

from measure import MeasurementError, ngspice_failed, text_lines
from measure.comparator import bit_delays, decisions
from measure.loopgain import loop_gain, phase_margins
from measure.trim import balance_density
from measure.trim_drift import header_at
from measure.waveform import falling_edges, read_columns, rising_edges, sample

ROOT    = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "loop_fixture.spice"

def chain_names(chain, bits):
    return [f"{chain}_bit{n}" for n in range(bits)]


def parameter_names(bits):
    """Names of a parameter file for trim words of `bits` bits, in the file's order."""
    return ["temp", "vdd", "vref", "vcm", "rin_zero", *chain_names("rin", bits), "roff_zero",
            *chain_names("roff", bits), *OTHER_NAMES]


def static_names(bits):
    return STATIC_NAMES + chain_names("rin", bits) + chain_names("roff", bits)


def word_bits(values):
    """Width of the trim words that a set of values holds chain steps for."""
    bits = 0
    while f"rin_bit{bits}" in values:
        bits += 1
    if bits == 0 or f"roff_bit{bits - 1}" not in values or f"roff_bit{bits}" in values:
        raise MeasurementError(f"the values hold {bits} gain chain steps and no matching offset chain steps")
    return bits


OTHER_NAMES = [
    "rdac1", "dac1_high", "dac1_low", "dac2_high", "dac2_low",
    "dac1_rise_delay", "dac1_fall_delay", "dac_edge_time", "leak1",
    "c1", "rz", "rbal", "ota1_gain", "ota1_gbw", "ota1_offset", "out1_min", "out1_max",
    "r2", "r2g", "cff", "c2", "cd", "rd",
    "ota2_gain", "ota2_gbw", "ota2_offset", "out2_min", "out2_max",
    "comp_offset", "comp_hysteresis", "bit_delay", "noise_density",
]
STATIC_NAMES = [
    "temp", "vdd", "vref", "vcm", "rin_zero", "roff_zero", "rdac1", "dac1_high", "dac1_low",
    "dac2_high", "dac2_low", "leak1", "ota1_gain", "ota1_offset", "ota2_offset",
]

LOW_RAIL         = 0.7
HIGH_RAIL        = 1.25
STEP_RAIL        = 0.975
OUT1_HELD        = 0.5
OUT2_HELD        = 0.6
PERIOD           = 125e-9
NOISE_FREQUENCY  = 31.25e3
BAND_LOW         = 5 * 8e6 / 65536     # lowest bin of the spectrum's band
NOISE_PER_DECADE = 10
THERMAL_SHARE    = 0.05
# The ON switches' gate current enters the chains' nodes and splits between
# sum1 and Roff by code, which leak1 at the trim codes cannot follow at the far
# codes (1.4e-4 at fast_cold, codes 127 and 127).
BALANCE_LIMIT    = 2e-4
BIT_STEPS        = 4


class Parameters(dict):
    """Parameter values by name, with the comment lines and checks of the runs that gave them.

    sources names the point that each value was read at, where values of several points are merged."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.comments = []
        self.checks = {}
        self.sources = {}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

class Element:
    def __init__(self, name, nodes, model, parameters):
        self.name, self.nodes, self.model, self.parameters = name, nodes, model, parameters

    @property
    def resistor(self):
        return self.model == "rppd"

    @property
    def capacitor(self):
        return self.model in ("cap_cmim", "c")

    @property
    def negligible(self):
        """Capacitors and the extraction's 1e15 Ohm ties, which carry no static current."""
        return self.capacitor or self.model == "shunt"


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_number(word):
    """Value of a SPICE number with its scale suffix, or 0 for anything else."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.lower())
    if not match:
        return 0.0
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except ValueError:
        return 0.0


def read_subcircuit(text, name):
    """(ports, elements) of one .subckt."""
    ports, elements, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == name
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            if inside:
                break
        elif inside and not keyword.startswith("."):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 2 + (keyword[0] == "x"):
                raise MeasurementError(f"subcircuit {name}: unreadable line '{line}'")
            if keyword[0] == "x":
                elements.append(Element(keyword, nodes[:-1], nodes[-1], parameters))
            elif keyword[0] == "c":
                elements.append(Element(keyword, nodes[:2], "c", parameters))
            elif keyword[0] == "r" and len(nodes) > 2 and spice_number(nodes[2]) >= 1e12:
                elements.append(Element(keyword, nodes[:2], "shunt", parameters))
            else:
                elements.append(Element(keyword, nodes[:4] if keyword[0] == "m" else nodes[:2], keyword[0], parameters))
    if ports is None:
        raise MeasurementError(f"the netlist holds no subcircuit {name}")
    return ports, elements


def resistor_path(ports, elements, start, end):
    """Groups of parallel rppd elements in series from `start` to `end`.

    Every node on the way must carry only rppd elements, capacitors and the
    extraction's 1e15 Ohm ties, and must not be a pin, so that the path is one
    resistor and nothing else."""
    touching = defaultdict(list)
    for element in elements:
        for node in element.nodes[:2] if element.negligible or element.resistor else element.nodes:
            touching[node].append(element)

    def onward(node, used):
        groups = defaultdict(list)
        for element in touching[node]:
            if element.resistor and element not in used and node in element.nodes[:2]:
                other = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
                groups[other].append(element)
        return groups

    found = []
    for first, group in onward(start, []).items():
        path, used, node = [group], list(group), first
        while node != end:
            others = [element for element in touching[node] if not (element.resistor or element.negligible)]
            groups = onward(node, used)
            if others or node in ports or len(groups) != 1:
                break
            node, group = next(iter(groups.items()))
            path.append(group)
            used += group
        if node == end:
            found.append(path)
    if len(found) != 1:
        raise MeasurementError(f"found {len(found)} resistor paths from {start} to {end}, expected one")
    for group in found[0]:
        for element in group:
            if element.parameters.get("m", "1") not in ("1", "1.0"):
                raise MeasurementError(f"rppd element {element.name} has m={element.parameters['m']}")
    return found[0]


def capacitors_between(elements, first, second):
    chosen = [element for element in elements if element.capacitor and set(element.nodes[:2]) == {first, second}]
    if not any(element.model == "cap_cmim" for element in chosen):
        raise MeasurementError(f"no cap_cmim between {first} and {second}")
    return chosen


def resistance_query(instance, element):
    return f"@n.{instance}.{element.name}.nr1[r_dc]"


def capacitance_query(instance, element):
    if element.model == "cap_cmim":
        return f"@c.{instance}.{element.name}.c1[capacitance]"
    return f"@c.{instance}.{element.name}[capacitance]"


def trim_width(ports):
    """Bits of each trim word, from integrator1's pins trim_gain0.. and trim_offset0..."""
    widths = []
    for word in ("trim_gain", "trim_offset"):
        numbers = sorted(int(port[len(word):]) for port in ports if re.fullmatch(rf"{word}\d+", port))
        if not numbers or numbers != list(range(len(numbers))):
            raise MeasurementError(f"integrator1's {word} pins are not numbered 0 to N-1: {numbers}")
        widths.append(len(numbers))
    if widths[0] != widths[1]:
        raise MeasurementError(f"integrator1 has {widths[0]} gain and {widths[1]} offset trim pins")
    return widths[0]


def trim_width_of(netlist_path):
    try:
        text = pathlib.Path(netlist_path).read_text()
    except OSError as error:
        raise MeasurementError(f"{netlist_path}: {error}") from None
    return trim_width(read_subcircuit(text, "integrator1")[0])


class Circuit:
    """The nodes and elements of the two integrators that the runs read."""

    def __init__(self, netlist_text):
        ports1, elements1 = read_subcircuit(netlist_text, "integrator1")
        ports2, elements2 = read_subcircuit(netlist_text, "integrator2")
        self.bits = trim_width(ports1)
        nodes1 = {node for element in elements1 for node in element.nodes}
        inner = [f"gain{n}" for n in range(1, self.bits + 1)] + [f"offset{n}" for n in range(self.bits)]
        for node in inner:
            if node not in nodes1 or node in ports1:
                raise MeasurementError(f"integrator1 has no inner node {node}")

        # The offset chain runs from sum1 down to offset0, where the fixed part
        # of Roff takes the whole chain current through one rppd element.
        at_bottom = [element for element in elements1 if element.resistor and "offset0" in element.nodes[:2]]
        if len(at_bottom) != 1:
            raise MeasurementError(f"found {len(at_bottom)} rppd elements from offset0 into the fixed part of Roff")
        self.roff_entry = at_bottom[0]
        self.roff_node = [node for node in self.roff_entry.nodes[:2] if node != "offset0"][0]
        if self.roff_node in ports1:
            raise MeasurementError("the fixed part of Roff starts on a pin")

        self.resistors = {
            "rz":   ("xintegrator1", resistor_path(ports1, elements1, "c1_bottom", "out1")),
            "rbal": ("xintegrator1", resistor_path(ports1, elements1, "vref", "out1")),
            "r2":   ("xintegrator2", resistor_path(ports2, elements2, "out1", "sum2")),
            "r2g":  ("xintegrator2", resistor_path(ports2, elements2, "sum2", "vssa")),
            "rd":   ("xintegrator2", resistor_path(ports2, elements2, "dac2", "direct")),
        }
        self.capacitors = {
            "c1":  ("xintegrator1", capacitors_between(elements1, "sum1", "c1_bottom")),
            "c2":  ("xintegrator2", capacitors_between(elements2, "out2", "sum2")),
            "cff": ("xintegrator2", capacitors_between(elements2, "out1", "sum2")),
            "cd":  ("xintegrator2", capacitors_between(elements2, "direct", "sum2")),
        }

    def state_values(self):
        """Names and expressions read at every operating point of the static runs."""
        values = {
            "servo":        "limit * tanh(gm * v(filtered1) / limit)",
            "rail_current": "-i(vrail_source)",
            "roff_current": f"(v(xintegrator1.offset0) - v(xintegrator1.{self.roff_node})) / "
                            f"{resistance_query('xintegrator1', self.roff_entry)}",
            "sum1":         "v(sum1)",
            "vcm":          "v(vcm)",
            "out1":         "v(out1)",
            "dac1":         "v(dac1)",
            "dac2":         "v(dac2)",
            "vref":         "v(vref)",
            "sum2":         "v(sum2)",
            "out2":         "v(out2)",
            "gate_current": "i(vjoin1)",
        }
        for n in range(self.bits):
            values[f"gain_node{n + 1}"] = f"v(xintegrator1.gain{n + 1})"
            values[f"offset_node{n}"] = f"v(xintegrator1.offset{n})"
        return values

    def saved_parameters(self):
        """Device values that a DC sweep must keep per point."""
        return [resistance_query("xintegrator1", self.roff_entry)]

    def element_values(self):
        values = {}
        for name, (instance, path) in self.resistors.items():
            for k, group in enumerate(path):
                for j, element in enumerate(group):
                    values[f"{name}_{k}_{j}"] = resistance_query(instance, element)
        for name, (instance, elements) in self.capacitors.items():
            for k, element in enumerate(elements):
                values[f"{name}_{k}"] = capacitance_query(instance, element)
        return values

    def passives(self, record):
        values = {}
        for name, (_, path) in self.resistors.items():
            values[name] = sum(1 / sum(1 / record[f"{name}_{k}_{j}"] for j in range(len(group)))
                               for k, group in enumerate(path))
        for name, (_, elements) in self.capacitors.items():
            values[name] = sum(record[f"{name}_{k}"] for k in range(len(elements)))
        return values


# ------------------------------------------------------------------------------
# Decks and their output
# ------------------------------------------------------------------------------

def fixture_deck(title, header, netlist, additions, control):
    return "\n".join([f"* {title}", header.rstrip(), f".include {netlist}", f".include {FIXTURE}", *additions,
                      ".control", "set numdgt=12", *control, ".endc", ".end", ""])


def run_deck(folder, name, text, prefixes=()):
    folder = pathlib.Path(folder)
    for prefix in (name, *prefixes):
        for suffix in (".txt", ".dat", ".log"):
            for stale in folder.glob(f"{prefix}*{suffix}"):
                stale.unlink()
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"cannot run ngspice: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if ngspice_failed(done.returncode, log):
        raise MeasurementError(f"ngspice failed on {name}.sp, see {folder / name}.log")
    return log


def record_control(path, label, values):
    """Control lines that write one record: a label line, then `name = value` lines."""
    lines = [f"echo record {label} >> {path}"]
    lines += [f"let {name} = {expression}" for name, expression in values.items()]
    names = list(values)
    for start in range(0, len(names), 8):
        lines.append(f"print {' '.join(names[start:start + 8])} >> {path}")
    return lines


def read_records(path, names):
    """{label: {name: value}} from the record lines of a run, every name present and finite."""
    records, current = {}, None
    for line in text_lines(path):
        words = line.split()
        if words[0] == "record" and len(words) == 2:
            current = records.setdefault(words[1], {})
            continue
        if current is None or len(words) != 3 or words[1] != "=":
            raise MeasurementError(f"{path}: unreadable line '{line}'")
        try:
            current[words[0]] = float(words[2])
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value in '{line}'") from None
    if not records:
        raise MeasurementError(f"{path}: no records")
    for label, record in records.items():
        if missing := [name for name in names if name not in record]:
            raise MeasurementError(f"{path}: record {label} has no value for {', '.join(missing)}")
        if not all(math.isfinite(record[name]) for name in names):
            raise MeasurementError(f"{path}: record {label} holds a value that is not a number")
    return records


def state_control(rail, gain, offset, bit, vdd):
    return [f"alter vrail_source dc = {rail}", f"alter vgain_code dc = {gain}",
            f"alter voffset_code dc = {offset}", f"alter vbit dc = {bit * vdd}"]


def state_label(rail, gain, offset, bit):
    return f"{gain}_{offset}_{rail:g}_{bit}"


# ------------------------------------------------------------------------------
# Static balance
# ------------------------------------------------------------------------------

def mid_code(bits):
    return 2 ** (bits - 1)


def full_code(bits):
    return 2 ** bits - 1


def static_states(codes, bits, chains=True):
    """(rail, gain, offset, bit) of every operating point, and the codes that the network is read at.

    chains=False leaves out the runs at codes 0 and full that measure the chain steps."""
    if codes is None:
        middle = mid_code(bits)
        reference = (middle, middle)
        states = [(rail, middle, middle, bit) for rail in (LOW_RAIL, HIGH_RAIL) for bit in (0, 1)]
        if chains:
            states += [(STEP_RAIL, code, code, bit) for code in (0, full_code(bits)) for bit in (0, 1)]
    else:
        reference = tuple(int(code) for code in codes)
        if not all(0 <= code < 2 ** bits for code in reference):
            raise MeasurementError(f"trim codes {codes} out of range")
        states = [(STEP_RAIL, *reference, bit) for bit in (0, 1)]
    return states, reference


def code_bits(code, bits):
    return [n for n in range(bits) if code >> n & 1]


def stage_resistances(state, chain, bits):
    """Resistance of each stage of a chain from the voltages across them."""
    if chain == "rin":
        nodes = [state["sum1"]] + [state[f"gain_node{n}"] for n in range(1, bits + 1)]
        current = state["rail_current"]
    else:
        nodes = [state[f"offset_node{n}"] for n in range(bits)] + [state["sum1"]]
        current = state["roff_current"]
    if not current > 0:
        raise MeasurementError(f"no current through the {chain} chain")
    return [(nodes[n + 1] - nodes[n]) / current for n in range(bits)]


def chain_steps(zero, full, bits):
    """Per-bit steps of both chains from the runs at codes 0 and full."""
    steps = {}
    for chain in ("rin", "roff"):
        lowest, highest = stage_resistances(zero, chain, bits), stage_resistances(full, chain, bits)
        for n in range(bits):
            steps[f"{chain}_bit{n}"] = highest[n] - lowest[n]
    return steps


def switch_resistances(state, codes, bits):
    """Summed stage resistance of the bypassed stages (switches on) of each chain at the given codes."""
    return {chain: sum(stage for n, stage in enumerate(stage_resistances(state, chain, bits)) if not code >> n & 1)
            for chain, code in zip(("rin", "roff"), codes)}


def fit_static(states, reference):
    """Network, DAC, leakage and OTA figures from the operating points at the reference codes.

    `states` maps (rail, gain, offset, bit) to the values of one run."""
    held = [(key, state) for key, state in states.items() if key[1:3] == reference]
    if not any(key[3] == 0 for key, _ in held) or not any(key[3] == 1 for key, _ in held):
        raise MeasurementError(f"no bit 0 and bit 1 runs at codes {reference}")
    for key, state in held:
        if not (state["rail_current"] > 0 and state["roff_current"] > 0):
            raise MeasurementError(f"rail or offset chain current is not positive at {key}")

    rin = numpy.mean([(key[0] - state["sum1"]) / state["rail_current"] for key, state in held])
    roff = numpy.mean([state["sum1"] / state["roff_current"] for key, state in held])

    # OTA1's gain under its own load, from the servo's error at the two bits
    gains = []
    for (rail, gain, offset, bit), state in held:
        if bit == 0 and (rail, gain, offset, 1) in states:
            other = states[(rail, gain, offset, 1)]
            step = (other["sum1"] - other["vcm"]) - (state["sum1"] - state["vcm"])
            if step == 0:
                raise MeasurementError("sum1 does not move with out1")
            gains.append(-(other["out1"] - state["out1"]) / step)
    ota1_gain = float(numpy.mean(gains))
    if not ota1_gain > 1:
        raise MeasurementError(f"OTA1 gain reads {ota1_gain:.4g}")

    # Rdac1 and leak1 by least squares over the bit 0 and bit 1 runs
    matrix = numpy.array([[state["dac1"] - state["sum1"], 1.0] for _, state in held])
    target = numpy.array([-state["servo"] - (key[0] - state["sum1"]) / rin + state["sum1"] / roff for key, state in held])
    (conductance, leak), *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if not conductance > 0:
        raise MeasurementError(f"Rdac1 reads {1 / conductance if conductance else math.inf:.4g} Ohm")

    def mean(name, bit=None):
        return float(numpy.mean([state[name] for key, state in held if bit is None or key[3] == bit]))

    vcm = mean("vcm")
    offset1 = numpy.mean([state["sum1"] - vcm + (state["out1"] - OUT1_HELD) / ota1_gain for _, state in held])
    return {
        "rin": float(rin), "roff": float(roff), "rdac1": float(1 / conductance), "leak1": float(leak),
        "vcm": vcm, "vref": mean("vref"),
        "dac1_high": mean("dac1", 0), "dac1_low": mean("dac1", 1),
        "dac2_high": mean("dac2", 1), "dac2_low": mean("dac2", 0),
        "ota1_gain": ota1_gain, "ota1_offset": float(offset1),
        "ota2_offset": mean("sum2") - vcm,
        "gate_current": mean("gate_current"),
    }


def network(values, chain, code):
    return values[f"{chain}_zero"] + sum(values[f"{chain}_bit{n}"] for n in code_bits(code, word_bits(values)))


def model_density(values, rail, gain, offset, out1_levels):
    """Density of the model's static balance, with out1 at the given levels for bit 0 and bit 1.

    sum1 follows out1 through OTA1's finite gain about out1 = 0.5 V, as in the model."""
    rin, roff = network(values, "rin", gain), network(values, "roff", offset)
    currents = []
    for dac, out1 in zip((values["dac1_high"], values["dac1_low"]), out1_levels):
        sum1 = values["vcm"] + values["ota1_offset"] - (out1 - OUT1_HELD) / values["ota1_gain"]
        currents.append(-((rail - sum1) / rin + (dac - sum1) / values["rdac1"] - sum1 / roff + values["leak1"]))
    return balance_density(*currents)


def balance_errors(values, states):
    """{(rail, gain, offset): model density less the fixture's} at every pair of bit runs."""
    errors = {}
    for (rail, gain, offset, bit), state in states.items():
        if bit == 0 and (rail, gain, offset, 1) in states:
            other = states[(rail, gain, offset, 1)]
            measured = balance_density(state["servo"], other["servo"])
            errors[(rail, gain, offset)] = model_density(values, rail, gain, offset, (state["out1"], other["out1"])) - measured
    return errors


def static_values(states, reference, point, codes, steps, bits):
    """Static parameters from the runs' records, keyed by (rail, gain, offset, bit)."""
    temp, vdd = point
    fitted = fit_static(states, reference)
    values = Parameters(temp=float(temp), vdd=float(vdd))
    values.update({name: fitted[name] for name in ("vref", "vcm", "rdac1", "dac1_high", "dac1_low", "dac2_high",
                                                   "dac2_low", "leak1", "ota1_gain", "ota1_offset", "ota2_offset")})
    gain_code, offset_code = reference
    full = full_code(bits)
    if codes is None:
        values.update(chain_steps(states[(STEP_RAIL, 0, 0, 0)], states[(STEP_RAIL, full, full, 0)], bits))
        values.comments.append(f"chain steps from the voltage across each stage at codes 0 and {full}, "
                               f"{temp:g} C and {vdd:g} V")
    else:
        if steps is None:
            raise MeasurementError("held codes need the chain steps of a run with codes=None")
        scale = fitted["rdac1"] / steps["rdac1"]
        if word_bits(steps) != bits:
            raise MeasurementError(f"chain steps of {word_bits(steps)} bits for trim words of {bits}")
        for chain in ("rin", "roff"):
            for n in range(bits):
                values[f"{chain}_bit{n}"] = scale * steps[f"{chain}_bit{n}"]
        values.comments.append(f"chain steps from the run at {steps['temp']:g} C and {steps['vdd']:g} V, "
                               f"scaled by the ratio of Rdac1 here to Rdac1 there ({scale:.6f})")
    values["rin_zero"] = fitted["rin"] - sum(values[f"rin_bit{n}"] for n in code_bits(gain_code, bits))
    values["roff_zero"] = fitted["roff"] - sum(values[f"roff_bit{n}"] for n in code_bits(offset_code, bits))
    switches = switch_resistances(states[(STEP_RAIL, *reference, 0)], reference, bits) \
        if (STEP_RAIL, *reference, 0) in states else {}
    values.checks.update({f"{chain}_switches": resistance for chain, resistance in switches.items()})
    values.comments.append(f"rin_zero and roff_zero set so that Rin and Roff at gain code {gain_code} and offset "
                           f"code {offset_code} equal the values simulated at this point")
    values.comments.append("Roff is read from the current entering the offset chain at sum1, so leak1 holds every "
                           f"other current into sum1 (OTA1's gate alone {fitted['gate_current']:.3g} A)")

    errors = balance_errors(values, states)
    worst = max(errors.values(), key=abs)
    values.checks.update(balance_error=worst, rin_at_codes=fitted["rin"], roff_at_codes=fitted["roff"])
    values.comments.append(f"static balance of these values against the fixture's D = I0 / (I0 - I1): worst "
                           f"{worst:+.2e} over {len(errors)} rail and code pairs")
    if abs(worst) > BALANCE_LIMIT:
        where = max(errors, key=lambda key: abs(errors[key]))
        raise MeasurementError(f"the parameters miss the fixture's density by {worst:.2e} at {where[0]} V, "
                               f"codes {where[1]} and {where[2]}")
    return values


def state_pairs(states):
    """(rail, gain, offset) of every pair of bit 0 and bit 1 states, in planned order."""
    pairs = []
    for rail, gain, offset, _ in states:
        if (rail, gain, offset) not in pairs:
            pairs.append((rail, gain, offset))
    return pairs


def sweep_records(path, label_of_bit, values, vdd):
    """A DC sweep of the bit from 0 to vdd, then a record at each end."""
    control = [f"dc vbit 0 {vdd} {vdd / BIT_STEPS}"]
    control += [f"let sweep_{name} = {expression}" for name, expression in values.items()]
    for bit, index in ((0, 0), (1, BIT_STEPS)):
        control += record_control(path, label_of_bit(bit), {name: f"sweep_{name}[{index}]" for name in values})
    return control


def static_control(circuit, path, states, vdd):
    values = dict(circuit.state_values(), bit_level="v(bit_source)")

    # A device query after a sweep reads the last point only, so the offset
    # chain's entry resistance is saved at every point.
    control = ["delete all", f"save all {' '.join(circuit.saved_parameters())}"]
    for rail, gain, offset in state_pairs(states):
        control += state_control(rail, gain, offset, 0, vdd)
        control += sweep_records(path, lambda bit: state_label(rail, gain, offset, bit), values, vdd)
    return control


def read_static(circuit, path, states, vdd):
    """{state: record} of a static run; each record must sit at its own end of the bit sweep."""
    records = read_records(path, list(circuit.state_values()) + ["bit_level"])
    found = {}
    for state in states:
        label = state_label(*state)
        if label not in records:
            raise MeasurementError(f"{path}: no record {label}")
        if abs(records[label]["bit_level"] - state[3] * vdd) > 1e-6:
            raise MeasurementError(f"{path}: record {label} was taken with the bit at {records[label]['bit_level']:.6g} V")
        found[state] = records[label]
    return found


# ------------------------------------------------------------------------------
# AC, noise, output limits and element values
# ------------------------------------------------------------------------------

def read_ac(path, signals):
    """Frequency and complex values of a wrdata file of `signals` complex vectors."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 3 * signals or table.shape[0] < 4:
        raise MeasurementError(f"{path}: expected {3 * signals} columns of complex wrdata output")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not a number")
    frequency = table[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(signals)]


def crossover(frequency, gain):
    """Lowest frequency at which the loop gain falls through unity, and its phase margin."""
    return min(phase_margins(frequency, gain), key=lambda crossing: crossing[0])


def read_noise(path):
    """{name: density} from `print all` of a one-point noise run; names may hold spaces."""
    values = {}
    for line in text_lines(path):
        if " = " not in line:
            continue
        name, _, value = line.rpartition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line}'") from None
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if not (name in values and math.isfinite(values[name]) and values[name] > 0):
            raise MeasurementError(f"{path}: no {name}")
    return values


def thermal_share(noise, instance="xintegrator1"):
    """Share of the output noise power that the thermal noise of one leaf's rppd elements makes."""
    thermal = sum(value ** 2 for name, value in noise.items()
                  if name.startswith(f"onoise_n.{instance}.") and name.endswith(".nr1_body thermal noise"))
    return thermal / noise["onoise_spectrum"] ** 2


def read_band(path):
    """Rail-referred noise density whose power over the band equals the integrated input noise."""
    values = read_noise_totals(path)
    return values["inoise_total"] / math.sqrt(NOISE_FREQUENCY - BAND_LOW)


def read_noise_totals(path):
    values = {}
    for line in text_lines(path):
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value) if equals else math.nan
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line}'") from None
    for name in ("inoise_total", "onoise_total"):
        if not (name in values and math.isfinite(values[name]) and values[name] > 0):
            raise MeasurementError(f"{path}: no {name}")
    return values


DYNAMIC_ADDITIONS = [
    "vjoin1 sum1_amp sum1 dc 0 ac 0",
    "ijoin1 0 sum1_amp dc 0 ac 0",
    "vjoin2 sum2_amp sum2 dc 0 ac 0",
    "ijoin2 0 sum2_amp dc 0 ac 0",
    # A 1 Ohm here takes each servo out for the output limits; at 1e12 Ohm
    # it only doubles the shunt that rshunt already puts on the node.
    "rservo_off1 filtered1 0 1e12",
    "rservo_off2 filtered2 0 1e12",
]
LIMITS = {"out1": "v(out1)", "out2": "v(out2)", "bit_level": "v(bit_source)"}


# Every analysis solves its own operating point, about 1.1 s of gmin stepping,
# so a lean set leaves out the noise of each element and the output limits.
def dynamic_control(circuit, label, vdd, codes, lean=False):
    gain_code, offset_code = codes
    control = ["delete all"] + state_control(STEP_RAIL, gain_code, offset_code, 1, vdd)

    # noise, DAC held at bit 1: each element at the band edge, then the band
    control += ["alter vrail_source acmag = 1"]
    if not lean:
        control += [f"noise v(out1) vrail_source lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY} 1",
                    f"print all > {label}_noise.txt"]
    control += [f"noise v(out1) vrail_source dec {NOISE_PER_DECADE} {BAND_LOW} {NOISE_FREQUENCY}",
                f"print inoise_total onoise_total > {label}_band.txt",
                "alter vrail_source acmag = 0"]

    # both loops, voltage and current injection
    sweep = f"ac dec {10 if lean else 20} 10 1g"
    for n, nodes in ((1, "v(sum1) v(sum1_amp) v(out1) v(vcm)"), (2, "v(sum2) v(sum2_amp) v(out2) v(vcm)")):
        control += [f"alter vjoin{n} acmag = 1", sweep, f"wrdata {label}_voltage{n}.dat {nodes}",
                    f"alter vjoin{n} acmag = 0", f"alter ijoin{n} acmag = 1", sweep,
                    f"wrdata {label}_current{n}.dat i(vjoin{n})", f"alter ijoin{n} acmag = 0"]

    # element values, then both outputs driven to their limits
    control += record_control(f"{label}_dynamic.txt", "elements", circuit.element_values())
    if lean:
        return control
    control += ["alter rservo_off1 = 1", "alter rservo_off2 = 1"]
    control += sweep_records(f"{label}_dynamic.txt", lambda bit: f"limits_{bit}", LIMITS, vdd)
    return control + ["alter rservo_off1 = 1e12", "alter rservo_off2 = 1e12"]


def dynamic_values(circuit, folder, label, vdd, lean=False):
    folder = pathlib.Path(folder)
    values = Parameters()
    values["noise_density"] = read_band(folder / f"{label}_band.txt")
    if not lean:
        noise = read_noise(folder / f"{label}_noise.txt")
        share = thermal_share(noise)
        if not share > THERMAL_SHARE:
            raise MeasurementError(f"integrator1's rppd thermal noise makes {100 * share:.2g} % of the output noise")
        values.checks.update(rppd_thermal_share=share, edge_noise_density=noise["inoise_spectrum"])

    for n in (1, 2):
        frequency, (summing, amplifier, output, common) = read_ac(folder / f"{label}_voltage{n}.dat", 4)
        current_frequency, (probe,) = read_ac(folder / f"{label}_current{n}.dat", 1)
        if not numpy.allclose(frequency, current_frequency):
            raise MeasurementError(f"the two injection runs of OTA{n} hold different frequencies")
        gain = loop_gain(summing, amplifier, -probe)
        frequency_crossing, margin = crossover(frequency, gain)
        values[f"ota{n}_gbw"], values.checks[f"ota{n}_phase_margin"] = float(frequency_crossing), float(margin)
        values.checks[f"ota{n}_ac_gain"] = float(abs(output[0] / (common[0] - amplifier[0])))
    values["ota2_gain"] = values.checks.pop("ota2_ac_gain")

    records = read_records(folder / f"{label}_dynamic.txt", [])
    wanted = [("elements", circuit.element_values())] + ([] if lean else [("limits_0", LIMITS), ("limits_1", LIMITS)])
    for record, names in wanted:
        if record not in records or any(name not in records[record] for name in names):
            raise MeasurementError(f"dynamic run wrote no complete record {record}")
    values.update(circuit.passives(records["elements"]))
    values.comments.append("ota1_gbw and ota2_gbw are the loop gains' unity crossings in their integrators "
                           "(voltage and current injection at sum1_amp and sum2_amp)")
    if lean:
        values.comments.append(f"noise_density is the white density with the in-band power of .noise's input noise "
                               f"from {BAND_LOW:.0f} Hz to {NOISE_FREQUENCY:g} Hz, an estimate")
        return values
    for bit in (0, 1):
        if abs(records[f"limits_{bit}"]["bit_level"] - bit * vdd) > 1e-6:
            raise MeasurementError(f"the limits at bit {bit} were taken with the bit at "
                                   f"{records[f'limits_{bit}']['bit_level']:.6g} V")
    low, high = records["limits_0"], records["limits_1"]
    values["out1_min"], values["out1_max"] = low["out1"], high["out1"]
    values["out2_min"], values["out2_max"] = high["out2"], low["out2"]
    if not (values["out1_max"] > values["out1_min"] and values["out2_max"] > values["out2_min"]):
        raise MeasurementError("an output does not swing both ways with its servo off")

    values.comments.append(f"noise_density is the white density with the in-band power of .noise's input noise "
                           f"from {BAND_LOW:.0f} Hz to {NOISE_FREQUENCY:g} Hz, flicker included, with the DAC held "
                           "at bit 1; it is an estimate, because ngspice has no periodic noise analysis "
                           f"({1e9 * noise['inoise_spectrum']:.0f} nV/rtHz at {NOISE_FREQUENCY:g} Hz alone; "
                           f"integrator1's rppd thermal noise {100 * share:.0f} % of the output noise power there)")
    values.comments.append("ota1_gain from the two bit states with out2 servo-held, so R2 loads out1 as in the loop")
    return values


# ------------------------------------------------------------------------------
# Comparator and DAC edges
# ------------------------------------------------------------------------------

CLOCK_DELAY    = 50e-9
BIT_PULSE      = 25e-9
BIT_GAP        = 10e-9                  # last decision's clock edge to the bit pulse
READ_MARGIN    = 5e-9                   # run on past the edge that reads the last decision
TRACK_LOAD     = 2.5e-12                # C2, which the tracking current charges
DECISION_LOAD  = 45e-15                 # bit wire and the DAC's two input inverters
MAXIMUM_STEP   = 5e-9
RETRY_STEP     = 2.5e-9
TRACK_SHIFT    = 16e-3                  # start offset of a second track, V
OUT2_TARGET    = 0.6


class Track(namedtuple("Track", "first_step ratio cycles")):
    """out2's move in the first cycle (V), each cycle's move over the one before, and the cycles tracked."""

    @property
    def finest(self):
        return self.first_step * self.ratio ** self.cycles

    @property
    def reach(self):
        return self.first_step / (1 - self.ratio)


# The full track finds a trip anywhere within 27 mV of out2's start.
FULL_TRACK = Track(6e-3, 0.78, 14)


class Pulses(namedtuple("Pulses", "centre")):
    """A short transient: out2 driven PULSE_SWING below, above and below `centre` (V) at three decisions.

    It gives the bit's and the DAC's delays where the comparator's trips are
    already known, in 3.4 cycles against the full track's 14.4."""
    cycles = 3
    ratio = 0.5


PULSE_SWING = 10e-3                     # out2 from the trips at each forced decision, V
PULSE_START = 5e-9                      # drive after a decision edge, s
PULSE_WIDTH = 115e-9


# The bit pulse fits in the half cycle between the last decision and the
# rising edge that reads it. The decision is latched there, so the DAC's kick
# on out2 reaches no decision that is read, and the run saves a cycle.
def transient_schedule(track=FULL_TRACK):
    """End of the tracking (the rising edge that reads the last decision), the tracking current's time constant and the bit's rise."""
    track_end = CLOCK_DELAY + track.cycles * PERIOD
    decay = PERIOD / math.log(1 / track.ratio)
    return track_end, decay, track_end - PERIOD / 2 + BIT_GAP


def transient_stop(track=FULL_TRACK):
    return transient_schedule(track)[0] + READ_MARGIN


class TrackOutOfReach(MeasurementError):
    """The comparator's trip lay beyond the out2 track's reach."""


def trip_points(inputs, decided):
    """out2 levels at which the decision flips up and down, each bracketed by every decision taken from one state.

    From a 0, a decision of 1 puts the upward trip at or below out2 and a 0 puts it
    above. From a 1, a 0 puts the downward trip above out2 and a 1 at or below it.
    Each trip point is the middle of its tightest bracket."""
    trips = []
    for state in (False, True):
        taken = [n for n in range(1, len(inputs)) if decided[n - 1] == state]
        above = [inputs[n] for n in taken if decided[n]]
        below = [inputs[n] for n in taken if not decided[n]]
        if not above or not below:
            raise TrackOutOfReach("the tracking run never flips the decision both ways")
        lower, upper = max(below), min(above)
        if lower - upper > 1e-3:
            raise MeasurementError(f"decisions from one state disagree by {1e3 * (lower - upper):.2f} mV")
        trips.append(0.5 * (lower + upper))
    return trips[0], trips[1]


def edge_times(time, signal, start, high, low, rising):
    """50 % crossing and 10-90 % time of the first edge of `signal` after `start`."""
    span = high - low
    if not span > 0:
        raise MeasurementError("the DAC output does not swing")
    finder = rising_edges if rising else falling_edges
    window = time >= start
    crossings = [finder(time[window], signal[window], low + share * span) for share in (0.1, 0.5, 0.9)]
    if any(crossing.size == 0 for crossing in crossings):
        raise MeasurementError("the DAC edge is not complete")
    ten, half, ninety = (crossing[0] for crossing in crossings)
    return half, abs(ninety - ten)


# The tracking current is zero at the operating point, because the frozen servo
# would otherwise take it up and cancel it for the whole run. Its supply is the
# deck's parameter vdd, so that alterparam moves it with the point.
def track_settings(track):
    _, decay, _ = transient_schedule(track)
    if isinstance(track, Pulses):
        return {"track_current": 0, "track_decay": decay, "force_current": TRACK_LOAD * 2 * PULSE_SWING / PULSE_WIDTH}
    return {"track_current": TRACK_LOAD * track.first_step / PERIOD, "track_decay": decay, "force_current": 0}


# The forced drive lifts out2 by twice PULSE_SWING between the first and second
# decisions and lowers it again before the third; a current into sum2 lowers out2.
def transient_additions():
    settings = " ".join(f"{name}={value}" for name, value in track_settings(FULL_TRACK).items())
    windows = [(CLOCK_DELAY + n * PERIOD + PULSE_START, CLOCK_DELAY + n * PERIOD + PULSE_START + PULSE_WIDTH)
               for n in (0, 1)]
    (up_start, up_end), (down_start, down_end) = windows
    return [
        f".param {settings}",
        f"cdecision decision 0 {DECISION_LOAD}",
        "btrack 0 sum2 i=(time < 1n ? 0 : {track_current} * exp(-time / {track_decay})) * "
        "tanh((v(decision) - {vdd / 2}) / 0.05)",
        f"bforce 0 sum2 i={{force_current}} * ((time > {up_start} && time < {up_end}) ? -1 : "
        f"((time > {down_start} && time < {down_end}) ? 1 : 0))",
    ]


# reset sets the deck's own temperature again, so option temp follows every
# reset. The last analysis of a deck leaves its settings in place, which saves
# a reload of the circuit (0.45 s).
def transient_control(label, point, codes, maximum_step=MAXIMUM_STEP, start_shift=0.0, track=FULL_TRACK, last=False):
    temp, vdd = point
    gain_code, offset_code = codes
    _, _, bit_rise = transient_schedule(track)
    stop = transient_stop(track)
    signals = "v(clk) v(out2) v(decision) v(vref) v(bit) v(dac1)"
    settings = [f"alterparam {name}={value}" for name, value in track_settings(track).items()]
    if isinstance(track, Pulses):
        start_shift += track.centre - PULSE_SWING - OUT2_TARGET
    shifted = settings + [f"alterparam out2_target={OUT2_TARGET + start_shift}", "reset", f"option temp={temp}"] \
        if start_shift or track != FULL_TRACK else []
    restored = [f"alterparam out2_target={OUT2_TARGET}", "reset", f"option temp={temp}"] \
        if start_shift and not last else []
    return ["delete all", f"save {signals}"] + shifted + state_control(STEP_RAIL, gain_code, offset_code, 0, vdd) + [
        f"alter @vclk[pulse] = [ 0 {vdd} {CLOCK_DELAY} 200p 200p {PERIOD / 2 - 200e-12} {PERIOD} ]",
        f"alter @vbit[pulse] = [ 0 {vdd} {bit_rise} 100p 100p {BIT_PULSE} 1 ]",
        f"tran 0.1n {stop} 0 {maximum_step}",
        f"wrdata {label}_transient.dat {signals}",
    ] + restored


def stuck_decision(folder, label, track=FULL_TRACK):
    """The decision that a track kept to its end, +1 for a one, -1 for a zero."""
    time, (_, _, decision, _, _, _) = read_columns(pathlib.Path(folder) / f"{label}_transient.dat", 6)
    track_end, _, _ = transient_schedule(track)
    return 1 if numpy.interp(track_end, time, decision) > numpy.max(decision) / 2 else -1


def transient_values(folder, label, vdd, levels, track=FULL_TRACK):
    time, (clock, out2, decision, vref, bit, dac1) = read_columns(pathlib.Path(folder) / f"{label}_transient.dat", 6)
    return comparator_and_dac(time, clock, out2, decision, vref, bit, dac1, vdd, levels, track)


def comparator_and_dac(time, clock, out2, decision, vref, bit, dac1, vdd, levels, track=FULL_TRACK):
    track_end, _, bit_rise = transient_schedule(track)
    values = Parameters()

    # trip points from the tracking
    edges, inputs, decided = decisions(time, clock, out2, decision, vdd)
    tracked = edges < track_end
    if isinstance(track, Pulses):
        if list(decided[tracked][:3]) != [False, True, False]:
            raise MeasurementError(f"the comparator took {list(decided[tracked][:3].astype(int))} from out2 driven "
                                   f"{1e3 * PULSE_SWING:g} mV below, above and below its trips")
    else:
        upward, downward = trip_points(inputs[tracked], decided[tracked])
        reference = float(numpy.mean(sample(time, vref, edges[tracked])))
        values["comp_offset"] = 0.5 * (upward + downward) - reference
        values["comp_hysteresis"] = upward - downward

    # The bit's own rise and fall delays differ; their mean is the bit delay and
    # each difference goes into the DAC edge that follows, so that the model's
    # clock-to-dac1 time is right for both edges.
    tracking = time < bit_rise
    rise, fall = bit_delays(time[tracking], clock[tracking], decision[tracking], vdd)
    pulsed = time >= bit_rise
    if numpy.ptp(decision[pulsed]) > vdd / 2:
        raise MeasurementError("the decision moved while the DAC switched")
    values["bit_delay"] = 0.5 * (rise + fall)

    # DAC edges after the tracking
    bit_rises = rising_edges(time, bit, vdd / 2)
    bit_falls = falling_edges(time, bit, vdd / 2)
    bit_rises, bit_falls = bit_rises[bit_rises > bit_rise - PERIOD / 4], bit_falls[bit_falls > bit_rise - PERIOD / 4]
    if bit_rises.size != 1 or bit_falls.size != 1 or not bit_falls[0] > bit_rises[0]:
        raise MeasurementError("the bit pulse does not rise and fall once")
    high, low = levels
    dac_fall, fall_edge = edge_times(time, dac1, bit_rises[0], high, low, rising=False)
    dac_rise, rise_edge = edge_times(time, dac1, bit_falls[0], high, low, rising=True)
    if dac_fall > bit_falls[0]:
        raise MeasurementError("dac1 falls only after the bit has fallen again")
    values["dac1_fall_delay"] = dac_fall - bit_rises[0] + rise - values["bit_delay"]
    values["dac1_rise_delay"] = dac_rise - bit_falls[0] + fall - values["bit_delay"]
    values["dac_edge_time"] = 0.5 * (fall_edge + rise_edge)
    values.checks.update(bit_rise_delay=float(rise), bit_fall_delay=float(fall), dac1_fall_edge=float(fall_edge),
                         dac1_rise_edge=float(rise_edge))
    if isinstance(track, Pulses):
        values.comments.append("bit and dac1 delays from out2 driven across the comparator's trips; dac1 delays carry "
                               "the bit's rise and fall delays less bit_delay")
    else:
        values.comments.append("comp_offset and comp_hysteresis from out2 tracking the threshold in steps shrinking "
                               f"to {1e3 * track.finest:.2f} mV a cycle; dac1 delays carry the "
                               "bit's rise and fall delays less bit_delay")
    return values


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

def characterize(header_text, netlist_path, folder, point, codes=None, dynamic=True, steps=None):
    """Every parameter of the model at `point` (temp, vdd).

    codes=None measures the chains stage by stage at mid code; held codes
    (gain, offset) take the chain steps of `steps`, a codes=None result, scaled
    to this point."""
    return characterize_points(header_text, netlist_path, folder, [("point", point, codes, dynamic, steps)])["point"]


def characterize_points(header_text, netlist_path, folder, requests, nodesets=None):
    """{label: parameters} of several points from one ngspice process.

    A request is (label, point, codes, dynamic, steps) as for characterize;
    steps may also name an earlier request of the same call. dynamic is False,
    True for the full set, or Pulses(centre) for a lean set: AC at 10 points a
    decade and a short transient that leaves out the comparator's trips.
    nodesets, node voltages from operating_points at the first request's
    point, start every analysis's Newton iteration there."""
    netlist_path = str(pathlib.Path(netlist_path).resolve())
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    circuit = read_circuit(netlist_path)

    plans = []
    for label, point, codes, dynamic, steps in requests:
        if not re.fullmatch(r"\w+", str(label)) or label in [plan[0] for plan in plans]:
            raise MeasurementError(f"request label '{label}' must be one word and new")
        if dynamic and not (dynamic is True or isinstance(dynamic, Pulses)):
            raise MeasurementError(f"request {label}: dynamic must be False, True or Pulses")
        states, reference = static_states(codes, circuit.bits)
        plans.append((label, tuple(float(value) for value in point), codes, dynamic, steps, states, reference))
    if not plans:
        raise MeasurementError("no point to characterize")

    # one deck, every point in turn
    dynamic = any(plan[3] for plan in plans)
    additions = DYNAMIC_ADDITIONS + transient_additions() if dynamic else ["vjoin1 sum1_amp sum1 0", "vjoin2 sum2_amp sum2 0"]
    additions = additions + nodeset_lines(nodesets or {})
    header = header_at(header_text, *plans[0][1])

    def deck(maximum_step, shifts):
        control = ["let gm = servo_gm", "let limit = servo_limit"]
        for number, (label, (temp, vdd), _, wanted, _, states, reference) in enumerate(plans):
            if number:
                control += [f"alterparam vdd={vdd}", "reset", f"option temp={temp}"]
            control += static_control(circuit, f"{label}_static.txt", states, vdd)
            if wanted:
                track = FULL_TRACK if wanted is True else wanted
                control += dynamic_control(circuit, label, vdd, reference, lean=wanted is not True)
                control += transient_control(label, (temp, vdd), reference, maximum_step, shifts.get(label, 0.0), track,
                                             last=number == len(plans) - 1)
        return fixture_deck(f"loop fixture at {len(plans)} points", header, netlist_path, additions, control)

    # A run is repeated once where a transient stopped with a timestep too small
    # at the 5 ns ceiling (typical sample 30 at 0.43 us), at 2.5 ns, and where a
    # comparator's offset lay beyond the track's reach (about 14 mV), with the
    # track started 16 mV nearer to it. Either costs one more process.
    maximum_step, shifts, notes = MAXIMUM_STEP, {}, []
    for attempt in (1, 2):
        try:
            log = run_deck(folder, "blocks", deck(maximum_step, shifts), [f"{plan[0]}_" for plan in plans])
        except MeasurementError:
            stopped = (folder / "blocks.log").read_text() if (folder / "blocks.log").is_file() else ""
            if attempt == 2 or not dynamic or "Timestep too small" not in stopped:
                raise
            (folder / "blocks.log").rename(folder / "first_blocks.log")
            maximum_step = RETRY_STEP
            notes.append(f"the transient stopped with a timestep too small at a {MAXIMUM_STEP * 1e9:g} ns ceiling "
                         f"and was run again at {RETRY_STEP * 1e9:g} ns (first_blocks.log)")
            continue
        if dynamic and "Using KLU" in log:
            raise MeasurementError("ngspice used KLU, which breaks .noise")
        try:
            return point_values(circuit, folder, plans, notes)
        except TrackOutOfReach:
            if attempt == 2:
                raise
            for plan in plans:
                if plan[3] is True:
                    shifts[plan[0]] = -TRACK_SHIFT * stuck_decision(folder, plan[0])
            (folder / "blocks.log").rename(folder / "first_blocks.log")
            notes.append("the comparator's trip lay beyond the track's reach, so the track was run again from "
                         "out2 " + ", ".join(f"{1e3 * shift:+g} mV" for shift in shifts.values()) + " off its level "
                         "(first_blocks.log)")
    raise MeasurementError("the block simulations did not finish in two runs")


def read_circuit(netlist_path):
    try:
        return Circuit(pathlib.Path(netlist_path).read_text())
    except OSError as error:
        raise MeasurementError(f"{netlist_path}: {error}") from None


# ------------------------------------------------------------------------------
# Operating points for nodesets
# ------------------------------------------------------------------------------

# Without a nodeset every analysis solves its operating point from the
# junction guesses by gmin stepping, about 1.1 s each. With every node set at
# the solution of the same point, Newton converges in a few iterations. A
# solution at 27 C and 1.2 V did not converge directly at 0 C and 1.08 V, so
# each point takes its own.
def operating_points(header_text, netlist_path, folder, requests):
    """{label: {node: voltage}} at STEP_RAIL and bit 1, one request (label, point, codes) after another in one process."""
    netlist_path = str(pathlib.Path(netlist_path).resolve())
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not requests:
        raise MeasurementError("no point to solve")
    labels = [label for label, _, _ in requests]
    if len(set(labels)) != len(labels) or not all(re.fullmatch(r"\w+", str(label)) for label in labels):
        raise MeasurementError(f"point labels {labels} must be single words, each once")

    ordered, control = points_control(requests)
    additions = DYNAMIC_ADDITIONS + transient_additions()
    header = header_at(header_text, *ordered[0][1])
    run_deck(folder, "points", fixture_deck(f"operating points at {len(requests)} points", header, netlist_path,
                                            additions, control), [f"{label}_" for label in labels])
    return {label: read_operating_point(folder / f"{label}_op.txt") for label in labels}


# points of one supply in turn, so that only a new supply needs a reset
def points_control(requests):
    first = requests[0][1][1]
    ordered = sorted(requests, key=lambda request: (request[1][1] != first, request[1][1]))
    control = []
    for number, (label, (temp, vdd), codes) in enumerate(ordered):
        if number and vdd != ordered[number - 1][1][1]:
            control += [f"alterparam vdd={vdd}", "reset"]
        control += [f"option temp={temp}", "delete all"] + state_control(STEP_RAIL, *codes, 1, vdd)
        control += ["op", f"print all > {label}_op.txt"]
    return ordered, control


def read_operating_point(path):
    """Node voltages of `print all` after an op; branch currents and device-internal values (names with #) are left out."""
    voltages = {}
    for line in text_lines(path):
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not re.fullmatch(r"[\w.:\[\]]+(#\S+)?", name):
            raise MeasurementError(f"{path}: unreadable line '{line}'")
        if "#" in name:
            continue
        try:
            voltages[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value in '{line}'") from None
        if not math.isfinite(voltages[name]):
            raise MeasurementError(f"{path}: {name} is not a number")
    if missing := [name for name in ("vdda", "sum1", "out1", "sum2", "out2", "decision") if name not in voltages]:
        raise MeasurementError(f"{path}: no voltage at {', '.join(missing)}")
    return voltages


def nodeset_lines(voltages):
    return [f".nodeset v({name})={value:.12g}" for name, value in voltages.items()]


def point_values(circuit, folder, plans, notes):
    """{label: parameters} from the records of one run of the deck."""
    results = {}
    for label, point, codes, wanted, steps, states, reference in plans:
        if isinstance(steps, str):
            if steps not in results:
                raise MeasurementError(f"request {label} takes its chain steps from {steps}, which comes later or not at all")
            steps = results[steps]
        records = read_static(circuit, folder / f"{label}_static.txt", states, point[1])
        values = static_values(records, reference, point, codes, steps, circuit.bits)
        if wanted:
            values.comments += notes
            levels = (values["dac1_high"], values["dac1_low"])
            for part in (dynamic_values(circuit, folder, label, point[1], lean=wanted is not True),
                         transient_values(folder, label, point[1], levels, FULL_TRACK if wanted is True else wanted)):
                values.update(part)
                values.comments += part.comments
                values.checks.update(part.checks)
        results[label] = values
    return results


def checked(values, names=None):
    names = parameter_names(word_bits(values)) if names is None else names
    if missing := [name for name in names if name not in values]:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    if bad := [name for name in names if not math.isfinite(values[name])]:
        raise MeasurementError(f"{', '.join(bad)} is not a number")
    return values


def write_parameters(values, path, comment_lines):
    checked(values)
    path = pathlib.Path(path)
    comments = list(comment_lines) + list(getattr(values, "comments", []))
    lines = ["# " + "-" * 78, f"# {path.name}    Model parameters from block simulations", "# " + "-" * 78,
             "# Generated by model/blocks.py."]
    lines += [f"# {line}" for line in comments]
    sources = getattr(values, "sources", {})
    for name in parameter_names(word_bits(values)):
        line = f"{name:<18} {values[name]:.10g}"
        lines.append(f"{line:<38} # {sources[name]}" if name in sources else line)
    path.write_text("\n".join(lines) + "\n")


def print_parameters(values, label):
    bits = word_bits(values)
    checked(values, static_names(bits))
    if not re.fullmatch(r"[\w.-]+", str(label)):
        raise MeasurementError(f"label '{label}' must be one word")
    sources = getattr(values, "sources", {})
    for name in parameter_names(bits):
        if name in values:
            where = f" {sources[name]}" if name in sources else ""
            print(f"parameter {label} {name} {checked(values, [name])[name]:.6g}{where}")
