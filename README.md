# donforcebalance

donforcebalance is a closed-loop readout macro for a varying-gap capacitive MEMS accelerometer on IHP SG13G2. It
closes an electromechanical sigma-delta loop around the sensor: every 2 us cycle it senses the proof-mass
position, and a proportional-integral controller decides which electrode gets the 2.5 V rail for the next
feedback half-period. The integral path drives the mean displacement to zero, which removes most of the gap
nonlinearity that a finite loop gain leaves. The density of ones in the bitstream is the acceleration: density d
reads a = (2d - 1) x 6.1 g, so +2 g gives about 0.664. Everything runs on sg13_hv MOS from one 3.0 to 3.6 V supply.

```
 acc --> [ bench sensor ] ep,en --> [ charge_amp: ca_network + ca_core ]
             ^   ^   pm                    | sampled at the fall of phi_sns
             |   |   |                     +--> [ p_stage: Kp((1+a)x[n] - a x[n-1]) ] --> P --+
             |   |   |                     |                                                 +--> [ comparator ] --> bit
             |   |   |                     +--> [ i_stage: auto-zeroed, clamped ] ---------> I/4
             |   +---+------------ [ fb_switches: ep, en, pm, Cref drivers ] <------ bit     bs (vddd) -->
   vrail ----+                      [ bias: 10 uA mirrors, vcm, vcmi buffer ]
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row at every corner with the view that it was
simulated on, the pins, phases and gain codes, the main curves, each change from the published PI design and the
limitations. The table below gives the range of each main row over the four corners of the locked limits (tt,
slow_hot, slow_cold, fast_cold) from one whole sign-off run, `.ci/run` on a clean clone of commit b3e96e3 with an
empty HOME. Transistor rows simulate the leaves' schematics with the charge amplifier's core from its extracted
layout, its parallel fingers merged; model rows run the loop model fitted at each corner from block simulations on
the same netlists (`doc/loop_model.rst`).

| row | limit | four corners | view |
|---|---|---|---|
| bitstream density at +2 g, last 128 of 256 cycles | 0.637 to 0.6966 | 0.6562 to 0.6641 | schematic, extracted core |
| density against the fitted model, noise off | at most 0.02 | 0.0000 to 0.0156 | schematic, extracted core |
| power at tt (mW) | at most 3.0 | 2.29 | schematic, extracted core |
| nonlinearity over -4 to +4 g (ppm of 4 g) | at most 300 (150 stretch) | 15.8 to 22.9 | fitted model |
| the same in P-only mode (ppm of 4 g) | reported | 353 to 385 | fitted model |
| mean displacement at +4 g against P-only | at most 0.2 | 0.010 to 0.067 | fitted model |
| dynamic range in 100 Hz (dB) | at least 100 (stretch) | 81.1 to 89.7, unmet | fitted model |
| worst 128-cycle window error of the limit cycle at +2 g | plan: under 0.015 | 0.0082 to 0.0084 | fitted model |
| integral corner at Kp = 0.5, top ki code (Hz) | at most 240 | 213 to 230 | fitted model |
| comparator weight times C3/C4 over its design value | 0.97 to 1.03 | 0.995 to 1.018 | fitted model |
| charge amplifier settling to 0.1 % (ns) | at most 400 | 96 to 142 | schematic, extracted core |
| least phase margin of the five loops (deg) | at least 55 | 66.7 | schematic, extracted core |
| bias start-up (us) | at most 20 | 8.39 | schematic, extracted core |
| charge amplifier input noise at 100 kHz, slow_hot (nV/rtHz) | at most 20 | 15.7 | schematic, extracted core |
| charge amplifier input offset, sigma of 10 mismatch samples at tt (uV) | reported | 214 | schematic, extracted core |
| charge amplifier core DC gain in hold (dB) | at least 70 | 78.9 to 82.5 | extracted layout |
| decimator words that differ from the reference, unknown bits after reset | 0, 0 | 0, 0 | RTL |
| decimator worst setup and hold slack, 5 % derate (ns) | at least 0 | 24.94, 0.163 | routed layout |
| loop transient CPU time a corner (min) | project: at most 15 | 22.2 to 23.4, unmet | schematic, extracted core |

Four faults are planted, each a patch that the sign-off applies to a copy. In the run above every one was caught:
crossing the two integrator wires at the comparator turned the recovery row to -1.03 to -0.98, a typo in one Cref
capacitor's width moved the displacement ratio to 0.80 to 0.81 at all four corners, raising the decimator's frame
strobe one clock early gave 488 mismatched words, and the NMOS cascode gates drawn on the PMOS cascode bias in the
drawn core failed its LVS. The crossed wires stay on the recovery bench, the shortest that holds the macro's own
wiring: the model fit's fixtures hold the stages and the comparator but not the macro's top level. The macro's
configuration ended SIGNOFF OPEN with only the loop transient's CPU row failing (34 of 35 rows met), and the drawn
core's own configuration, `signoff/ca_core.toml`, ended SIGNOFF PASS (DRC, LVS, its DC gain in hold and its layout
fault). The open items of `signoff/pending` are the loop transient's CPU time, CI's time and the dynamic range (a
stretch row).

### Devices in the loop

The loop transient's CPU time follows the number of PSP devices that every Newton iteration evaluates (about 60 %
of its time is the PSP model, by a profile of a four-cycle deck). The macro now has 316:

| leaf | PSP devices | in the macro | before the leaner macro |
|---|---|---|---|
| fb_switches | 60 | 60 | 60 |
| ota_fc | 26 | 52 (P and I stages) | 52 |
| phase_logic | 46 | 46 (one for both stages) | in p_network and i_network |
| p_half | 21 | 42 (one a side) | p_network, 110 |
| ca_core, extracted, fingers merged | 33 | 33 | 128 (32 in its schematic) |
| comparator | 31 | 31 | 31 |
| i_network | 24 | 24 | 54 |
| bias | 18 | 18 | 18 |
| ca_network | 10 | 10 | 10 |
| total | | 316 | about 490 |

The loop bench's load flip-flop on bs adds 34 low-voltage devices. The plan's budget of about 300 with room for
the power-down and self-test devices is not met, and even 300 would not bring the loop to its 15 minutes on this
machine: a four-cycle deck cut from the loop bench's first chunk at tt (plain ngspice, schematic leaves with the
extracted core, commit 03250cc) took 35.1 CPU s against 43.9 for the same deck with only the fingers merged, side by
side, the time falling with the device count, so 15 minutes needs about half the device evaluations a cycle
(Design failures).

### CI time

That run took 2541 s and 243.6 CPU minutes on 8 cores by `.ci/run`'s own count, with nothing else running. The
aim is 30 minutes and a ledger of 175 CPU minutes, so that a 2-core machine finishes inside CI's two hours; the
item stands in `signoff/pending`, bound by the loop transients. CI prints this ledger (`bench/ledger.py`) after
every sign-off run, 220.9 minutes in all. A command bench gives its own CPU minutes, every simulation included; a
deck gives the wall minutes of its run, which is its CPU time on a core of its own; a fault gives the wall minutes
of its whole run, whose corners run side by side. A later whole run of commit 18c1925, with the same figures and
verdicts, took 2819 s and 284.5 CPU minutes, its ledger 263.7 and the loop 28.2 to 29.4 CPU minutes a corner: the
same machine's speed moved every time by about a fifth between the two runs.

| bench | minutes | tt | slow_hot | slow_cold | fast_cold | total |
|---|---|---|---|---|---|---|
| loop (fit included) | own CPU | 26.3 | 24.7 | 25.2 | 26.5 | 102.7 |
| recovery | own CPU | 5.9 | 5.5 | 5.7 | 6.0 | 23.0 |
| fault: crossed integrator wires (recovery) | wall |  |  |  |  | 15.0 |
| model (fit included) | own CPU | 3.9 | 3.3 | 3.5 | 3.9 | 14.7 |
| settle | wall | 3.1 | 2.6 | 2.9 | 3.3 | 11.9 |
| istage | wall | 2.4 | 2.3 | 2.4 | 2.4 | 9.4 |
| comparator | wall | 2.1 | 2.2 | 2.3 | 2.3 | 8.9 |
| offset, 10 samples | wall | 8.8 |  |  |  | 8.8 |
| fault: Cref width typo (model) | wall |  |  |  |  | 7.9 |
| startup | own CPU | 1.9 | 1.7 | 2.0 | 2.0 | 7.7 |
| flow | own CPU | 6.0 |  |  |  | 6.0 |
| fbsw, stability, noise, decimator, its fault |  |  |  |  |  | 4.2 |
| ca_core configuration | wall |  |  |  |  | 0.7 |

Against the run of commit 7316ae1 (247.2 minutes) the coupling bench (22.6) went, its rows now on the model fit's
sense runs, which gave the same offset within 0.00002 mV and the same bit error within 0.016 mV side by side; the
gains bench (11.4) went, its rows on the fitted model; and the settle, istage and comparator decks take coarser step
limits where their figures did not move.

## Tools and set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, OpenVAF, Verilator, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and the `signoff` command. `signoff` is the project's
sign-off: it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI prints.

On a fresh machine these two commands do all the set-up. The first builds the leaf netlists, the bench sensor,
the GDS of the drawn core and its merged extracted netlist, and runs the whole sign-off of both configurations, `signoff/donforcebalance.toml`
(the macro, kind models) and `signoff/ca_core.toml` (the drawn core, kind analog, with DRC and LVS). Most of its
time is the loop transient. The second passes the tests.

```
make signoff
make test
```

`.ci/run` does both from a clean tree and prints its wall and CPU time. While designing, one bench at one corner is
run with `signoff sim signoff/donforcebalance.toml BENCH --corner tt`. `make crossed` runs the short block benches
at the crossed corners of `bench/crossed.toml`, outside CI, `python3 bench/crossed_table.py` prints their figures,
and `doc/crossed_corners.rst` records what they gave. `make flow` runs the decimator's flow into build/flow.
`make datasheet` rewrites the datasheet's tables and curves from a finished sign-off run (build/signoff, which `.ci/run`
names in build/signoff/run.txt), and `make schematic-pictures` redraws the leaf pictures through xschem's SVG and
rsvg-convert (Debian's librsvg2-bin). `python3 -m model` prints the loop model's settled state at +2 g and its
limit-cycle figures.

### Extracted core

Magic extracts the drawn core with one device a finger, 128 MOS devices where the schematic has 32, and the
loop transient spends most of its time evaluating devices. `make all` therefore extracts the core with
`signoff extract` and merges its parallel fingers with `layout/merge_fingers.py` into
build/extracted/ca_core_merged.spice, which the `extracted` key of both configurations hands to the sign-off.
Fingers are merged when they share the model, the length, the gate, the bulk and the drain-source pair in either
order. The merged device takes the summed width with ng set to the number of fingers, so that the PSP model still
sees the drawn finger width, and the summed junction areas and perimeters, each on its own terminal. Every
capacitance and every net of Magic's netlist is kept. The sign-off still runs LVS on the GDS, matches the merged
netlist to the schematic and compares its capacitance with Magic's.

| netlist | MOS devices | cap_cmim | wiring capacitors |
|---|---|---|---|
| Magic's (build/extracted/ca_core.spice) | 128 | 6 | 279 |
| merged (build/extracted/ca_core_merged.spice) | 33 | 6 | 279 |

The 33rd device is the pair of shorted dummies beside the input pair, all four terminals on vss.

The two views were compared with `signoff sim`, one bench at a time, the gain bench from `signoff/ca_core.toml` and
the others from the macro's configuration with and without the `extracted` key. The loop ran 32 cycles in both
views at the same time, so its CPU seconds compare.

| figure | Magic's netlist | merged |
|---|---|---|
| core DC gain in hold at tt, slow_hot, slow_cold, fast_cold (dB) | 81.71, 78.80, 80.48, 82.56 | 81.70, 78.88, 80.48, 82.54 |
| charge amplifier settling to 0.1 % at tt (ns) | 262.6 | 262.1 |
| phase margin of the charge amplifier at tt, differential and common mode (deg) | 70.45, 89.76 | 70.19, 89.76 |
| charge amplifier input noise at 100 kHz, slow_hot (nV/rtHz) | 15.51 | 15.66 |
| loop transient of 32 cycles at tt, CPU (s) | 349.1 | 287.7 |
| time points a cycle in that run | 448 | 447 |
| the loop bench's model fit in that run, CPU (min) | 4.55 | 3.86 |

The noise reads 1 % higher, close to the 0.8 % more thermal noise that the PSP model gives one device of 16
fingers than 16 devices of one finger (a lone input device at slow_hot). In the 32-cycle loop the P and I samples of
the two views agree within 3 uV until cycle 12, where that difference in the P sample turned a marginal decision
and the bits parted. That is the same sensitivity that a change in the order of the netlist's lines
showed (Design failures, Schematics), so a bit-level comparison between the views is not meaningful.

## Files

| folder | contents |
|---|---|
| xschem/ | the nine leaf cells as xschem schematics and symbols; `make schematic-pictures` writes their pictures into doc/schematics/ |
| layout/ | the KLayout script of the drawn core, its picture (doc/ca_core_layout.png, `make picture`) and the script that merges the parallel fingers of its extracted netlist |
| spice/ | charge_amp, p_stage, i_stage and the macro donforcebalance, in SPICE above the leaves |
| bench/ | the bench sensor (Verilog-A), the testbenches, the command benches (loop, model, recovery, start-up, stability, decimator, flow), the macro decks that the loop and recovery benches and the fit share (macro.py), the block runs of the model fit (blocks.py, with its fixtures in bench/blocks/), the comparator weight by decisions (cmp_weight.py, outside the sign-off), the CPU ledger and the crossed-corner table printer |
| model/ | the loop model and its fit, the sinc3 reference and the measurement code |
| rtl/ | the sinc3 decimator in SystemVerilog |
| tb/ | the decimator's Verilator testbench and Icarus reset test |
| flow/ | the decimator's ORFS configuration, SDC and run script |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the datasheet with its curves (doc/figures/) and their generator (`make datasheet`), the loop model, the design review, design failures, the vcmi reference, the offset sources, the crossed corners, the decimator |
| tests/ | pytest tests of the measurement code, the model, the sinc3 reference, the decimator and flow benches' readers, the start-up bench's netlist reading, the stability bench's decks and the finger merge, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

