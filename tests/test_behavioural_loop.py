# ------------------------------------------------------------------------------
# test_behavioural_loop.py    Behavioural loop, its sweep and its match
# ------------------------------------------------------------------------------

import dataclasses

import numpy
import pytest

from loop.behavioural import Loop, LoopError, Ota, simulate
from loop.match import COUNT, SKIP, longest_runs, transistor_envelope
from loop.sweep import OUT1_RANGE, choose, lag_crossover, ota2_margin, sqnr, steady_cycles, tau1_for_ranges
from measure import MeasurementError

FAST1 = Ota(gain=1e5, unity=5e9, low=0.05, high=1.15, centre=0.5)
FAST2 = Ota(gain=1e5, unity=5e9, low=0.05, high=1.15, centre=0.6)
PERIOD = 125e-9


def ideal(**values):
    return Loop(ota1=FAST1, ota2=FAST2, **values)


def balanced_rail(loop):
    """Rail level at which the rail and offset currents into sum1 cancel."""
    return loop.vcm + loop.rin * loop.vcm / loop.roff


def trace(loop, bits, out1=0.45, out2=0.6, substeps=32):
    bits = numpy.asarray(bits, dtype=bool)[:, None]
    record = simulate([loop], [balanced_rail(loop)], [out1], [out2], [bits[0, 0]], 0, bits.shape[0],
                      substeps=substeps, keep_trace=True, forced_bits=bits)
    return record.trace_time / PERIOD, record.trace[0, 0, :, 0], record.trace[0, 0, :, 1]


def density_error(loop, densities=(0.2, 0.5, 0.8), cycles=2000):
    rails = loop.rail(numpy.array(densities))
    count = len(densities)
    record = simulate([loop], rails, numpy.full(count, 0.5), numpy.full(count, 0.6), numpy.zeros(count), 300, cycles)
    return numpy.abs(record.density[0] - numpy.array(densities)).max()


def ramp_slope(loop):
    """out1's slope (V/s) with the DAC held at one and the rail balanced, from cycle 1 to 3."""
    time, out1, _ = trace(loop, [1, 1, 1, 1])
    window = (time >= 1) & (time <= 3)
    return numpy.polyfit(time[window] * PERIOD, out1[window], 1)[0]


def out2_step(loop):
    """out2's step across the DAC edge of a one after zeros, with the ramps taken out."""
    time, _, out2 = trace(loop, [0, 0, 0, 1, 1])
    edge = 3.5 + loop.extra_delay
    before = (time > edge - 0.4) & (time < edge - 0.02)
    after = (time > edge + 0.25) & (time < edge + 0.45)
    fit_before = numpy.polyfit(time[before], out2[before], 2)
    fit_after = numpy.polyfit(time[after], out2[after], 2)
    return numpy.polyval(fit_after, edge) - numpy.polyval(fit_before, edge)


def slope_corner(loop, bits=(1, 1, 1, 0, 0, 0)):
    """Time (Ts) where line fits of out1 before and after the falling DAC edge meet."""
    time, out1, _ = trace(loop, bits)
    edge = 3.5 + loop.extra_delay
    before = (time > edge - 0.9) & (time < edge - 0.1)
    after = (time > edge + 0.2) & (time < edge + 0.5)
    first = numpy.polyfit(time[before], out1[before], 1)
    second = numpy.polyfit(time[after], out1[after], 1)
    return (second[1] - first[1]) / (first[0] - second[0])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_density_follows_rail():
    assert density_error(Loop()) <= 2 / 2000 + 1e-9


def test_rail_and_density_are_inverse():
    loop = Loop()
    assert loop.density(1.25) == pytest.approx(0.8, abs=1e-12)
    assert loop.rail(0.15) == pytest.approx(0.6, abs=1e-12)


def test_ramp_slope_is_vcm_over_tau1():
    loop = ideal()
    assert ramp_slope(loop) == pytest.approx(loop.vcm / (loop.rdac1 * loop.c1), rel=0.005)


def test_ramp_slope_follows_rc_scale():
    loop = ideal(rc_scale=0.81)
    assert ramp_slope(loop) == pytest.approx(loop.vcm / (0.81 * loop.rdac1 * loop.c1), rel=0.005)


def test_direct_step_is_cd_over_c2():
    loop = ideal()
    assert out2_step(loop) == pytest.approx(-loop.vref * loop.cd / loop.c2, rel=0.03)


def test_extra_delay_moves_the_pulse_by_its_value():
    early = slope_corner(ideal())
    late = slope_corner(ideal(extra_delay=0.15))
    assert late - early == pytest.approx(0.15, abs=0.005)


def test_ratios_give_the_first_cut():
    loop = Loop.from_ratios(2.0, 1.1, 8.0)
    a2, a1, a0 = loop.coefficients()
    assert (a1 / a2, a0 / a2, loop.tau1 / loop.period) == pytest.approx((2.0, 1.1, 8.0))
    assert loop.c1 == pytest.approx(8 * PERIOD / 72.6e3)
    assert loop.cff == pytest.approx(2.5e-12)


def test_fast_rc_raises_a2_over_a1_and_a0():
    a2, a1, a0 = Loop(rc_scale=0.81).coefficients()
    b2, b1, b0 = Loop().coefficients()
    assert (a2 / b2, a1 / b1, a0 / b0) == pytest.approx((1 / 0.81 ** 2, 1 / 0.81, 1.0))


def test_output_is_held_at_its_rail():
    loop = ideal()
    _, out1, _ = trace(loop, [1] * 40)
    assert out1.max() == pytest.approx(loop.ota1.high, abs=1e-9)
    assert out1[-1] == pytest.approx(loop.ota1.high, abs=1e-9)


# ------------------------------------------------------------------------------
# Faults the known answers must catch
# ------------------------------------------------------------------------------

class SwappedDac(Loop):
    def equations(self):
        system, drive = super().equations()
        return system, drive[:, [0, 2, 1, 3]]


def test_swapped_dac_is_caught():
    assert density_error(SwappedDac(ota1=FAST1, ota2=FAST2), cycles=400) > 0.1


def test_doubled_c1_is_caught():
    loop = ideal()
    doubled = dataclasses.replace(loop, c1=2 * loop.c1)
    assert ramp_slope(doubled) == pytest.approx(loop.vcm / (loop.rdac1 * loop.c1) / 2, rel=0.01)
    assert ramp_slope(doubled) != pytest.approx(loop.vcm / (loop.rdac1 * loop.c1), rel=0.1)


def test_doubled_cd_is_caught():
    loop = ideal()
    doubled = dataclasses.replace(loop, cd=2 * loop.cd)
    assert out2_step(doubled) != pytest.approx(-loop.vref * loop.cd / loop.c2, rel=0.2)


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------

def test_sqnr_of_a_tone_in_white_noise():
    count, tone_bin = 65536, 41
    generator = numpy.random.default_rng(7)
    tone = 0.5 * numpy.sin(2 * numpy.pi * tone_bin * numpy.arange(count) / count)
    stream = tone + 0.01 * generator.standard_normal(count)
    edge = int(31.25e3 * PERIOD * count)
    expected = 10 * numpy.log10(0.125 / (1e-4 * (edge - 4) / (count / 2)))
    assert sqnr(stream, PERIOD, tone_bin) == pytest.approx(expected, abs=0.3)
    assert sqnr(stream, PERIOD, tone_bin + 5) < expected - 30


def test_sqnr_of_the_first_cut_at_typical():
    loop = Loop()
    frequency = 41 / (65536 * PERIOD)
    rail = lambda times: 0.95 + 0.25 * numpy.sin(2 * numpy.pi * frequency * times)[:, None]
    record = simulate([loop], rail, [0.5], [0.6], [0], 0, 65536, keep_bits=True)
    assert 80 < sqnr(record.bits[:, 0, 0], PERIOD, 41) < 95


def test_steady_cycles_count_distinct_envelopes():
    tolerance = [0.01, 0.02]
    assert steady_cycles([[0.50, 0.80], [0.504, 0.81], [0.497, 0.795]], tolerance) == 1
    assert steady_cycles([[0.50, 0.80], [0.50, 0.815], [0.50, 0.83], [0.50, 0.845]], tolerance) == 1
    assert steady_cycles([[0.50, 0.80], [0.50, 0.90]], tolerance) == 2
    assert steady_cycles([[0.50, 0.90], [0.50, 0.80]], tolerance) == 2
    assert steady_cycles([[0.50, 0.80], [0.53, 0.80], [0.50, 0.80]], tolerance) == 2
    assert steady_cycles([[0.50, 0.75], [0.50, 0.80], [0.50, 0.86], [0.50, 1.08]], tolerance) == 4


def test_tau1_for_ranges_takes_the_worst_row():
    calm = dict(out1_min=0.45, out1_max=0.55, out2_min=0.5, out2_max=0.7)
    wide = dict(out1_min=0.40, out1_max=0.62, out2_min=0.5, out2_max=0.7)
    need = 8.0 * 0.12 / (OUT1_RANGE[1] - 0.5 - 0.02)
    assert tau1_for_ranges([calm, wide], 8.0, 0.02) == pytest.approx(need)
    assert tau1_for_ranges([wide, calm], 8.0, 0.02) == pytest.approx(need)


def candidate_rows(a1, a0, out2_max, cycles, sqnr_db):
    row = dict(a1=a1, a0=a0, corner="typical", design=True, out1_min=0.45, out1_max=0.55, out2_min=0.5, out2_max=out2_max,
               cycles=cycles, sqnr=sqnr_db)
    return [row, dict(row, design=False, out2_max=1.1, cycles=9, sqnr=40.0)]


def test_choose_ranks_by_swing_and_drops_rule_breakers():
    calm = candidate_rows(2.5, 1.7, 0.70, 1, 84.0)
    wide = candidate_rows(2.2, 1.4, 0.76, 1, 84.0)
    cycling = candidate_rows(2.8, 1.4, 0.65, 2, 84.0)
    noisy = candidate_rows(2.8, 2.0, 0.65, 1, 78.0)
    for rows in (calm + wide + cycling + noisy, noisy + cycling + wide + calm):
        ranking = choose(rows, 8.0, 0.02)
        assert [(entry["a1"], entry["a0"]) for entry in ranking] == [(2.5, 1.7), (2.2, 1.4), (2.8, 1.4), (2.8, 2.0)]
        assert ranking[0]["tau1"] == pytest.approx(8.0 * 0.10 / 0.20)
        assert [entry["failures"] for entry in ranking[2:]] == [["steady cycles"], ["sqnr"]]


def test_lag_crossover():
    assert 1 / (2 * numpy.pi * lag_crossover(0.1)) == pytest.approx(0.1 * PERIOD)


def test_ota2_margin_falls_with_a_larger_feedback_factor():
    assert ota2_margin(2.5e-12, 0.172e-12) == pytest.approx(76.2)
    assert ota2_margin(1.5e-12, 0.172e-12) < 75
    assert ota2_margin(3.5e-12, 0.172e-12) > 77


def test_longest_runs():
    assert longest_runs([1, 1, 0, 1, 1, 1, 0, 0]) == (3, 2)
    assert longest_runs([0, 0, 0, 1]) == (1, 3)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [dict(c1=-1e-12), dict(rin=float("nan")), dict(extra_delay=0.5),
                                    dict(vcm=0.7), dict(ota1=Ota(1000, 8e6, 0.6, 0.4, 0.5))])
def test_bad_values_raise(values):
    with pytest.raises(LoopError):
        Loop(**values)


def test_bad_runs_raise():
    loop = Loop()
    with pytest.raises(LoopError):
        simulate([loop], [float("nan")], [0.5], [0.6], [0], 10, 10)
    with pytest.raises(LoopError):
        simulate([loop], [1.0], [0.5, 0.5], [0.6], [0], 10, 10)
    with pytest.raises(LoopError):
        simulate([loop], [1.0], [0.5], [0.6], [0], 10, 10, forced_bits=numpy.zeros((5, 1)))
    with pytest.raises(LoopError):
        simulate([], [1.0], [0.5], [0.6], [0], 10, 10)
    with pytest.raises(LoopError):
        sqnr(numpy.zeros(1000), PERIOD, 41)
    with pytest.raises(LoopError):
        sqnr(numpy.full(4096, numpy.nan), PERIOD, 41)
    with pytest.raises(LoopError):
        steady_cycles([[0.5, numpy.nan]], [0.01, 0.02])
    with pytest.raises(LoopError):
        steady_cycles([[0.5, 0.8]], [0.01])


def write_run(folder, loop, invert=False):
    """conversion.dat and waves.dat of a model run, written as the conversion bench writes them."""
    cycles = SKIP + COUNT + 4
    record = simulate([loop], [1.0], [0.5], [0.6], [0], 0, cycles, keep_trace=True, keep_bits=True)
    bits = record.bits[:, 0, 0] ^ invert
    fine = numpy.arange(0, cycles * PERIOD, PERIOD / 64) + PERIOD / 128
    clock = numpy.where((fine / PERIOD) % 1 < 0.5, 1.2, 0.0)
    pulse = numpy.floor(fine / PERIOD - 0.5).astype(int)
    stream = numpy.where(pulse >= 0, bits[numpy.clip(pulse, 0, cycles - 1)], 0) * 1.2
    numpy.savetxt(folder / "conversion.dat", numpy.c_[fine, clock, fine, stream])
    time, out1, out2 = record.trace_time, record.trace[0, 0, :, 0], record.trace[0, 0, :, 1]
    numpy.savetxt(folder / "waves.dat", numpy.c_[time, out1, time, out2])
    window = (time >= SKIP * PERIOD) & (time <= (SKIP + COUNT) * PERIOD)
    return bits[SKIP:SKIP + COUNT], out1[window], out2[window]


def test_transistor_envelope_of_a_known_run(tmp_path):
    loop = ideal()
    bits, out1, out2 = write_run(tmp_path, loop)
    found = transistor_envelope(tmp_path, 1.2)
    assert found["tau1_ts"] == pytest.approx(loop.tau1 / PERIOD, rel=0.005)
    assert found["density"] == pytest.approx(bits.mean())
    assert (found["out1_min"], found["out2_max"]) == pytest.approx((out1.min(), out2.max()), abs=0.002)
    assert (found["longest_ones"], found["longest_zeros"]) == longest_runs(bits)


def test_inverted_bitstream_fails(tmp_path):
    write_run(tmp_path, ideal(), invert=True)
    with pytest.raises(MeasurementError):
        transistor_envelope(tmp_path, 1.2)


def test_missing_transistor_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        transistor_envelope(tmp_path, 1.2)


def test_garbled_transistor_run_fails(tmp_path):
    (tmp_path / "conversion.dat").write_text("0 0 0 0\n1 x 1 1\n")
    (tmp_path / "waves.dat").write_text("0 0.5 0 0.6\n")
    with pytest.raises(MeasurementError):
        transistor_envelope(tmp_path, 1.2)
