# ------------------------------------------------------------------------------
# sweep.py    Loop coefficients swept over RC, rail and start state
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import sys
import time

import numpy

from loop.behavioural import Loop, LoopError, Ota, simulate

OUT1_RANGE = (0.37, 0.63)
OUT2_RANGE = (0.38, 0.82)
DENSITIES = numpy.round(numpy.arange(0.13, 0.87 + 1e-9, 0.005), 3)
SIGNAL_BAND = 31.25e3


@dataclasses.dataclass(frozen=True)
class Corner:
    """RC point of the sweep with the OTA crossovers of the corner it stands for."""

    name: str
    rc_scale: float
    ota1_crossover: float
    ota2_crossover: float


# Loop crossovers of each OTA in its own integrator (stability_integrator1 and 2, first
# cut, schematic). The slow RC point takes slow_hot, the slower of the two slow corners.
CORNERS = (
    Corner("fast_cold", 0.81, 8.0e6, 33.7e6),
    Corner("typical", 1.00, 7.5e6, 28.4e6),
    Corner("slow_hot", 1.21, 6.2e6, 21.0e6),
)

# OTA2 loop at fast_cold, the corner of least margin, with the first-cut capacitors
# (stability_integrator2, schematic)
OTA2_MARGIN = 76.2
OTA2_CROSSOVER = 33.7e6
OTA2_INPUT = 0.3e-12
FIRST_CUT = dict(c2=2.5e-12, cff=2.5e-12, cd=0.172e-12)


# ------------------------------------------------------------------------------
# Loops at each corner
# ------------------------------------------------------------------------------

def corner_loop(a1_ratio, a0_ratio, tau1_ts, corner, extra_delay, ota1_crossover=None):
    """Loop of one candidate at one RC point, with each OTA set to its loop crossover.

    The OTA's own unity-gain frequency is the crossover over the feedback factor that
    the integrator's capacitors give it at high frequency. ota1_crossover (Hz) replaces
    the corner's own OTA1 figure.
    """
    loop = Loop.from_ratios(a1_ratio, a0_ratio, tau1_ts, rc_scale=corner.rc_scale, extra_delay=extra_delay)
    scale = math.sqrt(corner.rc_scale)
    factor1 = loop.c1 * scale / (loop.c1 * scale + loop.csum1)
    factor2 = loop.c2 * scale / ((loop.c2 + loop.cff + loop.cd) * scale + loop.csum2)
    ota1 = dataclasses.replace(loop.ota1, unity=(ota1_crossover or corner.ota1_crossover) / factor1)
    ota2 = dataclasses.replace(loop.ota2, unity=corner.ota2_crossover / factor2)
    return dataclasses.replace(loop, ota1=ota1, ota2=ota2)


@dataclasses.dataclass(frozen=True)
class Case:
    """Integrator delay of the sweep: OTA1's loop crossover and an extra DAC delay."""

    name: str
    ota1_crossover: float
    extra_delay: float
    design: bool


def lag_crossover(lag):
    """OTA1 loop crossover (Hz) whose single pole lags the loop by `lag` Ts."""
    return 1 / (2 * math.pi * lag * 125e-9)


# Delay from the DAC edge to out1's slope change (integrator_delay, schematic): 0.20 to
# 0.33 Ts on the first cut, -0.023 to +0.055 Ts with RZ in series with C1. The design
# cases span OTA1 lags of 0.01 to 0.1 Ts, and 0.2 Ts in all is recorded but does not gate.
CASES = (
    Case("ota1 lag 0.01 Ts", lag_crossover(0.01), 0.0, True),
    Case("ota1 lag 0.055 Ts", lag_crossover(0.055), 0.0, True),
    Case("ota1 lag 0.1 Ts", lag_crossover(0.1), 0.0, True),
    Case("lag 0.1 + 0.1 Ts", lag_crossover(0.1), 0.1, False),
)


def ota2_margin(cff, cd, c2=2.5e-12):
    """Two-pole estimate of OTA2's phase margin at fast_cold with new capacitors.

    The second pole comes from the first cut's margin and crossover, and the crossover
    follows the feedback factor C2 over the capacitance at sum2.
    """
    def factor(c2, cff, cd):
        return c2 / (c2 + cff + cd + OTA2_INPUT)

    pole = OTA2_CROSSOVER / math.tan(math.radians(90 - OTA2_MARGIN))
    crossover = OTA2_CROSSOVER * factor(c2, cff, cd) / factor(**FIRST_CUT)
    return 90 - math.degrees(math.atan(crossover / pole))


def start_grid(count=16):
    """Start states spread over both OTAs' ranges, with both previous bits."""
    side = int(round(math.sqrt(count)))
    if side * side != count:
        raise LoopError(f"{count} start states do not make a square grid")
    out1 = numpy.repeat(numpy.linspace(*OUT1_RANGE, side), side)
    out2 = numpy.tile(numpy.linspace(*OUT2_RANGE, side), side)
    bits = (numpy.arange(count) + numpy.arange(count) // side) % 2
    return out1, out2, bits


# ------------------------------------------------------------------------------
# Steady cycles and envelopes
# ------------------------------------------------------------------------------

def steady_cycles(signatures, tolerance):
    """Number of distinct steady cycles among runs at one input.

    signatures: (runs, k) of envelope figures. Two runs are linked when every figure
    agrees within its tolerance (k,), and each group of linked runs is one cycle.
    """
    signatures = numpy.asarray(signatures, dtype=float)
    tolerance = numpy.asarray(tolerance, dtype=float)
    if signatures.ndim != 2 or signatures.shape[0] < 1 or tolerance.shape != signatures.shape[1:]:
        raise LoopError(f"signatures of shape {signatures.shape} and tolerances of shape {tolerance.shape}")
    if not numpy.all(numpy.isfinite(signatures)):
        raise LoopError("a run has no envelope")
    linked = numpy.all(numpy.abs(signatures[:, None] - signatures[None, :]) <= tolerance + 1e-12, axis=-1)
    group = numpy.arange(signatures.shape[0])
    while True:
        joined = numpy.where(linked, group[None, :], group.size).min(axis=1)
        if numpy.array_equal(joined, group):
            return numpy.unique(group).size
        group = joined[joined]


# A noiseless loop at a DC input lands on one of a family of neighbouring orbits, whose
# extremes differ by tens of mV and whose longest runs differ by a few bits. Runs that
# chain within 20 mV (out1), 30 mV (out2) and three bits of run length are one steady cycle.
SIGNATURE_TOLERANCE = numpy.array([0.020, 0.020, 3, 3, 0.030, 0.030])


def signatures(record):
    """(G, n, 6) envelope figures, out2's highest last."""
    return numpy.stack([record.out1_min, record.out1_max, record.longest_ones, record.longest_zeros,
                        record.out2_min, record.out2_max], axis=-1)


def sweep_point(a1_ratio, a0_ratio, tau1_ts, case, densities=DENSITIES, starts=16, settle=1000, record=2000):
    """Worst envelopes and steady-cycle counts of one candidate at every RC point."""
    out1, out2, bits = start_grid(starts)
    loops = [corner_loop(a1_ratio, a0_ratio, tau1_ts, corner, case.extra_delay, case.ota1_crossover)
             for corner in CORNERS]
    rails = numpy.repeat(loops[0].rail(densities), starts)
    result = simulate(loops, rails, numpy.tile(out1, densities.size), numpy.tile(out2, densities.size),
                      numpy.tile(bits, densities.size), settle, record)
    figures = signatures(result).reshape(len(loops), densities.size, starts, -1)
    rows = []
    for group, corner in enumerate(CORNERS):
        counts = numpy.array([steady_cycles(figures[group, level], SIGNATURE_TOLERANCE)
                              for level in range(densities.size)])
        error = numpy.abs(result.density[group].reshape(densities.size, starts) - densities[:, None]).max()
        spread = numpy.ptp(figures[group], axis=1).max(axis=0)
        rows.append(dict(corner=corner.name, out1_min=figures[group, ..., 0].min(),
                         out1_max=figures[group, ..., 1].max(), out2_min=figures[group, ..., 4].min(),
                         out2_max=figures[group, ..., 5].max(), longest_ones=int(figures[group, ..., 2].max()),
                         longest_zeros=int(figures[group, ..., 3].max()), cycles=int(counts.max()),
                         cycle_levels=densities[counts > 1], density_error=error,
                         out1_spread=max(spread[0], spread[1]), out2_spread=max(spread[4], spread[5])))
    return rows


# ------------------------------------------------------------------------------
# Quantization-limited SQNR
# ------------------------------------------------------------------------------

def sqnr(stream, period, tone_bin, band=SIGNAL_BAND):
    """SQNR (dB) of a stream holding a coherent tone in bin tone_bin, over the signal band.

    Everything in band but the tone's three Hann bins and the two lowest bins counts as noise.
    """
    stream = numpy.asarray(stream, dtype=float)
    count = stream.shape[-1]
    if count < 1024 or count & (count - 1):
        raise LoopError(f"{count} samples, where a power of two of 1024 or more is needed")
    if not numpy.all(numpy.isfinite(stream)):
        raise LoopError("a stream holds a value that is not a number")
    edge = int(band * period * count)
    if not 3 < tone_bin < edge - 1:
        raise LoopError(f"tone bin {tone_bin} outside the band's {edge} bins")
    window = numpy.hanning(count + 1)[:-1]
    spectrum = numpy.abs(numpy.fft.rfft((stream - stream.mean(axis=-1, keepdims=True)) * window)) ** 2
    tone = spectrum[..., tone_bin - 1:tone_bin + 2].sum(axis=-1)
    noise = spectrum[..., 2:edge + 1].sum(axis=-1) - tone
    if numpy.any(noise <= 0):
        raise LoopError("no noise in band")
    return 10 * numpy.log10(tone / noise)


def sine_sqnr(loops, amplitude=0.25, centre=0.95, count=65536, tone_bin=41, settle=1000):
    """SQNR of each loop with a rail sine at -6 dBFS."""
    period = loops[0].period
    frequency = tone_bin / (count * period)
    rail = lambda times: centre + amplitude * numpy.sin(2 * numpy.pi * frequency * (times - settle * period))[:, None]
    result = simulate(loops, rail, [0.5], [0.6], [0], settle, count, keep_bits=True)
    return sqnr(result.bits[:, :, 0].T, period, tone_bin)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def tau1_for_ranges(rows, tau1_ts, margin):
    """tau1 (Ts) that brings the worst deviations inside both ranges less the margin (V).

    Deviations about out1's and out2's centres scale as 1 / tau1, because C2 stays.
    """
    out1_centre, out2_centre = sum(OUT1_RANGE) / 2, 0.6
    need = max(max(out1_centre - row["out1_min"], row["out1_max"] - out1_centre) / (OUT1_RANGE[1] - out1_centre - margin)
               for row in rows)
    need = max([need] + [max((out2_centre - row["out2_min"]) / (out2_centre - OUT2_RANGE[0] - margin),
                             (row["out2_max"] - out2_centre) / (OUT2_RANGE[1] - out2_centre - margin)) for row in rows])
    return tau1_ts * need


def capacitors(a1_ratio, a0_ratio, tau1_ts):
    loop = Loop.from_ratios(a1_ratio, a0_ratio, tau1_ts)
    return dict(c1=loop.c1, c2=loop.c2, cff=loop.cff, cd=loop.cd, rd=loop.rd)


def evaluate(candidates, tau1_ts, starts, settle, record):
    """Rows of every candidate, case and RC point, with the SQNR of each."""
    loops = [corner_loop(a1, a0, tau1_ts, corner, case.extra_delay, case.ota1_crossover)
             for a1, a0 in candidates for case in CASES for corner in CORNERS]
    tones = sine_sqnr(loops).reshape(len(candidates), len(CASES), len(CORNERS))
    results = []
    for index, (a1, a0) in enumerate(candidates):
        for number, case in enumerate(CASES):
            rows = sweep_point(a1, a0, tau1_ts, case, starts=starts, settle=settle, record=record)
            for row, value in zip(rows, tones[index, number]):
                row.update(a1=a1, a0=a0, case=case.name, design=case.design, sqnr=float(value))
            results.extend(rows)
            print(format_rows(rows), file=sys.stderr, flush=True)
    return results


def choose(results, tau1_ts, margin, minimum_sqnr=80.0, minimum_margin=55.0):
    """Candidates ranked by the rules they miss and then by the tau1 their worst swing needs.

    SQNR and OTA2's margin come before steady cycles, so that a candidate missing only
    the latter still ranks above one of lower SQNR.
    """
    ranking = []
    for a1, a0 in sorted({(row["a1"], row["a0"]) for row in results}):
        rows = [row for row in results if (row["a1"], row["a0"]) == (a1, a0) and row["design"]]
        need = tau1_for_ranges(rows, tau1_ts, margin)
        values = capacitors(a1, a0, need)
        phase = ota2_margin(values["cff"], values["cd"])
        failures = []
        if max(row["cycles"] for row in rows) > 1:
            failures.append("steady cycles")
        if min(row["sqnr"] for row in rows) < minimum_sqnr:
            failures.append("sqnr")
        if phase < minimum_margin:
            failures.append("ota2 margin")
        levels = {row["corner"]: set() for row in rows}
        for row in rows:
            levels[row["corner"]].update(float(level) for level in row.get("cycle_levels", ()))
        ranking.append(dict(a1=a1, a0=a0, tau1=need, margin=phase, failures=failures,
                            sqnr=min(row["sqnr"] for row in rows), cycles=max(row["cycles"] for row in rows),
                            cycle_levels={corner: sorted(found) for corner, found in levels.items() if found}))
    hard = lambda entry: any(failure != "steady cycles" for failure in entry["failures"])
    return sorted(ranking, key=lambda entry: (hard(entry), bool(entry["failures"]), entry["tau1"]))


HEADER = (f"{'a1/a2':>5s} {'a0/a2':>5s} {'case':20s} {'corner':10s} {'out1 lo':>7s} {'out1 hi':>7s} {'out2 lo':>7s} "
          f"{'out2 hi':>7s} {'ones':>4s} {'zeros':>5s} {'cycles':>6s} {'spread1':>7s} {'spread2':>7s} {'sqnr':>6s} "
          f"{'error':>6s}")


def format_rows(rows):
    return "\n".join(
        f"{row['a1']:5.2f} {row['a0']:5.2f} {row['case']:20s} {row['corner']:10s} {row['out1_min']:7.3f} "
        f"{row['out1_max']:7.3f} {row['out2_min']:7.3f} {row['out2_max']:7.3f} {row['longest_ones']:4d} "
        f"{row['longest_zeros']:5d} {row['cycles']:6d} {row['out1_spread']:7.3f} {row['out2_spread']:7.3f} "
        f"{row['sqnr']:6.1f} {row['density_error']:6.4f}"
        for row in rows if "a1" in row)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m loop.sweep")
    parser.add_argument("--out", required=True, help="record file")
    parser.add_argument("--candidates", default="2.0:1.103,2.2:1.4,2.2:1.7,2.2:2.0,2.5:1.4,2.5:1.7,2.5:2.0,"
                        "2.8:1.4,2.8:1.7,2.8:2.0,2.65:1.55,2.8:1.55,2.8:1.85,3.1:1.55,3.1:1.7",
                        help="a1/a2:a0/a2 pairs, the first cut's first")
    parser.add_argument("--tau1", type=float, default=8.0, help="tau1 of the sweep, Ts")
    parser.add_argument("--margin", type=float, default=0.02, help="swing margin inside each range, V")
    parser.add_argument("--starts", type=int, default=16)
    parser.add_argument("--settle", type=int, default=1000)
    parser.add_argument("--record", type=int, default=2000)
    arguments = parser.parse_args(argv)
    if arguments.starts < 16 or arguments.record < 2000:
        raise LoopError("the sweep needs 16 start states and 2000 recorded cycles at least")

    clock = time.process_time()
    try:
        candidates = [tuple(float(value) for value in pair.split(":")) for pair in arguments.candidates.split(",")]
    except ValueError:
        raise LoopError(f"cannot read the candidates '{arguments.candidates}'") from None
    if not candidates or any(len(pair) != 2 for pair in candidates):
        raise LoopError(f"cannot read the candidates '{arguments.candidates}'")
    results = evaluate(candidates, arguments.tau1, arguments.starts, arguments.settle, arguments.record)
    ranking = choose(results, arguments.tau1, arguments.margin)

    lines = [f"Loop coefficient sweep at tau1 = {arguments.tau1} Ts, {arguments.starts} start states, "
             f"{arguments.settle} + {arguments.record} cycles, D {DENSITIES[0]} to {DENSITIES[-1]} "
             f"in {DENSITIES.size} levels", "", HEADER, format_rows(results), "",
             f"{'a1/a2':>5s} {'a0/a2':>5s} {'tau1 Ts':>7s} {'C1 pF':>6s} {'Cff pF':>6s} {'Cd pF':>6s} "
             f"{'RD kOhm':>7s} {'PM deg':>6s} {'sqnr':>6s} {'cycles':>6s}  rules missed"]
    for entry in ranking:
        values = capacitors(entry["a1"], entry["a0"], entry["tau1"])
        lines.append(f"{entry['a1']:5.2f} {entry['a0']:5.2f} {entry['tau1']:7.2f} {values['c1'] * 1e12:6.2f} "
                     f"{values['cff'] * 1e12:6.2f} {values['cd'] * 1e12:6.3f} {values['rd'] * 1e-3:7.1f} "
                     f"{entry['margin']:6.1f} "
                     f"{entry['sqnr']:6.1f} {entry['cycles']:6d}  {', '.join(entry['failures']) or 'none'}")
    lines.append("")
    lines.append("Levels (D) with more than one steady cycle in the design cases, first three candidates")
    for entry in ranking[:3]:
        for corner, levels in entry["cycle_levels"].items():
            lines.append(f"{entry['a1']:5.2f} {entry['a0']:5.2f} {corner:10s} {' '.join(f'{level:.3f}' for level in levels)}")
    lines.append("")
    lines.append(f"CPU time {time.process_time() - clock:.0f} s")
    with open(arguments.out, "w") as record:
        record.write("\n".join(lines) + "\n")
    print("\n".join(lines[lines.index(HEADER) + 3:]))


if __name__ == "__main__":
    main(sys.argv[1:])
