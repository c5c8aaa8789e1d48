"""The loop model with its errors and noise, from the block values measured at one corner."""

from dataclasses import replace

import numpy as np

from model import loop

KP_NAMES = tuple(f"kp_{code}" for code in range(4))
INTEGRATOR_NAMES = tuple(f"i_gain_{code}" for code in range(4))
PULSE_NAMES = tuple(f"fb_{electrode}_{part}_v2s_{bit}" for electrode in ("ep", "en") for part in ("fb", "rest")
                    for bit in (0, 1))
REQUIRED = ("ca_gain", "ca_offset_v", "ca_bit_error_v", *KP_NAMES, "lead", "p_offset_v", *INTEGRATOR_NAMES,
            "i_leak", "i_clamp_v", "cmp_weight", "cmp_offset_v", "cmp_hysteresis_v", *PULSE_NAMES,
            "ca_vn_100k", "ca_sense_crossover_hz")

# sense-phase feedback factor of the charge amplifier: Cint against sensor, Cref and pad
SENSE_FEEDBACK = 0.10


class FitError(ValueError):
    pass


def check(values):
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise FitError(f"block values missing: {', '.join(missing)}")
    def finite(value):
        try:
            return bool(np.isfinite(float(value)))
        except (TypeError, ValueError):
            return False

    bad = [name for name in REQUIRED if not finite(values[name])]
    if bad:
        raise FitError(f"block values not finite: {', '.join(bad)}")
    if float(values["i_clamp_v"]) < 0:
        raise FitError("the integrator clamp is negative")


def pulse(values, timing):
    """Mean squared gap voltages of each bit from the measured integrals of the squared gap voltage."""
    rest = timing.period - timing.feedback_end

    def pair(electrode, part, duration):
        return tuple(float(values[f"fb_{electrode}_{part}_v2s_{bit}"]) / duration for bit in (0, 1))

    return loop.Pulse(pair("ep", "fb", timing.feedback_end), pair("en", "fb", timing.feedback_end),
                      pair("ep", "rest", rest), pair("en", "rest", rest))


def noise(values, nominal, temperature_c):
    """Noise a cycle. Brownian: the damping's thermal force held over each cycle, sqrt(fs/2) of its density.
    Charge amplifier: the OTA's input noise times the noise gain 1/beta over the closed-loop bandwidth
    (pi/2 of the sense crossover), taken twice by the correlated double sampling. Integrator: 2kT/C3."""
    kelvin = temperature_c + 273.15
    period = nominal.timing.period
    force = nominal.sensor.brownian_force(kelvin) * np.sqrt(1 / (2 * period))
    bandwidth = np.pi / 2 * float(values["ca_sense_crossover_hz"])
    sample = np.sqrt(2) * float(values["ca_vn_100k"]) / SENSE_FEEDBACK * np.sqrt(bandwidth)
    c3 = nominal.c3
    integrator = np.sqrt(2 * loop.BOLTZMANN * kelvin / c3)
    return loop.Noise(float(force), float(sample), float(integrator))


def fitted_loop(values, vrail, temperature_c, kp_code=1, ki_code=3):
    """The loop at the given codes with every fitted error; noise as measured, switched off by
    replace(result, noise=loop.Noise())."""
    check(values)
    nominal = loop.Loop(vrail=vrail)
    c4 = nominal.c4
    kp_codes = tuple(float(values[name]) for name in KP_NAMES)
    c3_codes = tuple(float(values[name]) * c4 for name in INTEGRATOR_NAMES)
    fitted = replace(
        nominal,
        ca_gain=float(values["ca_gain"]),
        ca_offset=float(values["ca_offset_v"]),
        ca_bit_error=float(values["ca_bit_error_v"]),
        lead=float(values["lead"]),
        p_offset=float(values["p_offset_v"]),
        leak=float(values["i_leak"]),
        clamp=float(values["i_clamp_v"]),
        weight=float(values["cmp_weight"]),
        comparator_offset=-float(values["cmp_offset_v"]),
        hysteresis=float(values["cmp_hysteresis_v"]),
        kp_codes=kp_codes,
        c3_codes=c3_codes,
        pulse=pulse(values, nominal.timing),
    )
    fitted = loop.with_codes(fitted, kp_code, ki_code)
    return replace(fitted, noise=noise(values, fitted, temperature_c))


def nominal_values(vrail=2.5):
    """Block values of the nominal design, the first model's: useful as a reference and in tests."""
    ideal = loop.Pulse.ideal(vrail)
    timing = loop.Timing()
    rest = timing.period - timing.feedback_end
    values = {"ca_gain": 1.0, "ca_offset_v": 0.0, "ca_bit_error_v": 0.0, "lead": 1.5, "p_offset_v": 0.0,
              "i_leak": 0.0, "i_clamp_v": 1.0, "cmp_weight": 0.25, "cmp_offset_v": 0.0, "cmp_hysteresis_v": 0.0,
              "ca_vn_100k": 15e-9, "ca_sense_crossover_hz": 5e6}
    values.update({name: gain for name, gain in zip(KP_NAMES, loop.KP_CODES)})
    values.update({name: c3 / 4e-12 for name, c3 in zip(INTEGRATOR_NAMES, loop.C3_CODES)})
    for electrode, feedback, rest_square in (("ep", ideal.ep_feedback, ideal.ep_rest),
                                             ("en", ideal.en_feedback, ideal.en_rest)):
        for bit in (0, 1):
            values[f"fb_{electrode}_fb_v2s_{bit}"] = feedback[bit] * timing.feedback_end
            values[f"fb_{electrode}_rest_v2s_{bit}"] = rest_square[bit] * rest
    return values
