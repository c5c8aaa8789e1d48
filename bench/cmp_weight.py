#!/usr/bin/env python3
"""The comparator's weight by its decisions, with the real P and I stages driving it. It takes about 20 CPU
minutes a corner, so it is no sign-off bench: run it with the environment of a signoff run of the model bench."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import blocks  # noqa: E402
import corner  # noqa: E402

LEVELS = (-40e-3, -10e-3, 10e-3, 40e-3)
GUESS = 0.25
SPAN = 1e-3
ROUNDS = 6
CYCLES = 2


def fit_flips(integral, held, flips):
    """flip = threshold + hysteresis (held - 1/2) - w integral: (w, threshold, hysteresis)."""
    integral, held, flips = blocks._checked(integral, held, flips)
    if not np.all((held == 0) | (held == 1)):
        raise blocks.BlockError("a held bit is neither 0 nor 1")
    matrix = np.column_stack([-integral, held - 0.5, np.ones_like(flips)])
    weight, hysteresis, threshold = blocks._solve(matrix, flips, "decision")
    return weight, threshold, hysteresis


def deck_rows(folder, settings, bias, name, rows):
    """One instance of the stages fixture a row (P input, integrator level, held bit), CYCLES cycles with the
    same inputs; returns P, I and the bit of every row at each cycle's decision."""
    vdd = settings["vdd"]
    kp, ki = blocks.LOOP_CODES["kp"], blocks.LOOP_CODES["ki"]
    body = blocks.common_sources(settings, with_cmp_load=False) + [
        f"vkp1 kp1 0 {vdd * (kp // 2)}", f"vkp0 kp0 0 {vdd * (kp % 2)}",
        f"vki1 ki1 0 {vdd * (ki // 2)}", f"vki0 ki0 0 {vdd * (ki % 2)}", "vponly p_only 0 0",
        f"viin iin 0 {blocks.VCM}"]
    conditions, traces = [], []
    for index, (p_input, level, held) in enumerate(rows):
        instance = f"xdut{index}"
        body += [f"vpin_p{index} pin_p{index} 0 {blocks.stage_input([p_input] * CYCLES, 1)}",
                 f"vpin_n{index} pin_n{index} 0 {blocks.stage_input([p_input] * CYCLES, -1)}",
                 f"{instance} pin_p{index} pin_n{index} iin iin vdd vddd vrl vcm phi_fb phi_rst phi_sns phi_tr "
                 "phi_cmp kp1 kp0 ki1 ki0 p_only blocks_stages"]
        conditions += blocks.copy_conditions(instance, blocks.state(bit=bool(held), integrator=level, held=p_input),
                                             vdd, bias, blocks.without_charge_amplifier)
        traces += [f"v({instance}.{node})" for node in ("p_p", "p_n", "i_p", "i_n", "bit")]
    deck = blocks.write(folder, name, "stages", settings, body, conditions,
                        blocks.transient(CYCLES, traces, name))
    _, cpu = blocks.run(folder, deck)
    waves = blocks.waveforms(folder, name, traces)
    starts = blocks.cycle_start(np.arange(CYCLES))
    found = []
    for index in range(len(rows)):
        instance = f"xdut{index}"
        p = blocks.differential(waves, f"v({instance}.p_p)", f"v({instance}.p_n)", starts + blocks.DECISION)
        i = blocks.differential(waves, f"v({instance}.i_p)", f"v({instance}.i_n)", starts + blocks.DECISION)
        bit = blocks.at(waves, f"v({instance}.bit)", starts + blocks.PERIOD - 5e-9) > vdd / 2
        found.append((p, i, bit))
    return found, cpu


def bisect(folder, settings, bias, levels, guess, span, rounds):
    """Flip P output of each level and held bit by bisection of the P input over runs."""
    rows = [(level, held) for level in levels for held in (0, 1)]
    low = np.array([-guess * level - span for level, _ in rows])
    high = np.array([-guess * level + span for level, _ in rows])
    below = [None] * len(rows)
    above = [None] * len(rows)
    cpu = 0.0
    # the search follows the first cycle, whose held bit is the one set by .ic; the second cycle's decision, from
    # the first one's bit, is kept as a check
    for step in range(rounds):
        middle = (low + high) / 2
        found, seconds = deck_rows(folder, settings, bias, f"weight_{step}",
                                   [(x, level, held) for x, (level, held) in zip(middle, rows)])
        cpu += seconds
        for index, (p, i, bit) in enumerate(found):
            record = (middle[index], p[0], i[0], bool(bit[0]), p[1], i[1], bool(bit[1]))
            if bit[0]:
                high[index] = middle[index]
                above[index] = record
            else:
                low[index] = middle[index]
                below[index] = record
    return rows, below, above, cpu


def flip_points(rows, below, above):
    """The flip of each row as the mean P and I outputs of its last decisions on either side."""
    flips, integral, held = [], [], []
    for (level, bit), low, high in zip(rows, below, above):
        if low is None or high is None:
            raise blocks.BlockError(f"no flip inside the span at {level * 1e3:g} mV of I output after a held {bit}")
        flips.append((low[1] + high[1]) / 2)
        integral.append((low[2] + high[2]) / 2)
        held.append(bit)
    return flips, integral, held


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--guess", type=float, default=GUESS, help="expected weight, centre of the search")
    parser.add_argument("--span", type=float, default=SPAN, help="search either side of the guess (V of P input)")
    parser.add_argument("--rounds", type=int, default=ROUNDS)
    arguments = parser.parse_args()
    settings = corner.settings("comparator weight bench")
    folder = Path(settings["folder"]) / "weight"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bias, cpu = blocks.bias_points(folder, settings)
        rows, below, above, seconds = bisect(folder, settings, bias, LEVELS, arguments.guess, arguments.span,
                                             arguments.rounds)
        flips, integral, held = flip_points(rows, below, above)
        weight, threshold, hysteresis = fit_flips(integral, held, flips)
    except blocks.BlockError as error:
        print(f"comparator weight bench: {error}", file=sys.stderr)
        sys.exit(1)
    for (level, bit), low, high in zip(rows, below, above):
        print(json.dumps({"level_mv": level * 1e3, "held": bit, "below": low, "above": high}))
    print(f"weight_decisions = {weight:.6g}")
    print(f"threshold_v = {threshold:.6g}")
    print(f"hysteresis_v = {hysteresis:.6g}")
    print(f"cpu_s = {cpu + seconds:.1f}")


if __name__ == "__main__":
    main()
