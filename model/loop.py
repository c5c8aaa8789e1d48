"""Discrete-time model of the force-feedback loop around the continuous-time sensor."""

from dataclasses import dataclass, field, replace

import numpy as np

GRAVITY = 9.80665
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
        gap_p, gap_n, c0_p, c0_n = self.rest_caps()
        pull_p = -0.5 * v_ep**2 * c0_p * gap_p / (gap_p + x) ** 2
        pull_n = 0.5 * v_en**2 * c0_n * gap_n / (gap_n - x) ** 2
        return pull_p + pull_n


@dataclass(frozen=True)
class Timing:
    """Segment boundaries of one cycle in seconds; each electrode state holds over a segment."""

    period: float = 2e-6
    feedback_end: float = 1.02e-6  # phi_fb plus the 20 ns the electrode floats at its drive level
    sense_start: float = 1.22e-6
    sample: float = 1.70e-6


@dataclass(frozen=True)
class Loop:
    vrail: float = 2.5
    cint: float = 1e-12
    ca_gain: float = 1.0  # transistor charge amplifier against the ideal vrail / Cint
    kp: float = 1.0
    lead: float = 1.0
    c3: float = 24e-15
    c4: float = 4e-12
    weight: float = 0.25
    clamp: float = 1.0  # differential integrator output limit, V
    p_only: bool = False
    comparator_offset: float = 0.0  # referred to the P input, V
    ca_offset: float = 0.0  # at the CA output, V
    sensor: Sensor = field(default_factory=Sensor)
    timing: Timing = field(default_factory=Timing)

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

    def run(self, accel_g, cycles, state=None, record=()):
        """Run whole cycles. accel_g is a scalar or one value per parallel run.

        Returns the final State and a dict of per-cycle arrays (cycles x runs): 'bit' always,
        plus any of 'x', 'sample', 'integrator', 'p' named in record.
        """
        loop = self.loop
        sensor = loop.sensor
        accel = np.atleast_1d(np.asarray(accel_g, dtype=float))
        state = State.rest(accel.size) if state is None else state.copy()
        external = sensor.mass * GRAVITY * accel
        vrail, vcmi = loop.vrail, loop.vcmi
        trace = {name: np.empty((cycles, accel.size)) for name in record}
        bits = np.empty((cycles, accel.size), dtype=bool)
        x, v = state.x, state.v

        for cycle in range(cycles):
            # feedback: bit 1 pulls towards ep
            v_ep = np.where(state.bit, vrail, 0.0)
            v_en = np.where(state.bit, 0.0, vrail)
            if "x" in trace:
                trace["x"][cycle] = x
            force = external + sensor.electrostatic_force(x, v_ep, v_en)
            x, v = self._segment(0, x, v, force)

            # reset: electrodes at vcmi, mass at vss
            force = external + sensor.electrostatic_force(x, vcmi, vcmi)
            x, v = self._segment(1, x, v, force)

            # sense: mass at vrail, electrodes held at vcmi by the charge amplifier
            force = external + sensor.electrostatic_force(x, vcmi - vrail, vcmi - vrail)
            x, v = self._segment(2, x, v, force)
            sample = loop.ca_output(x)
            force = external + sensor.electrostatic_force(x, vcmi - vrail, vcmi - vrail)
            x, v = self._segment(3, x, v, force)

            # P with lead, auto-zeroed integrator, comparator
            proportional = loop.kp * ((1 + loop.lead) * sample - loop.lead * state.held_sample)
            if loop.p_only:
                integrator = np.zeros_like(sample)
            else:
                integrator = np.clip(state.integrator + loop.c3 / loop.c4 * sample, -loop.clamp, loop.clamp)
            bit = proportional + loop.weight * integrator + loop.comparator_offset > 0

            state = State(x, v, integrator, sample, bit)
            bits[cycle] = bit
            if "sample" in trace:
                trace["sample"][cycle] = sample
            if "integrator" in trace:
                trace["integrator"][cycle] = integrator
            if "p" in trace:
                trace["p"][cycle] = proportional

        trace["bit"] = bits
        return state, trace


def full_scale_g(loop):
    """Acceleration balanced by density 1, from the mean force of the real pulse at x = 0."""
    sensor, timing = loop.sensor, loop.timing
    pull = -sensor.electrostatic_force(0.0, loop.vrail, 0.0)
    return pull * timing.feedback_end / timing.period / (sensor.mass * GRAVITY)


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
    """Start from rest and run until the integral path has settled; returns the state."""
    state, _ = Simulator(loop).run(accel_g, cycles)
    return state


def with_codes(loop, kp_code=1, ki_code=3, p_only=False):
    return replace(loop, kp=KP_CODES[kp_code], c3=C3_CODES[ki_code], p_only=p_only)
