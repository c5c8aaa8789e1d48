#!/usr/bin/env python3
"""Recovery bench: the transistor macro from the settled state at +2 g with the integrator 40 mV off."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import loop as loopbench  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from model import measure  # noqa: E402

ACCEL_G = 2.0
OFFSET = 0.04  # differential, V
CYCLES = 64
TRANSFER = 1950e-9  # the integrator output is valid from 1940 ns until the next phi_fb


def offset_state(settled, offset):
    state = settled.copy()
    state.integrator = state.integrator + offset
    return state


def model_errors(nominal, settled, cycles):
    """Half the difference of the integrator between runs started 40 mV above and below the settled state."""
    simulator = loopmodel.Simulator(nominal)
    runs = []
    for sign in (1, -1):
        _, trace = simulator.run(ACCEL_G, cycles, offset_state(settled, sign * OFFSET), record=("integrator",))
        runs.append(trace["integrator"][:, 0])
    return (runs[0] - runs[1]) / 2


def transistor_integrator(settings, bias, state, name, cycles, chunk):
    folder = settings["folder"] / name
    folder.mkdir(exist_ok=True)
    conditions = loopbench.initial_conditions(state, settings["vdd"], bias)
    chunks, _, reruns = loopbench.simulate(folder, settings, conditions, cycles, chunk)
    waves = loopbench.joined_waveforms(chunks, chunk)
    instants = TRANSFER + loopbench.PERIOD * np.arange(cycles)
    integrator = measure.sample(waves["time"], waves["v(xdut.i_p)"] - waves["v(xdut.i_n)"], instants)
    return integrator, reruns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--chunk", type=int, default=loopbench.CHUNK)
    arguments = parser.parse_args()
    settings = loopbench.corner_settings()
    nominal = loopmodel.Loop(vrail=settings["vrail"])
    settled = loopmodel.settle(nominal, ACCEL_G, loopbench.SETTLE_CYCLES)
    model_error = model_errors(nominal, settled, arguments.cycles)

    # both signs, so that the settled value and its ripple drop out of the difference
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bias = loopbench.bias_points(settings["folder"], settings)
    runs, reruns = [], 0
    for sign, name in ((1, "above"), (-1, "below")):
        integrator, count = transistor_integrator(settings, bias, offset_state(settled, sign * OFFSET), name,
                                                  arguments.cycles, arguments.chunk)
        runs.append(integrator)
        reruns += count
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    error = (runs[0] - runs[1]) / 2

    rate = measure.decay_rate(error)
    model_rate = measure.decay_rate(model_error)
    print(f"rate_ratio = {rate / model_rate:.4f}")
    print(f"rate_per_cycle = {rate:.6g}")
    print(f"model_rate_per_cycle = {model_rate:.6g}")
    print(f"error_first_mv = {error[0] * 1e3:.3f}")
    print(f"error_last_mv = {error[-1] * 1e3:.3f}")
    print(f"model_error_last_mv = {model_error[-1] * 1e3:.3f}")
    print(f"settled_integrator_mv = {(runs[0][-1] + runs[1][-1]) / 2 * 1e3:.3f}")
    print(f"model_settled_integrator_mv = {settled.integrator[0] * 1e3:.3f}")
    print(f"recovery_reruns = {reruns}")
    print(f"recovery_cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")


if __name__ == "__main__":
    main()
