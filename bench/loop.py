#!/usr/bin/env python3
"""Loop bench: the transistor macro for 256 cycles at +2 g, started from the model's settled state."""

import argparse
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import blocks  # noqa: E402
import corner  # noqa: E402
import macro  # noqa: E402
from model import fit  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from model import measure  # noqa: E402

CYCLES = 256  # a shorter run, for design work only: --cycles
WINDOW = 128
READ_AT = 1985e-9  # bs is settled 15 ns after phi_cmp rises and holds until the next decision
FIRST_TRANSFER = 1950e-9
RESET_END = 1200e-9  # phi_rst starts to fall; vcmi has just taken the Cref reset charge


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def parting_cycle(bits, model_bits):
    """First cycle at which two bitstreams differ; their length when they never do."""
    differ = np.flatnonzero(np.asarray(bits) != np.asarray(model_bits))
    return int(differ[0]) if differ.size else len(bits)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--chunk", type=int, default=macro.CHUNK)
    arguments = parser.parse_args()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    cycles, chunk = arguments.cycles, arguments.chunk
    window = min(WINDOW, cycles // 2)
    settings = corner.settings("loop bench")
    folder = settings["folder"]

    # model fitted at this corner, noise off: settle, then the same cycles from the same state
    values = blocks.measure(settings)
    fitted = fit.fitted_loop(values, settings["vrail"], settings["temp"], kp_code=macro.KP_CODE,
                             ki_code=macro.KI_CODE)
    quiet = replace(fitted, noise=loopmodel.Noise())
    settled = loopmodel.settle(quiet, macro.ACCEL_G, macro.SETTLE_CYCLES)
    _, trace = loopmodel.Simulator(quiet).run(macro.ACCEL_G, cycles, settled, record=("integrator", "p"))
    model_bits = trace["bit"][:, 0]
    fitted_at = resource.getrusage(resource.RUSAGE_CHILDREN)

    # transistors from the same state
    bias = macro.bias_points(folder, settings)
    conditions = macro.initial_conditions(settled, settings["vdd"], bias)
    chunks, cpu_seconds, reruns = macro.simulate(folder, settings, conditions, cycles, chunk)

    waves = macro.joined_waveforms(chunks, chunk)
    time = waves["time"]
    bits = measure.bitstream(time, waves["v(bs)"], READ_AT, macro.PERIOD, cycles, macro.VDDD)
    density = measure.density(bits[-window:])
    model_density = measure.density(model_bits[-window:])
    supplies = [(np.full_like(time, settings["vdd"]), waves["i(vdd_src)"]),
                (np.full_like(time, settings["vrail"]), waves["i(vrail_src)"]),
                (np.full_like(time, macro.VDDD), waves["i(vddd_src)"]),
                (waves["v(iref)"], -waves["i(viref_meter)"])]
    # The run covers whole cycles from -LEAD. The chunks' time offsets add up to its length only to within
    # rounding, so the last point can fall an ulp short of it.
    begin, end = -macro.LEAD, cycles * macro.PERIOD - macro.LEAD
    if time[-1] < end - 1e-9 * macro.PERIOD * cycles:
        fail(f"the joined run ends at {time[-1]:.9g} s, short of {end:.9g} s")
    begin, end = max(begin, time[0]), min(end, time[-1])
    power = measure.mean_power(time, supplies, begin, end)
    first = [FIRST_TRANSFER]
    integrator = measure.sample(time, waves["v(xdut.i_p)"] - waves["v(xdut.i_n)"], first)[0]
    proportional = measure.sample(time, waves["v(xdut.p_p)"] - waves["v(xdut.p_n)"], first)[0]
    displacement = measure.mean_displacement(time, waves["v(sx)"], begin, end)
    last = (cycles - 1) * macro.PERIOD
    references = {name: (measure.time_average(time, waves[f"v(xdut.{name})"], last - macro.LEAD, end),
                         measure.sample(time, waves[f"v(xdut.{name})"], [last + RESET_END])[0])
                  for name in ("vcm", "vcmi")}

    print(f"density = {density:.6f}")
    print(f"model_density = {model_density:.6f}")
    print(f"density_agreement = {abs(density - model_density):.6f}")
    print(f"density_all_cycles = {measure.density(bits):.6f}")
    print(f"model_density_all_cycles = {measure.density(model_bits):.6f}")
    print(f"parting_cycle = {parting_cycle(bits, model_bits)}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"integrator_first_mv = {integrator * 1e3:.3f}")
    print(f"model_integrator_first_mv = {trace['integrator'][0, 0] * 1e3:.3f}")
    print(f"p_first_mv = {proportional * 1e3:.3f}")
    print(f"model_p_first_mv = {trace['p'][0, 0] * 1e3:.3f}")
    print(f"mean_x_nm = {displacement:.4f}")
    print(f"model_settled_x_nm = {settled.x[0] * 1e9:.4f}")
    for name, (mean, reset_end) in references.items():
        print(f"{name}_mean_last_cycle = {mean:.4f}")
        print(f"{name}_reset_end_last_cycle = {reset_end:.4f}")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)

    def minutes(before, after):
        return ((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)) / 60

    print(f"loop_cpu_s = {cpu_seconds:.1f}")
    print(f"loop_cpu_min = {minutes(fitted_at, end):.2f}")
    print(f"fit_cpu_min = {minutes(start, fitted_at):.2f}")
    print(f"cpu_min = {minutes(start, end):.2f}")
    print(f"loop_points_per_cycle = {time.size / cycles:.0f}")
    print(f"loop_reruns = {reruns}")


if __name__ == "__main__":
    try:
        main()
    except (macro.MacroError, blocks.BlockError) as error:
        fail(str(error))
