# ------------------------------------------------------------------------------
# test_model_blocks.py    Tests of the model's block-simulation arithmetic
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from conftest import CASES
from measure import MeasurementError
from model import blocks
from waveforms import EDGE, PERIOD, piecewise

VDD = 1.2
VREF = 0.6

# ideal network of the fixture
RIN_FIXED   = 114.2e3
GAIN_BASE   = [60.0, 55.0, 50.0, 45.0, 40.0, 35.0]
GAIN_STEPS  = [192.5, 384.0, 769.0, 1538.5, 3076.0, 6152.0]
ROFF_FIXED  = 51.6e3
OFFSET_BASE = [30.0, 28.0, 26.0, 24.0, 22.0, 20.0]
OFFSET_STEPS = [124.8, 249.4, 498.1, 995.0, 1987.8, 3971.2]
RDAC1       = 72.67e3
DAC_LEVELS  = (0.5993, 0.0009)
LEAK        = 1.7e-9
OTA1_GAIN   = 28.6
OTA1_OFFSET = 0.18e-3
VCM         = 0.29997
SERVO_GM    = 1e-3


def ideal_state(rail, gain, offset, bit, scale=1.0, leak=LEAK):
    """One operating point of the ideal network with the servo holding out1 near 0.5 V."""
    gain_stages = [scale * (base + (step if gain >> n & 1 else 0)) for n, (base, step) in enumerate(zip(GAIN_BASE, GAIN_STEPS))]
    offset_stages = [scale * (base + (step if offset >> n & 1 else 0)) for n, (base, step) in enumerate(zip(OFFSET_BASE, OFFSET_STEPS))]
    rin = scale * RIN_FIXED + sum(gain_stages)
    roff = scale * ROFF_FIXED + sum(offset_stages)
    rdac1 = scale * RDAC1
    dac = DAC_LEVELS[bit]
    servo = 0.0
    for _ in range(50):
        out1 = 0.5 + servo / SERVO_GM
        sum1 = VCM + OTA1_OFFSET - (out1 - 0.5) / OTA1_GAIN
        servo = -((rail - sum1) / rin + (dac - sum1) / rdac1 - sum1 / roff + leak)
    state = {"servo": servo, "rail_current": (rail - sum1) / rin, "roff_current": sum1 / roff, "sum1": sum1,
             "vcm": VCM, "out1": out1, "dac1": dac, "dac2": VREF * bit, "vref": VREF - 1e-4,
             "sum2": VCM - 0.3e-3, "out2": 0.6, "gate_current": 1e-10}
    for k in range(6):
        state[f"gain_node{k + 1}"] = sum1 + state["rail_current"] * sum(gain_stages[:k + 1])
        state[f"offset_node{k}"] = sum1 - state["roff_current"] * sum(offset_stages[k:])
    return state


def ideal_states(codes=None, scale=1.0, leak=LEAK):
    planned, reference = blocks.static_states(codes, 6)
    return {state: ideal_state(*state, scale=scale, leak=leak) for state in planned}, reference


def fixture_density(state0, state1):
    return state0["servo"] / (state0["servo"] - state1["servo"])


# ------------------------------------------------------------------------------
# Static balance
# ------------------------------------------------------------------------------

def test_network_of_known_values():
    states, reference = ideal_states()
    values = blocks.static_values(states, reference, (27, 1.2), None, None, 6)
    assert values["rin_zero"] == pytest.approx(RIN_FIXED + sum(GAIN_BASE), rel=1e-9)
    assert values["roff_zero"] == pytest.approx(ROFF_FIXED + sum(OFFSET_BASE), rel=1e-9)
    for n in range(6):
        assert values[f"rin_bit{n}"] == pytest.approx(GAIN_STEPS[n], rel=1e-9)
        assert values[f"roff_bit{n}"] == pytest.approx(OFFSET_STEPS[n], rel=1e-9)
    assert values["rdac1"] == pytest.approx(RDAC1, rel=1e-9)
    assert values["leak1"] == pytest.approx(LEAK, rel=1e-6)
    assert values["ota1_gain"] == pytest.approx(OTA1_GAIN, rel=1e-6)
    assert values["ota1_offset"] == pytest.approx(OTA1_OFFSET, rel=1e-6)
    assert (values["dac1_high"], values["dac1_low"]) == pytest.approx(DAC_LEVELS)
    assert (values["dac2_high"], values["dac2_low"]) == pytest.approx((VREF, 0.0))
    assert abs(values.checks["balance_error"]) < 1e-9


def test_leak_keeps_its_sign():
    states, reference = ideal_states(leak=-3e-9)
    assert blocks.static_values(states, reference, (27, 1.2), None, None, 6)["leak1"] == pytest.approx(-3e-9, rel=1e-6)


def test_model_density_follows_the_rail():
    states, reference = ideal_states()
    values = blocks.static_values(states, reference, (27, 1.2), None, None, 6)
    for rail in (0.7, 1.25):
        zero, one = states[(rail, 32, 32, 0)], states[(rail, 32, 32, 1)]
        density = blocks.model_density(values, rail, 32, 32, (zero["out1"], one["out1"]))
        assert density == pytest.approx(fixture_density(zero, one), abs=1e-12)
        assert density == pytest.approx(rail - 0.45, abs=0.02)


def test_held_codes_scale_the_steps():
    trim_states, reference = ideal_states()
    trim = blocks.static_values(trim_states, reference, (27, 1.2), None, None, 6)
    states, reference = ideal_states((30, 35), scale=1.02)
    values = blocks.static_values(states, reference, (110, 1.08), (30, 35), trim, 6)
    for n in range(6):
        assert values[f"rin_bit{n}"] == pytest.approx(1.02 * GAIN_STEPS[n], rel=1e-9)
    held = states[(0.975, 30, 35, 0)]
    assert blocks.network(values, "rin", 30) == pytest.approx((0.975 - held["sum1"]) / held["rail_current"], rel=1e-12)
    assert blocks.network(values, "roff", 35) == pytest.approx(held["sum1"] / held["roff_current"], rel=1e-12)
    assert any("scaled by the ratio of Rdac1" in line for line in values.comments)


def test_held_codes_need_steps():
    states, reference = ideal_states((30, 35))
    with pytest.raises(MeasurementError):
        blocks.static_values(states, reference, (27, 1.2), (30, 35), None, 6)


def test_a_missed_balance_fails():
    states, reference = ideal_states()
    states[(0.975, 0, 0, 1)]["servo"] += 5e-9
    with pytest.raises(MeasurementError):
        blocks.static_values(states, reference, (27, 1.2), None, None, 6)


def test_dead_chain_fails():
    states, reference = ideal_states()
    states[(0.975, 63, 63, 0)]["roff_current"] = 0.0
    with pytest.raises(MeasurementError):
        blocks.static_values(states, reference, (27, 1.2), None, None, 6)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def leaves():
    return (CASES / "model_blocks_leaves.spice").read_text()


def test_elements_found_by_their_nodes():
    circuit = blocks.Circuit(leaves())
    assert circuit.roff_entry.name == "xro1" and circuit.roff_node == "roff_1"
    assert circuit.state_values()["offset_node0"] == "v(xintegrator1.offset0)"
    names = {name: [[element.name for element in group] for group in path] for name, (_, path) in circuit.resistors.items()}
    assert names == {"rz": [["xrz"]], "rbal": [["xrb1"], ["xrb2"]], "r2": [["xr2a"], ["xr2b", "xr2c"]],
                     "r2g": [["xr2ga"], ["xr2gb"]], "rd": [["xrd"]]}
    assert sorted(element.name for element in circuit.capacitors["c1"][1]) == ["cw0", "xc1a", "xc1b"]
    assert "roff_current" in circuit.state_values()


def test_series_and_parallel_values():
    circuit = blocks.Circuit(leaves())
    record = {name: 1000.0 for name in circuit.element_values()}
    record.update({name: 2e-12 for name in circuit.element_values() if name[0] == "c"})
    passives = circuit.passives(record)
    assert passives["rbal"] == pytest.approx(2000.0)
    assert passives["r2"] == pytest.approx(1500.0)
    assert passives["c1"] == pytest.approx(6e-12)
    queries = circuit.element_values()
    assert queries["rbal_0_0"] == "@n.xintegrator1.xrb1.nr1[r_dc]"
    assert "@c.xintegrator1.cw0[capacitance]" in queries.values()
    assert "@c.xintegrator1.xc1a.c1[capacitance]" in queries.values()


def test_path_through_a_transistor_fails():
    ports, elements = blocks.read_subcircuit(leaves(), "integrator1")
    with pytest.raises(MeasurementError):
        blocks.resistor_path(ports, elements, "rail", "sum1")


@pytest.mark.parametrize("damage", [("XR2GB r2g_lower vssa", "XR2GB r2g_lower other"), ("gain3", "gain33"),
                                    (".subckt integrator2", ".subckt integrator3"), ("rbal_1 0 1e15", "rbal_1 0 1k")])
def test_damaged_netlist_fails(damage):
    with pytest.raises(MeasurementError):
        blocks.Circuit(leaves().replace(*damage))


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

def test_records_read(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text("record 32_32_0.7_0\nservo = -2.04e-06\nsum1 = 3.0e-01\nrecord 32_32_0.7_1\nservo = 6.1e-06\nsum1 = 0.3\n")
    records = blocks.read_records(path, ["servo", "sum1"])
    assert records["32_32_0.7_1"]["servo"] == pytest.approx(6.1e-6)


@pytest.mark.parametrize("text", ["record a\nservo = x\nsum1 = 0.3\n", "record a\nservo = 1e-6\n",
                                  "record a\nservo = nan\nsum1 = 0.3\n", "servo = 1e-6\n", "record a\nservo 1e-6\nsum1 = 0.3\n", ""])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "static.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        blocks.read_records(path, ["servo", "sum1"])


def test_pairs_keep_the_planned_order():
    states, _ = blocks.static_states(None, 6)
    assert blocks.state_pairs(states) == [(0.7, 32, 32), (1.25, 32, 32), (0.975, 0, 0), (0.975, 63, 63)]
    assert blocks.state_pairs(states[::-1]) == [(0.975, 63, 63), (0.975, 0, 0), (1.25, 32, 32), (0.7, 32, 32)]


def test_sweep_records_take_both_ends():
    control = blocks.sweep_records("point_static.txt", lambda bit: f"state_{bit}", {"sum1": "v(sum1)"}, 1.08)
    assert control[0] == f"dc vbit 0 1.08 {1.08 / blocks.BIT_STEPS}"
    assert "let sum1 = sweep_sum1[0]" in control
    assert f"let sum1 = sweep_sum1[{blocks.BIT_STEPS}]" in control
    assert control.index("echo record state_0 >> point_static.txt") < control.index("echo record state_1 >> point_static.txt")


def static_file(path, states, bit_levels):
    circuit = blocks.Circuit(leaves())
    lines = []
    for state, level in zip(states, bit_levels):
        lines.append(f"record {blocks.state_label(*state)}")
        lines += [f"{name} = 0.25" for name in circuit.state_values()] + [f"bit_level = {level}"]
    path.write_text("\n".join(lines) + "\n")
    return circuit


def test_static_records_at_their_sweep_ends(tmp_path):
    states, _ = blocks.static_states((30, 35), 6)
    circuit = static_file(tmp_path / "static.txt", states, [0.0, 1.08])
    found = blocks.read_static(circuit, tmp_path / "static.txt", states, 1.08)
    assert sorted(found) == sorted(states)
    assert found[states[1]]["bit_level"] == pytest.approx(1.08)


@pytest.mark.parametrize("levels", [[1.08, 0.0], [0.0, 0.81], [0.0]])
def test_static_record_off_its_end_fails(tmp_path, levels):
    states, _ = blocks.static_states((30, 35), 6)
    circuit = static_file(tmp_path / "static.txt", states[:len(levels)], levels)
    with pytest.raises(MeasurementError):
        blocks.read_static(circuit, tmp_path / "static.txt", states, 1.08)


@pytest.mark.parametrize("requests", [[], [("two words", (27, 1.2), None, False, None)],
                                      [("a", (27, 1.2), None, False, None), ("a", (0, 1.08), None, False, None)],
                                      [("a", (27, 1.2), (64, 32), False, None)]])
def test_bad_requests_fail(tmp_path, requests):
    netlist = tmp_path / "leaves.spice"
    netlist.write_text(leaves())
    with pytest.raises(MeasurementError):
        blocks.characterize_points("* header\n.temp 27\n.param vdd=1.2\n", netlist, tmp_path / "run", requests)


OPERATING_POINT = """vdda = 1.080000000000e+00
sum1 = 3.001200000000e-01
out1 = 5.000100000000e-01
sum2 = 2.998000000000e-01
out2 = 6.000000000000e-01
decision = 1.200000000000e-08
xintegrator1.gain3 = 3.204100000000e-01
vdda#branch = -4.100000000000e-05
xintegrator1.x187.nr1#flow(b_re1) = 1.500000000000e-07
"""


def test_operating_point_keeps_the_nodes(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(OPERATING_POINT)
    voltages = blocks.read_operating_point(path)
    assert voltages["xintegrator1.gain3"] == pytest.approx(0.32041)
    assert voltages["vdda"] == pytest.approx(1.08)
    assert not any("#" in name for name in voltages) and len(voltages) == 7
    assert blocks.nodeset_lines({"out1": 0.50001, "xintegrator1.gain3": 0.32041}) == [
        ".nodeset v(out1)=0.50001", ".nodeset v(xintegrator1.gain3)=0.32041"]


@pytest.mark.parametrize("damage", [lambda text: text.replace("out2 = ", "out2 "),
                                    lambda text: text.replace("6.000000000000e-01", "nan"),
                                    lambda text: text.replace("sum1 = ", "other = "),
                                    lambda text: ""])
def test_garbled_operating_point_fails(tmp_path, damage):
    path = tmp_path / "op.txt"
    path.write_text(damage(OPERATING_POINT))
    with pytest.raises(MeasurementError):
        blocks.read_operating_point(path)


@pytest.mark.parametrize("requests", [[], [("a", (27, 1.2), (32, 32)), ("a", (0, 1.08), (32, 32))],
                                      [("two words", (27, 1.2), (32, 32))]])
def test_bad_operating_point_requests_fail(tmp_path, requests):
    with pytest.raises(MeasurementError):
        blocks.operating_points("* header\n.temp 27\n.param vdd=1.2\n", tmp_path / "absent.spice", tmp_path / "run",
                                requests)


def test_operating_points_reset_only_for_a_new_supply():
    requests = [("a", (27.0, 1.2), (32, 32)), ("b", (0.0, 1.32), (32, 32)), ("c", (0.0, 1.08), (32, 32)),
                ("d", (110.0, 1.32), (32, 32)), ("e", (110.0, 1.08), (32, 32))]
    ordered, control = blocks.points_control(requests)
    assert [label for label, _, _ in ordered] == ["a", "c", "e", "b", "d"]
    assert control.count("reset") == 2
    assert [line for line in control if line.startswith("alterparam")] == ["alterparam vdd=1.08", "alterparam vdd=1.32"]
    for label, (temp, _), _ in ordered:
        at = control.index(f"print all > {label}_op.txt")
        assert control[at - 1] == "op"
        assert [line for line in control[:at] if line.startswith("option temp")][-1] == f"option temp={temp}"


def test_every_reset_keeps_the_temperature():
    control = blocks.transient_control("point", (110.0, 1.08), (32, 33), track=blocks.Pulses(0.601))
    resets = [n for n, line in enumerate(control) if line == "reset"]
    assert len(resets) == 2
    assert all(control[n + 1] == "option temp=110.0" for n in resets)
    last = blocks.transient_control("point", (110.0, 1.08), (32, 33), track=blocks.Pulses(0.601), last=True)
    assert last.count("reset") == 1 and last[-1].startswith("wrdata")
    assert "reset" not in blocks.transient_control("point", (27.0, 1.2), (32, 32))


def test_bit_pulse_between_the_last_decision_and_its_reading():
    for track in (blocks.FULL_TRACK, blocks.Pulses(0.6)):
        track_end, _, bit_rise = blocks.transient_schedule(track)
        assert track_end - PERIOD / 2 < bit_rise < bit_rise + blocks.BIT_PULSE < track_end < blocks.transient_stop(track)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.read_records(tmp_path / "absent.txt", ["servo"])


def test_noise_share_and_garbled_noise(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency = 3.125e+04\ninoise_spectrum = 1.5e-07\nonoise_spectrum = 4.0e-07\n"
                    "onoise_n.xintegrator1.x2.nr1_body thermal noise = 3.0e-07\n"
                    "onoise_n.xintegrator1.x2.nr1_body 1/f noise = 1.0e-07\n")
    noise = blocks.read_noise(path)
    assert noise["inoise_spectrum"] == pytest.approx(1.5e-7)
    assert blocks.thermal_share(noise) == pytest.approx(0.5625)
    path.write_text("inoise_spectrum = 1.5e-07\n")
    with pytest.raises(MeasurementError):
        blocks.read_noise(path)
    path.write_text("inoise_spectrum = 1.5e-07\nonoise_spectrum = x\n")
    with pytest.raises(MeasurementError):
        blocks.read_noise(path)


# The vcm divider's resistors in the bias leaf must not count.
def test_thermal_share_only_from_integrator1():
    noise = {"inoise_spectrum": 1.5e-7, "onoise_spectrum": 4.0e-7,
             "onoise_n.xbias.xr2.nr1_body thermal noise": 3.0e-7,
             "onoise_n.xintegrator1.x9.nr1_body thermal noise": 1.0e-7}
    assert blocks.thermal_share(noise) == pytest.approx(0.0625)
    del noise["onoise_n.xintegrator1.x9.nr1_body thermal noise"]
    assert blocks.thermal_share(noise) == 0


def test_band_noise_density(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text("inoise_total = 3.0e-05\nonoise_total = 1.4e-04\n")
    assert blocks.read_band(path) == pytest.approx(3.0e-5 / math.sqrt(31250 - 5 * 8e6 / 65536))
    assert blocks.read_band(path) == pytest.approx(171.4e-9, rel=1e-3)
    for text in ("onoise_total = 1.4e-04\n", "inoise_total = 3.0e-05\nonoise_total = x\n", ""):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            blocks.read_band(path)


# ------------------------------------------------------------------------------
# Trim width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [6, 7])
def test_trim_width_from_the_pins(bits):
    ports = ["vdda", "rail"] + [f"trim_gain{n}" for n in range(bits)][::-1] + [f"trim_offset{n}" for n in range(bits)]
    assert blocks.trim_width(ports) == bits
    assert blocks.static_states(None, bits)[1] == (2 ** (bits - 1), 2 ** (bits - 1))
    assert len(blocks.parameter_names(bits)) == 38 + 2 * bits


@pytest.mark.parametrize("ports", [["trim_gain0", "trim_gain1", "trim_offset0"],
                                   ["trim_gain0", "trim_gain2", "trim_offset0", "trim_offset2"], ["vdda", "rail"]])
def test_bad_trim_pins_fail(ports):
    with pytest.raises(MeasurementError):
        blocks.trim_width(ports)


def test_width_of_a_value_set():
    values = {f"{chain}_bit{n}": 1.0 for chain in ("rin", "roff") for n in range(7)}
    assert blocks.word_bits(values) == 7
    del values["roff_bit6"]
    with pytest.raises(MeasurementError):
        blocks.word_bits(values)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_crossover_of_an_integrator_loop():
    frequency = numpy.logspace(1, 9, 801)
    s = 2j * numpy.pi * frequency
    pole = 2 * numpy.pi * 20e6
    gain = (2 * numpy.pi * 8e6) / s / (1 + s / pole)
    found, margin = blocks.crossover(frequency, gain)
    assert 8e6 / found / abs(1 + 1j * found / 20e6) == pytest.approx(1.0, abs=0.01)
    assert 6e6 < found < 8e6
    assert margin == pytest.approx(90 - math.degrees(math.atan(found / 20e6)), abs=0.5)


def test_ac_file_read_and_garbled(tmp_path):
    path = tmp_path / "ac.dat"
    frequency = numpy.logspace(1, 3, 5)
    numpy.savetxt(path, numpy.column_stack([frequency, numpy.ones(5), -numpy.ones(5)]))
    read, (values,) = blocks.read_ac(path, 1)
    assert values == pytest.approx(numpy.ones(5) - 1j)
    with pytest.raises(MeasurementError):
        blocks.read_ac(path, 2)
    path.write_text("10 1 x\n")
    with pytest.raises(MeasurementError):
        blocks.read_ac(path, 1)


# ------------------------------------------------------------------------------
# Comparator and DAC edges
# ------------------------------------------------------------------------------

def tracking_run(upward, downward, rise_delay=0.4e-9, fall_delay=0.6e-9, dac_delays=(0.2e-9, 0.3e-9),
                 dac_edges=(100e-12, 150e-12), track=blocks.FULL_TRACK, start=VREF + 1.4e-3):
    """out2 tracking a comparator whose decision flips up at `upward` and down at `downward`, then one bit pulse."""
    _, decay, bit_rise = blocks.transient_schedule(track)
    stop = blocks.transient_stop(track)
    step = 20e-12
    time = numpy.arange(0, stop, step)
    rising = blocks.CLOCK_DELAY + PERIOD * numpy.arange(int((stop - blocks.CLOCK_DELAY) / PERIOD) + 1)

    # out2 moves against the shown decision, which follows each rising edge's decision half a cycle later
    out2 = numpy.empty_like(time)
    level, decided, shown, edge = start, False, False, 0
    pending, decision_changes = [], []
    for k, t in enumerate(time):
        if edge < rising.size and t >= rising[edge]:
            now = level > (downward if decided else upward)
            if now != decided:
                when = rising[edge] + PERIOD / 2 + (rise_delay if now else fall_delay)
                pending.append((when, now))
                decision_changes.append((when - EDGE / 2, VDD * now))
            decided = now
            edge += 1
        while pending and t >= pending[0][0]:
            shown = pending.pop(0)[1]
        out2[k] = level
        slope = track.first_step / PERIOD * math.exp(-t / decay) if t > 1e-9 else 0.0
        level += (-slope if shown else slope) * step
    clock = piecewise(time, 0.0, [change for t in rising for change in ((t - EDGE / 2, VDD), (t + PERIOD / 2 - EDGE / 2, 0.0))])
    decision = piecewise(time, 0.0, decision_changes)

    # one bit pulse and the DAC's linear edges
    bit_fall = bit_rise + blocks.BIT_PULSE
    bit = piecewise(time, 0.0, [(bit_rise - EDGE / 2, VDD), (bit_fall - EDGE / 2, 0.0)])
    high, low = DAC_LEVELS
    fall_time, rise_time = (edge / 0.8 for edge in dac_edges)
    dac1 = numpy.interp(time, [0, bit_rise + dac_delays[0] - fall_time / 2, bit_rise + dac_delays[0] + fall_time / 2,
                               bit_fall + dac_delays[1] - rise_time / 2, bit_fall + dac_delays[1] + rise_time / 2, stop],
                        [high, high, low, low, high, high])
    return time, clock, out2, decision, numpy.full_like(time, VREF), bit, dac1


@pytest.mark.parametrize("upward, downward", [(VREF + 3.0e-3, VREF + 1.0e-3), (VREF - 7.0e-3, VREF - 7.2e-3),
                                              (VREF + 15.3e-3, VREF + 15.1e-3)])
def test_tracking_finds_offset_and_hysteresis(upward, downward):
    values = blocks.comparator_and_dac(*tracking_run(upward, downward), VDD, DAC_LEVELS)
    assert values["comp_offset"] == pytest.approx(0.5 * (upward + downward) - VREF, abs=0.25e-3)
    assert values["comp_hysteresis"] == pytest.approx(upward - downward, abs=0.4e-3)


# A decision that flips every cycle leaves out2 still, so only one side of
# each bracket closes in.
def test_negative_hysteresis_keeps_its_sign():
    values = blocks.comparator_and_dac(*tracking_run(VREF + 0.6e-3, VREF + 1.0e-3), VDD, DAC_LEVELS)
    assert values["comp_offset"] == pytest.approx(0.8e-3, abs=0.25e-3)
    assert -1.5e-3 < values["comp_hysteresis"] < -0.2e-3


def test_dac_delays_carry_the_bit_skew():
    values = blocks.comparator_and_dac(*tracking_run(VREF + 0.5e-3, VREF + 0.3e-3), VDD, DAC_LEVELS)
    assert values["bit_delay"] == pytest.approx(0.5e-9, abs=10e-12)
    assert values["dac1_fall_delay"] == pytest.approx(0.2e-9 + 0.4e-9 - 0.5e-9, abs=10e-12)
    assert values["dac1_rise_delay"] == pytest.approx(0.3e-9 + 0.6e-9 - 0.5e-9, abs=10e-12)
    assert values["dac_edge_time"] == pytest.approx(125e-12, abs=5e-12)


# out2 driven 10 mV below, above and below the trips: delays only, no trips
def pulse_run(centre, **delays):
    pulses = blocks.Pulses(centre)
    run = tracking_run(centre + 50e-3, centre + 50e-3, track=blocks.Track(1e-3, pulses.ratio, pulses.cycles),
                       start=centre, **delays)
    time = run[0]
    _, _, bit_rise = blocks.transient_schedule(pulses)
    rising = blocks.CLOCK_DELAY + PERIOD * numpy.arange(4)
    decided = [False, True, False, False]
    changes = [(edge + PERIOD / 2 + (0.4e-9 if now else 0.6e-9) - EDGE / 2, VDD * now)
               for edge, now, before in zip(rising, decided, [False] + decided[:-1]) if now != before]
    out2 = numpy.full_like(time, centre - 10e-3)
    out2[(time > rising[0] + 5e-9) & (time < rising[2])] = centre + 10e-3
    return [run[0], run[1], out2, piecewise(time, 0.0, changes), *run[4:]], pulses


def test_pulses_give_the_delays_without_trips():
    run, pulses = pulse_run(VREF + 1e-3)
    values = blocks.comparator_and_dac(*run, VDD, DAC_LEVELS, pulses)
    assert "comp_offset" not in values and "comp_hysteresis" not in values
    assert values["bit_delay"] == pytest.approx(0.5e-9, abs=10e-12)
    assert values["dac1_fall_delay"] == pytest.approx(0.2e-9 + 0.4e-9 - 0.5e-9, abs=10e-12)
    assert values["dac1_rise_delay"] == pytest.approx(0.3e-9 + 0.6e-9 - 0.5e-9, abs=10e-12)


def test_decision_that_moves_under_the_pulse_fails():
    run, pulses = pulse_run(VREF + 1e-3)
    _, _, bit_rise = blocks.transient_schedule(pulses)
    run[3] = numpy.where((run[0] > bit_rise + 5e-9) & (run[0] < bit_rise + 15e-9), VDD, run[3])
    with pytest.raises(MeasurementError, match="moved"):
        blocks.comparator_and_dac(*run, VDD, DAC_LEVELS, pulses)


def test_pulses_that_miss_the_trips_fail():
    run, pulses = pulse_run(VREF + 1e-3)
    run[3] = VDD * (run[0] > 100e-9)
    with pytest.raises(MeasurementError):
        blocks.comparator_and_dac(*run, VDD, DAC_LEVELS, pulses)


def test_comparator_that_never_flips_fails():
    run = list(tracking_run(VREF + 0.5e-3, VREF + 0.3e-3))
    run[3] = numpy.zeros_like(run[0])
    with pytest.raises(MeasurementError):
        blocks.comparator_and_dac(*run, VDD, DAC_LEVELS)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def full_values():
    values = blocks.Parameters({name: 1.0 + n for n, name in enumerate(blocks.parameter_names(6))})
    values.comments.append("from a test")
    return values


def test_file_and_printed_lines(tmp_path, capsys):
    path = tmp_path / "point.params"
    blocks.write_parameters(full_values(), path, ["bench line"])
    lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
    assert [line.split()[0] for line in lines] == blocks.parameter_names(6)
    assert all(len(line.split()) == 2 for line in lines)
    assert "# bench line" in path.read_text() and "# from a test" in path.read_text()
    blocks.print_parameters(full_values(), "typical_trim")
    printed = capsys.readouterr().out.strip().split("\n")
    assert len(printed) == len(blocks.parameter_names(6)) and all("=" not in line for line in printed)
    assert printed[2] == "parameter typical_trim vref 3"


@pytest.mark.parametrize("damage", ["missing", "nan"])
def test_incomplete_values_fail(tmp_path, damage):
    values = full_values()
    if damage == "missing":
        del values["noise_density"]
    else:
        values["rbal"] = math.nan
    with pytest.raises(MeasurementError):
        blocks.write_parameters(values, tmp_path / "point.params", [])


def test_label_with_a_space_fails():
    with pytest.raises(MeasurementError):
        blocks.print_parameters(full_values(), "typical trim")
