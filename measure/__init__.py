# ------------------------------------------------------------------------------
# __init__.py    Measurements on the benches' own output files
# ------------------------------------------------------------------------------

import os
import sys


class MeasurementError(Exception):
    """An input that is missing, garbled or unfit to measure."""


def bench_path(name):
    """A file that the bench wrote in its run folder."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def command(main, name):
    """Run a measurement from the command line. Any MeasurementError fails the run."""
    try:
        main(sys.argv)
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")
