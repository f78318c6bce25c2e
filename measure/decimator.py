# ------------------------------------------------------------------------------
# decimator.py    Decimator testbenches and flow, with their figures
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

from measure import MeasurementError, command

ROOT = pathlib.Path(__file__).resolve().parents[1]

RTL    = "rtl/sinc3_decimator.sv"
MODEL  = "model/railmeter_model.sv"
PARAMS = "model/nominal.params"
FLOW   = "flow/decimator_flow.sh"

PLATFORM = "ihp-sg13g2"
DESIGN   = "sinc3_decimator"
CORNERS  = ("slow", "fast")

BENCHES = {
    "bench": {
        "top":      "decimator_bench",
        "sources":  ["tb/decimator_bench.sv", RTL, MODEL],
        "plusargs": [f"+params={ROOT / PARAMS}", "+seed=1"],
        "figures":  ["failures", "checks"],
        "exercise": "checks",
    },
    "reset": {
        "top":      "decimator_reset",
        "sources":  ["tb/decimator_reset.sv", RTL],
        "plusargs": [],
        "figures":  ["unknown_outputs", "valid_words"],
        "exercise": "valid_words",
    },
}

SIMULATION_SECONDS = 900
FLOW_SECONDS       = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Figures printed by a testbench
# ------------------------------------------------------------------------------

def parse_figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise MeasurementError(f"cannot read {name} from '{line.strip()}'")
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the testbench printed no {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Routing violations and slack from the flow's reports
# ------------------------------------------------------------------------------

def route_violations(report, log):
    """Violations in the detailed router's DRC report, which must agree with the count in its log."""
    count = 0
    for line in report.splitlines():
        if not line.strip() or line[0] in " \t":
            continue
        if not line.startswith("violation type:"):
            raise MeasurementError(f"unexpected line in the routing report: '{line.strip()}'")
        count += 1
    logged = re.findall(r"Number of violations = (\d+)\.?\s*$", log, flags=re.MULTILINE)
    if not logged:
        raise MeasurementError("the routing log gives no number of violations")
    if int(logged[-1]) != count:
        raise MeasurementError(f"the routing report lists {count} violations and its log {logged[-1]}")
    return count


def corner_slacks(text):
    """Worst slack in each '==== CORNER max|min' section of report_checks output, over its path groups."""
    slacks = {}
    sections = re.split(r"^==== ", text, flags=re.MULTILINE)
    if sections[0].strip():
        raise MeasurementError("the slack report does not begin with a corner heading")
    for section in sections[1:]:
        heading, _, body = section.partition("\n")
        match = re.fullmatch(r"(\w+) (max|min)", heading.strip())
        if not match:
            raise MeasurementError(f"cannot read the heading '{heading.strip()}'")
        corner, delay = match.groups()
        if (corner, delay) in slacks:
            raise MeasurementError(f"{corner} {delay} is reported twice")
        found = re.findall(r"^(.*)slack \((MET|VIOLATED)\)\s*$", body, flags=re.MULTILINE)
        if not found:
            raise MeasurementError(f"no path under {corner} {delay}")
        values = []
        for number, verdict in found:
            if not re.fullmatch(rf"\s*{NUMBER}\s*", number):
                raise MeasurementError(f"cannot read the slack '{number.strip()}' under {corner} {delay}")
            value = float(number)
            if (value < 0 and verdict == "MET") or (value > 0 and verdict == "VIOLATED"):
                raise MeasurementError(f"slack {value} is marked {verdict} under {corner} {delay}")
            values.append(value)
        others = set(re.findall(r"^Corner: (\S+)", body, flags=re.MULTILINE)) - {corner}
        if others:
            raise MeasurementError(f"paths of corner {', '.join(sorted(others))} under {corner} {delay}")
        slacks[(corner, delay)] = min(values)
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack over the corners; every corner must be there."""
    missing = [f"{corner} {delay}" for corner in corners for delay in ("max", "min") if (corner, delay) not in slacks]
    if missing:
        raise MeasurementError(f"no slack for {', '.join(missing)}")
    setup = min(slacks[(corner, "max")] for corner in corners)
    hold = min(slacks[(corner, "min")] for corner in corners)
    return setup, hold


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_folder(mode):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator" / "by_hand" / mode)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def execute(arguments, folder, log_name, seconds):
    """Run a tool in the folder, keep its output in a log, fail on a non-zero exit."""
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise MeasurementError(f"{arguments[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{arguments[0]} ran longer than {seconds} s")
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise MeasurementError(f"{arguments[0]} exited with {done.returncode}:\n{tail}")
    return done.stdout


def simulate(mode):
    bench = BENCHES[mode]
    folder = run_folder(mode)
    for source in bench["sources"]:
        if not (ROOT / source).is_file():
            raise MeasurementError(f"{source} does not exist")
    program = folder / f"{bench['top']}.vvp"
    execute(["iverilog", "-g2012", "-o", str(program), "-s", bench["top"]]
            + [str(ROOT / source) for source in bench["sources"]], folder, "compile.log", SIMULATION_SECONDS)
    output = execute(["vvp", "-n", str(program)] + bench["plusargs"], folder, "simulation.log", SIMULATION_SECONDS)
    if re.search(r"^(FATAL|ERROR)\b", output, flags=re.MULTILINE):
        raise MeasurementError("the simulation stopped on an error")
    figures = parse_figures(output, bench["figures"])
    if figures[bench["exercise"]] == 0:
        raise MeasurementError(f"{bench['exercise']} is 0, so the testbench exercised nothing")
    return output, figures


def flow():
    folder = run_folder("flow")
    work_home = folder / "orfs"
    execute([str(ROOT / FLOW), str(work_home)], folder, "flow.log", FLOW_SECONDS)
    reports = work_home / "reports" / PLATFORM / DESIGN / "base"
    logs = work_home / "logs" / PLATFORM / DESIGN / "base"
    texts = {}
    for path in (reports / "5_route_drc.rpt", logs / "5_2_route.log", reports / "6_corner_slack.rpt"):
        if not path.is_file():
            raise MeasurementError(f"the flow wrote no {path}")
        texts[path.name] = path.read_text()
    violations = route_violations(texts["5_route_drc.rpt"], texts["5_2_route.log"])
    setup, hold = worst_slacks(corner_slacks(texts["6_corner_slack.rpt"]))
    return violations, setup, hold


def main(argv):
    if len(argv) != 2 or argv[1] not in ("bench", "reset", "flow"):
        raise MeasurementError("usage: python3 -m measure.decimator bench|reset|flow")
    mode = argv[1]
    if mode == "flow":
        violations, setup, hold = flow()
        print(f"route_violations = {violations}")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
        return
    output, figures = simulate(mode)
    for line in output.splitlines():
        if not re.match(r"\s*(\w+)\s*=", line):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    command(main, "decimator")
