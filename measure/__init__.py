# ------------------------------------------------------------------------------
# __init__.py    Measurements on the benches' own output files
# ------------------------------------------------------------------------------

import os
import re
import sys

# A failed ngspice run. ngspice warns of a singular matrix at the first
# iterations of an operating point and then solves it by gmin stepping,
# sometimes behind the models' own output on one line; a singular matrix that
# stops the run comes as an error.
NGSPICE_FAILURES = re.compile(r"(?mi)^\s*error\b|(?<!warning: )singular|no convergence|without convergence"
                              r"|timestep too small|aborted")


class MeasurementError(Exception):
    """An input that is missing, garbled or unfit to measure."""


def bench_path(name):
    """A file that the bench wrote in its run folder."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def text_lines(path):
    """The lines of a text file that hold more than white space."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return [line for line in lines if line.strip()]


def ngspice_failed(returncode, log):
    """Whether an ngspice run with this exit code and output failed."""
    return returncode != 0 or NGSPICE_FAILURES.search(log) is not None


def signoff_environment():
    """(header text, netlist path, run folder) that signoff gives a command bench."""
    import pathlib
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, OSError) as error:
        raise MeasurementError(f"no signoff environment: {error}") from None
    if not pathlib.Path(netlist).is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    return header, netlist, folder


def command(main, name):
    """Run a measurement from the command line. Any MeasurementError fails the run."""
    try:
        main(sys.argv)
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")
