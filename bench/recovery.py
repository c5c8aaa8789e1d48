#!/usr/bin/env python3
"""Recovery bench: the transistor macro from the settled state at +2 g with the integrator 40 mV off, once on
each side."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import corner  # noqa: E402
import macro  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from model import measure  # noqa: E402

OFFSET = 0.04  # differential, V
CYCLES = 32
TRANSFER = 1950e-9  # the integrator output is valid from 1940 ns until the next phi_fb


def fail(message):
    print(f"recovery bench: {message}", file=sys.stderr)
    sys.exit(1)


def offset_state(settled, offset):
    state = settled.copy()
    state.integrator = state.integrator + offset
    return state


def model_integrator(nominal, state, cycles):
    _, trace = loopmodel.Simulator(nominal).run(macro.ACCEL_G, cycles, state, record=("integrator",))
    return trace["integrator"][:, 0]


def transistor_integrator(settings, bias, state, name, cycles, chunk):
    folder = settings["folder"] / name
    folder.mkdir(exist_ok=True)
    conditions = macro.initial_conditions(state, settings["vdd"], bias)
    chunks, _, reruns = macro.simulate(folder, settings, conditions, cycles, chunk)
    waves = macro.joined_waveforms(chunks, chunk)
    instants = TRANSFER + macro.PERIOD * np.arange(cycles)
    integrator = measure.sample(waves["time"], waves["v(xdut.i_p)"] - waves["v(xdut.i_n)"], instants)
    return integrator, reruns


def fallback_logs(folder):
    """The simulation logs of a run whose operating point came from ngspice's transient fallback. A run that left
    no log of its bias point or chunks fails."""
    logs = [folder / "bias.log", *sorted(folder.glob("*/chunk*.log"))]
    if not all(path.is_file() for path in logs) or len(logs) < 2:
        raise FileNotFoundError(f"no bias point or chunk log in {folder}")
    return [path for path in logs if "transient op" in path.read_text(errors="replace").lower()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--chunk", type=int, default=macro.CHUNK)
    arguments = parser.parse_args()
    settings = corner.settings("recovery bench")
    nominal = loopmodel.Loop(vrail=settings["vrail"])
    settled = loopmodel.settle(nominal, macro.ACCEL_G, macro.SETTLE_CYCLES)
    model_error = (model_integrator(nominal, offset_state(settled, OFFSET), arguments.cycles)
                   - model_integrator(nominal, offset_state(settled, -OFFSET), arguments.cycles)) / 2

    # Two transistor runs, 40 mV above and below the model's settled integrator; the error is half their
    # difference. The transistor loop's own equilibrium sits a little away from the model's (a few nm of
    # displacement at fast_cold), so each run also drifts towards it, by the same amount in both; the
    # difference cancels that drift, which one run measured against the model's trajectory would read as
    # part of the decay.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bias = macro.bias_points(settings["folder"], settings)
    above, reruns_above = transistor_integrator(settings, bias, offset_state(settled, OFFSET), "above",
                                                arguments.cycles, arguments.chunk)
    below, reruns_below = transistor_integrator(settings, bias, offset_state(settled, -OFFSET), "below",
                                                arguments.cycles, arguments.chunk)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        fallback = fallback_logs(settings["folder"])
    except FileNotFoundError as missing:
        fail(str(missing))
    if fallback:
        fail(f"an operating point needed ngspice's transient fallback, see {fallback[0]}")
    error = (above - below) / 2
    reruns = reruns_above + reruns_below

    rate = measure.decay_rate(error)
    model_rate = measure.decay_rate(model_error)
    print(f"rate_ratio = {rate / model_rate:.4f}")
    print(f"rate_per_cycle = {rate:.6g}")
    print(f"model_rate_per_cycle = {model_rate:.6g}")
    print(f"error_first_mv = {error[0] * 1e3:.3f}")
    print(f"error_last_mv = {error[-1] * 1e3:.3f}")
    print(f"model_error_last_mv = {model_error[-1] * 1e3:.3f}")
    print(f"integrator_above_last_mv = {above[-1] * 1e3:.3f}")
    print(f"integrator_below_last_mv = {below[-1] * 1e3:.3f}")
    print(f"drift_mv = {((above[-1] + below[-1]) - (above[0] + below[0])) / 2 * 1e3:.3f}")
    print(f"recovery_reruns = {reruns}")
    print(f"recovery_cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_min = {(own.ru_utime + own.ru_stime + after.ru_utime + after.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except macro.MacroError as error:
        fail(str(error))
