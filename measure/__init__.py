# ------------------------------------------------------------------------------
# __init__.py    Measurements on the benches' own output files
# ------------------------------------------------------------------------------


class MeasurementError(Exception):
    """An input that is missing, garbled or unfit to measure."""
