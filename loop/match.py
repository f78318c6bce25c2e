# ------------------------------------------------------------------------------
# match.py    Behavioural loop against transistor conversion runs
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy

from loop.behavioural import Loop, LoopError, simulate
from loop.sweep import CORNERS, corner_loop, lag_crossover, start_grid
from measure import MeasurementError
from measure.waveform import check_trace, falling_edges, read_columns, rising_edges, sample

# conversion bench timing, in cycles from the first rising clock edge
STARTUP = 64
SKIP = 96
COUNT = 384
START_RAIL = 0.95


def first_cut_ratios():
    """a1/a2, a0/a2 and tau1 (Ts) of the first cut's capacitors."""
    a2, a1, a0 = Loop().coefficients()
    return a1 / a2, a0 / a2, Loop().tau1 / Loop().period


FIRST_CUT_RATIOS = first_cut_ratios()


def longest_runs(bits):
    """Longest runs of ones and of zeros in a sequence of bits."""
    bits = numpy.asarray(bits, dtype=bool)
    if bits.size == 0:
        raise MeasurementError("no bits to count")
    edges = numpy.flatnonzero(numpy.diff(bits.astype(int))) + 1
    starts = numpy.r_[0, edges]
    lengths = numpy.diff(numpy.r_[starts, bits.size])
    values = bits[starts]
    return int(lengths[values].max(initial=0)), int(lengths[~values].max(initial=0))


def transistor_envelope(folder, vdd, vref=0.6, period=125e-9, skip=SKIP, count=COUNT):
    """Extremes of out1 and out2, longest runs and tau1 (Ts) over the counted cycles of one run.

    The folder holds conversion.dat (clk, bitstream) and waves.dat (out1, out2) from wrdata.
    """
    folder = pathlib.Path(folder)
    time, (clock, bitstream) = read_columns(folder / "conversion.dat", 2)
    wave_time, (out1, out2) = read_columns(folder / "waves.dat", 2)
    check_trace(wave_time, out1, out2)
    rises = rising_edges(time, clock, vdd / 2)
    if rises.size < skip + count + 1:
        raise MeasurementError(f"only {rises.size} rising clock edges, {skip + count + 1} needed")
    bits = sample(time, bitstream, rises[skip:skip + count]) > vdd / 2
    window = (wave_time >= rises[skip]) & (wave_time <= rises[skip + count])
    ones, zeros = longest_runs(bits)

    # out1's slope over each DAC pulse (falling edge to falling edge) against its bit
    # OTA1's lag carries part of each pulse into the next, so the slope is fitted on both
    # the pulse's bit and the one before, and the step is the sum of both weights.
    counted = rises[skip:skip + count]
    falls = falling_edges(time, clock, vdd / 2)
    falls = falls[(falls > counted[0] - period) & (falls < counted[-1] + period)]
    if falls.size < 8:
        raise MeasurementError("too few falling clock edges in the window")
    slopes = numpy.diff(sample(wave_time, out1, falls)) / numpy.diff(falls)
    driven = (sample(time, bitstream, (falls[:-1] + falls[1:]) / 2) > vdd / 2).astype(float)
    design = numpy.stack([numpy.ones(slopes.size - 1), driven[1:], driven[:-1]], axis=1)
    if numpy.linalg.matrix_rank(design) < 3:
        raise MeasurementError("the counted bits do not vary enough to find tau1")
    weights = numpy.linalg.lstsq(design, slopes[1:], rcond=None)[0]
    step = weights[1] + weights[2]
    if not step > 0:
        raise MeasurementError(f"out1's slope falls by {-step:.4g} V/s with a one, where it must rise")
    return dict(out1_min=out1[window].min(), out1_max=out1[window].max(), out2_min=out2[window].min(),
                out2_max=out2[window].max(), longest_ones=ones, longest_zeros=zeros,
                tau1_ts=vref / (step * period), density=bits.mean())


def model_envelopes(loop, vrail, starts=16):
    """Envelope of the bench's own start (rest, rail at 0.95 V, then the step) and of the start grid.

    Returns the bench-like run's figures and the lowest and highest of each figure over the grid.
    """
    period = loop.period
    step_time = (STARTUP - 0.5) * period
    rail = lambda times: numpy.where(times[:, None] < step_time, START_RAIL, vrail)
    bench = simulate([loop], rail, [0.5], [0.6], [0], SKIP, COUNT)
    out1, out2, bits = start_grid(starts)
    grid = simulate([loop], numpy.full(starts, vrail), out1, out2, bits, 1000, 2000)
    names = ("out1_min", "out1_max", "out2_min", "out2_max", "longest_ones", "longest_zeros")
    single = {name: float(getattr(bench, name)[0, 0]) for name in names}
    spread = {name: (float(getattr(grid, name)[0].min()), float(getattr(grid, name)[0].max())) for name in names}
    return single, spread


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m loop.match")
    parser.add_argument("runs", nargs="+", help="CORNER:VRAIL:VDD:FOLDER of each transistor run")
    parser.add_argument("--delays", default="0,0.1,0.2", help="extra DAC delays, Ts")
    parser.add_argument("--ratios", default=":".join(f"{value:.4f}" for value in FIRST_CUT_RATIOS),
                        help="a1/a2:a0/a2:tau1 (Ts) of the circuit, the first cut's by default")
    parser.add_argument("--ota1-lag", type=float, help="OTA1 lag (Ts) in place of the first cut's crossovers")
    arguments = parser.parse_args(argv)
    try:
        ratios = tuple(float(value) for value in arguments.ratios.split(":"))
    except ValueError:
        raise LoopError(f"cannot read the ratios '{arguments.ratios}'") from None
    if len(ratios) != 3:
        raise LoopError(f"cannot read the ratios '{arguments.ratios}'")
    crossover = lag_crossover(arguments.ota1_lag) if arguments.ota1_lag else None
    corners = {corner.name: corner for corner in CORNERS}
    names = ("out1_min", "out1_max", "out2_min", "out2_max", "longest_ones", "longest_zeros")
    print(f"{'run':22s} {'source':14s} " + " ".join(f"{name:>13s}" for name in names))
    for text in arguments.runs:
        try:
            corner_name, vrail, vdd, folder = text.split(":", 3)
            corner = corners[corner_name]
        except (ValueError, KeyError):
            raise LoopError(f"cannot read the run '{text}'") from None
        measured = transistor_envelope(folder, float(vdd))
        label = f"{corner_name} {vrail} V"
        print(f"{label:22s} {'transistors':14s} " + " ".join(f"{measured[name]:13.3f}" for name in names)
              + f"   tau1 {measured['tau1_ts']:.2f} Ts")
        for delay in map(float, arguments.delays.split(",")):
            loop = corner_loop(*ratios, corner, delay, crossover)
            single, spread = model_envelopes(loop, float(vrail))
            print(f"{'':22s} {'model ' + str(delay):14s} " + " ".join(f"{single[name]:13.3f}" for name in names))
            print(f"{'':22s} {'  16 starts':14s} "
                  + " ".join(f"{spread[name][0]:6.3f}-{spread[name][1]:<6.3f}" for name in names), flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
