#!/usr/bin/env python3
"""Model bench: the loop model fitted from block simulations at this corner, then its long runs."""

import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import blocks  # noqa: E402
import corner  # noqa: E402
from model import fit, measure  # noqa: E402
from model import loop as loopmodel  # noqa: E402

PERIOD = 2e-6
FULL_SCALE_G = 4.0
LEVELS = np.linspace(-4.0, 4.0, 17)
SETTLE = 5000  # 10 ms from rest; the integral path settles in about 3 ms at the default codes
RECORDS = (25000, 100000)  # 50 ms and 200 ms, the last cycles of one run
DISPLACEMENT_CYCLES = 25000  # 50 ms at +4 g from rest
DISPLACEMENT_G = 4.0
SEEDS = (11, 12, 13, 14)
SINE_HZ = 55.0  # on a bin of the 200 ms record, with its harmonics above the band
BAND_HZ = 100.0
TONE_G = 2.0
TONE_CYCLES = 8192
OVERLOAD_G = 8.0
OVERLOAD_CYCLES = 2500  # 5 ms
RECOVERY_CYCLES = 15000
# Output-referred sigma of the CA offset after CDS in the ten-sample mismatch run at tt (203.5 uV at the OTA
# input, 2.0 mV at the CA output). The fitted model has no mismatch, so the bench adds it in each sign.
MISMATCH_SIGMA = 2.0e-3


def level_runs(fitted):
    """Every level with and without the integral path, and a full-scale sine with it, in one batch."""
    count = LEVELS.size
    cycles = SETTLE + RECORDS[-1]
    time = np.arange(cycles) * PERIOD
    sine = FULL_SCALE_G * np.sin(2 * np.pi * SINE_HZ * time)
    accel = np.empty((cycles, 2 * count + 1))
    accel[:, :count] = LEVELS
    accel[:, count:2 * count] = LEVELS
    accel[:, -1] = sine
    p_only = np.array([False] * count + [True] * count + [False])
    batch = replace(fitted, p_only=p_only)
    seeds = [1000 + run for run in range(accel.shape[1])]
    _, trace = loopmodel.Simulator(batch).run(accel, cycles, seeds=seeds)
    return trace["bit"][SETTLE:]


def nonlinearity(bits, columns, record):
    densities = [measure.windowed_density(bits[-record:, column]) for column in columns]
    return measure.nonlinearity_ppm(LEVELS, densities, FULL_SCALE_G)


def displacement_runs(fitted):
    """50 ms at +4 g from rest: each seed with and without the integral path, then the mismatch sigma added
    to the CA offset in each sign, with and without it."""
    offsets = [fitted.ca_offset] * (2 * len(SEEDS))
    p_only = [False] * len(SEEDS) + [True] * len(SEEDS)
    seeds = list(SEEDS) * 2
    for sign in (1, -1):
        offsets += [fitted.ca_offset + sign * MISMATCH_SIGMA] * 2
        p_only += [False, True]
        seeds += [SEEDS[0]] * 2
    batch = replace(fitted, p_only=np.array(p_only), ca_offset=np.array(offsets))
    _, trace = loopmodel.Simulator(batch).run(np.full(len(seeds), DISPLACEMENT_G), DISPLACEMENT_CYCLES,
                                              record=("x",), seeds=seeds)
    x = trace["x"]
    count = len(SEEDS)
    ratios = [measure.displacement_ratio(x[:, run], x[:, count + run]) for run in range(count)]
    mismatch = [measure.displacement_ratio(x[:, 2 * count + 2 * side], x[:, 2 * count + 2 * side + 1])
                for side in range(2)]
    means = x.mean(axis=0)
    return ratios, mismatch, means[:count], means[count:2 * count]


def tone(quiet):
    state = loopmodel.settle(quiet, TONE_G)
    _, trace = loopmodel.Simulator(quiet).run(TONE_G, TONE_CYCLES, state)
    bits = trace["bit"][:, 0]
    return loopmodel.tone_period(bits), loopmodel.worst_window_error(bits)


def overload_recovery(quiet):
    """Cycles from the end of 5 ms at +8 g back at 0 g until the 128-cycle density is within 0.01 of where it
    settles; None when it has not within 30 ms."""
    state = loopmodel.settle(quiet, 0.0)
    accel = np.zeros((OVERLOAD_CYCLES + RECOVERY_CYCLES, 1))
    accel[:OVERLOAD_CYCLES] = OVERLOAD_G
    _, trace = loopmodel.Simulator(quiet).run(accel, accel.shape[0], state)
    after = trace["bit"][OVERLOAD_CYCLES:, 0]
    return measure.recovery_cycles(after, after[-4096:].mean())


def figures(values, vrail, temperature_c):
    fitted = fit.fitted_loop(values, vrail, temperature_c)
    quiet = replace(fitted, noise=loopmodel.Noise())
    result = {}

    count = LEVELS.size
    bits = level_runs(fitted)
    for record in RECORDS:
        milliseconds = round(record * PERIOD * 1e3)
        result[f"nonlinearity_{milliseconds}ms_ppm"] = nonlinearity(bits, range(count), record)
        result[f"nonlinearity_p_only_{milliseconds}ms_ppm"] = nonlinearity(bits, range(count, 2 * count), record)
    longest = round(RECORDS[-1] * PERIOD * 1e3)
    result["nonlinearity_ppm"] = result[f"nonlinearity_{longest}ms_ppm"]
    result["nonlinearity_p_only_ppm"] = result[f"nonlinearity_p_only_{longest}ms_ppm"]
    result["dynamic_range_db"] = measure.dynamic_range_db(bits[:, -1], PERIOD, SINE_HZ, BAND_HZ)

    ratios, mismatch, mean_pi, mean_p = displacement_runs(fitted)
    result["displacement_ratio"] = max(ratios)
    for seed, ratio, pi, p in zip(SEEDS, ratios, mean_pi, mean_p):
        result[f"displacement_ratio_seed{seed}"] = ratio
        result[f"mean_x_pi_seed{seed}_nm"] = pi * 1e9
        result[f"mean_x_p_only_seed{seed}_nm"] = p * 1e9
    result["displacement_ratio_mismatch_plus"] = mismatch[0]
    result["displacement_ratio_mismatch_minus"] = mismatch[1]

    period, window_error = tone(quiet)
    result["tone_period_cycles"] = period
    result["window_error"] = window_error
    # a loop that has not recovered within the record says so, and gives no time
    recovered = overload_recovery(quiet)
    result["overload_recovered"] = float(recovered is not None)
    if recovered is not None:
        result["overload_recovery_ms"] = recovered * PERIOD * 1e3

    for kp_code, kp in enumerate(fitted.kp_codes):
        for ki_code, c3 in enumerate(fitted.c3_codes):
            corner_hz = loopmodel.with_codes(fitted, kp_code, ki_code).integral_corner_hz()
            result[f"corner_kp{kp_code}_ki{ki_code}_hz"] = corner_hz

    # w C3 / C4 against the design's 1/4 x 6 fF / 4 pF a unit
    design = loopmodel.Loop(vrail=vrail)
    products = [fitted.weight * c3 / (design.weight * nominal)
                for c3, nominal in zip(fitted.c3_codes, design.c3_codes)]
    for ki_code, product in enumerate(products):
        result[f"integral_product_ki{ki_code}"] = product
    result["integral_product_min"] = min(products)
    result["integral_product_max"] = max(products)
    result["bit_error_mv"] = fitted.ca_bit_error * 1e3
    result["ca_output_offset_mv"] = values["ca_offset_v"] * 1e3
    result["full_scale_g"] = loopmodel.pulse_full_scale_g(fitted)
    result["noise_force_pn"] = fitted.noise.force * 1e12
    result["noise_sample_uv"] = fitted.noise.sample * 1e6
    result["noise_integrator_uv"] = fitted.noise.integrator * 1e6
    return result


def main():
    start = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    settings = corner.settings("model bench")
    values = blocks.measure(settings)
    for name in sorted(values):
        print(f"fit_{name} = {values[name]:.6g}")
    try:
        result = figures(values, settings["vrail"], settings["temp"])
    except (fit.FitError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    end = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = sum((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
                  for before, after in zip(start, end))
    print(f"cpu_min = {seconds / 60:.2f}")


if __name__ == "__main__":
    main()
