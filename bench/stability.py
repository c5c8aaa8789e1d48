#!/usr/bin/env python3
"""Stability bench: the loop gain of every amplifier with its CMFB, switches held static in each phase.

Each loop is a deck of its own: the charge amplifier (bench/stability/ca.sp), the vcmi buffer
(bench/stability/vcmi.sp) and the eight loops of the P stage and the integrator written below, one amplifier
with its network each. In one deck that held them all, every .ac solved one operating point for all of them, and
at slow_hot and fast_cold one undecided latch or CMFB loop among them lost it for the rest (Design failures).
"""

import re
import resource
import subprocess
import sys
from pathlib import Path

import corner

ROOT = Path(__file__).resolve().parents[1]

# the stage's network instances, with {phases} where the phase logic's outputs go
NETWORKS = {
    "p": ["xpos inp inn gain1 gain0 vcm {phases} q qb sp op vdd vss p_half",
          "xneg inn inp gain1 gain0 vcm {phases} q qb sn on vdd vss p_half"],
    "i": ["xnet inp inn gain1 gain0 0 vcm {phases} sp sn op on vdd vss i_network"],  # p_only low
}
# The phase logic's outputs (snsd snsdb az tr trb) as it holds them in each phase: the sampling switches are
# open in both, auto-zero holds az and transfer tr.
PHASES = {"az": "0 hi hi 0 hi", "tr": "0 hi 0 hi 0"}
# the OTA's own phase pins (phi_fb, phi_rst): auto-zero holds phi_fb
OTA_PHASES = {"az": "hi 0", "tr": "0 0"}
# the lead toggle's slave as the cycle leaves it, lead capacitor A sampling
TOGGLE = {"q": 0, "qb": 1}
CODES = (3, 2, 1, 0)


def fail(message):
    print(f"stability bench: {message}", file=sys.stderr)
    sys.exit(1)


def stage_deck(stage, phase, mode):
    """One amplifier of the P stage or the integrator with its network, its loop broken at the OTA input.

    Inductors carry the operating point and capacitors the injection. mode dm breaks the differential loop
    and closes the common-mode one through an ideal CMFB (bsv); mode cm breaks the common-mode loop at the
    CMFB gate and closes the differential one through the capacitors.
    """
    networks = [line.format(phases=PHASES[phase]) for line in NETWORKS[stage]]
    if mode == "dm":
        loop = ["* the differential loop is broken at the OTA input, the CMFB closed by bsv",
                "cip injp gp 1", "cin injn gn 1", "vcs cms cmg 0", "lsv sv cmg 1g"]
        gain = "-(v(sn) - v(sp))/(v(gp) - v(gn))"
    else:
        loop = ["* the CMFB loop is broken at its gate, the differential loop closed through the capacitors",
                "csp sn gp 1", "csn sp gn 1", "lsv sv cmg 1g", "lsm sv cms 1g", "cic injc cmg 1"]
        gain = "-v(cms)/v(cmg)"
    text = f"""{stage.upper()} stage amplifier loop gain, {mode} loop, {'auto-zero' if phase == 'az' else 'transfer'}
vdd vdd 0 {{vdd}}
vss vss 0 0
vhi hi 0 {{vdd}}
{chr(10).join(f"v{node} {node} 0 {{{level}*vdd}}" for node, level in TOGGLE.items()) if stage == "p" else ""}
vcm vcm 0 1.5
bcp cap 0 v = '1.5'
rcp cap inp 1k
rcn cap inn 1k
* gain pins, set per code by their gains
egain1 gain1 0 vdd 0 1
egain0 gain0 0 vdd 0 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5
vinjc injc 0 dc 0 ac 1
iib ib 0 10u
rib ib 0 10meg

xamp gp gn op on cms cmg vcm ib {OTA_PHASES[phase]} vdd vss ota_fc
{chr(10).join(networks)}
clp op 0 20f
cln on 0 20f
lgp on gp 1g
lgn op gn 1g
lsp op sp 1g
lsn on sn 1g
bsv sv 0 v = 'max(0.2, min(2.5, 1.0 + 50*((v(op) + v(on))/2 - 1.5)))'
{chr(10).join(loop)}
* A gain section that the code switches off leaves its capacitor plates on open switches alone; with 1 pS to
* ground, as in the other decks, the operating point failed at codes 1 and 0 at ff, 3.0 V, 85 C. 1 nS gives
* them a level; it moved the P transfer loop's phase margins there by under 0.1 degree.
.option rshunt=1e9

.control
foreach code {' '.join(map(str, CODES))}
  let k1 = floor($code/2)
  let k0 = $code - 2*k1
  alter egain1 gain = k1
  alter egain0 gain = k0
  ac dec 40 10k 3g
  let t = {gain}
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "pm_{stage}_{phase}_{mode}_$code = $&pm"
  echo "ugf_{stage}_{phase}_{mode}_mhz_$code = $&fumhz"
end
.endc
.end
"""
    return text


def with_models(text, settings):
    """A deck with the corner's model header and the cells' netlist after its title line."""
    title, rest = text.split("\n", 1)
    rest = rest.replace(".include bench/clocks.inc", f".include {ROOT / 'bench/clocks.inc'}")
    return f"{title}\n.include {settings['header']}\n.include {settings['netlist']}\n{rest}"


def run(settings, name, text):
    """Run one deck in the bench's folder; returns its figures as printed, name = value."""
    folder = settings["folder"]
    deck = folder / f"{name}.sp"
    deck.write_text(with_models(text, settings))
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    printed = log.read_text(errors="replace")
    if done.returncode or re.search(r"could not be simulated|failed!|^\s*Error", printed, re.M):
        fail(f"{name}: ngspice failed, see {log}")
    # The fallback settles the circuit in time, and its inductors of 1 GH do not settle: at ff, 3.0 V, 85 C it
    # returned an output and gate that the inductor between them should join, 1.3 V apart.
    if "Transient op started" in printed:
        fail(f"{name}: the operating point needed ngspice's transient fallback, which the loop-breaking inductors "
             f"leave unsettled, see {log}")
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S*)\s*$", printed, re.M):
        try:
            figures[key] = float(value)
        except ValueError:
            fail(f"{name}: {key} is not a number ({value!r}), see {log}")
    return figures


def main():
    settings = corner.settings("stability bench")
    figures = {}
    figures.update(run(settings, "ca", (ROOT / "bench/stability/ca.sp").read_text()))
    for stage in NETWORKS:
        margins = []
        for phase in ("az", "tr"):
            for mode in ("dm", "cm"):
                name = f"{stage}_{phase}_{mode}"
                found = run(settings, name, stage_deck(stage, phase, mode))
                expected = [f"pm_{name}_{code}" for code in CODES]
                if missing := [key for key in expected if key not in found]:
                    fail(f"{name}: no figure {', '.join(missing)}, see {settings['folder'] / name}.log")
                figures.update(found)
                margins += [found[key] for key in expected]
        figures[f"pm_{stage}_deg"] = min(margins)
    figures.update(run(settings, "vcmi", (ROOT / "bench/stability/vcmi.sp").read_text()))
    for key in ("pm_ca_dm_deg", "pm_ca_cm_deg", "pm_p_deg", "pm_i_deg", "pm_vcmi_deg"):
        if key not in figures:
            fail(f"no figure {key}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_min = {cpu_minutes():.2f}")


def cpu_minutes():
    """CPU time of this bench and every simulation it ran."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


if __name__ == "__main__":
    main()
