#!/usr/bin/env python3
"""Start-up bench: the macro through a supply ramp and a few cycles, OTA tails and the common-mode references."""

import re
import resource
import subprocess
import sys
from pathlib import Path

import corner

ROOT = Path(__file__).resolve().parents[1]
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
STEP_LIMITS = (None, 20e-9, 17e-9)  # a run that stops with "timestep too small" is run again with the next
VCMI_BAND = 10e-3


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


def write_deck(settings, saves, lets, step_limit):
    vdd, vrail = settings["vdd"], settings["vrail"]
    includes = [f".include {settings['header']}", f".include {settings['netlist']}"]
    includes += [f".include {ROOT / block}" for block in BLOCKS + ["bench/clocks.inc"]]
    stop = PHASES_START + CYCLES * PERIOD
    samples = int(round((stop - PERIOD + SAMPLE_IN_CYCLE) / PERIOD))
    last_cycle = PHASES_START + (CYCLES - 1) * PERIOD
    reset_end = last_cycle + RESET_END_IN_CYCLE - 2e-9
    amplifier_names = list(AMPLIFIERS)

    sampling = []
    for name in amplifier_names:
        sampling += [f"  meas tran {name}_now find tail_{name} at=$&t", f"  let samples_{name}[k] = {name}_now"]
    deviation = [f"let dev_{name} = abs(samples_{name}/samples_{name}[{samples - 1}] - 1)" for name in amplifier_names]
    deviation.append(f"let dev = dev_{amplifier_names[0]}")
    for name in amplifier_names[1:]:
        deviation.append(f"let dev = (dev_{name} gt dev)*dev_{name} + (dev_{name} le dev)*dev")
    finals = []
    for name in amplifier_names:
        finals += [f"let tail_{name}_ua = samples_{name}[{samples - 1}]*1e6", f'echo "tail_{name}_ua = $&tail_{name}_ua"']

    ramp = f"pwl(0 0 {RAMP_START} 0 {RAMP_END} {{level}})"
    body = f"""donforcebalance start-up: supply ramp, OTA tails and common-mode references
{chr(10).join(includes)}

* supplies ramp together through their source impedance and board decoupling; the reference current follows them
vdd_src vdd_s 0 {ramp.format(level=vdd)}
rvdd vdd_s vdd 1
cvdd vdd 0 10n
vrail_src vrail_s 0 {ramp.format(level=vrail)}
rvrail vrail_s vrail 1
cvrail vrail 0 10n
vddd_src vddd_s 0 {ramp.format(level=VDDD)}
rvddd vddd_s vddd 1
cvddd vddd 0 10n
iref_src vdd iref {ramp.format(level='10u')}
riref vdd iref 10meg

* Phases start once the supply is up: full-swing phases on a supply near 0.6 V stop ngspice at slow_cold.
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd} tshift={PHASES_START * 1e9:g}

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

.save v(vdd) v(vrail) v(xdut.vcm) v(xdut.vcmi) i(vdd_src) i(vrail_src) i(vddd_src)
.save {' '.join(saves)}

.control
tran 20n {stop:g}{"" if step_limit is None else f" 0 {step_limit:g}"}
{chr(10).join(lets)}

meas tran vdd_final find v(vdd) at={stop - 10e-9:g}
let v90 = 0.9*vdd_final
meas tran t90 when v(vdd)=$&v90 rise=1

* tails once a cycle from before the ramp to the end
let times = vector({samples})*{PERIOD:g} + {SAMPLE_IN_CYCLE:g}
{chr(10).join(f"let samples_{name} = vector({samples})" for name in amplifier_names)}
let k = 0
repeat {samples}
  let t = times[k]
{chr(10).join(sampling)}
  let k = k + 1
end

* worst deviation from the last sample over the tails, then the first sample after which all stay within 5 %
{chr(10).join(deviation)}
let settled_at = times[0]
let k = 0
repeat {samples}
  if dev[k] gt 0.05
    let settled_at = times[k] + {PERIOD:g}
  end
  let k = k + 1
end
let bias_settle_us = (settled_at - t90)*1e6
if bias_settle_us lt 0
  let bias_settle_us = 0
end

* vcmi against half the rail once a cycle, at the end of phi_rst, until it stays within its band
let vcmi_settled_at = times[0]
let k = 0
repeat {samples}
  let t = times[k] - {SAMPLE_IN_CYCLE - RESET_END_IN_CYCLE + 2e-9:g}
  meas tran vcmi_now find v(xdut.vcmi) at=$&t
  meas tran vrail_now find v(vrail) at=$&t
  if abs(vcmi_now - vrail_now/2) gt {VCMI_BAND:g}
    let vcmi_settled_at = times[k] + {PERIOD:g}
  end
  let k = k + 1
end
let vcmi_settle_us = (vcmi_settled_at - {SAMPLE_IN_CYCLE:g} + {RESET_END_IN_CYCLE:g} - t90)*1e6
echo "vcmi_settle_us = $&vcmi_settle_us"
print times {' '.join('dev_' + name for name in amplifier_names)}
{chr(10).join(finals)}
echo "bias_settle_us = $&bias_settle_us"

* references in the last cycle, and vcmi against half the rail at the end of phi_rst
meas tran vcmi_mean avg v(xdut.vcmi) from={last_cycle:g} to={stop:g}
meas tran vcm_mean avg v(xdut.vcm) from={last_cycle:g} to={stop:g}
meas tran vcmi_reset_end find v(xdut.vcmi) at={reset_end:g}
meas tran vcm_reset_end find v(xdut.vcm) at={reset_end:g}
meas tran vrail_reset_end find v(vrail) at={reset_end:g}
meas tran vcmi_max max v(xdut.vcmi) from={last_cycle:g} to={stop:g}
meas tran vcmi_min min v(xdut.vcmi) from={last_cycle:g} to={stop:g}
meas tran vcm_max max v(xdut.vcm) from={last_cycle:g} to={stop:g}
meas tran vcm_min min v(xdut.vcm) from={last_cycle:g} to={stop:g}
let vcmi_error_mv = abs(vcmi_reset_end - vrail_reset_end/2)*1e3
let vcmi_ripple_mv = (vcmi_max - vcmi_min)*1e3
let vcm_ripple_mv = (vcm_max - vcm_min)*1e3
echo "vcmi_mean_v = $&vcmi_mean"
echo "vcmi_reset_end_v = $&vcmi_reset_end"
echo "vcm_mean_v = $&vcm_mean"
echo "vcm_reset_end_v = $&vcm_reset_end"
echo "vcmi_error_mv = $&vcmi_error_mv"
echo "vcmi_ripple_mv = $&vcmi_ripple_mv"
echo "vcm_ripple_mv = $&vcm_ripple_mv"

* supply power over the last cycle
meas tran idd_mean avg i(vdd_src) from={last_cycle:g} to={stop:g}
meas tran irail_mean avg i(vrail_src) from={last_cycle:g} to={stop:g}
meas tran iddd_mean avg i(vddd_src) from={last_cycle:g} to={stop:g}
let power_mw = -(idd_mean*{vdd} + irail_mean*{vrail} + iddd_mean*{VDDD})*1e3
echo "power_mw = $&power_mw"
.endc
.end
"""
    path = settings["folder"] / "startup.sp"
    path.write_text(body)
    return path


def run(deck):
    """Run one deck; returns its log text, or None when ngspice stopped with "timestep too small"."""
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if re.search(r"timestep too small", text, re.I):
        return None
    broken = re.search(r"^\s*Error|aborted|could not be simulated|meas\S* .*fail", text, re.M | re.I)
    if result.returncode != 0 or broken:
        fail(f"ngspice failed, see {log_path}")
    return text


def figures(text):
    """The figures that the deck echoes, each once, as numbers."""
    names = ["tail_ca_ua", "tail_p_ua", "tail_i_ua", "bias_settle_us", "vcmi_settle_us", "vcmi_mean_v", "vcmi_reset_end_v",
             "vcm_mean_v", "vcm_reset_end_v", "vcmi_error_mv", "vcmi_ripple_mv", "vcm_ripple_mv", "power_mw"]
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            fail(f"{name} was not printed exactly once")
        try:
            values[name] = float(found[0])
        except ValueError:
            fail(f"{name} is not a number: {found[0]}")
    return values


def main():
    settings = corner.settings("startup bench")
    netlist_text = Path(settings["netlist"]).read_text()
    saves, lets = tail_vectors(netlist_text)
    for reruns, step_limit in enumerate(STEP_LIMITS):
        text = run(write_deck(settings, saves, lets, step_limit))
        if text is not None:
            break
    else:
        fail("ngspice stopped with \"timestep too small\" at every step limit, see startup.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures(text).items():
        print(f"{name} = {value:.6g}")
    print(f"reruns = {reruns}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
