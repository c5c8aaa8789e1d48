import json
import shutil
import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import blocks  # noqa: E402

CASES = json.loads((ROOT / "tests/cases/block_fits.json").read_text())


def by_code(table):
    return {int(code): value for code, value in table.items()}


# charge amplifier

def test_sense_known_answer():
    case = CASES["sense"]
    gain, offset, bit_error = blocks.fit_sense(case["imbalance"], case["bits"], case["samples"], case["vrail"],
                                               case["cint"])
    assert gain == pytest.approx(case["gain"], rel=1e-9)
    assert offset == pytest.approx(case["offset"], rel=1e-6)
    assert bit_error == pytest.approx(case["bit_error"], rel=1e-6)


def test_sense_swapped_bits_and_imbalance_change_sign():
    case = CASES["sense"]
    flipped = [1 - bit for bit in case["bits"]]
    _, _, bit_error = blocks.fit_sense(case["imbalance"], flipped, case["samples"], case["vrail"], case["cint"])
    assert bit_error == pytest.approx(-case["bit_error"], rel=1e-6)
    mirrored = [-value for value in case["imbalance"]]
    gain, _, _ = blocks.fit_sense(mirrored, case["bits"], case["samples"], case["vrail"], case["cint"])
    assert gain == pytest.approx(-case["gain"], rel=1e-9)


def test_sense_needs_both_imbalances():
    case = CASES["sense"]
    with pytest.raises(blocks.BlockError):
        blocks.fit_sense(case["imbalance"][:4], case["bits"][:4], case["samples"][:4], case["vrail"], case["cint"])


@pytest.mark.parametrize("garble", ["short", "nan", "bit"])
def test_sense_garbled_input_fails(garble):
    case = CASES["sense"]
    imbalance, bits, samples = list(case["imbalance"]), list(case["bits"]), list(case["samples"])
    if garble == "short":
        samples = samples[:-1]
    elif garble == "nan":
        samples[2] = float("nan")
    else:
        bits[0] = 2
    with pytest.raises(blocks.BlockError):
        blocks.fit_sense(imbalance, bits, samples, case["vrail"], case["cint"])


# P stage

def test_proportional_known_answer():
    case = CASES["proportional"]
    kp, lead, offset = blocks.fit_proportional(case["codes"], case["inputs"], case["previous"], case["outputs"])
    for code, value in by_code(case["kp"]).items():
        assert kp[code] == pytest.approx(value, rel=1e-9)
    for code, value in by_code(case["lead"]).items():
        assert lead[code] == pytest.approx(value, rel=1e-9)
    for code, value in by_code(case["offset"]).items():
        assert offset[code] == pytest.approx(value, rel=1e-6)


def test_proportional_previous_sample_matters():
    # the held sample read as this cycle's would give no lead and the wrong gains
    case = CASES["proportional"]
    kp, lead, _ = blocks.fit_proportional(case["codes"], case["inputs"], case["inputs"][1:] + [0.0],
                                          case["outputs"])
    assert lead[1] != pytest.approx(by_code(case["lead"])[1], rel=0.1)


def test_proportional_garbled_input_fails():
    case = CASES["proportional"]
    with pytest.raises(blocks.BlockError):
        blocks.fit_proportional(case["codes"][:-1], case["inputs"], case["previous"], case["outputs"])
    codes = list(case["codes"])
    codes[0] = 2.5
    with pytest.raises(blocks.BlockError):
        blocks.fit_proportional(codes, case["inputs"], case["previous"], case["outputs"])


# integrator

def test_integrator_known_answer():
    case = CASES["integrator"]
    gains, step_offset = blocks.fit_integrator(case["codes"], case["inputs"], case["steps"])
    for code, value in by_code(case["gain"]).items():
        assert gains[code] == pytest.approx(value, rel=1e-9)
    assert step_offset == pytest.approx(case["step_offset"], rel=1e-6)


def test_integrator_inverted_input_inverts_gains():
    case = CASES["integrator"]
    gains, _ = blocks.fit_integrator(case["codes"], [-value for value in case["inputs"]], case["steps"])
    assert gains[3] == pytest.approx(-by_code(case["gain"])[3], rel=1e-9)


def test_integrator_garbled_input_fails():
    case = CASES["integrator"]
    steps = list(case["steps"])
    steps[3] = float("inf")
    with pytest.raises(blocks.BlockError):
        blocks.fit_integrator(case["codes"], case["inputs"], steps)


def test_leak_known_answer():
    case = CASES["leak"]
    leak, step_offset = blocks.fit_leak(case["levels"], case["steps"])
    assert leak == pytest.approx(case["leak"], rel=1e-6)
    assert step_offset == pytest.approx(case["step_offset"], rel=1e-3)


def test_leak_needs_both_levels():
    case = CASES["leak"]
    with pytest.raises(blocks.BlockError):
        blocks.fit_leak([0.5, 0.5, 0.5], case["steps"][:3])


def test_hold_leak_of_a_known_droop_and_of_a_lost_hold():
    # 1e-4 a cycle from +-0.5 V: the fit over the late cycles gives it back
    cycles = np.arange(8)
    drooping = [0.5 * (1 - 1e-4) ** cycles, -0.5 * (1 - 1e-4) ** cycles]
    assert blocks.hold_leak(drooping, 0.5) == pytest.approx(1e-4, rel=1e-3)
    growing = [0.5 * (1 + 3e-5) ** cycles, -0.5 * (1 + 3e-5) ** cycles]
    assert blocks.hold_leak(growing, 0.5) == pytest.approx(-3e-5, rel=1e-2)
    lost = [np.r_[0.5, np.zeros(7)], np.r_[-0.5, np.zeros(7)]]
    assert blocks.hold_leak(lost, 0.5) == 1.0
    with pytest.raises(blocks.BlockError):
        blocks.hold_leak([np.r_[0.5, np.nan, np.full(6, 0.5)], drooping[1]], 0.5)


# comparator

def test_comparator_known_answer():
    case = CASES["comparator"]
    weight, threshold, hysteresis = blocks.fit_comparator(case["metric"], case["proportional"], case["integral"],
                                                          case["held"], case["bits"])
    assert weight == pytest.approx(case["weight"], rel=1e-9)
    assert threshold == pytest.approx(case["threshold"], rel=1e-6)
    assert hysteresis == pytest.approx(case["hysteresis"], rel=1e-6)


def test_comparator_swapped_held_bits_swap_hysteresis():
    case = CASES["comparator"]
    swapped = [1 - bit for bit in case["held"]]
    _, _, hysteresis = blocks.fit_comparator(case["metric"], case["proportional"], case["integral"], swapped,
                                             case["bits"])
    assert hysteresis == pytest.approx(-case["hysteresis"], rel=1e-6)


def test_comparator_bit_against_its_metric_fails():
    case = CASES["comparator"]
    bits = list(case["bits"])
    bits[2] = 1 - bits[2]
    with pytest.raises(blocks.BlockError):
        blocks.fit_comparator(case["metric"], case["proportional"], case["integral"], case["held"], bits)


def test_comparator_inverted_metric_fails():
    case = CASES["comparator"]
    with pytest.raises(blocks.BlockError):
        blocks.fit_comparator([-value for value in case["metric"]], case["proportional"], case["integral"],
                              case["held"], [1 - bit for bit in case["bits"]])


def test_comparator_needs_both_held_bits():
    case = CASES["comparator"]
    with pytest.raises(blocks.BlockError):
        blocks.fit_comparator(case["metric"], case["proportional"], case["integral"], [1] * 6, case["bits"])


def test_proportional_needs_three_rows_a_code():
    case = CASES["proportional"]
    with pytest.raises(blocks.BlockError):
        blocks.fit_proportional(case["codes"][1:], case["inputs"][1:], case["previous"][1:], case["outputs"][1:])


# feedback pulse, clamp, conditions, decks

def test_square_integral_known_answer():
    case = CASES["square"]
    value = blocks.square_integral(case["time"], case["wave"], case["start"], case["stop"])
    assert value == pytest.approx(case["trapezoid"], rel=1e-9)
    assert value == pytest.approx(case["exact"], rel=1e-3)
    assert blocks.square_integral(case["time"], [-v for v in case["wave"]], case["start"], case["stop"]) == value


def test_square_integral_outside_the_run_fails():
    case = CASES["square"]
    with pytest.raises(blocks.BlockError):
        blocks.square_integral(case["time"], case["wave"], case["start"], 2.5e-6)


@pytest.mark.parametrize("positive, negative, expected", [(1.19, -1.18, 1.18), (1.18, -1.19, 1.18)])
def test_clamp_takes_the_smaller_side(positive, negative, expected):
    assert blocks.clamp_level(positive, negative) == expected


def test_clamp_of_one_sign_fails():
    with pytest.raises(blocks.BlockError):
        blocks.clamp_level(1.18, 0.2)


def test_select_keeps_only_the_chosen_nodes():
    lines = [".ic v(xdut.ca_p)=1.5 v(xdut.xp.cmc)=1.05", ".ic v(xdut.xca.sump)=1.25"]
    kept = blocks.select(lines, lambda node: not node.startswith(("v(xdut.xca.", "v(xdut.ca_")))
    assert kept == [".ic v(xdut.xp.cmc)=1.05"]
    with pytest.raises(blocks.BlockError):
        blocks.select(["vdd vdd 0 3.3"], lambda node: True)


def test_sense_only_keeps_the_differential_loop_in_sense():
    deck = "let phase = 0\nwhile phase < 3\n  let mode = 0\n  while mode < 2\n  end\nend\n"
    cut = blocks.sense_only(deck)
    assert "let phase = 1\nwhile phase < 2\n" in cut
    assert "while mode < 1\n" in cut
    with pytest.raises(blocks.BlockError):
        blocks.sense_only(deck.replace("while phase < 3", "while phase < 4"))


def test_linear_reading_takes_the_last_within_the_limit():
    metrics = [[0.1e-3, -0.1e-3], [2e-3, -2.4e-3], [18e-3, -17e-3], [290e-3, -280e-3]]
    assert blocks.linear_reading(metrics, 5e-3) == 1
    assert blocks.linear_reading(metrics[::-1], 5e-3) == 3
    with pytest.raises(blocks.BlockError):
        blocks.linear_reading(metrics[2:], 5e-3)


@pytest.mark.parametrize("case", ["blocks_missing_node.sp", "blocks_bad_deck.sp"])
def test_failed_run_stops_the_bench(tmp_path, case):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / case
    shutil.copy(ROOT / "tests/cases" / case, deck)
    with pytest.raises(blocks.BlockError):
        blocks.run(tmp_path, deck)


# stages run placement and its decisions

def test_stage_targets_put_the_comparator_on_each_side():
    nominal = blocks.NOMINAL
    for level, rows in zip(blocks.STAGE_LEVELS, blocks.STAGE_ROWS):
        p_inputs, i_inputs, held = blocks.stage_targets(level, blocks.STAGE_CODES, rows)
        previous = np.concatenate([[held], p_inputs[:-1]])
        p_out = nominal["kp"] * ((1 + nominal["lead"]) * p_inputs - nominal["lead"] * previous)
        steps = nominal["i_gain_unit"] * (np.array(blocks.STAGE_CODES) + 1) * i_inputs
        decided = p_out + nominal["weight"] * (level + np.cumsum(steps))
        sides = np.array([side for _, side in rows])
        assert decided == pytest.approx(sides * blocks.MARGIN, abs=1e-12)
        assert held == pytest.approx(-0.25 * level / 1.03, rel=1e-9)


def test_stage_targets_mirror_with_the_level():
    up = blocks.stage_targets(25e-3, blocks.STAGE_CODES, blocks.STAGE_ROWS[0])
    mirrored_rows = [(-i_input, -side) for i_input, side in blocks.STAGE_ROWS[0]]
    down = blocks.stage_targets(-25e-3, blocks.STAGE_CODES, mirrored_rows)
    assert down[0] == pytest.approx(-up[0], rel=1e-9)
    assert down[2] == pytest.approx(-up[2], rel=1e-9)


def test_bracketed_decisions_pass():
    blocks.bracketed([0.025] * 4 + [-0.025] * 4, [0, 0, 1, 1, 1, 1, 0, 0])


@pytest.mark.parametrize("bits", [[0, 0, 1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 1, 0, 0, 0]])
def test_one_sided_decisions_fail(bits):
    with pytest.raises(blocks.BlockError):
        blocks.bracketed([0.025] * 4 + [-0.025] * 4, bits)


def test_bracketed_garbled_input_fails():
    with pytest.raises(blocks.BlockError):
        blocks.bracketed([0.025] * 4 + [float("nan")] * 4, [0, 0, 1, 1, 1, 1, 0, 0])
    with pytest.raises(blocks.BlockError):
        blocks.bracketed([0.025] * 4, [0, 1, 1])


def test_copy_conditions_rename_every_item_to_the_copy():
    bias = {amplifier: 1.0 for amplifier in blocks.macro.AMPLIFIERS}
    lines = blocks.copy_conditions("xdut1", blocks.state(bit=True, integrator=0.025), 3.3, bias,
                                   blocks.without_charge_amplifier)
    items = [item for line in lines for item in line.split()[1:]]
    assert items and all(item.startswith("v(xdut1.") for item in items)
    assert not any(item.startswith(("v(xdut1.xca.", "v(xdut1.ca_")) for item in items)


@pytest.mark.parametrize("log, message", [
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "transient fallback"),
    ("Warning : IC on non-existent node xdut.nope, ignored\n", "does not exist"),
])
def test_block_run_refuses_a_fallback_or_a_missing_node(tmp_path, monkeypatch, log, message):
    deck = tmp_path / "fake.sp"
    deck.write_text("* a deck that the fake ngspice does not read\n")

    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write(log)
        return blocks.macro.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(blocks.macro.subprocess, "run", fake_ngspice)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.run(tmp_path, deck)
