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

The charge amplifier's core (ca_core) is drawn (`layout/ca_core.py`) and every bench that holds it simulates
its extracted netlist. The other seven leaves are schematics with the kit's device models, junction areas and
estimated wire loads. The corners are those of the locked limits: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C),
slow_cold (ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C). The model rows come from the loop model fitted at
each corner from block simulations on the same netlists (`doc/loop_model.rst`).

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit 59c625e with an empty
HOME (2026-12-21), unless the row says otherwise.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| bitstream density at +2 g, last 128 of 256 cycles | 0.637 to 0.6966 | 0.6641 | 0.6641 | 0.6719 | 0.6641 |
| density agreement with the fitted model, noise off | at most 0.02 | 0.0000 | 0.0078 | 0.0156 | 0.0000 |
| first cycle at which the two bitstreams part | printed | 101 | 45 | 10 | 47 |
| first P sample, transistors / fitted model (mV) | printed | -0.566 / -0.101 | -2.145 / -2.511 | 2.835 / 2.704 | -0.348 / -0.815 |
| first I sample, transistors / fitted model (mV) | printed | 4.050 / 4.034 | 4.106 / 4.139 | 4.446 / 4.423 | 4.249 / 4.221 |
| power (mW) | at most 3.0 at tt | 2.29 | (2.08) | (2.06) | (2.49) |
| loop transient CPU time (min, one thread) | project: at most 15 | 24.5, unmet | 23.6, unmet | 24.3, unmet | 25.4, unmet |
| loop transient reruns | project: 0 | 0 | 0 | 0 | 0 |
| nonlinearity over +-4 g, 200 ms a level (ppm of 4 g) | at most 300 (150 stretch) | 15.8 | 22.7 | 20.6 | 19.8 |
| the same over the last 50 ms (ppm) | printed | 31.8 | 40.7 | 36.7 | 27.3 |
| nonlinearity in P-only mode, 200 ms (ppm) | printed (stretch) | 405 | 366 | 394 | 381 |
| displacement ratio, 50 ms at +4 g, worst of four seeds | at most 0.2 | 0.037 | 0.019 | 0.013 | 0.054 |
| displacement ratio with +2.0 / -2.0 mV of CA offset | printed | 1.144 / 0.374 | 1.147 / 0.370 | 1.296 / 0.373 | 1.042 / 0.384 |
| dynamic range in 100 Hz (dB) (2) | at least 100 (stretch) | 84.7 | 82.4 | 82.0 | 79.9 |
| limit-cycle period (cycles) / worst 128-cycle window error (2) | plan: at most 8 / under 0.015 | 5.95 / 0.0154 | 5.85 / 0.0149 | 5.94 / 0.015 | 5.92 / 0.0153 |
| recovery after 5 ms at +8 g (ms) | printed | 7.52 | 8.65 | 6.71 | 6.68 |
| model bench CPU time, fit included (min) | project: at most 6 (fit 4) | 2.05 | 1.85 | 1.74 | 2.22 |
| integrator error decay rate over 32 cycles, against the model's | project: 0.75 to 1.25 | 0.990 | 0.982 | 0.946 | 1.018 |
| settling to 0.1 % after the step (ns) (1) | at most 400 | 262.2 | 335.7 | 267.5 | 212.8 |
| phase margin, CA differential (deg) | at least 55 | 70.5 | 68.0 | 69.2 | 71.1 |
| phase margin, CA common mode (deg) | at least 55 | 89.8 | 89.8 | 89.8 | 89.7 |
| phase margin, P stage (deg) | at least 55 | 90.8 | 95.5 | 92.4 | 88.7 |
| phase margin, integrator (deg) | at least 55 | 71.4 | 66.7 | 70.4 | 74.1 |
| phase margin, vcmi buffer (deg) | project: at least 55 | 88.7 | 88.8 | 88.8 | 88.5 |
| bias start-up (us) | at most 20 | 8.39 | 8.39 | 8.39 | 8.39 |
| vcmi error at the end of phi_rst (mV) | project: at most 10 | 4.48 | 4.07 | 4.64 | 3.88 |
| CA input noise at 100 kHz (nV/rtHz), .noise estimate | at most 20 at slow_hot |  | 15.5 |  |  |
| CA output offset after CDS, no mismatch (mV) | project: within 0.1 | 0.0013 | -0.0133 | -0.0133 | 0.0217 |
| bit-dependent error at the P sample (mV) | project: within 1 | -0.00008 | -0.00002 | -0.00004 | -0.00026 |
| integral corner at Kp = 0.5, top ki code (Hz) | project: at most 240 | 227.0 | 216.4 | 224.7 | 226.7 |
| integral corner at Kp = 1, top ki code (Hz) | 30 to 120 (stretch) | 116.2 | 112.7 | 115.4 | 116.3 |
| integrator DC gain | project: at least 5000 | 110590 | 18930 | 19865 | 11577 |
| CA input offset after CDS, 10 mismatch samples at tt (uV) | reported (stretch) | mean 0.13, sigma 203.6 | | | |
| comparator, 1 mV decided right from either held bit | project | yes | yes | yes | yes |
| comparator resolve time (ns) | project: at most 5 | 1.64 | 2.49 | 1.80 | 1.04 |
| slowest electrode edge (ns) | project: at most 10 | 4.43 | 6.10 | 4.95 | 3.27 |

(1) The settle bench's step is the charge amplifier's output for a 0.4 pF imbalance: 0.933 V at tt, 0.884 and
0.885 V at the wcs corners and 0.988 V at fast_cold, because the extracted core's gain is low (Design failures).
(2) Figures that the plan budgets but that gate nothing, or stretch rows; each unmet one is listed in
`signoff/pending`.

The loop model's fitted values, from the same run (model bench):

| fitted value | nominal | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| CA gain against vrail / Cint | 1 | 0.933 | 0.884 | 0.885 | 0.988 |
| CA output offset (uV) | 0 | 1.3 | -13.3 | -13.3 | 21.7 |
| bit-dependent error (uV) | 0 | 0.3 | -15.7 | 0.3 | -0.5 |
| Kp at the default code | 1 | 1.023 | 1.058 | 1.024 | 1.035 |
| lead a at the default code | 1 | 0.960 | 0.893 | 0.955 | 0.939 |
| C3/C4 at the top ki code (1e-3) | 6 | 5.998 | 5.976 | 5.975 | 6.026 |
| integrator leak a cycle (1e-6) | 0 | 8.4 | -29.2 | -40.3 | 46.7 |
| integrator clamp (V) | 1 | 1.185 | 1.281 | 1.241 | 1.082 |
| comparator I weight | 0.25 | 0.276 | 0.278 | 0.275 | 0.273 |
| comparator hysteresis (uV) | 0 | 1.19 | 1.69 | 0.05 | 0.48 |
| OTA noise at 100 kHz (nV/rtHz) |  | 13.7 | 15.5 | 12.0 | 11.8 |
| fit CPU time (min) | at most 4 | 1.72 | 1.51 | 1.38 | 1.80 |

The sinc3 decimator (`doc/decimator.rst`) is judged at tt alone by its own two command benches, in the same run.
Its Verilator bench found no word that differs from the Python reference among 244 valid words, and its Icarus
reset test no unknown output bit in 522 clocks. Through the kit's ORFS flow it routes with no violation, and with
a 5 % derate its worst setup slack is 24.94 ns at the slow corner and 24.99 ns at the fast one, and its worst hold
slack 0.384 ns and 0.163 ns.

Power is held at tt only; the other corners are in brackets. Power includes the vcmi buffer. The model rows
run the fitted model with its noise (Brownian force, the charge amplifier's sample noise estimated from `.noise`,
and 2kT/C3), each run from its own fixed seed. The transistor loop starts from the fitted model's settled state at
+2 g, and the agreement compares it with the fitted model over the same 256 cycles from the same state, noise
off.

The loop transient takes 24 to 25 CPU minutes a corner against its 15-minute row, which stays in
`signoff/pending` with CI's time. The integral path holds the mean displacement at +4 g to 1 to 6 % of the
P-only loop's, and nonlinearity at 16 to 23 ppm of 4 g against 366 to 405 ppm in P-only mode. It centres the
capacitive bridge, not the mass: the mismatch run's CA output sigma of 2.0 mV (set by the two Cref capacitors,
`doc/offset_sources.rst`) added in one sign leaves the mass as far off as the P-only loop does (ratio 1.04 to
1.30), and in the other sign at about a third of it. The dynamic range, 80 to 85 dB in 100 Hz, is bounded by the
sensor's Brownian noise near 86 dB, short of the 100 dB stretch row.

Three faults are planted. In the run above, crossing the two integrator wires at the comparator turned the
recovery row to -1.16, -1.11, -1.14 and -1.04, and raising the decimator's frame strobe one clock early gave
mismatches. A typo in one Cref capacitor's width moved the displacement ratio to 0.81, 0.80 and 0.81 at tt,
slow_hot and fast_cold, but at slow_cold the model bench stopped on the +8 g recovery, which had not settled
within its record, so signoff failed that fault for want of a value. The bench now prints such an overload as not
recovered and goes on (Design failures); with it, `signoff sim` of the model bench at slow_cold on a patched copy
of commit 5c73dde gave a ratio of 0.807 (0.0135 unpatched). The drawn core's own configuration, `signoff/ca_core.toml`,
held DRC, LVS, its DC gain in hold and its layout fault in the same run (SIGNOFF PASS). The vcmi reference is a buffered follower that sinks the 15 pC Cref reset charge of every cycle
(`doc/vcmi_reference.rst`), and the short block benches ran at eight crossed corners (`doc/crossed_corners.rst`).

### CI time

That run took 2640 s and 261.9 CPU minutes on 8 cores by `.ci/run`'s own count, with nothing else running. The
aim is 30 minutes and 200 CPU minutes, so that a 2-core machine finishes inside CI's two hours; the item stands in
`signoff/pending`. CI prints this ledger (`bench/ledger.py`) after every sign-off run. A command bench gives its
own CPU minutes, every simulation included; a deck gives the wall minutes of its run, which is its CPU time on a
core of its own; a fault gives the wall minutes of its whole run, whose corners run side by side.

| bench | minutes | tt | slow_hot | slow_cold | fast_cold | total |
|---|---|---|---|---|---|---|
| loop (fit included) | own CPU | 26.4 | 25.2 | 25.7 | 27.2 | 104.6 |
| recovery | own CPU | 6.2 | 5.8 | 6.2 | 6.4 | 24.6 |
| coupling | wall | 5.5 | 4.9 | 5.8 | 6.7 | 22.8 |
| gains | wall | 3.1 | 3.3 | 3.7 | 3.4 | 13.5 |
| fault: crossed integrator wires (recovery) | wall | | | | | 12.1 |
| comparator | wall | 2.8 | 2.7 | 2.9 | 2.7 | 11.1 |
| settle | wall | 2.8 | 2.5 | 2.7 | 3.0 | 11.1 |
| offset, 10 samples | wall | 10.2 | | | | 10.2 |
| model (fit included) | own CPU | 2.0 | 1.9 | 1.7 | 2.2 | 7.9 |
| startup | own CPU | 1.9 | 1.8 | 2.0 | 2.1 | 7.8 |
| istage | wall | 2.0 | 1.7 | 1.8 | 2.0 | 7.5 |
| fault: Cref width typo (model) | wall | | | | | 4.7 |
| flow | own CPU | 3.4 | | | | 3.4 |
| fbsw, stability, noise, decimator, its fault | | | | | | 3.0 |
| ca_core configuration (gain, layout fault) | wall | | | | | 1.0 |

## Tools and set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, OpenVAF, Verilator, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off: it runs every bench at every corner and holds each figure
to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI prints.

On a fresh machine these two commands do all the set-up. The first builds the leaf netlists, the bench sensor
and the GDS of the drawn core and runs the whole sign-off of both configurations, `signoff/donforcebalance.toml`
(the macro, kind models) and `signoff/ca_core.toml` (the drawn core, kind analog, with DRC and LVS). Most of its
time is the loop transient. The second passes the tests.

```
make signoff
make test
```

`.ci/run` does both from a clean tree and prints its wall and CPU time. While designing, one bench at one corner is run with
`signoff sim signoff/donforcebalance.toml BENCH --corner tt`. `make crossed` runs the short block benches at the
crossed corners of `bench/crossed.toml`, outside CI, `python3 bench/crossed_table.py` prints their figures, and
`doc/crossed_corners.rst` records what they gave. `make flow` runs the decimator's flow into build/flow. `python3 -m model` prints the loop model's settled
state at +2 g and its limit-cycle figures.

## Files

| folder | contents |
|---|---|
| xschem/ | the eight leaf cells as xschem schematics and symbols |
| layout/ | the KLayout script of the drawn core and its picture (doc/ca_core_layout.png, `make picture`) |
| spice/ | charge_amp, p_stage, i_stage and the macro donforcebalance, in SPICE above the leaves |
| bench/ | the bench sensor (Verilog-A), the testbenches, the command benches (loop, model, recovery, start-up, stability, decimator, flow), the block runs of the model fit (blocks.py, with its fixtures in bench/blocks/), the CPU ledger and the crossed-corner table printer |
| model/ | the loop model and its fit, the sinc3 reference and the measurement code |
| rtl/ | the sinc3 decimator in SystemVerilog |
| tb/ | the decimator's Verilator testbench and Icarus reset test |
| flow/ | the decimator's ORFS configuration, SDC and run script |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, design failures, the vcmi reference, the crossed corners, the decimator |
| tests/ | pytest tests of the measurement code, the model, the sinc3 reference, the decimator and flow benches' readers, the start-up bench's netlist reading and the stability bench's decks, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vrail | supply | 2.5 V | electrode feedback, sense excitation, vcmi |
| vddd | supply | 1.2 V | bitstream output level |
| iref | input | 10 uA into the pin | bias reference |
| phi_fb, phi_rst, phi_sns, phi_tr, phi_cmp | input | vdd | clock phases, 500 kHz |
| kp1, kp0 | input | vdd, static | Kp = 0.5, 1, 2, 4 for codes 00 to 11 |
| ki1, ki0 | input | vdd, static | C3 = 6, 12, 18, 24 fF for codes 00 to 11 |
| p_only | input | vdd, static | holds the integrator in reset |
| ep, en | inout | 0 to vrail | sensor electrodes |
| pm | output | 0 to vrail | proof-mass drive |
| bs | output | vddd | bitstream |

## Phases

| phase | time in the cycle (ns) | what happens |
|---|---|---|
| phi_fb | 0 to 1000 | bit 1 puts vrail on ep and vss on en, bit 0 the reverse; P and I auto-zero |
| phi_rst | 1020 to 1200 | electrodes and summing nodes reset to vcmi, CDS stores the OTA offset |
| phi_sns | 1220 to 1700 | pm steps to vrail, the charge lands on Cint; P and I sample at 1700 |
| phi_tr | 1720 to 1960 | P transfers, I integrates |
| phi_cmp | 1940 to 1975 | StrongARM decision, latched for the next phi_fb |
