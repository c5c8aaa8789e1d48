"""Discrete-time model of the force-feedback loop around the continuous-time sensor."""

from dataclasses import dataclass, field, replace

import numpy as np

GRAVITY = 9.80665
BOLTZMANN = 1.380649e-23
KP_CODES = (0.5, 1.0, 2.0, 4.0)
C3_CODES = (6e-15, 12e-15, 18e-15, 24e-15)


@dataclass(frozen=True)
class Sensor:
    gap: float = 2.0e-6
    c0: float = 2.5e-12
    cfixed: float = 0.5e-12
    mass: float = 33.2e-9
    spring: float = 11.8
    damping: float = 1.25e-3
    gap_asymmetry: float = 0.0
    c_mismatch: float = 0.0

    def rest_caps(self):
        gap_p = self.gap * (1 + self.gap_asymmetry)
        gap_n = self.gap * (1 - self.gap_asymmetry)
        c0_p = self.c0 * (1 + 0.5 * self.c_mismatch) * self.gap / gap_p
        c0_n = self.c0 * (1 - 0.5 * self.c_mismatch) * self.gap / gap_n
        return gap_p, gap_n, c0_p, c0_n

    def caps(self, x):
        gap_p, gap_n, c0_p, c0_n = self.rest_caps()
        return c0_p * gap_p / (gap_p + x), c0_n * gap_n / (gap_n - x)

    def electrostatic_force(self, x, v_ep, v_en):
        """Force towards en (+x) from the voltages across each electrode gap."""
        return self.force_from_squares(x, np.square(v_ep), np.square(v_en))

    def force_from_squares(self, x, square_ep, square_en):
        """The same from the squared gap voltages, which is all the force depends on."""
        gap_p, gap_n, c0_p, c0_n = self.rest_caps()
        pull_p = -0.5 * square_ep * c0_p * gap_p / (gap_p + x) ** 2
        pull_n = 0.5 * square_en * c0_n * gap_n / (gap_n - x) ** 2
        return pull_p + pull_n

    def brownian_force(self, temperature):
        """One-sided density of the damping's thermal force, N/rtHz."""
        return np.sqrt(4 * BOLTZMANN * temperature * self.damping)


@dataclass(frozen=True)
class Timing:
    """Segment boundaries of one cycle in seconds; each electrode state holds over a segment."""

    period: float = 2e-6
    feedback_end: float = 1.02e-6  # phi_fb plus the 20 ns the electrode floats at its drive level
    sense_start: float = 1.22e-6
    sample: float = 1.70e-6


@dataclass(frozen=True)
class Pulse:
    """Mean squared voltage across each electrode gap, as (bit 0, bit 1) pairs, over the feedback segment and
    over the rest of the cycle. The nominal pulse is the ideal drive: the rail for bit 1 on ep, and vcmi and
    vcmi - vrail (equal in square) in reset and sense."""

    ep_feedback: tuple = (0.0, 6.25)
    en_feedback: tuple = (6.25, 0.0)
    ep_rest: tuple = (1.5625, 1.5625)
    en_rest: tuple = (1.5625, 1.5625)

    @classmethod
    def ideal(cls, vrail):
        rest = (vrail / 2) ** 2
        return cls((0.0, vrail**2), (vrail**2, 0.0), (rest, rest), (rest, rest))


@dataclass(frozen=True)
class Noise:
    """Noise per cycle: the Brownian force held over the cycle (rms, N), the charge amplifier's sample
    (rms, V, into both paths) and the integrator's own sampling (rms, V at the CA output)."""

    force: float = 0.0
    sample: float = 0.0
    integrator: float = 0.0

    @property
    def off(self):
        return self.force == 0 and self.sample == 0 and self.integrator == 0


@dataclass(frozen=True)
class Loop:
    vrail: float = 2.5
    cint: float = 1e-12
    ca_gain: float = 1.0  # transistor charge amplifier against the ideal vrail / Cint
    ca_offset: float = 0.0  # at the CA output, V; one value or one per run
    ca_bit_error: float = 0.0  # sample after a bit-1 feedback less that after bit 0, V
    kp: float = 1.0
    lead: float = 1.5  # CA / (CM - CA) in p_half
    p_offset: float = 0.0  # at the P output, V
    c3: float = 24e-15
    c4: float = 4e-12
    leak: float = 0.0  # share of the integrator output lost a cycle, 1 / DC gain
    weight: float = 0.25
    clamp: float = 1.0  # differential integrator output limit, V
    p_only: bool = False  # one value or one per run
    comparator_offset: float = 0.0  # referred to the P input, V
    hysteresis: float = 0.0  # threshold after a held 1 less that after a held 0, V
    kp_codes: tuple = KP_CODES
    c3_codes: tuple = C3_CODES
    pulse: Pulse = None
    noise: Noise = field(default_factory=Noise)
    sensor: Sensor = field(default_factory=Sensor)
    timing: Timing = field(default_factory=Timing)

    def __post_init__(self):
        if self.pulse is None:
            object.__setattr__(self, "pulse", Pulse.ideal(self.vrail))

    @property
    def vcmi(self):
        return self.vrail / 2

    def ca_output(self, x):
        cap_p, cap_n = self.sensor.caps(x)
        return self.ca_gain * (cap_n - cap_p) * self.vrail / self.cint + self.ca_offset

    def integral_corner_hz(self):
        return self.weight * self.c3 / self.c4 / self.timing.period / (2 * np.pi * self.kp)


@dataclass
class State:
    """Everything that outlives a cycle, taken at the start of a cycle (rise of phi_fb)."""

    x: np.ndarray  # displacement, m
    v: np.ndarray  # velocity, m/s
    integrator: np.ndarray  # differential integrator output, V
    held_sample: np.ndarray  # last cycle's CA sample, held on the lead capacitor, V
    bit: np.ndarray  # bit that drives this cycle's feedback

    @classmethod
    def rest(cls, count=1):
        zeros = np.zeros(count)
        return cls(zeros.copy(), zeros.copy(), zeros.copy(), zeros.copy(), np.zeros(count, dtype=bool))

    def copy(self):
        return State(self.x.copy(), self.v.copy(), self.integrator.copy(),
                     self.held_sample.copy(), self.bit.copy())


def _transition(sensor, duration):
    """Exact step of m x'' + b x' + k x = F over duration with F held: (A, B) with s' = A s + B F."""
    system = np.array([[0.0, 1.0], [-sensor.spring / sensor.mass, -sensor.damping / sensor.mass]])
    values, vectors = np.linalg.eig(system)
    propagator = (vectors @ np.diag(np.exp(values * duration)) @ np.linalg.inv(vectors)).real
    forcing = np.linalg.solve(system, propagator - np.eye(2)) @ np.array([0.0, 1.0 / sensor.mass])
    return propagator, forcing


class _NoiseSource:
    """Unit normal draws, one stream a run from its own seed, drawn a block of cycles at a time."""

    BLOCK = 4096

    def __init__(self, seeds, channels):
        self.generators = [np.random.default_rng(seed) for seed in seeds]
        self.channels = channels
        self.block = None
        self.next = self.BLOCK

    def draw(self):
        if self.next == self.BLOCK:
            draws = [generator.standard_normal((self.BLOCK, self.channels)) for generator in self.generators]
            self.block = np.stack(draws, axis=1)
            self.next = 0
        row = self.block[self.next]
        self.next += 1
        return row.T


class Simulator:
    def __init__(self, loop):
        self.loop = loop
        timing = loop.timing
        edges = [0.0, timing.feedback_end, timing.sense_start, timing.sample, timing.period]
        self.steps = [_transition(loop.sensor, stop - start) for start, stop in zip(edges[:-1], edges[1:])]

    def _segment(self, index, x, v, force):
        propagator, forcing = self.steps[index]
        x_new = propagator[0, 0] * x + propagator[0, 1] * v + forcing[0] * force
        v_new = propagator[1, 0] * x + propagator[1, 1] * v + forcing[1] * force
        return x_new, v_new

    def run(self, accel_g, cycles, state=None, record=(), seeds=None):
        """Run whole cycles.

        accel_g is a scalar, one value a run, or a (cycles x runs) array. With the loop's noise on, seeds gives
        one seed a run. Returns the final State and a dict of per-cycle arrays (cycles x runs): 'bit' always,
        plus any of 'x', 'sample', 'integrator', 'p' named in record.
        """
        loop = self.loop
        sensor = loop.sensor
        pulse = loop.pulse
        accel = np.asarray(accel_g, dtype=float)
        runs = accel.shape[-1] if accel.ndim else 1
        if accel.ndim == 2 and accel.shape[0] != cycles:
            raise ValueError("a time-varying acceleration needs one row a cycle")
        if accel.ndim < 2:
            accel = np.broadcast_to(accel, (runs,))
        state = State.rest(runs) if state is None else state.copy()
        noise = None
        if not loop.noise.off:
            if seeds is None or len(seeds) != runs:
                raise ValueError("a run with noise needs one seed a run")
            noise = _NoiseSource(seeds, 3)
        weight_force = sensor.mass * GRAVITY
        trace = {name: np.empty((cycles, runs)) for name in record}
        bits = np.empty((cycles, runs), dtype=bool)
        x, v = state.x, state.v
        squares = [(np.array(pair[0]), np.array(pair[1])) for pair in
                   (pulse.ep_feedback, pulse.en_feedback, pulse.ep_rest, pulse.en_rest)]
        hold_integrator = np.asarray(loop.p_only, dtype=bool)

        for cycle in range(cycles):
            external = weight_force * (accel[cycle] if accel.ndim == 2 else accel)
            draws = noise.draw() if noise is not None else None
            if draws is not None:
                external = external + loop.noise.force * draws[0]
            bit = state.bit
            ep_fb, en_fb, ep_rest, en_rest = (np.where(bit, one, zero) for zero, one in squares)
            if "x" in trace:
                trace["x"][cycle] = x

            # feedback: bit 1 pulls towards ep
            force = external + sensor.force_from_squares(x, ep_fb, en_fb)
            x, v = self._segment(0, x, v, force)

            # reset, sense up to the sample, rest of sense
            for index in (1, 2):
                force = external + sensor.force_from_squares(x, ep_rest, en_rest)
                x, v = self._segment(index, x, v, force)
            sample = loop.ca_output(x) + loop.ca_bit_error * (bit - 0.5)
            if draws is not None:
                sample = sample + loop.noise.sample * draws[1]
            force = external + sensor.force_from_squares(x, ep_rest, en_rest)
            x, v = self._segment(3, x, v, force)

            # P with lead, auto-zeroed integrator with leak and clamp, comparator with hysteresis
            proportional = loop.kp * ((1 + loop.lead) * sample - loop.lead * state.held_sample) + loop.p_offset
            integrator_input = sample if draws is None else sample + loop.noise.integrator * draws[2]
            integrator = np.clip((1 - loop.leak) * state.integrator + loop.c3 / loop.c4 * integrator_input,
                                 -loop.clamp, loop.clamp)
            integrator = np.where(hold_integrator, 0.0, integrator)
            threshold = loop.hysteresis * (bit - 0.5)
            decision = proportional + loop.weight * integrator + loop.comparator_offset - threshold > 0

            state = State(x, v, integrator, sample, decision)
            bits[cycle] = decision
            if "sample" in trace:
                trace["sample"][cycle] = sample
            if "integrator" in trace:
                trace["integrator"][cycle] = integrator
            if "p" in trace:
                trace["p"][cycle] = proportional

        trace["bit"] = bits
        return state, trace


def full_scale_g(loop):
    """Acceleration balanced by density 1, from the mean force of the nominal pulse at x = 0."""
    sensor, timing = loop.sensor, loop.timing
    pull = -sensor.electrostatic_force(0.0, loop.vrail, 0.0)
    return pull * timing.feedback_end / timing.period / (sensor.mass * GRAVITY)


def pulse_full_scale_g(loop):
    """The same from the loop's own pulse: half the force difference between the bits, over a cycle."""
    sensor, timing, pulse = loop.sensor, loop.timing, loop.pulse
    rest = timing.period - timing.feedback_end

    def mean_force(bit):
        feedback = sensor.force_from_squares(0.0, pulse.ep_feedback[bit], pulse.en_feedback[bit])
        others = sensor.force_from_squares(0.0, pulse.ep_rest[bit], pulse.en_rest[bit])
        return (feedback * timing.feedback_end + others * rest) / timing.period

    return (mean_force(0) - mean_force(1)) / 2 / (sensor.mass * GRAVITY)


def ideal_density(loop, accel_g):
    return 0.5 * (1 + accel_g / full_scale_g(loop))


def tone_period(bits):
    """Dominant period of a bitstream's limit cycle, in cycles, from its spectrum."""
    signal = np.asarray(bits, dtype=float)
    signal = signal - signal.mean()
    spectrum = np.abs(np.fft.rfft(signal * np.hanning(signal.size)))
    spectrum[:3] = 0
    peak = int(np.argmax(spectrum))
    if peak == 0 or spectrum[peak] == 0:
        raise ValueError("bitstream has no tone")
    return signal.size / peak


def worst_window_error(bits, window=128, reference=None):
    """Largest |window mean - reference| over every start phase; reference defaults to the long mean."""
    signal = np.asarray(bits, dtype=float)
    if signal.size < window:
        raise ValueError("bitstream shorter than one window")
    reference = signal.mean() if reference is None else reference
    sums = np.convolve(signal, np.ones(window), mode="valid")
    return float(np.max(np.abs(sums / window - reference)))


def settle(loop, accel_g, cycles=10000):
    """Start from rest and run until the integral path has settled, noise off; returns the state."""
    state, _ = Simulator(replace(loop, noise=Noise())).run(accel_g, cycles)
    return state


def with_codes(loop, kp_code=1, ki_code=3, p_only=False):
    return replace(loop, kp=loop.kp_codes[kp_code], c3=loop.c3_codes[ki_code], p_only=p_only)
