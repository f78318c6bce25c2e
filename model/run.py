# ------------------------------------------------------------------------------
# run.py    Model benches: block simulations, then the test programs
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess

import numpy

from measure import MeasurementError, command, ngspice_failed, signoff_environment, spectrum
from measure.bitstream import DENSITY_OFFSET, balance_density
from measure.trim_drift import corner_point
from measure.waveform import read_columns, read_values

ROOT    = pathlib.Path(__file__).resolve().parents[1]
MODEL   = ROOT / "model"
SOURCES = [MODEL / "railmeter_model.sv"]

TRIM_POINT = (27.0, 1.2)
SWEEP_ENDS = [(0.0, 1.08), (0.0, 1.32), (110.0, 1.08), (110.0, 1.32)]

# records of the spectrum test program
SPECTRUM = {"samples": 65536, "tone_cycles": 47, "tone_amplitude": 0.25}
ALIAS    = {"samples": 64000, "tone_cycles": 37, "tone_amplitude": 0.1, "alias_cycles": 63920, "alias_amplitude": 0.1}

# Agreement on the transistor bench's timing. Both sides count the same 96
# cycles after the same 64. On transistor runs at typical (384 counted cycles
# at 0.7, 1.0 and 1.25 V, integrator1 extracted) the charge-balance density of
# every 96-cycle window lay within -0.00044 to +0.00055 of the 384-cycle value,
# against the row's 0.01, and each transistor run shortens from 256 to 160 cycles.
AGREEMENT_LEVELS = (0.7, 1.25)
COUNT_CYCLES     = 96
SKIP_CYCLES      = 64

FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Block simulations and parameter files
# ------------------------------------------------------------------------------

def blocks():
    from model import blocks as module
    return module


def characterize(environment, label, point, codes=None, dynamic=True, steps=None):
    header, netlist, folder = environment
    return blocks().characterize(header, netlist, folder / f"blocks_{label}", point, codes=codes, dynamic=dynamic, steps=steps)


def merged(dynamic, static, carried=None, labels=("dynamic", "static", "carried")):
    """The point's static parameters over its dynamic ones, over values carried from another point.

    Each value's source is the label of the set it came from."""
    values = blocks().Parameters()
    for source, label in ((carried, labels[2]), (dynamic, labels[0])):
        for name, value in (source or {}).items():
            values[name] = value
            values.sources[name] = label
    names = blocks().static_names(blocks().word_bits(static))
    for name in names:
        if name not in static:
            raise MeasurementError(f"the static run gave no {name}")
        values[name] = static[name]
        values.sources[name] = labels[1]
    comments = []
    for source, label in ((static, labels[1]), (dynamic, labels[0]), (carried, labels[2])):
        for line in getattr(source, "comments", []):
            line = line if source is not carried or carried is dynamic else f"{label}: {line}"
            if line not in comments:
                comments.append(line)
    values.comments = comments
    values.checks = {**getattr(carried, "checks", {}), **getattr(dynamic, "checks", {}), **getattr(static, "checks", {})}
    return values


def parameter_file(folder, label, values, comments):
    path = folder / f"{label}.params"
    blocks().write_parameters(values, path, comments)
    blocks().print_parameters(values, label)
    return path


def point_label(point):
    temp, vdd = point
    return f"{temp:g}c_{vdd:.2f}".replace(".", "v").replace("-", "m")


# ------------------------------------------------------------------------------
# Designed trim chains
# ------------------------------------------------------------------------------

def trim_design(bits):
    """Designed chains of trim words of `bits` bits, for the trim law, from measure.trim_design."""
    from measure import trim_design as design
    if bits != design.BITS:
        raise MeasurementError(f"no designed trim chains for {bits}-bit trim words")
    values = {"rin_zero": design.RIN_ZERO, "roff_zero": design.ROFF_ZERO, "rdac1": design.RDAC1, "vcm": design.VCM,
              "density_offset": design.DENSITY_OFFSET, "low_rail": design.LOW_RAIL, "high_rail": design.HIGH_RAIL,
              "centre_rail": design.CENTRE_RAIL, "gain_bits": design.GAIN_BIT, "offset_bits": design.OFFSET_BIT}
    if len(values["gain_bits"]) != bits or len(values["offset_bits"]) != bits:
        raise MeasurementError(f"the designed chains do not have {bits} bits")
    return values


def write_design(path, bits):
    design = trim_design(bits)
    lines = ["# " + "-" * 78, f"# {pathlib.Path(path).name}    Designed trim chains for the trim law", "# " + "-" * 78,
             f"bits{'':<15}{bits}"]
    for name, value in design.items():
        if name.endswith("_bits"):
            lines += [f"{name[:-1] + str(n):<19}{size!r}" for n, size in enumerate(value)]
        else:
            lines.append(f"{name:<19}{value!r}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return pathlib.Path(path)


def design_codes(design, low_density, high_density):
    """The trim law of measure.trim_design on the chains of `design`."""
    if not (numpy.isfinite(low_density) and numpy.isfinite(high_density)):
        raise MeasurementError("a trim density is not a number")
    codes = 2 ** len(design["gain_bits"])
    middle = codes // 2

    def chain(zero, bits, code):
        return zero + sum(size for bit, size in enumerate(bits) if code >> bit & 1)

    slope = (high_density - low_density) / (design["high_rail"] - design["low_rail"])
    if not slope > 0:
        raise MeasurementError(f"the density falls with the rail ({slope:.4g} per volt)")
    rin = [chain(design["rin_zero"], design["gain_bits"], code) for code in range(codes)]
    slopes = numpy.array([slope * rin[middle] / rin[code] for code in range(codes)])
    gain_code = int(numpy.argmin(abs(slopes - 1)))

    at_pivot = low_density - slope * (design["low_rail"] - design["vcm"])
    wanted = (design["centre_rail"] - design["density_offset"]) - at_pivot \
        - (design["centre_rail"] - design["vcm"]) * slopes[gain_code]
    roff = [chain(design["roff_zero"], design["offset_bits"], code) for code in range(codes)]
    moves = numpy.array([design["rdac1"] / 2 * (1 / roff[middle] - 1 / roff[code]) for code in range(codes)])
    return gain_code, int(numpy.argmin(abs(moves - wanted)))


# ------------------------------------------------------------------------------
# Test programs
# ------------------------------------------------------------------------------

def decimator_source():
    return ROOT / "rtl" / "sinc3_decimator.sv"


def compile_program(folder, program, extra=(), bits=6):
    sources = SOURCES + [MODEL / f"{program}.sv"] + list(extra)
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise MeasurementError(f"missing source {', '.join(missing)}")
    binary = folder / f"{program}.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-P{program}.BITS={bits}", "-o", str(binary)]
                          + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog failed on {program}: {(done.stdout + done.stderr).strip()[-2000:]}")
    return binary


def simulate(folder, binary, log, **plusargs):
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)|\berror\b", text):
        raise MeasurementError(f"vvp failed, see {log}: {text.strip()[-1000:]}")
    return text


def read_figures(text):
    """`name = number` lines of a test program; other lines are records and are skipped."""
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        match = FIGURE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"unreadable figure line '{line}'")
        values[match.group(1)] = value
    return values


def records(text, kind, fields):
    """Lines that begin with `kind`, as tuples of their `fields` words after it."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != fields + 1:
            raise MeasurementError(f"unreadable {kind} line '{line}'")
        rows.append(words[1:])
    return rows


def echo(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(list(values), dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("no finite value to pick a worst from")
    return float(values[numpy.argmax(numpy.abs(values))])


def trim_errors(rows, labels):
    """Rail-referred error (mV) of each reading, worst per point and over all points."""
    errors = {label: [] for label in labels}
    for label, level, density in rows:
        if label not in errors:
            raise MeasurementError(f"a reading names the unknown point {label}")
        try:
            level, density = float(level), float(density)
        except ValueError:
            raise MeasurementError(f"unreadable reading at {label}: {level} {density}") from None
        errors[label].append(1000 * (density - (level - DENSITY_OFFSET)))
    if empty := [label for label, values in errors.items() if len(values) < 15]:
        raise MeasurementError(f"fewer than 15 levels read at {', '.join(empty)}")
    figures = {f"error_{label}_mv": worst(values) for label, values in errors.items()}
    figures["error_mv"] = worst(figures.values())
    return figures


def worst_reading(rows):
    """(point, level) of the reading of largest error."""
    if not rows:
        raise MeasurementError("no readings")
    errors = [abs(float(density) - (float(level) - DENSITY_OFFSET)) for _, level, density in rows]
    label, level, _ = rows[int(numpy.argmax(errors))]
    return label, float(level)


# Each term moves one group from the trim point's value to the worst point's,
# with the model's noise off; noise is the worst point's noise against none, and
# quantization is what the trim leaves at the trim point itself.
BUDGET_GROUPS = {
    "ota1_offset":    ["ota1_offset", "ota1_gain"],
    "resistor_ratio": ["rdac1"],
    "trim_switch":    [],
    "dac":            ["dac1_high", "dac1_low", "dac2_high", "dac2_low", "dac1_rise_delay", "dac1_fall_delay",
                       "dac_edge_time", "bit_delay"],
    "comparator":     ["comp_offset", "comp_hysteresis"],
    "leakage":        ["leak1"],
    "vcm":            ["vref", "vcm"],
    "loop_filter":    ["c1", "rz", "rbal", "ota1_gbw", "out1_min", "out1_max", "r2", "r2g", "cff", "c2", "cd", "rd",
                       "ota2_gain", "ota2_gbw", "ota2_offset", "out2_min", "out2_max"],
    "noise":          ["noise_density"],
}
BUDGET_TERMS = {
    "quantization":   "nothing",
    "ota1_offset":    "OTA1's offset and gain",
    "resistor_ratio": "Rdac1, and Rin and Roff less their switches' ON resistance,",
    "trim_switch":    "the ON resistance of the switches that bypass chain segments",
    "dac":            "the DAC levels, delays and edges and the bit delay",
    "comparator":     "the comparator's offset and hysteresis",
    "leakage":        "leak1",
    "vcm":            "vref and vcm",
    "loop_filter":    "the loop filter's capacitors, resistors and OTA dynamics",
    "noise":          "the noise density",
}


def budget_sets(trim, worst, codes):
    """{term: parameters} of the error budget, each the trim point's set with one group moved."""
    quiet = blocks().Parameters(trim)
    quiet["noise_density"] = 0.0
    sets = {"quantization": quiet}
    for term, names in BUDGET_GROUPS.items():
        values = blocks().Parameters(quiet)
        for name in names:
            values[name] = worst[name]
        for chain, code in zip(("rin", "roff"), codes):
            total, moved = blocks().network(trim, chain, code), blocks().network(worst, chain, code)
            switches = [getattr(values_, "checks", {}).get(f"{chain}_switches") for values_ in (trim, worst)]
            if None in switches:
                raise MeasurementError(f"no switch resistance of the {chain} chain at the held codes")
            if term == "resistor_ratio":
                values[f"{chain}_zero"] += (moved - switches[1]) - (total - switches[0])
            elif term == "trim_switch":
                values[f"{chain}_zero"] += switches[1] - switches[0]
        sets[term] = values
    return sets


def budget_terms(rows, error):
    """Budget figures (mV) from the readings of each set, and what their sum leaves of the error."""
    readings = {}
    for term, level, density in rows:
        if term in readings:
            raise MeasurementError(f"budget set {term} read twice")
        try:
            readings[term] = 1000 * (float(density) - (float(level) - DENSITY_OFFSET))
        except ValueError:
            raise MeasurementError(f"unreadable budget reading of {term}: {level} {density}") from None
    if missing := [term for term in BUDGET_TERMS if term not in readings]:
        raise MeasurementError(f"no budget reading of {', '.join(missing)}")
    quiet = readings["quantization"]
    figures = {"budget_quantization_mv": quiet}
    figures.update({f"budget_{term}_mv": readings[term] - quiet for term in BUDGET_GROUPS})
    figures["budget_sum_mv"] = sum(figures.values())
    figures["budget_rest_mv"] = error - figures["budget_sum_mv"]
    return figures


def density_difference(model, transistors):
    """Model minus transistors at each level, and the difference of largest magnitude."""
    if sorted(model) != sorted(transistors) or not model:
        raise MeasurementError("the model and the transistors were not read at the same levels")
    differences = {level: model[level] - transistors[level] for level in model}
    return differences, worst(differences.values())


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def trim(environment, seed):
    header, netlist, folder = environment
    corner = corner_point(header)
    bits = blocks().trim_width_of(netlist)
    design = write_design(folder / "design.params", bits)

    # operating points at every point, mid codes
    points = [corner] + [point for point in SWEEP_ENDS if point != corner]
    every = list(dict.fromkeys([TRIM_POINT] + points))
    middle = blocks().mid_code(bits)
    solved = blocks().operating_points(header, netlist, folder / "blocks_points",
                                       [(point_label(point), point, (middle, middle)) for point in every])

    # the trim point: chains at mid code, the full dynamic set
    trim_label = point_label(TRIM_POINT)
    found = blocks().characterize_points(header, netlist, folder / "blocks_trim", [("trim", TRIM_POINT, None, True, None)],
                                         solved[trim_label])
    trim_values = merged(found["trim"], found["trim"], labels=(trim_label, trim_label, trim_label))
    path = parameter_file(folder, "trim", trim_values, ["trim point, mid codes"])

    binary = compile_program(folder, "model_trim", [decimator_source()], bits)
    text = simulate(folder, binary, "model_trim_trim.log", phase="trim", parameters=path.name, design=design.name,
                    seed=seed)
    figures = read_figures(text)
    codes = [figures.get(name) for name in ("gain_code", "offset_code")]
    if None in codes or any(code != int(code) or not 0 <= code < 2 ** bits for code in codes):
        raise MeasurementError(f"the trim gave no codes within 0 to {2 ** bits - 1}: {codes}")
    codes = tuple(int(code) for code in codes)
    echo(figures)

    # The held codes at the corner's own point and the four ends, one process
    # each, so that each starts from its own operating point. Away from the
    # trim point each point has its own lean dynamic set, whose short transient
    # drives out2 across the trim point's trips, so the comparator's offset and
    # hysteresis are carried from the trim point.
    trips = trim_values["vref"] + trim_values["comp_offset"]
    held = {}
    for point in every:
        label = point_label(point)
        request = (label, point, codes, point != TRIM_POINT and blocks().Pulses(trips), found["trim"])
        held.update(blocks().characterize_points(header, netlist, folder / f"blocks_{label}", [request], solved[label]))
    lines, sets = [], {}
    for point in every:
        label = point_label(point)
        dynamic = found["trim"] if point == TRIM_POINT else held[label]
        values = merged(dynamic, held[label], found["trim"],
                        labels=(point_label(point) if point != TRIM_POINT else trim_label, label, trim_label))
        sets[label] = values
        path = parameter_file(folder, label, values, [f"codes {codes[0]} and {codes[1]} held",
                                                      "each value's point follows it"])
        if point in points:
            lines.append(f"{label} {path.name}")
    (folder / "points.txt").write_text("\n".join(lines) + "\n")

    text = simulate(folder, binary, "model_trim_sweep.log", phase="sweep", points="points.txt",
                    gain_code=codes[0], offset_code=codes[1], seed=seed)
    rows = records(text, "reading", 3)
    for row in rows:
        print("reading", *row)
    errors = trim_errors(rows, [point_label(point) for point in points])
    echo(errors)

    # error budget at the worst reading
    label, level = worst_reading(rows)
    print(f"budget taken at {label} {level:.4f}")
    lines = []
    for term, values in budget_sets(sets[trim_label], sets[label], codes).items():
        path = folder / f"budget_{term}.params"
        blocks().write_parameters(values, path, [f"budget term {term}: the trim point's values with "
                                                 f"{BUDGET_TERMS[term]} from {label}"])
        lines.append(f"{term} {path.name}")
    (folder / "budget.txt").write_text("\n".join(lines) + "\n")
    text = simulate(folder, binary, "model_trim_budget.log", phase="budget", points="budget.txt", level=level,
                    gain_code=codes[0], offset_code=codes[1], seed=seed)
    echo(budget_terms(records(text, "budget", 3), errors["error_mv"]))


def tones(environment, seed, settings):
    folder = environment[2]
    corner = corner_point(environment[0])
    values = characterize(environment, "corner", corner)
    path = parameter_file(folder, "corner", values, ["corner point, mid codes"])
    binary = compile_program(folder, "model_spectrum", bits=blocks().word_bits(values))
    record = folder / "record"
    record.mkdir(exist_ok=True)
    simulate(folder, binary, "model_spectrum.log", parameters=path.name, bits="record/bits.txt",
             settings="record/spectrum.txt", seed=seed, **settings)
    echo(spectrum.figures(record))


def transistor_deck(header, netlist, level):
    return "\n".join([
        f"* agreement at {level} V: whole modulator, counted as the model is",
        header,
        f".include {netlist}",
        f".include {ROOT}/spice/railmeter.spice",
        f".param vrail={level} duty=0.5",
        f".param count_cycles={COUNT_CYCLES}",
        f".include {ROOT}/benches/modulator_run.spice",
        ".end", ""])


def transistor_swing(log):
    """Extremes of out1 and out2 that the deck's meas lines printed."""
    values = {}
    for name in ("out1_min", "out1_max", "out2_min", "out2_max"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise MeasurementError(f"the transistor run printed no single {name}")
        values[name] = float(found[0])
    return values


def agreement(environment, seed):
    header, netlist, folder = environment
    corner = corner_point(header)
    netlist = pathlib.Path(netlist).resolve()
    values = characterize(environment, "corner", corner)
    path = parameter_file(folder, "corner", values, ["corner point, mid codes"])

    # model side
    binary = compile_program(folder, "model_agreement", bits=blocks().word_bits(values))
    model = {}
    for level in AGREEMENT_LEVELS:
        name = f"{level:.2f}".replace(".", "v")
        text = simulate(folder, binary, f"model_agreement_{name}.log", parameters=path.name, trace=f"model_{name}.dat",
                        vrail=level, vdd=corner[1], count_cycles=COUNT_CYCLES, seed=seed)
        time, (clock, bits, out1) = read_columns(folder / f"model_{name}.dat", 3)
        model[level], _ = balance_density(time, clock, bits, out1, corner[1], SKIP_CYCLES, COUNT_CYCLES)
        for row in records(text, "swing", 7):
            print("swing model", *row)

    # transistor side, both levels at once
    runs = {}
    for level in AGREEMENT_LEVELS:
        run = folder / f"transistors_{level:.2f}".replace(".", "v")
        run.mkdir(exist_ok=True)
        (run / "agreement.sp").write_text(transistor_deck(header, netlist, level))
        for stale in ("modulator.dat", "modulator.txt"):
            (run / stale).unlink(missing_ok=True)
        runs[level] = (run, subprocess.Popen(["ngspice", "-b", "agreement.sp"], cwd=run, stdout=subprocess.PIPE,
                                             stderr=subprocess.STDOUT, text=True))
    transistors = {}
    for level, (run, process) in runs.items():
        log, _ = process.communicate()
        (run / "agreement.log").write_text(log)
        if ngspice_failed(process.returncode, log):
            raise MeasurementError(f"ngspice failed at {level} V, see {run / 'agreement.log'}")
        settings = read_values(run / "modulator.txt", ["vrail", "vdd", "skip", "count"])
        if (settings["skip"], settings["count"]) != (SKIP_CYCLES, COUNT_CYCLES):
            raise MeasurementError(f"the transistor run counted {settings['count']:g} cycles after {settings['skip']:g}")
        time, (clock, bits, out1) = read_columns(run / "modulator.dat", 3)
        transistors[level], _ = balance_density(time, clock, bits, out1, settings["vdd"], SKIP_CYCLES, COUNT_CYCLES)
        swing = transistor_swing(log)
        print(f"swing transistors {level:.4f} out1 {swing['out1_min']:.5f} {swing['out1_max']:.5f}"
              f" out2 {swing['out2_min']:.5f} {swing['out2_max']:.5f}")

    differences, largest = density_difference(model, transistors)
    for level in AGREEMENT_LEVELS:
        name = f"{level:.2f}".replace(".", "v")
        print(f"model_density_{name} = {model[level]:.6f}")
        print(f"transistor_density_{name} = {transistors[level]:.6f}")
        print(f"density_difference_{name} = {differences[level]:.6f}")
    print(f"density_difference = {largest:.6f}")


BENCHES = {
    "trim":      trim,
    "spectrum":  lambda environment, seed: tones(environment, seed, SPECTRUM),
    "alias":     lambda environment, seed: tones(environment, seed, ALIAS),
    "agreement": agreement,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise MeasurementError(f"usage: python3 -m model.run {'|'.join(BENCHES)}")
    header, netlist, folder = signoff_environment()
    folder = folder.resolve()
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit():
        raise MeasurementError(f"seed '{seed}' is not a whole number")
    BENCHES[argv[1]]((header, netlist, folder), int(seed))


if __name__ == "__main__":
    command(main, "model.run")
