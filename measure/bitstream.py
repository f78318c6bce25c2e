# ------------------------------------------------------------------------------
# bitstream.py    Bitstream density of a conversion run
# ------------------------------------------------------------------------------

import numpy

from measure import MeasurementError, bench_path, command
from measure.waveform import check_trace, read_columns, read_values, rising_edges, sample

DENSITY_OFFSET = 0.45


def bits_at_rising_edges(time, clock, bits, vdd):
    """The bitstream sampled at each rising clock edge, half a cycle after it changed."""
    check_trace(time, clock, bits)
    if not vdd > 0:
        raise MeasurementError(f"supply of {vdd} V")
    edges = rising_edges(time, clock, vdd / 2)
    return sample(time, bits, edges) > vdd / 2


def density(time, clock, bits, vdd, skip, count):
    """Share of ones over `count` rising edges after the first `skip`."""
    if skip < 0 or count < 1 or skip != int(skip) or count != int(count):
        raise MeasurementError(f"cannot count {count} edges after {skip}")
    skip, count = int(skip), int(count)
    decided = bits_at_rising_edges(time, clock, bits, vdd)
    if decided.size < skip + count:
        raise MeasurementError(f"only {decided.size} rising clock edges, {skip + count} needed")
    return float(numpy.count_nonzero(decided[skip:skip + count])) / count


def main(argv):
    settings = read_values(bench_path("conversion.txt"), ["vrail", "vdd", "skip", "count"])
    time, (clock, bits) = read_columns(bench_path("conversion.dat"), 2)
    measured = density(time, clock, bits, settings["vdd"], settings["skip"], settings["count"])
    print(f"density = {measured:.6f}")
    print(f"density_error = {measured - (settings['vrail'] - DENSITY_OFFSET):.6f}")


if __name__ == "__main__":
    command(main, "bitstream")
