# ------------------------------------------------------------------------------
# behavioural.py    Continuous-time behavioural model of the modulator loop
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Ota:
    """Single-pole OTA driving its output as a voltage, clipped to its rails."""

    gain: float
    unity: float
    low: float
    high: float
    centre: float

    def check(self, name):
        if not (self.gain > 1 and self.unity > 0 and self.low < self.centre < self.high):
            raise LoopError(f"{name}: gain {self.gain}, unity {self.unity} Hz, output {self.low} to {self.high} V")


# DC gains are estimates, and the sweep sets each unity-gain frequency at its corner
OTA1 = Ota(gain=2000.0, unity=8.0e6, low=0.05, high=1.15, centre=0.5)
OTA2 = Ota(gain=1000.0, unity=30.0e6, low=0.05, high=1.15, centre=0.6)


@dataclasses.dataclass(frozen=True)
class Loop:
    """Component values of both integrators, the DAC and the comparator at one corner.

    Capacitors and resistors are nominal. rc_scale multiplies every RC product of the
    kit parts (0.81 at fast_cold, 1.21 at the slow corners) and leaves the ratios alone.
    extra_delay (in Ts) moves both DAC edges after the falling clock edge.
    """

    rin: float = 121e3
    roff: float = 121e3 * 6 / 13
    rdac1: float = 72.6e3
    c1: float = 13.8e-12
    r2: float = 100e3
    r2g: float = 150e3
    c2: float = 2.5e-12
    cff: float = 2.5e-12
    cd: float = 0.172e-12
    rd: float = 30e3

    # OTA input and wiring at the summing nodes, estimated
    csum1: float = 0.5e-12
    csum2: float = 0.3e-12

    ota1: Ota = OTA1
    ota2: Ota = OTA2
    vref: float = 0.6
    vcm: float = 0.3
    period: float = 125e-9
    extra_delay: float = 0.0
    rc_scale: float = 1.0
    comparator_offset: float = 0.0

    def __post_init__(self):
        parts = ("rin", "roff", "rdac1", "c1", "r2", "r2g", "c2", "cff", "cd", "rd", "csum1", "csum2",
                 "vref", "period", "rc_scale")
        for name in parts:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} = {value!r}, where a positive number is needed")
        if not 0 < self.vcm < self.vref:
            raise LoopError(f"vcm {self.vcm} V outside 0 to vref")
        if not 0 <= self.extra_delay < 0.5:
            raise LoopError(f"extra delay {self.extra_delay} Ts outside 0 to 0.5 Ts")
        self.ota1.check("ota1")
        self.ota2.check("ota2")

    # --------------------------------------------------------------------------
    # Loop coefficients, L(s) = a2 / (s Ts)^2 + a1 / (s Ts) + a0
    # --------------------------------------------------------------------------

    @property
    def tau1(self):
        return self.rdac1 * self.c1 * self.rc_scale

    @property
    def tau2(self):
        return self.r2 * self.c2 * self.rc_scale

    def coefficients(self):
        """a2, a1 and a0 at this corner, in the common scale of a DAC step at dac1 and dac2."""
        scale = self.period ** 2 / (self.tau1 * self.tau2)
        return scale, scale * self.r2 * self.cff * self.rc_scale / self.period, self.cd / self.c2

    @classmethod
    def from_ratios(cls, a1_ratio, a0_ratio, tau1_ts, **values):
        """Loop whose a1/a2, a0/a2 and tau1 (in Ts) take the given values at nominal RC.

        C2 and the resistors keep their values, C1 sets tau1, Cff sets a1 and Cd sets a0.
        RD follows Cd so that the direct path's edge keeps its time constant.
        """
        base = cls(**{k: v for k, v in values.items() if k not in ("c1", "cff", "cd", "rd")})
        if not (a1_ratio > 0 and a0_ratio > 0 and tau1_ts > 0):
            raise LoopError(f"ratios {a1_ratio}, {a0_ratio} and tau1 {tau1_ts} Ts must be positive")
        c1 = tau1_ts * base.period / base.rdac1
        cff = a1_ratio * base.period / base.r2
        cd = a0_ratio * base.period ** 2 / (base.r2 * base.rdac1 * c1)
        return dataclasses.replace(base, c1=c1, cff=cff, cd=cd, rd=base.rd * base.cd / cd)

    def density(self, rail):
        """Charge-balance density of a DC rail with ideal integrators."""
        current = (numpy.asarray(rail) - self.vcm) / self.rin - self.vcm / self.roff
        return 1 - self.vcm / self.vref + self.rdac1 * current / self.vref

    def rail(self, density):
        current = (numpy.asarray(density) - 1 + self.vcm / self.vref) * self.vref / self.rdac1
        return self.vcm + self.rin * (current + self.vcm / self.roff)

    # --------------------------------------------------------------------------
    # State equations
    # --------------------------------------------------------------------------

    def equations(self):
        """M dx/dt = K x + B u, x = (sum1, out1, sum2, out2, direct), u = (rail, dac1, dac2, 1)."""
        scale = math.sqrt(self.rc_scale)
        rin, roff, rdac1, r2, r2g, rd = (value * scale for value in
                                         (self.rin, self.roff, self.rdac1, self.r2, self.r2g, self.rd))
        c1, c2, cff, cd = (value * scale for value in (self.c1, self.c2, self.cff, self.cd))
        cs1, cs2 = self.csum1, self.csum2
        pole1 = 2 * math.pi * self.ota1.unity / self.ota1.gain
        pole2 = 2 * math.pi * self.ota2.unity / self.ota2.gain
        vcm = self.vcm

        mass = numpy.zeros((5, 5))
        stiffness = numpy.zeros((5, 5))
        drive = numpy.zeros((5, 4))

        # sum1: C1 to out1, Rin, Rdac1 and Roff
        mass[0, 0], mass[0, 1] = cs1 + c1, -c1
        stiffness[0, 0] = -(1 / rin + 1 / rdac1 + 1 / roff)
        drive[0, 0], drive[0, 1] = 1 / rin, 1 / rdac1

        # out1: OTA1 pole
        mass[1, 1] = 1
        stiffness[1, 0], stiffness[1, 1] = -pole1 * self.ota1.gain, -pole1
        drive[1, 3] = pole1 * (self.ota1.gain * vcm + self.ota1.centre)

        # sum2: C2 to out2, Cff and R2 from out1, R2g to ground, Cd from the direct node
        mass[2, 1], mass[2, 2], mass[2, 3], mass[2, 4] = -cff, cs2 + c2 + cff + cd, -c2, -cd
        stiffness[2, 1], stiffness[2, 2] = 1 / r2, -(1 / r2 + 1 / r2g)

        # out2: OTA2 pole
        mass[3, 3] = 1
        stiffness[3, 2], stiffness[3, 3] = -pole2 * self.ota2.gain, -pole2
        drive[3, 3] = pole2 * (self.ota2.gain * vcm + self.ota2.centre)

        # direct node: RD from dac2, Cd to sum2
        mass[4, 2], mass[4, 4] = -cd, cd
        stiffness[4, 4] = -1 / rd
        drive[4, 2] = 1 / rd

        inverse = numpy.linalg.inv(mass)
        return inverse @ stiffness, inverse @ drive

    def clip_shares(self):
        """Moves of sum1, sum2 and the direct node per volt that out1 and out2 are clipped.

        A clipped output leaves the charge on its summing node as it was, so the node takes the step.
        """
        scale = math.sqrt(self.rc_scale)
        c1, c2, cff = self.c1 * scale, self.c2 * scale, self.cff * scale
        shares = numpy.zeros((2, 5))
        shares[0, 0] = c1 / (self.csum1 + c1)
        shares[0, 1] = 1
        shares[0, 2] = shares[0, 4] = cff / (self.csum2 + c2 + cff)
        shares[1, 2] = shares[1, 4] = c2 / (self.csum2 + c2 + cff)
        shares[1, 3] = 1
        return shares


def exponential(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = numpy.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = numpy.eye(matrix.shape[0])
    term = numpy.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discretize(system, input_matrix, duration):
    """State and input matrices of one step of `duration` with the inputs held."""
    states, inputs = input_matrix.shape
    augmented = numpy.zeros((states + inputs, states + inputs))
    augmented[:states, :states] = system * duration
    augmented[:states, states:] = input_matrix * duration
    step = exponential(augmented)
    return step[:states, :states], step[:states, states:]


# ------------------------------------------------------------------------------
# Time stepping
# ------------------------------------------------------------------------------

SUM1, OUT1, SUM2, OUT2, DIRECT = range(5)


@dataclasses.dataclass
class Segment:
    """One stretch of a clock cycle with the DAC held, cut into equal substeps.

    For G loops: x_end = state x + inputs u, and out1 then out2 at the m substeps are
    outputs x + output_inputs u, with x (G, 5, n) and u (G, 4, n).
    """

    state: numpy.ndarray          # (G, 5, 5)
    inputs: numpy.ndarray         # (G, 5, 4)
    outputs: numpy.ndarray        # (G, 2 m, 5)
    output_inputs: numpy.ndarray  # (G, 2 m, 4)
    substep: numpy.ndarray        # (G, 5, 5), one substep
    substep_inputs: numpy.ndarray # (G, 5, 4)
    start: numpy.ndarray          # (G,), in Ts from the rising edge
    length: numpy.ndarray         # (G,), in Ts

    def __post_init__(self):
        self.joined_state = numpy.concatenate([self.state, self.inputs], axis=2)
        self.joined_outputs = numpy.concatenate([self.outputs, self.output_inputs], axis=2)


def segments(loops, substeps):
    """Both segments of a cycle (before and after the DAC edge) for every loop."""
    built = []
    for before_edge in (True, False):
        parts = {name: [] for name in ("state", "inputs", "outputs", "output_inputs", "substep", "substep_inputs",
                                       "start", "length")}
        for loop in loops:
            edge = 0.5 + loop.extra_delay
            start, length = (0.0, edge) if before_edge else (edge, 1 - edge)
            system, drive = loop.equations()
            step, step_inputs = discretize(system, drive, length * loop.period / substeps)
            states, inputs = [numpy.eye(5)], [numpy.zeros((5, 4))]
            for _ in range(substeps):
                states.append(step @ states[-1])
                inputs.append(step @ inputs[-1] + step_inputs)
            parts["state"].append(states[-1])
            parts["inputs"].append(inputs[-1])
            parts["outputs"].append(numpy.array([s[node] for node in (OUT1, OUT2) for s in states[1:]]))
            parts["output_inputs"].append(numpy.array([u[node] for node in (OUT1, OUT2) for u in inputs[1:]]))
            parts["substep"].append(step)
            parts["substep_inputs"].append(step_inputs)
            parts["start"].append(start)
            parts["length"].append(length)
        built.append(Segment(**{name: numpy.array(value) for name, value in parts.items()}))
    return built


@dataclasses.dataclass
class Record:
    """Envelopes and bits of each run over the recorded cycles, shaped (G, n)."""

    out1_min: numpy.ndarray
    out1_max: numpy.ndarray
    out2_min: numpy.ndarray
    out2_max: numpy.ndarray
    ones: numpy.ndarray
    longest_ones: numpy.ndarray
    longest_zeros: numpy.ndarray
    cycles: int
    bits: numpy.ndarray = None      # (cycles, G, n) when kept
    trace: numpy.ndarray = None     # (G, n, cycles * 2 m + 1, 2) of out1 and out2 when kept
    trace_time: numpy.ndarray = None

    @property
    def density(self):
        return self.ones / self.cycles


def start_states(loops, out1, out2, bits):
    """States (G, 5, n) at rest with the given outputs and previous bits."""
    states = numpy.zeros((len(loops), 5, numpy.size(out1)))
    for group, loop in enumerate(loops):
        states[group, SUM1] = states[group, SUM2] = loop.vcm
        states[group, OUT1], states[group, OUT2] = out1, out2
        states[group, DIRECT] = loop.vref * numpy.asarray(bits, dtype=float)
    return states


def simulate(loops, rail, start_out1, start_out2, start_bits, settle, record, substeps=32,
             keep_bits=False, keep_trace=False, forced_bits=None):
    """Run every loop from every start state and rail, and record the envelopes.

    loops: G loops. rail: (n,) DC levels in volts, or a function of the times (G,) in seconds
    returning levels that broadcast to (G, n).
    start_out1, start_out2, start_bits: (n,) start outputs and the bit before the first edge.
    forced_bits: (settle + record, n) bits that replace the comparator's decisions.
    Envelopes are read at every substep of the recorded cycles. While settling, only
    every fourth substep is checked against the OTA rails, to save time.
    """
    loops = list(loops)
    if not loops or not all(isinstance(loop, Loop) for loop in loops):
        raise LoopError("no loops to run")
    if int(settle) != settle or int(record) != record or settle < 0 or record < 1 or substeps < 4 or substeps % 4:
        raise LoopError(f"cannot run {settle} + {record} cycles in {substeps} substeps")
    periods = {loop.period for loop in loops}
    if len(periods) != 1:
        raise LoopError("every loop must share one clock period")
    period = periods.pop()
    start_out1 = numpy.asarray(start_out1, dtype=float)
    count = start_out1.size
    shape = (len(loops), count)
    if not callable(rail):
        levels = numpy.broadcast_to(numpy.asarray(rail, dtype=float), shape)
        if not numpy.all(numpy.isfinite(levels)):
            raise LoopError("a rail level is not a number")
    for values in (start_out1, start_out2, start_bits):
        if numpy.shape(values) != (count,) or not numpy.all(numpy.isfinite(values)):
            raise LoopError("start states must be finite and of one length")
    if forced_bits is not None:
        forced_bits = numpy.asarray(forced_bits, dtype=bool)
        if forced_bits.shape != (settle + record, count):
            raise LoopError(f"forced bits of shape {forced_bits.shape}, {(settle + record, count)} needed")
    if keep_trace and len({loop.extra_delay for loop in loops}) > 1:
        raise LoopError("a kept trace needs one extra delay for every loop")

    state = start_states(loops, start_out1, start_out2, start_bits)
    vref = numpy.array([loop.vref for loop in loops])[:, None]
    threshold = vref + numpy.array([loop.comparator_offset for loop in loops])[:, None]
    low = numpy.array([[loop.ota1.low, loop.ota2.low] for loop in loops])
    high = numpy.array([[loop.ota1.high, loop.ota2.high] for loop in loops])
    shares = [loop.clip_shares() for loop in loops]
    cycle = segments(loops, substeps)
    coarse = numpy.r_[numpy.arange(3, substeps, 4), numpy.arange(substeps + 3, 2 * substeps, 4)]
    coarse_cycle = [segment.joined_outputs[:, coarse] for segment in cycle]

    previous = numpy.broadcast_to(numpy.asarray(start_bits, dtype=bool), shape).copy()
    last = previous.copy()
    envelope = [numpy.full(shape, numpy.inf), numpy.full(shape, -numpy.inf),
                numpy.full(shape, numpy.inf), numpy.full(shape, -numpy.inf)]
    ones = numpy.zeros(shape, dtype=int)
    run = numpy.zeros(shape, dtype=int)
    longest = {True: numpy.zeros(shape, dtype=int), False: numpy.zeros(shape, dtype=int)}
    bits_kept = numpy.zeros((record,) + shape, dtype=bool) if keep_bits else None
    trace = [state[:, [OUT1, OUT2], None, :].copy()] if keep_trace else None
    inputs = numpy.ones((len(loops), 4, count))
    joined = numpy.empty((len(loops), 9, count))

    for index in range(settle + record):
        recording = index >= settle
        fine = recording or keep_trace

        # decision at the rising edge
        if forced_bits is not None:
            bit = numpy.broadcast_to(forced_bits[index], shape).copy()
        else:
            bit = state[:, OUT2] > threshold
        if recording:
            ones += bit
            run = numpy.where((bit == last) & (index > settle), run + 1, 1)
            for value in (True, False):
                longest[value] = numpy.where(bit == value, numpy.maximum(longest[value], run), longest[value])
            if keep_bits:
                bits_kept[index - settle] = bit
        last = bit

        # DAC held before and after its edge
        for segment, coarse_outputs, dac_bit in zip(cycle, coarse_cycle, (previous, bit)):
            if callable(rail):
                levels = numpy.broadcast_to(rail((index + segment.start + segment.length / 2) * period), shape)
            inputs[:, 0] = levels
            inputs[:, 1] = vref * ~dac_bit
            inputs[:, 2] = vref * dac_bit
            joined[:, :5], joined[:, 5:] = state, inputs
            samples = (segment.joined_outputs if fine else coarse_outputs) @ joined
            half = samples.shape[1] // 2
            out1, out2 = samples[:, :half], samples[:, half:]
            extremes = out1.min(1), out1.max(1), out2.min(1), out2.max(1)
            clipped = ((extremes[0] < low[:, :1]) | (extremes[1] > high[:, :1])
                       | (extremes[2] < low[:, 1:]) | (extremes[3] > high[:, 1:]))
            before = state
            state = segment.joined_state @ joined
            if clipped.any():
                for group in numpy.nonzero(clipped.any(axis=1))[0]:
                    rows = numpy.nonzero(clipped[group])[0]
                    state[group][:, rows], redone = step_clipped(
                        segment, group, before[group][:, rows], inputs[group][:, rows],
                        low[group], high[group], shares[group])
                    if fine:
                        samples[group][:, rows] = redone
                        out1, out2 = samples[:, :half], samples[:, half:]
                        extremes = out1.min(1), out1.max(1), out2.min(1), out2.max(1)
            if recording:
                envelope[0] = numpy.minimum(envelope[0], extremes[0])
                envelope[1] = numpy.maximum(envelope[1], extremes[1])
                envelope[2] = numpy.minimum(envelope[2], extremes[2])
                envelope[3] = numpy.maximum(envelope[3], extremes[3])
            if keep_trace:
                trace.append(numpy.stack([out1, out2], axis=1))
        previous = bit

    kept_trace, trace_time = None, None
    if keep_trace:
        kept_trace = numpy.concatenate(trace, axis=2).transpose(0, 3, 2, 1)
        times = [0.0]
        for index in range(settle + record):
            for segment in cycle:
                times.extend(index + segment.start[0] + segment.length[0] * numpy.arange(1, substeps + 1) / substeps)
        trace_time = numpy.array(times) * period
    return Record(*envelope, ones=ones, longest_ones=longest[True], longest_zeros=longest[False], cycles=record,
                  bits=bits_kept, trace=kept_trace, trace_time=trace_time)


def step_clipped(segment, group, state, inputs, floor, ceiling, shares):
    """Step runs of one loop that reach an OTA rail one substep at a time, clipping their outputs.

    state (5, k), inputs (4, k). Returns the end state and out1 then out2 at each substep (2 m, k).
    """
    step = segment.substep[group]
    held = segment.substep_inputs[group] @ inputs
    substeps = segment.outputs.shape[1] // 2
    outputs = numpy.empty((2 * substeps, state.shape[1]))
    for index in range(substeps):
        state = step @ state + held
        moved = numpy.clip(state[[OUT1, OUT2]], floor[:, None], ceiling[:, None]) - state[[OUT1, OUT2]]
        state = state + shares.T @ moved
        outputs[index], outputs[substeps + index] = state[OUT1], state[OUT2]
    return state, outputs
