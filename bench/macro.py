"""Decks of the whole macro at +2 g, run in chunks of cycles from a set state (loop and recovery benches, and
the block runs of the model fit)."""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from model import loop as loopmodel  # noqa: E402
from model import measure  # noqa: E402

ACCEL_G = 2.0
KP_CODE, KI_CODE = 1, 3  # Kp = 1 and the top ki code, as the pins below
SETTLE_CYCLES = 10000
PERIOD = 2e-6
LEAD = 10e-9  # each chunk starts this long before its first cycle, where every phase is low; a start on a phase
# edge failed its first time step
VDDD = 1.2
BLOCKS = ["spice/charge_amp.spice", "spice/p_stage.spice", "spice/i_stage.spice", "spice/donforcebalance.spice"]
AMPLIFIERS = ("xca.xcore", "xp.xamp", "xi.xamp")
CHUNK = 32  # cycles a transient run; each chunk starts from every node voltage at the end of the last
# step limit of a chunk; a chunk that stops with "timestep too small" is restarted from its last whole cycle with
# the next one. With 100 ns first, a chunk at slow_cold stopped in phi_cmp once the run started from the fitted
# model's state; 20 ns ran every corner through (Design failures).
STEP_LIMITS = (20e-9, 5e-9)
SAVED = ["v(bs)", "v(sx)", "v(xdut.i_p)", "v(xdut.i_n)", "v(xdut.p_p)", "v(xdut.p_n)", "v(iref)",
         "v(xdut.vcm)", "v(xdut.vcmi)",
         "i(vdd_src)", "i(vrail_src)", "i(vddd_src)", "i(viref_meter)"]
# nodes held by bench sources, which an .ic would fight
DRIVEN = {"vdd_s", "vrail_s", "vddd_s", "kp1", "kp0", "ki1", "ki0", "p_only", "acc", "ff_clk", "0"}


class MacroError(RuntimeError):
    pass


def initial_conditions(state, vdd, bias):
    """.ic lines for every state that outlives a cycle, from the model's state at the rise of phi_fb. The run
    starts LEAD before that rise, where nothing switches."""
    x_nm = state.x[0] * 1e9
    v_mm = state.v[0] * 1e3
    lines = [f".ic v(sx)={x_nm:.6g} v(sv)={v_mm:.6g}"]
    lines += block_conditions(state, vdd, bias)
    return lines


def block_conditions(state, vdd, bias):
    """Lasting block states. bias holds each OTA's vbn from the operating point, where its CMFB settles."""
    bit = bool(state.bit[0])
    integrator = state.integrator[0]
    held = state.held_sample[0]
    vcm, vcmi = 1.5, 1.25
    lines = [
        # charge amplifier: CMFB hold and refresh caps, summing nodes
        f".ic v(xdut.ca_p)={vcm} v(xdut.ca_n)={vcm} v(xdut.xca.xcore.inp)={vcm} v(xdut.xca.xcore.inm)={vcm}",
        f".ic v(xdut.xca.sump)={vcmi} v(xdut.xca.sumn)={vcmi} v(xdut.xca.xcore.vcmfb)={bias['xca.xcore']:.6g}",
        f".ic v(xdut.xca.xcore.csap)={vcm} v(xdut.xca.xcore.csan)={vcm}",
        f".ic v(xdut.xca.xcore.csbp)={bias['xca.xcore']:.6g} v(xdut.xca.xcore.csbn)={bias['xca.xcore']:.6g}",
    ]
    for stage, amplifier in (("xp", "xp.xamp"), ("xi", "xi.xamp")):
        vbn = bias[amplifier]
        lines += [
            f".ic v(xdut.{stage}.cmc)={vbn:.6g} v(xdut.{amplifier}.csp)={vcm} v(xdut.{amplifier}.csn)={vcm}",
            f".ic v(xdut.{amplifier}.csb1)={vbn:.6g} v(xdut.{amplifier}.csb2)={vbn:.6g}",
            f".ic v(xdut.{stage}.sump)={vcm} v(xdut.{stage}.sumn)={vcm}",
        ]
    lines += [
        # phase logic: sense and transfer latches cleared
        f".ic v(xdut.xph.x)=0 v(xdut.xph.xb)={vdd} v(xdut.tr)=0 v(xdut.trb)={vdd}",
        # and its gates as phi_sns low leaves them, the toggle's NMOS stacks discharged: without these the P
        # stage's fixture found no operating point at fast_cold through the long-channel delay chain, and the
        # istage deck none at slow_hot through the stacks
        f".ic v(xdut.xph.snsb)={vdd} v(xdut.xph.sd2)=0 v(xdut.snsdb)={vdd} v(xdut.snsd)=0 v(xdut.az)={vdd}",
        ".ic v(xdut.xph.tw1)=0 v(xdut.xph.tw2)=0 v(xdut.xph.tw3)=0 v(xdut.xph.tw4)=0",
        # lead: the toggle flips in phi_rst, so with q = 0 now, cap A transfers last cycle's sample
        f".ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.xph.m)=0 v(xdut.xph.mb)={vdd}",
        f".ic v(xdut.xp.xpos.aa)={vcm - held / 2:.6g} v(xdut.xp.xneg.aa)={vcm + held / 2:.6g}",
        # integrator: C4 holds the settled output
        f".ic v(xdut.xi.xnet.bp)={vcm + integrator / 2:.6g} v(xdut.xi.xnet.bn)={vcm - integrator / 2:.6g}",
        # comparator latch and the pm and cref latches
        f".ic v(xdut.bit)={vdd if bit else 0} v(xdut.bitb)={0 if bit else vdd}",
        f".ic v(xdut.xfb.pm_on)={vdd} v(xdut.xfb.pm_off)=0 v(xdut.xfb.cref_on)=0 v(xdut.xfb.cref_off)={vdd}",
    ]
    return lines


def write_deck(folder, name, settings, conditions, analysis):
    includes = [f".include {settings['header']}", f".include {settings['netlist']}"]
    includes += [f".include {ROOT / block}" for block in BLOCKS]
    includes += [f".include {ROOT / name}" for name in ("bench/clocks.inc", "bench/sensor.inc")]
    vdd = settings["vdd"]
    body = f"""donforcebalance loop at +{ACCEL_G:g} g from the model's settled state
{chr(10).join(includes)}

* supplies through their source impedance and board decoupling, and the bias reference
vdd_src vdd_s 0 {vdd}
rvdd vdd_s vdd 1
cvdd vdd 0 10n
vrail_src vrail_s 0 {settings['vrail']}
rvrail vrail_s vrail 1
cvrail vrail 0 10n
vddd_src vddd_s 0 {VDDD}
rvddd vddd_s vddd 1
cvddd vddd 0 10n
iref_src vdd iref_s 10u
riref vdd iref_s 10meg
viref_meter iref_s iref 0

* phases and static gain pins: Kp = 1, top ki code, integral path on
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd} tshift={LEAD * 1e9:g}
vkp1 kp1 0 0
vkp0 kp0 0 {vdd}
vki1 ki1 0 {vdd}
vki0 ki0 0 {vdd}
vponly p_only 0 0

* macro, sensor pins through pad and bond, bitstream into a kit flip-flop
xdut vdd 0 vrail vddd iref phi_fb phi_rst phi_sns phi_tr phi_cmp kp1 kp0 ki1 ki0 p_only ep en pm bs donforcebalance
xpad_ep ep ep_s bench_pad
xpad_en en en_s bench_pad
xpad_pm pm pm_s bench_pad
* The flip-flop's clock is held high, so that its master latch holds and bs sees the D input alone. With the
* clock low the master followed every bit, and the transient stopped now and then as bs switched.
xload q qn ff_clk bs vddd vddd 0 sg13g2_dfrbp_1
vff_clk ff_clk 0 {VDDD}
vacc acc 0 {ACCEL_G}
xsensor ep_s en_s pm_s acc sx sv bench_sensor

* floating capacitor nodes get a path to ground for the operating point
.option rshunt=1e12
* looser than the sign-off's reltol = 1e-4 and the default trtol = 7, which would take about an hour a corner;
* KLU ran through solves where the default solver stopped. The trapezoidal rule took a quarter fewer Newton
* iterations but left the P output 68 mV off after the first transfer, so the bench keeps gear.
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13 trtol=20 method=gear klu
{chr(10).join(conditions)}
{chr(10).join(analysis)}
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(body)
    return path


def run_ngspice(folder, deck, required=True):
    """Run one deck; returns whether it finished, its log text and the CPU seconds it took."""
    log_path = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log_path.read_text(errors="replace")
    ignored = re.findall(r"IC on non-existent node\s*-?\s*(\S+?),? ignored", text)
    if ignored or "IC on non-existent node" in text:
        raise MacroError(f"an .ic names a node that does not exist ({', '.join(ignored) or 'see the log'}), see {log_path}")
    if re.search(r"transient op", text, re.I):
        raise MacroError(f"the operating point came from ngspice's transient fallback, see {log_path}")
    finished = result.returncode == 0 and not re.search(r"^\s*Error|aborted|too small|could not be simulated", text, re.M)
    if required and not finished:
        raise MacroError(f"ngspice failed, see {log_path}")
    return finished, text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def bias_points(folder, settings):
    """Each OTA's vbn at the operating point: the level its SC CMFB holds in steady state.

    A plain .op fails on the floating capacitor nodes, so this is the initial point of a short transient
    that starts from the same conditions as the loop with the CMFB nodes guessed.
    """
    echoes = []
    for index, amplifier in enumerate(AMPLIFIERS):
        echoes += [f"let vbn{index} = v(xdut.{amplifier}.vbn)[0]", f'echo "vbn {amplifier} $&vbn{index}"']
    analysis = [".control", "tran 1n 2n", *echoes, ".endc"]
    guess = {amplifier: 1.0 for amplifier in AMPLIFIERS}
    conditions = initial_conditions(loopmodel.State.rest(), settings["vdd"], guess)
    deck = write_deck(folder, "bias", settings, conditions, analysis)
    _, text, _ = run_ngspice(folder, deck)
    found = dict(re.findall(r"^vbn (\S+) (\S+)$", text, re.M))
    try:
        return {amplifier: float(found[amplifier]) for amplifier in AMPLIFIERS}
    except (KeyError, ValueError):
        raise MacroError(f"the operating point gave no vbn for every OTA, see {deck.with_suffix('.log')}")


def chunk_conditions(folder, index, cycle=None):
    """.ic lines for every node at the end of a chunk, or at the start of one of its cycles, so that the next
    chunk starts from there."""
    state = folder / f"state{index}.raw"
    try:
        traces = measure.read_raw(state)
        time = np.abs(traces["time"])
        point = -1 if cycle is None else int(np.argmin(np.abs(time - cycle * PERIOD)))
        if cycle is not None and abs(time[point] - cycle * PERIOD) > 1e-12:
            raise MacroError(f"the state of chunk {index} has no point at the start of its cycle {cycle}")
        values = {name: float(trace[point]) for name, trace in traces.items() if name != "time"}
    except (measure.WaveformError, KeyError) as error:
        raise MacroError(f"cannot read the state of chunk {index}: {error}")
    lines = []
    for name, value in values.items():
        match = re.fullmatch(r"v\((.+)\)", name, re.I)
        if not match or "#" in match.group(1) or match.group(1).lower() in DRIVEN or match.group(1).lower().startswith(("xclk.", "phi_")):
            continue
        if not np.isfinite(value):
            raise MacroError(f"the state of chunk {index} is not finite at {name}")
        lines.append(f".ic v({match.group(1)})={value:.9g}")
    if len(lines) < 100:
        raise MacroError(f"the state of chunk {index} has only {len(lines)} nodes")
    return lines


def simulate(folder, settings, conditions, cycles, chunk):
    """The transistor run in chunks of whole cycles, each starting from every node voltage where the last one
    ended. A chunk that ngspice stops is kept up to its last whole cycle, and the next one starts there with
    the next step limit; a chunk that finishes sends the next back to the first. Every stop counts as
    a rerun. Returns [(raw file, cycles kept)], CPU s, reruns."""
    saved = " ".join(SAVED)
    chunks = []
    cpu_total, reruns, done, attempt = 0.0, 0, 0, 0
    while done < cycles:
        index = len(chunks)
        length = min(chunk, cycles - done)
        step = STEP_LIMITS[attempt % len(STEP_LIMITS)]
        analysis = [".control", f"tran {PERIOD:.6g} {length * PERIOD:.6g} 0 {step:.6g}",
                    f"write chunk{index}.raw {saved}", "linearize", f"write state{index}.raw", ".endc"]
        deck = write_deck(folder, f"chunk{index}", settings, conditions, analysis)
        finished, text, cpu = run_ngspice(folder, deck, required=False)
        cpu_total += cpu
        kept = length
        if not finished:
            stopped = re.search(r"Timestep too small; time = ([-+.0-9eE]+)", text)
            if not stopped:
                raise MacroError(f"ngspice failed, see {deck.with_suffix('.log')}")
            reruns += 1
            attempt += 1
            deck.with_suffix(".log").rename(folder / f"chunk{index}.stopped.log")

            # restart at the last cycle that began at least 1 ns before the stop
            kept = int((float(stopped.group(1)) - 1e-9) // PERIOD)
            print(f"chunk {index} stopped at {stopped.group(1)} s with a {step:.3g} s step limit; "
                  f"{kept} of its cycles are kept", file=sys.stderr)
            if kept == 0:
                if attempt % len(STEP_LIMITS) == 0:
                    raise MacroError(f"chunk {index} stopped in its first cycle with every step limit, see "
                         f"{folder / f'chunk{index}.stopped.log'}")
                continue
        else:
            attempt = 0
        chunks.append((folder / f"chunk{index}.raw", kept))
        conditions = chunk_conditions(folder, index, kept)
        done += kept
    return chunks, cpu_total, reruns


def joined_waveforms(chunks, chunk=None):
    """The saved traces of every chunk on one time axis, from simulate's [(raw file, cycles kept)]; cycle k
    starts at k PERIOD, so the joined run starts at -LEAD. A plain list of raw files with chunk cycles each is
    read too."""
    names = list(SAVED)
    if chunks and not isinstance(chunks[0], tuple):
        chunks = [(path, chunk) for path in chunks]
    parts = [(measure.read_waveforms(path, names), cycles) for path, cycles in chunks]
    joined = {key: [] for key in ["time"] + names}
    start = 0.0
    for index, (part, cycles) in enumerate(parts):
        length = cycles * PERIOD
        keep = part["time"] <= length * (1 + 1e-9)
        if index:
            keep[0] = False
        for key in joined:
            joined[key].append(part[key][keep] + (start - LEAD if key == "time" else 0.0))
        start += length
    return {key: np.concatenate(pieces) for key, pieces in joined.items()}
