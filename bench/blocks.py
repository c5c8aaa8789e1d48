#!/usr/bin/env python3
"""Block runs from which the loop model is fitted at one corner."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import corner  # noqa: E402
import macro  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from model import measure as readout  # noqa: E402

PERIOD = macro.PERIOD
LEAD = macro.LEAD
VCM = 1.5
SAMPLE = 1699e-9  # CA output just before phi_sns falls
DECISION = 1939e-9  # P and I outputs just before phi_cmp rises
# Set less reset is read at breakpoints of the phi_cmp edge. The comparator is fitted at the last of them where
# it stays within 20 mV over every row, so still grows linearly with the input: 1 ns into the edge at tt, 0.75 ns
# at fast_cold, whose latch regenerates fastest. At fast_cold the metric 1 ns into the edge was still 82 to 94
# times the decision input over rows 0.4 to 1 mV from the flip, so 20 mV is well inside its linear range.
REGENERATION = (1940.75e-9, 1941e-9, 1941.25e-9, 1941.5e-9)
LINEAR_METRIC = 20e-3
BIT_READ = 500e-9
FEEDBACK_END = 1020e-9
CODE_CHANGE = 200e-9  # gain pins move in phi_fb, while the stages auto-zero
BLOCKS = ["spice/charge_amp.spice", "spice/p_stage.spice", "spice/i_stage.spice", "bench/clocks.inc"]
LOOP_OPTIONS = ".option reltol=1e-3 abstol=1e-10 chgtol=1e-13 trtol=20 method=gear klu"
LOOP_CODES = {"kp": 1, "ki": 3}

# charge amplifier: Cn - Cp of +-10 fF about 3 pF, three cycles each with both bits, the pattern symmetric so
# that a drift over the run does not enter the bit split
CSENSE = 3e-12
IMBALANCE = 10e-15
SENSE_RUNS = (("sense_plus", 1, (1, 0, 1)), ("sense_minus", -1, (0, 1, 0)))

# P stage alone, one cycle a row: kp code and input (V). The code steps down, three rows a code with an input
# of +-10 mV over Kp and then nothing, so that no lead capacitor holds charge when its code changes.
PROPORTIONAL = (
    (3, 2.5e-3), (3, -2.5e-3), (3, 0.0), (2, -5e-3), (2, 5e-3), (2, 0.0),
    (1, 10e-3), (1, -10e-3), (1, 0.0), (0, -20e-3), (0, 20e-3), (0, 0.0),
)

# P stage, integrator and comparator at the loop's kp code, two copies side by side with the integrator started
# at +25 mV and -25 mV, so that the comparator's weight is read across 50 mV of I output and the decisions
# bracket the flip at both ends. One row a cycle: ki code (shared), integrator input (V) and the side of the
# flip that the P input aims at, in MARGIN steps (+ towards bit 1). The first row only sets the held bit of the
# second; the other four take each held bit on each side once. The P inputs come from the nominal Kp, lead and
# weight, and MARGIN covers their spread over the corners: at fast_cold the P outputs of the second and fourth rows
# land up to 2.7 mV above their aim, where 0.5 mV let a row fall 0.06 mV from the flip and its bit disagree with
# the fitted metric. Integrator inputs of 0.1 V cut that spread but left the C3/C4 of the smallest code 1.9 % out.
STAGE_LEVELS = (25e-3, -25e-3)
STAGE_CODES = (3, 2, 1, 0, 3)
STAGE_ROWS = (
    ((0.4, 4), (-0.4, -1), (0.4, -1), (-0.4, 1), (0.4, 1)),
    ((-0.4, -4), (0.4, 1), (-0.4, 1), (0.4, -1), (-0.4, -1)),
)
MARGIN = 1.5e-3
NOMINAL = {"kp": 1.03, "lead": 1.45, "weight": 0.25, "i_gain_unit": 1.5e-3}

# integrator leak and clamp: held output and input (V) of each instance
HOLDS = {"xhold_p": (0.5, 0.0), "xhold_n": (-0.5, 0.0)}
LEAK_CYCLES = 8
HOLD_LOST = 0.1
LEAK_FROM = 4  # the steps of the first cycles carry the OTA's common-mode settling from its start
CLAMPS = {"xclamp_p": (1.6, 0.5), "xclamp_n": (-1.6, -0.5)}
CLAMP_CYCLES = 3

FIGURES = [
    "ca_gain", "ca_offset_v", "ca_bit_error_v",
    "kp_0", "kp_1", "kp_2", "kp_3", "lead", "p_offset_v",
    "i_gain_0", "i_gain_1", "i_gain_2", "i_gain_3", "i_leak", "i_clamp_v", "i_clamp_pos_v", "i_clamp_neg_v",
    "cmp_weight", "cmp_offset_v", "cmp_hysteresis_v",
    "fb_ep_fb_v2s_1", "fb_en_fb_v2s_1", "fb_ep_fb_v2s_0", "fb_en_fb_v2s_0",
    "fb_ep_rest_v2s_1", "fb_en_rest_v2s_1", "fb_ep_rest_v2s_0", "fb_en_rest_v2s_0",
    "ca_vn_100k", "ca_sense_crossover_hz", "cpu_s",
]
# printed too: each kp code's own lead, the instant in the cycle at which the comparator is read, and the CPU
# time of each run
EXTRAS = ["lead_0", "lead_1", "lead_2", "lead_3", "cmp_read_s",
          "cpu_s_bias", "cpu_s_sense", "cpu_s_proportional", "cpu_s_stages", "cpu_s_integrator",
          "cpu_s_amplifiers"]


class BlockError(RuntimeError):
    pass


# fits

def _checked(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.shape != arrays[0].shape or array.ndim != 1 for array in arrays):
        raise BlockError("inputs of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise BlockError("an input is not finite")
    return arrays


def _solve(matrix, values, what):
    if matrix.shape[0] < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BlockError(f"the {what} samples do not determine the fit")
    return np.linalg.lstsq(matrix, values, rcond=None)[0]


def fit_sense(imbalance, bits, samples, vrail, cint):
    """CA sample = gain (Cn - Cp) vrail / Cint + offset + bit_error (bit - 1/2): (gain, offset, bit_error)."""
    imbalance, bits, samples = _checked(imbalance, bits, samples)
    if not np.all((bits == 0) | (bits == 1)):
        raise BlockError("a feedback bit is neither 0 nor 1")
    matrix = np.column_stack([imbalance * vrail / cint, np.ones_like(bits), bits - 0.5])
    gain, offset, bit_error = _solve(matrix, samples, "charge amplifier")
    return gain, offset, bit_error


def fit_proportional(codes, inputs, previous, outputs):
    """P output = Kp ((1 + a) x - a x_previous) + offset, each of Kp, a and offset by code: three dicts."""
    codes, inputs, previous, outputs = _checked(codes, inputs, previous, outputs)
    if not np.array_equal(codes, np.round(codes)):
        raise BlockError("a kp code is not a whole number")
    used = sorted(set(codes.astype(int)))
    columns = [np.where(codes == code, 1.0, 0.0) for code in used]
    matrix = np.column_stack([column * inputs for column in columns] + [column * previous for column in columns]
                             + columns)
    solution = _solve(matrix, outputs, "P stage")
    count = len(used)
    direct, delayed, offsets = solution[:count], solution[count:2 * count], solution[2 * count:]
    gains = direct + delayed
    if np.any(np.abs(gains) < 1e-3):
        raise BlockError("a kp code shows no gain")
    return dict(zip(used, gains)), dict(zip(used, -delayed / gains)), dict(zip(used, offsets))


def fit_integrator(codes, inputs, steps):
    """Integrator step = gain[code] x + step_offset: (gain by code, step_offset)."""
    codes, inputs, steps = _checked(codes, inputs, steps)
    if not np.array_equal(codes, np.round(codes)):
        raise BlockError("a ki code is not a whole number")
    used = sorted(set(codes.astype(int)))
    matrix = np.column_stack([np.where(codes == code, inputs, 0.0) for code in used] + [np.ones_like(inputs)])
    solution = _solve(matrix, steps, "integrator")
    return dict(zip(used, solution[:-1])), solution[-1]


def fit_leak(levels, steps):
    """Step = step_offset - leak level, with no input: (leak, step_offset)."""
    levels, steps = _checked(levels, steps)
    leak, offset = _solve(np.column_stack([-levels, np.ones_like(levels)]), steps, "integrator hold")
    return leak, offset


def hold_leak(outputs, start):
    """Leak a cycle of integrators holding their outputs with no input, each output read once a cycle from
    start (V). An integrator that keeps less than a tenth of start has lost its whole output: leak 1."""
    outputs = [np.asarray(output, dtype=float) for output in outputs]
    if any(output.size <= LEAK_FROM or not np.all(np.isfinite(output)) for output in outputs):
        raise BlockError("a held integrator output is short or not finite")
    if min(np.min(np.abs(output)) for output in outputs) < HOLD_LOST * start:
        return 1.0
    levels = np.concatenate([output[LEAK_FROM - 1:-1] for output in outputs])
    steps = np.concatenate([np.diff(output)[LEAK_FROM - 1:] for output in outputs])
    leak, _ = fit_leak(levels, steps)
    return leak


def fit_comparator(metric, proportional, integral, held, bits):
    """The comparator's decision from a metric that grows with its input, positive towards bit 1:
    metric = a (P + w I - threshold(held)). Returns (w, threshold, hysteresis), the threshold as the P input
    at the flip with the integrator at zero and the mean over both held bits, the hysteresis as the threshold
    after a held 1 less that after a held 0. Every bit must agree with the sign of the fitted metric."""
    metric, proportional, integral, held, bits = _checked(metric, proportional, integral, held, bits)
    for name, values in (("held bit", held), ("bit", bits)):
        if not np.all((values == 0) | (values == 1)):
            raise BlockError(f"a {name} is neither 0 nor 1")
    matrix = np.column_stack([proportional, integral, held - 0.5, np.ones_like(metric)])
    slope, weight_slope, held_slope, intercept = _solve(matrix, metric, "comparator")
    if slope <= 0:
        raise BlockError("the comparator metric does not rise with the P input")
    decided = (matrix @ np.array([slope, weight_slope, held_slope, intercept])) > 0
    if not np.array_equal(decided, bits.astype(bool)):
        raise BlockError("a bit disagrees with the sign of the fitted comparator metric")
    return weight_slope / slope, -intercept / slope, -held_slope / slope


def linear_reading(metrics, limit):
    """Index of the last of several readings of a growing metric whose every value is within limit."""
    within = [index for index, metric in enumerate(metrics)
              if np.all(np.isfinite(metric)) and np.max(np.abs(metric)) <= limit]
    if not within:
        raise BlockError("the comparator metric is past its linear range at every reading")
    return within[-1]


def clamp_level(positive, negative):
    """The clamp of the integrator, the smaller of its two signs."""
    if not (np.isfinite(positive) and np.isfinite(negative)) or not positive > 0 > negative:
        raise BlockError(f"the clamp levels {positive:.6g} V and {negative:.6g} V are not of both signs")
    return min(positive, -negative)


def square_integral(time, wave, start, stop):
    """Integral of wave squared from start to stop, trapezoidal on the simulator's points."""
    time, wave = _checked(time, wave)
    # the run's last point may land a rounding error short of its stop time
    slack = 1e-15
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise BlockError(f"{start:.6g} to {stop:.6g} s is not inside the simulated time")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave) ** 2
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


# the states of the phase logic, which every fixture holds as the macro does
PHASE_LOGIC = ("v(xdut.xph.", "v(xdut.tr)", "v(xdut.trb)", "v(xdut.q)", "v(xdut.qb)", "v(xdut.snsd)", "v(xdut.snsdb)",
               "v(xdut.az)")


def phase_logic(node):
    return node.startswith(PHASE_LOGIC[0]) or node in PHASE_LOGIC[1:]


def select(conditions, keep):
    """The items of .ic lines for which keep(node) holds, node as written (v(xdut.xp.cmc))."""
    kept = []
    for line in conditions:
        words = line.split()
        if not words or words[0].lower() != ".ic":
            raise BlockError(f"not an .ic line: {line}")
        items = [word for word in words[1:] if keep(word.split("=")[0].lower())]
        if items:
            kept.append(" ".join([".ic"] + items))
    return kept


def without_charge_amplifier(node):
    return not node.startswith(("v(xdut.xca.", "v(xdut.ca_"))


def copy_conditions(instance, lasting, vdd, bias, keep):
    """The macro's .ic items for the lasting state that keep(node) selects, renamed for one copy of a fixture that
    is instanced as instance instead of xdut."""
    lines = select(macro.block_conditions(lasting, vdd, bias), keep)
    return [line.replace("v(xdut.", f"v({instance}.") for line in lines]


# deck writing

def cycle_start(cycle):
    return LEAD + cycle * PERIOD


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def per_cycle(values, moment, edge=1.5e-9):
    """A level a cycle, moving moment into cycle k from the level of cycle k - 1; moment may be negative."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        time = cycle_start(cycle) + moment
        points += [(time, values[cycle - 1]), (time + edge, values[cycle])]
    return pwl(points)


def stage_input(samples, sign):
    """One side of a charge amplifier output: back to vcm in phi_rst, the cycle's sample 100 ns into phi_sns."""
    points = [(0.0, VCM)]
    last = 0.0
    for cycle, value in enumerate(samples):
        start = cycle_start(cycle)
        points += [(start + 1020e-9, VCM + sign * last / 2), (start + 1030e-9, VCM),
                   (start + 1220e-9, VCM), (start + 1320e-9, VCM + sign * value / 2)]
        last = value
    points.append((cycle_start(len(samples)) + 1e-9, VCM + sign * last / 2))
    return pwl(points)


def code_pins(name, codes, vdd):
    return [f"v{name}1 {name}1 0 {per_cycle([vdd * (code // 2) for code in codes], CODE_CHANGE)}",
            f"v{name}0 {name}0 0 {per_cycle([vdd * (code % 2) for code in codes], CODE_CHANGE)}"]


def write(folder, name, fixture, settings, body, conditions, analysis, loop_tolerances=True):
    includes = [f".include {settings['header']}", f".include {settings['netlist']}"]
    includes += [f".include {ROOT / block}" for block in BLOCKS + [f"bench/blocks/{fixture}.inc"]]
    options = [".option rshunt=1e12"] + ([LOOP_OPTIONS] if loop_tolerances else [])
    text = "\n".join([f"donforcebalance block run: {name}", *includes, "", *body, "", *options, *conditions,
                      ".control", *analysis, ".endc", ".end", ""])
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def run(folder, deck):
    """Run a deck; returns its log and CPU seconds. A failed run stops the bench, and so do an .ic on a missing
    node and an operating point from the transient fallback, which macro.run_ngspice refuses."""
    log = deck.with_suffix(".log")
    try:
        finished, text, cpu = macro.run_ngspice(folder, deck, required=False)
    except macro.MacroError as error:
        raise BlockError(f"{deck.stem}: {error}") from None
    if not finished or re.search(r"failed!|^\s*Error", text, re.M):
        raise BlockError(f"{deck.stem}: ngspice failed, see {log}")
    return text, cpu


def waveforms(folder, name, traces):
    try:
        return readout.read_waveforms(folder / f"{name}.raw", traces)
    except readout.WaveformError as error:
        raise BlockError(f"{name}: {error}") from None


def at(waves, trace, instants):
    try:
        return readout.sample(waves["time"], waves[trace], instants)
    except readout.WaveformError as error:
        raise BlockError(f"{trace}: {error}") from None


def differential(waves, positive, negative, instants):
    return at(waves, positive, instants) - at(waves, negative, instants)


def state(bit=False, integrator=0.0, held=0.0):
    lasting = loopmodel.State.rest()
    lasting.bit[:] = bit
    lasting.integrator[:] = integrator
    lasting.held_sample[:] = held
    return lasting


def common_sources(settings, with_cmp_load=True):
    vdd = settings["vdd"]
    lines = [f"vdd vdd 0 {vdd}", f"vddd vddd 0 {macro.VDDD}", f"vrl vrl 0 {settings['vrail']}",
             f"vcmi vcmi 0 {settings['vrail'] / 2}", f"vcm vcm 0 {VCM}",
             f"xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd} tshift={LEAD * 1e9:g}"]
    if with_cmp_load:
        # a node on its driver resistor alone stalls the time step
        lines.append("ccmp phi_cmp 0 10f")
    return lines


def transient(cycles, traces, name):
    return [f"tran {PERIOD:.6g} {cycle_start(cycles):.9g} 0 {macro.STEP_LIMITS[0]:.6g}",
            f"write {name}.raw {' '.join(traces)}"]


# runs

def bias_points(folder, settings):
    """Each OTA's vbn at the operating point of the sense deck, for the CMFB caps of every run."""
    name = "sense_bias"
    echoes = []
    for index, amplifier in enumerate(macro.AMPLIFIERS):
        echoes += [f"let vbn{index} = v(xdut.{amplifier}.vbn)[0]", f'echo "vbn {amplifier} $&vbn{index}"']
    guess = {amplifier: 1.0 for amplifier in macro.AMPLIFIERS}
    deck = write(folder, name, "sense", settings, sense_body(settings, 0, (1,)),
                 sense_conditions(settings, 1, guess), ["tran 1n 2n", *echoes])
    text, cpu = run(folder, deck)
    found = dict(re.findall(r"^vbn (\S+) (\S+)$", text, re.M))
    try:
        bias = {amplifier: float(found[amplifier]) for amplifier in macro.AMPLIFIERS}
    except (KeyError, ValueError):
        raise BlockError(f"{name}: no vbn for every OTA, see {deck.with_suffix('.log')}") from None
    return bias, cpu


def sense_body(settings, sign, bits):
    vdd = settings["vdd"]
    kp, ki = LOOP_CODES["kp"], LOOP_CODES["ki"]
    bit_levels = [vdd * bit for bit in bits]
    return common_sources(settings) + [
        f"vkp1 kp1 0 {vdd * (kp // 2)}", f"vkp0 kp0 0 {vdd * (kp % 2)}",
        f"vki1 ki1 0 {vdd * (ki // 2)}", f"vki0 ki0 0 {vdd * (ki % 2)}", "vponly p_only 0 0",
        "* the bit changes in phi_cmp, as the comparator's latch does",
        f"vbit bit_drive 0 {per_cycle(bit_levels, 1950e-9 - PERIOD)}",
        f"vbitb bitb_drive 0 {per_cycle([vdd - level for level in bit_levels], 1950e-9 - PERIOD)}",
        f"xdut bit_drive bitb_drive vdd vrl vcmi vcm phi_fb phi_rst phi_sns phi_tr kp1 kp0 ki1 ki0 p_only "
        f"blocks_sense csense_p={CSENSE - sign * IMBALANCE / 2:.6g} csense_n={CSENSE + sign * IMBALANCE / 2:.6g}",
    ]


def sense_conditions(settings, first_bit, bias):
    vcmi = settings["vrail"] / 2
    # the electrodes float at vcmi from the end of phi_sns
    return macro.block_conditions(state(bit=first_bit), settings["vdd"], bias) + [
        f".ic v(xdut.ep)={vcmi:.6g} v(xdut.en)={vcmi:.6g}"]


SENSE_TRACES = ["v(xdut.ca_p)", "v(xdut.ca_n)", "v(xdut.ep_s)", "v(xdut.en_s)", "v(xdut.pm_s)", "v(xdut.bit)"]


def sense_runs(folder, settings, bias):
    """Two fixture runs, Cn - Cp of +10 fF and -10 fF, each with both feedback bits."""
    imbalance, bits, samples = [], [], []
    pulses = {(electrode, part, bit): [] for electrode in ("ep", "en") for part in ("fb", "rest") for bit in (0, 1)}
    cpu = 0.0
    for name, sign, pattern in SENSE_RUNS:
        cycles = len(pattern)
        deck = write(folder, name, "sense", settings, sense_body(settings, sign, pattern),
                     sense_conditions(settings, pattern[0], bias), transient(cycles, SENSE_TRACES, name))
        cpu += run(folder, deck)[1]
        waves = waveforms(folder, name, SENSE_TRACES)
        starts = cycle_start(np.arange(cycles))
        applied = at(waves, "v(xdut.bit)", starts + BIT_READ) > settings["vdd"] / 2
        if not np.array_equal(applied, np.array(pattern, dtype=bool)):
            raise BlockError(f"{name}: the feedback bits were not those applied")
        samples += list(differential(waves, "v(xdut.ca_p)", "v(xdut.ca_n)", starts + SAMPLE))
        imbalance += [sign * IMBALANCE] * cycles
        bits += list(pattern)
        for cycle, bit in enumerate(pattern):
            start = starts[cycle]
            for electrode in ("ep", "en"):
                gap = waves[f"v(xdut.{electrode}_s)"] - waves["v(xdut.pm_s)"]
                pulses[(electrode, "fb", bit)].append(
                    square_integral(waves["time"], gap, start, start + FEEDBACK_END))
                pulses[(electrode, "rest", bit)].append(
                    square_integral(waves["time"], gap, start + FEEDBACK_END, start + PERIOD))
    loop = loopmodel.Loop(vrail=settings["vrail"])
    gain, offset, bit_error = fit_sense(imbalance, bits, samples, settings["vrail"], loop.cint)
    figures = {"ca_gain": gain, "ca_offset_v": offset, "ca_bit_error_v": bit_error}
    for (electrode, part, bit), values in pulses.items():
        figures[f"fb_{electrode}_{part}_v2s_{bit}"] = float(np.mean(values))
    return figures, cpu


def proportional_run(folder, settings, bias):
    """The P stage alone through its kp codes. This run keeps the sign-off's tolerances: at the loop's, the
    output at Kp = 4 drifted by 2 mV in phi_tr and its fitted Kp came out 3.5 % low from 10 mV and 34 % low
    from 2.5 mV."""
    name = "proportional"
    vdd = settings["vdd"]
    codes, inputs = (np.array(column) for column in zip(*PROPORTIONAL))
    body = common_sources(settings) + code_pins("kp", codes, vdd) + [
        f"vin_p in_p 0 {stage_input(inputs, 1)}", f"vin_n in_n 0 {stage_input(inputs, -1)}",
        "xdut in_p in_n vdd vcm phi_fb phi_rst phi_sns phi_tr kp1 kp0 blocks_proportional"]
    conditions = select(macro.block_conditions(state(), vdd, bias),
                        lambda node: node.startswith("v(xdut.xp.") or phase_logic(node))
    cycles = len(PROPORTIONAL)
    traces = ["v(xdut.p_p)", "v(xdut.p_n)"]
    deck = write(folder, name, "proportional", settings, body, conditions, transient(cycles, traces, name),
                 loop_tolerances=False)
    _, cpu = run(folder, deck)
    waves = waveforms(folder, name, traces)
    outputs = differential(waves, *traces, cycle_start(np.arange(cycles)) + DECISION)
    kp, leads, offsets = fit_proportional(codes, inputs, np.concatenate([[0.0], inputs[:-1]]), outputs)
    figures = {f"kp_{code}": value for code, value in kp.items()}
    figures.update({f"lead_{code}": value for code, value in leads.items()})
    figures.update({"lead": leads[LOOP_CODES["kp"]], "p_offset_v": offsets[LOOP_CODES["kp"]]})
    return figures, cpu


STAGE_TRACES = ["v(xdut.p_p)", "v(xdut.p_n)", "v(xdut.i_p)", "v(xdut.i_n)", "v(xdut.bit)",
                "v(xdut.xcmp.set_n)", "v(xdut.xcmp.reset_n)"]


def stage_targets(level, codes, rows):
    """P inputs, integrator inputs and the P stage's held sample for one copy of the stages run. Each P input aims
    at its row's side of the flip from the nominal Kp, lead and weight and the integrator level expected at the
    decision; the held sample starts where the P input settles, so that the lead moves the P output little."""
    integral = level
    held = -NOMINAL["weight"] * level / NOMINAL["kp"]
    previous = held
    p_inputs, i_inputs = [], []
    for code, (i_input, side) in zip(codes, rows):
        integral += NOMINAL["i_gain_unit"] * (code + 1) * i_input
        target = -NOMINAL["weight"] * integral + side * MARGIN
        p_input = (target / NOMINAL["kp"] + NOMINAL["lead"] * previous) / (1 + NOMINAL["lead"])
        p_inputs.append(p_input)
        i_inputs.append(i_input)
        previous = p_input
    return np.array(p_inputs), np.array(i_inputs), held


def bracketed(groups, bits):
    """Check that the decisions of every group (one integrator level) take both values, so that the flip lies
    between its rows."""
    groups, bits = _checked(groups, bits)
    for group in np.unique(groups):
        decided = bits[groups == group]
        if np.all(decided == decided[0]):
            raise BlockError(f"every decision at integrator level {group:.6g} V is {int(decided[0])}: the rows do "
                             "not bracket the comparator's flip")


def stages_run(folder, settings, bias):
    """P stage, integrator and comparator as in the macro, each stage from its own source, two copies from the
    integrator at either level: the integrator's step at each ki code and the comparator's weight, threshold and
    hysteresis."""
    name = "stages"
    vdd = settings["vdd"]
    kp = LOOP_CODES["kp"]
    codes = np.array(STAGE_CODES)
    cycles = len(STAGE_CODES)
    body = common_sources(settings, with_cmp_load=False) + code_pins("ki", codes, vdd) + [
        f"vkp1 kp1 0 {vdd * (kp // 2)}", f"vkp0 kp0 0 {vdd * (kp % 2)}", "vponly p_only 0 0"]
    rows = np.arange(1, cycles)
    conditions, traces, i_inputs = [], [], []
    for index, (level, targets) in enumerate(zip(STAGE_LEVELS, STAGE_ROWS)):
        instance = f"xdut{index}"
        p_inputs, inputs, held = stage_targets(level, STAGE_CODES, targets)
        i_inputs += list(inputs[rows])
        body += [f"vpin_p{index} pin_p{index} 0 {stage_input(p_inputs, 1)}",
                 f"vpin_n{index} pin_n{index} 0 {stage_input(p_inputs, -1)}",
                 f"viin_p{index} iin_p{index} 0 {stage_input(inputs, 1)}",
                 f"viin_n{index} iin_n{index} 0 {stage_input(inputs, -1)}",
                 f"{instance} pin_p{index} pin_n{index} iin_p{index} iin_n{index} vdd vddd vrl vcm phi_fb phi_rst "
                 "phi_sns phi_tr phi_cmp kp1 kp0 ki1 ki0 p_only blocks_stages"]
        # no charge amplifier here; the latch starts at 1
        conditions += copy_conditions(instance, state(bit=True, integrator=level, held=held), vdd, bias,
                                      without_charge_amplifier)
        traces += [trace.replace("xdut.", f"{instance}.") for trace in STAGE_TRACES]
    deck = write(folder, name, "stages", settings, body, conditions, transient(cycles, traces, name))
    _, cpu = run(folder, deck)
    waves = waveforms(folder, name, traces)
    starts = cycle_start(np.arange(cycles))

    columns = {key: [] for key in ("proportional", "integral", "held", "bits", "level", "steps", "codes")}
    metrics = [[] for _ in REGENERATION]
    for index, level in enumerate(STAGE_LEVELS):
        node = f"v(xdut{index}."
        proportional = differential(waves, node + "p_p)", node + "p_n)", starts + DECISION)
        integral = differential(waves, node + "i_p)", node + "i_n)", starts + DECISION)
        bits = (at(waves, node + "bit)", starts + PERIOD - 5e-9) > vdd / 2).astype(float)
        columns["proportional"] += list(proportional[rows])
        columns["integral"] += list(integral[rows])
        columns["held"] += list(bits[rows - 1])
        columns["bits"] += list(bits[rows])
        columns["level"] += [level] * rows.size
        columns["steps"] += list(np.diff(integral))
        columns["codes"] += list(codes[rows])
        # set_n falls for bit 1
        for reading, instant in enumerate(REGENERATION):
            metrics[reading] += list(-differential(waves, node + "xcmp.set_n)", node + "xcmp.reset_n)",
                                                   starts[rows] + instant))
    reading = linear_reading(metrics, LINEAR_METRIC)

    i_gains, _ = fit_integrator(columns["codes"], i_inputs, columns["steps"])
    bracketed(columns["level"], columns["bits"])
    weight, threshold, hysteresis = fit_comparator(metrics[reading], columns["proportional"], columns["integral"],
                                                   columns["held"], columns["bits"])
    figures = {f"i_gain_{code}": value for code, value in i_gains.items()}
    figures.update({"cmp_weight": weight, "cmp_offset_v": threshold, "cmp_hysteresis_v": hysteresis,
                    "cmp_read_s": REGENERATION[reading]})
    return figures, cpu


def integrators(folder, settings, bias, name, instances, cycles, loop_tolerances):
    """Integrators at the loop's ki code, each with its held output and input; returns the output of each at
    every decision, and the CPU seconds."""
    vdd = settings["vdd"]
    ki = LOOP_CODES["ki"]
    body = common_sources(settings) + [
        f"vki1 ki1 0 {vdd * (ki // 2)}", f"vki0 ki0 0 {vdd * (ki % 2)}", "vponly p_only 0 0"]
    conditions = []
    traces = []
    for instance, (level, sample) in instances.items():
        body += [f"v{instance}_p {instance}_p 0 {stage_input([sample] * cycles, 1)}",
                 f"v{instance}_n {instance}_n 0 {stage_input([sample] * cycles, -1)}",
                 f"{instance} {instance}_p {instance}_n vdd vcm phi_fb phi_rst phi_sns phi_tr ki1 ki0 p_only "
                 "blocks_integrator"]
        conditions += copy_conditions(instance, state(integrator=level), vdd, bias,
                                      lambda node: node.startswith("v(xdut.xi.") or phase_logic(node))
        traces += [f"v({instance}.i_p)", f"v({instance}.i_n)"]
    deck = write(folder, name, "integrator", settings, body, conditions, transient(cycles, traces, name),
                 loop_tolerances=loop_tolerances)
    _, cpu = run(folder, deck)
    waves = waveforms(folder, name, traces)
    instants = cycle_start(np.arange(cycles)) + DECISION
    output = {instance: differential(waves, f"v({instance}.i_p)", f"v({instance}.i_n)", instants)
              for instance in instances}
    return output, cpu


def integrator_runs(folder, settings, bias):
    """The integrator's leak from two outputs held at +-0.5 V with no input, and its clamp from two outputs
    started past it and driven further every cycle.

    The leak run keeps the sign-off's tolerances: at the loop's, the held output of a lone integrator grew by
    about 4e-5 a cycle, where the leak is under 1e-5."""
    held, leak_cpu = integrators(folder, settings, bias, "leak", HOLDS, LEAK_CYCLES, loop_tolerances=False)
    clamped, clamp_cpu = integrators(folder, settings, bias, "clamp", CLAMPS, CLAMP_CYCLES, loop_tolerances=True)
    leak = hold_leak([held[instance] for instance in HOLDS], min(abs(level) for level, _ in HOLDS.values()))
    positive, negative = clamped["xclamp_p"][-1], clamped["xclamp_n"][-1]
    figures = {"i_leak": leak, "i_clamp_pos_v": positive, "i_clamp_neg_v": negative,
               "i_clamp_v": clamp_level(positive, negative)}
    return figures, leak_cpu + clamp_cpu


def with_models(settings, path, options=()):
    """An existing deck with the corner's models and cells after its title line and its includes made
    absolute."""
    title, rest = path.read_text().split("\n", 1)
    rest = re.sub(r"^\.include (bench/\S+)", lambda match: f".include {ROOT / match.group(1)}", rest, flags=re.M)
    return "\n".join([title, f".include {settings['header']}", f".include {settings['netlist']}", *options, rest])


def printed(text, name, keys):
    values = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    figures = {}
    for key in keys:
        try:
            figures[key] = float(values[key])
        except (KeyError, ValueError):
            raise BlockError(f"{name}: no figure {key}") from None
    return figures


def sense_only(text):
    """The charge amplifier's stability deck cut to its differential loop in sense."""
    for old, new in (("let phase = 0\n", "let phase = 1\n"), ("while phase < 3\n", "while phase < 2\n"),
                     ("while mode < 2\n", "while mode < 1\n")):
        if text.count(old) != 1:
            raise BlockError(f"the charge amplifier's stability deck has no single line {old.strip()!r}")
        text = text.replace(old, new)
    return text


def amplifier_runs(folder, settings):
    """The CA OTA's input noise in hold (.noise, without KLU) and its loop gain crossover in sense."""
    noise = folder / "ca_noise.sp"
    noise.write_text(with_models(settings, ROOT / "bench/noise.sp"))
    text, noise_cpu = run(folder, noise)
    found = printed(text, noise.stem, ["noise_check_frequency", "vn_100k_nv"])
    if abs(found["noise_check_frequency"] - 1e5) > 1:
        raise BlockError(f"{noise.stem}: the noise was read at {found['noise_check_frequency']:g} Hz")
    loop_gain = folder / "ca_loop_gain.sp"
    loop_gain.write_text(sense_only(with_models(settings, ROOT / "bench/stability/ca.sp", [LOOP_OPTIONS])))
    text, loop_gain_cpu = run(folder, loop_gain)
    crossover = printed(text, loop_gain.stem, ["fu_ca_dm_sense_mhz"])["fu_ca_dm_sense_mhz"]
    return ({"ca_vn_100k": found["vn_100k_nv"] * 1e-9, "ca_sense_crossover_hz": crossover * 1e6},
            noise_cpu + loop_gain_cpu)


def measure(settings):
    """Every block value at the corner of settings (corner.settings), in V, s and F; raises BlockError."""
    folder = Path(settings["folder"]) / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    bias, cpu = bias_points(folder, settings)
    figures = {"cpu_s_bias": cpu}
    steps = {"sense": sense_runs, "proportional": proportional_run, "stages": stages_run,
             "integrator": integrator_runs,
             "amplifiers": lambda folder, settings, _: amplifier_runs(folder, settings)}
    for name, step in steps.items():
        found, figures[f"cpu_s_{name}"] = step(folder, settings, bias)
        figures.update(found)
    figures["cpu_s"] = sum(figures[f"cpu_s_{name}"] for name in ["bias", *steps])
    missing = [key for key in FIGURES + EXTRAS if key not in figures]
    if missing:
        raise BlockError(f"no figure {', '.join(missing)}")
    bad = [key for key, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise BlockError(f"not finite: {', '.join(bad)}")
    return {key: float(figures[key]) for key in FIGURES + EXTRAS}


def main():
    settings = corner.settings("blocks bench")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = measure(settings)
    except BlockError as error:
        print(f"blocks bench: {error}", file=sys.stderr)
        sys.exit(1)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    for key, value in figures.items():
        print(f"{key} = {value:.9g}")
    print(f"cpu_min = {((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60:.3f}")


if __name__ == "__main__":
    main()
