# ------------------------------------------------------------------------------
# run.py    Model benches: block simulations, then the test programs
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess

import numpy

from measure import MeasurementError, command, spectrum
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

# agreement on the transistor bench's timing
AGREEMENT_LEVELS = (0.7, 1.25)
COUNT_CYCLES     = 192
SKIP_CYCLES      = 64

FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURES = re.compile(r"(?mi)^\s*error|singular|no convergence|without convergence|timestep too small|aborted")


# ------------------------------------------------------------------------------
# Block simulations and parameter files
# ------------------------------------------------------------------------------

def blocks():
    from model import blocks as module
    return module


def characterize(environment, label, point, codes=None, dynamic=True, steps=None):
    header, netlist, folder = environment
    return blocks().characterize(header, netlist, folder / f"blocks_{label}", point, codes=codes, dynamic=dynamic, steps=steps)


def merged(dynamic, static):
    """The point's static parameters over the corner's dynamic ones."""
    values = blocks().Parameters(dynamic)
    for name in blocks().STATIC_NAMES:
        if name not in static:
            raise MeasurementError(f"the static run gave no {name}")
        values[name] = static[name]
    values.comments = [*getattr(static, "comments", []), *(line for line in getattr(dynamic, "comments", [])
                                                          if line not in getattr(static, "comments", []))]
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
# Test programs
# ------------------------------------------------------------------------------

def decimator_source():
    return ROOT / "rtl" / "sinc3_decimator.sv"


def compile_program(folder, program, extra=()):
    sources = SOURCES + [MODEL / f"{program}.sv"] + list(extra)
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise MeasurementError(f"missing source {', '.join(missing)}")
    binary = folder / f"{program}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                          capture_output=True, text=True)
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
    mid = (blocks().MID_CODE, blocks().MID_CODE)

    # The trim point's chains and, in the same process, the corner's dynamic
    # set. Away from the trim point the corner's own static run holds mid codes,
    # because the trim point's values replace it in the merge.
    if corner == TRIM_POINT:
        requests = [("trim", TRIM_POINT, None, True, None)]
    else:
        requests = [("trim", TRIM_POINT, None, False, None), ("corner", corner, mid, True, "trim")]
    found = blocks().characterize_points(header, netlist, folder / "blocks_trim", requests)
    static = found["trim"]
    dynamic = found.get("corner", static)
    trim_values = merged(dynamic, static)
    path = parameter_file(folder, "trim", trim_values, ["trim point, mid codes"])

    binary = compile_program(folder, "model_trim", [decimator_source()])
    text = simulate(folder, binary, "model_trim_trim.log", phase="trim", parameters=path.name, seed=seed)
    figures = read_figures(text)
    codes = [figures.get(name) for name in ("gain_code", "offset_code")]
    if None in codes or any(code != int(code) or not 0 <= code <= 63 for code in codes):
        raise MeasurementError(f"the trim gave no codes within 0 to 63: {codes}")
    codes = tuple(int(code) for code in codes)
    echo(figures)

    # the held codes at the corner's own point and the four ends, one process
    points = [corner] + [point for point in SWEEP_ENDS if point != corner]
    requests = [(point_label(point), point, codes, False, static) for point in points]
    held = blocks().characterize_points(header, netlist, folder / "blocks_held", requests)
    lines = []
    for point in points:
        label = point_label(point)
        path = parameter_file(folder, label, merged(dynamic, held[label]), [f"codes {codes[0]} and {codes[1]} held"])
        lines.append(f"{label} {path.name}")
    (folder / "points.txt").write_text("\n".join(lines) + "\n")

    text = simulate(folder, binary, "model_trim_sweep.log", phase="sweep", points="points.txt",
                    gain_code=codes[0], offset_code=codes[1], seed=seed)
    rows = records(text, "reading", 3)
    for row in rows:
        print("reading", *row)
    echo(trim_errors(rows, [point_label(point) for point in points]))


def tones(environment, seed, settings):
    folder = environment[2]
    corner = corner_point(environment[0])
    values = characterize(environment, "corner", corner)
    path = parameter_file(folder, "corner", values, ["corner point, mid codes"])
    binary = compile_program(folder, "model_spectrum")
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
    binary = compile_program(folder, "model_agreement")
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
        if process.returncode != 0 or FAILURES.search(log):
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
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except (KeyError, OSError) as error:
        raise MeasurementError(f"no signoff environment: {error}") from None
    if not pathlib.Path(netlist).is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit():
        raise MeasurementError(f"seed '{seed}' is not a whole number")
    BENCHES[argv[1]]((header, netlist, folder), int(seed))


if __name__ == "__main__":
    command(main, "model.run")
