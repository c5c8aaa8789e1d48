#!/usr/bin/env python3
"""Start-up bench: the macro through a supply ramp and a few cycles, OTA tails and the common-mode references."""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import corner

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

BLOCKS = ["spice/charge_amp.spice", "spice/p_stage.spice", "spice/i_stage.spice", "spice/donforcebalance.spice"]

# each OTA by its instance path in the macro and its cell
AMPLIFIERS = {"ca": ("xca.xcore", "ca_core"), "p": ("xp.xamp", "ota_fc"), "i": ("xi.xamp", "ota_fc")}
TAIL_NET = "tail"
RAIL_NET = "vss"

RAMP_START = 1e-6
RAMP_END = 6e-6
PHASES_START = 12e-6  # a whole number of periods, so every sample falls at the same phase
PERIOD = 2e-6
CYCLES = 5
SAMPLE_IN_CYCLE = 1.9e-6  # in phi_tr, so the switched loads do not alias
RESET_END_IN_CYCLE = 1.2e-6
VDDD = 1.2
VCMI_BAND = 10e-3
TAIL_BAND = 0.05
# The ramp runs at the sign-off's tolerances up to LEAD before the first phase edge, and the cycles continue
# from every node voltage there with the loop bench's solver and current tolerances, which stopped the ramp at
# fast_cold.
LEAD = 20e-9
HANDOVER = PHASES_START - LEAD
# a run that stops with "timestep too small" is run again with the next step limit
RAMP_STEP_LIMITS = (20e-9, 17e-9, 10e-9)
CYCLE_STEP_LIMITS = (100e-9, 20e-9, 5e-9)
# nodes held by bench sources, which an .ic would fight
DRIVEN = {"vdd_s", "vrail_s", "vddd_s", "0"}
TRACES = ["v(vdd)", "v(vrail)", "v(xdut.vcmi)", "v(xdut.vcm)", "i(vdd_src)", "i(vrail_src)", "i(vddd_src)",
          *(f"tail_{name}" for name in AMPLIFIERS)]


def fail(message):
    print(f"startup bench: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuits(text):
    """Device lines of every .subckt in a netlist, continuation lines joined, by lower-case cell name."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    current = None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current].append(words)
    return cells


def tail_fingers(text, cell, net=TAIL_NET, rail=RAIL_NET):
    """Every MOS instance of a cell whose drain and source join net to rail, as (instance, model) pairs.

    Extraction can split the tail into fingers, renumber them and swap drain and source, so the tail is
    found by its nets and its current is the sum over what is found.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        fail(f"no subcircuit {cell} in the netlist")
    found = []
    for words in cells[cell.lower()]:
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, _, source = (word.lower() for word in words[1:4])
        model = words[5].lower()
        if "mos" not in model:
            continue
        if {drain, source} == {net.lower(), rail.lower()}:
            found.append((words[0].lower(), model))
    if not found:
        fail(f"no device of {cell} joins {net} to {rail}")
    return found


def tail_vectors(netlist_text):
    """ngspice lines that save each tail finger and sum them into tail_NAME."""
    saves, lets = [], []
    for name, (path, cell) in AMPLIFIERS.items():
        terms = []
        for instance, model in tail_fingers(netlist_text, cell):
            probe = f"@n.xdut.{path}.{instance}.n{model}[ids]"
            saves.append(probe)
            terms.append(f"abs({probe})")
        lets.append(f"let tail_{name} = {' + '.join(terms)}")
    return saves, lets


def write_deck(settings, name, ramp, saves, lets, conditions, step_limit):
    """The ramp deck (ramp true) from power-up to HANDOVER, or the cycles deck from HANDOVER to the end."""
    vdd, vrail = settings["vdd"], settings["vrail"]
    includes = [f".include {settings['header']}", f".include {settings['netlist']}"]
    includes += [f".include {ROOT / block}" for block in BLOCKS + ["bench/clocks.inc"]]
    traces = " ".join(TRACES)
    if ramp:
        level = f"pwl(0 0 {RAMP_START} 0 {RAMP_END} {{level}})"
        shift = PHASES_START
        # Every node starts at 0 V, as it is before the supplies rise, so the run needs no operating point.
        options = ""
        analysis = [f"tran 20n {HANDOVER:g} 0 {step_limit:g} uic", *lets, f"write {name}.raw {traces}",
                    "linearize", f"write {name}_state.raw"]
        save = ".save all " + " ".join(saves)
    else:
        level = "{level}"
        shift = LEAD
        # The loop bench's reltol = 1e-3 and trtol = 20 left vcmi 1.7 mV further from vrail/2 at the end of the
        # run at slow_cold; its abstol and chgtol with KLU moved it by 0.2 mV and take half the time.
        options = """* floating capacitor nodes get a path to ground for the operating point
.option rshunt=1e12
.option reltol=1e-4 abstol=1e-10 chgtol=1e-13 method=gear klu"""
        analysis = [f"tran {PERIOD:g} {LEAD + CYCLES * PERIOD:g} 0 {step_limit:g}", *lets, f"write {name}.raw {traces}"]
        save = ".save v(vdd) v(vrail) v(xdut.vcm) v(xdut.vcmi) i(vdd_src) i(vrail_src) i(vddd_src) " + " ".join(saves)

    body = f"""donforcebalance start-up: supply ramp, OTA tails and common-mode references
{chr(10).join(includes)}

* supplies through their source impedance and board decoupling; the reference current follows them
vdd_src vdd_s 0 {level.format(level=vdd)}
rvdd vdd_s vdd 1
cvdd vdd 0 10n
vrail_src vrail_s 0 {level.format(level=vrail)}
rvrail vrail_s vrail 1
cvrail vrail 0 10n
vddd_src vddd_s 0 {level.format(level=VDDD)}
rvddd vddd_s vddd 1
cvddd vddd 0 10n
iref_src vdd iref {level.format(level='10u')}
riref vdd iref 10meg

* Phases start once the supply is up: full-swing phases on a supply near 0.6 V stop ngspice at slow_cold.
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd} tshift={shift * 1e9:g}

* default gains: Kp = 1, top integrator code
xdut vdd 0 vrail vddd iref phi_fb phi_rst phi_sns phi_tr phi_cmp
+ 0 vdd vdd vdd 0 ep en pm bs donforcebalance

* sensor at rest behind its pads, bitstream into a kit flip-flop
xpad_ep ep ep_b bench_pad
xpad_en en en_b bench_pad
xpad_pm pm pm_b bench_pad
csensor_p ep_b pm_b 3p
csensor_n en_b pm_b 3p
xff ffq ffqn 0 bs vddd vddd 0 sg13g2_dfrbp_1

{options}
{chr(10).join(conditions)}
{save}
.control
{chr(10).join(analysis)}
.endc
.end
"""
    path = settings["folder"] / f"{name}.sp"
    path.write_text(body)
    return path


def run(deck):
    """Run one deck; returns False when ngspice stopped with "timestep too small", True when it finished."""
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    check_log(text, log_path)
    if re.search(r"timestep too small", text, re.I):
        return False
    if result.returncode != 0 or re.search(r"^\s*Error|aborted|could not be simulated", text, re.M | re.I):
        fail(f"ngspice failed, see {log_path}")
    return True


def check_log(text, log_path):
    """A run whose state ngspice did not take as given fails."""
    if "IC on non-existent node" in text:
        fail(f"an .ic names a node that does not exist, see {log_path}")
    if re.search(r"transient op", text, re.I):
        fail(f"the operating point needed ngspice's transient fallback, see {log_path}")


def run_with_limits(settings, name, ramp, saves, lets, conditions, limits):
    """The deck at each step limit in turn until one finishes; returns the number of reruns."""
    for reruns, step_limit in enumerate(limits):
        deck = write_deck(settings, name, ramp, saves, lets, conditions, step_limit)
        if run(deck):
            return reruns
        deck.with_suffix(".log").rename(deck.parent / f"{name}.stopped{reruns}.log")
    fail(f"ngspice stopped with \"timestep too small\" at every step limit, see {name}.stopped*.log")


def state_conditions(traces, at):
    """.ic lines for every node voltage at time at, from the traces of a raw file; bench sources keep theirs."""
    time = np.abs(traces["time"])
    point = int(np.argmin(np.abs(time - at)))
    if abs(time[point] - at) > 1e-12:
        raise measure.WaveformError(f"the state has no point at {at:g} s")
    lines = []
    for name, trace in traces.items():
        match = re.fullmatch(r"v\((.+)\)", name, re.I)
        if not match or "#" in name:
            continue
        node = match.group(1)
        if node.lower() in DRIVEN or node.lower().startswith(("xclk.", "phi_")):
            continue
        if not np.isfinite(trace[point]):
            raise measure.WaveformError(f"{name} is not finite at {at:g} s")
        lines.append(f".ic v({node})={trace[point]:.9g}")
    if len(lines) < 100:
        raise measure.WaveformError(f"the state holds only {len(lines)} nodes")
    return lines


def read_run(path):
    """Time and TRACES from a run's raw file. ngspice names a sum of one tail probe i(tail_NAME)."""
    traces = {re.sub(r"^i\((tail_\w+)\)$", r"\1", name.lower()): trace for name, trace in measure.read_raw(path).items()}
    missing = [name for name in ["time", *TRACES] if name not in traces]
    if missing:
        raise measure.WaveformError(f"{Path(path).name} has no trace {', '.join(missing)}")
    time = np.abs(traces["time"])
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise measure.WaveformError(f"{Path(path).name} has no usable time axis")
    return {"time": time, **{name: traces[name] for name in TRACES}}


def joined(first, second, offset):
    """Traces of a run and of the run that continues it from time offset, on one time axis."""
    keep = first["time"] <= offset * (1 + 1e-9)
    later = second["time"] > 0
    return {name: np.concatenate((first[name][keep], second[name][later] + (offset if name == "time" else 0.0)))
            for name in first}


def rise_time(time, wave, level):
    """First time the wave rises through level, between the points either side."""
    above = np.asarray(wave) >= level
    if above[0] or not above.any():
        raise measure.WaveformError(f"the wave does not rise through {level:g}")
    k = int(np.argmax(above))
    return float(time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1]))


def worst_deviation(samples):
    """Largest |sample / last sample - 1| over the named sample series, at each instant."""
    deviations = [np.abs(np.asarray(series) / series[-1] - 1) for series in samples.values()]
    return np.max(deviations, axis=0)


def settled_after(instants, outside, period=PERIOD):
    """One period after the last instant whose sample is outside its band, or the first instant when none is."""
    outside = np.asarray(outside, dtype=bool)
    if not outside.any():
        return float(instants[0])
    return float(instants[np.nonzero(outside)[0][-1]] + period)


def figures(waves, vdd, vrail):
    """Start-up figures from the joined traces of the whole run."""
    time = waves["time"]
    stop = PHASES_START + CYCLES * PERIOD
    if time[-1] < stop * (1 - 1e-9):
        raise measure.WaveformError(f"the run ends at {time[-1]:.9g} s, short of {stop:.9g} s")
    stop = min(stop, time[-1])
    vdd_final = measure.sample(time, waves["v(vdd)"], [stop - 10e-9])[0]
    t90 = rise_time(time, waves["v(vdd)"], 0.9 * vdd_final)

    # tails once a cycle from before the ramp to the end; worst deviation from the last sample
    count = int(round((stop - PERIOD + SAMPLE_IN_CYCLE) / PERIOD))
    instants = np.arange(count) * PERIOD + SAMPLE_IN_CYCLE
    tails = {name: measure.sample(time, waves[f"tail_{name}"], instants) for name in AMPLIFIERS}
    settled = settled_after(instants, worst_deviation(tails) > TAIL_BAND)
    values = {f"tail_{name}_ua": series[-1] * 1e6 for name, series in tails.items()}
    values["bias_settle_us"] = max(settled - t90, 0.0) * 1e6

    # vcmi against half the rail at the end of phi_rst in every cycle
    resets = instants - (SAMPLE_IN_CYCLE - RESET_END_IN_CYCLE + 2e-9)
    error = measure.sample(time, waves["v(xdut.vcmi)"], resets) - measure.sample(time, waves["v(vrail)"], resets) / 2
    vcmi_settled = settled_after(instants, np.abs(error) > VCMI_BAND) - SAMPLE_IN_CYCLE + RESET_END_IN_CYCLE
    values["vcmi_settle_us"] = (vcmi_settled - t90) * 1e6

    # references in the last cycle
    last_cycle = PHASES_START + (CYCLES - 1) * PERIOD
    reset_end = last_cycle + RESET_END_IN_CYCLE - 2e-9
    inside = (time >= last_cycle) & (time <= stop)
    for name in ("vcmi", "vcm"):
        wave = waves[f"v(xdut.{name})"]
        values[f"{name}_mean_v"] = measure.time_average(time, wave, last_cycle, stop)
        values[f"{name}_reset_end_v"] = measure.sample(time, wave, [reset_end])[0]
        edges = measure.sample(time, wave, [last_cycle, stop])
        window = np.concatenate((edges, wave[inside]))
        values[f"{name}_ripple_mv"] = (window.max() - window.min()) * 1e3
    vrail_reset_end = measure.sample(time, waves["v(vrail)"], [reset_end])[0]
    values["vcmi_error_mv"] = abs(values["vcmi_reset_end_v"] - vrail_reset_end / 2) * 1e3

    # supply power over the last cycle
    supplies = [(vdd, "i(vdd_src)"), (vrail, "i(vrail_src)"), (VDDD, "i(vddd_src)")]
    values["power_mw"] = -sum(level * measure.time_average(time, waves[name], last_cycle, stop)
                              for level, name in supplies) * 1e3
    return values


def main():
    start = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    settings = corner.settings("startup bench")
    folder = settings["folder"]
    saves, lets = tail_vectors(Path(settings["netlist"]).read_text())

    # ramp, then the cycles from where it ends
    reruns = run_with_limits(settings, "ramp", True, saves, lets, [], RAMP_STEP_LIMITS)
    try:
        conditions = state_conditions(measure.read_raw(folder / "ramp_state.raw"), HANDOVER)
        ramp = read_run(folder / "ramp.raw")
    except measure.WaveformError as error:
        fail(f"cannot read the ramp run: {error}")
    reruns += run_with_limits(settings, "cycles", False, saves, lets, conditions, CYCLE_STEP_LIMITS)
    try:
        cycles = read_run(folder / "cycles.raw")
        values = figures(joined(ramp, cycles, HANDOVER), settings["vdd"], settings["vrail"])
    except measure.WaveformError as error:
        fail(f"cannot measure the run: {error}")

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"reruns = {reruns}")
    end = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (end[1].ru_utime + end[1].ru_stime) - (start[1].ru_utime + start[1].ru_stime)
    own = (end[0].ru_utime + end[0].ru_stime) - (start[0].ru_utime + start[0].ru_stime)
    print(f"cpu_s = {children:.1f}")
    print(f"cpu_min = {(children + own) / 60:.2f}")


if __name__ == "__main__":
    main()
