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
slow_cold (ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C).

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit 1fb67d9 (2026-12-21),
extracted core, schematic for the other leaves, unless the row says otherwise.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| bitstream density at +2 g, last 128 of 256 cycles | 0.637 to 0.6966 | 0.6641 | 0.6719 | 0.6641 | 0.6641 |
| density agreement with the first model | at most 0.02 | 0.0000 | 0.0078 | 0.0000 | 0.0000 |
| power (mW) | at most 3.0 at tt | 2.28 | (2.08) | (2.06) | (2.49) |
| loop transient CPU time (min, one thread) | project: at most 15 | 47.7, unmet | 45.3, unmet | 46.4, unmet | 49.2, unmet |
| loop transient reruns | project: 0 | 0 | 0 | 0 | 0 |
| integrator error decay rate over 32 cycles, against the model's (2) | project: 0.75 to 1.25 | 0.990 | 0.982 | 0.946 | 1.019 |
| settling, 1 V differential step (ns) (2) | at most 400 | 262.2 | 335.7 | 267.5 | 212.8 |
| phase margin, CA differential (deg) (1) | at least 55 | 70.5 | 68.0 | 69.2 | 71.1 |
| phase margin, CA common mode (deg) (1) | at least 55 | 89.8 | 89.8 | 89.8 | 89.7 |
| phase margin, P stage (deg) (1) | at least 55 | 90.8 | 95.5 | 92.4 | 88.7 |
| phase margin, integrator (deg) (1) | at least 55 | 71.4 | 66.7 | 70.4 | 74.1 |
| phase margin, vcmi buffer (deg) (1) | project: at least 55 | 88.7 | 88.8 | 88.8 | 88.5 |
| bias start-up (us) (2) | at most 20 | 8.39 | 8.39 | 8.39 | 8.39 |
| vcmi error at the end of phi_rst (mV) (2) | project: at most 10 | 4.48 | 4.07 | 4.64 | 3.88 |
| CA input noise at 100 kHz (nV/rtHz), .noise estimate | at most 20 at slow_hot | | 15.5 | | |
| CA output offset after CDS, no mismatch (mV) (2) | project: within 0.1 | 0.0013 | -0.0133 | -0.0133 | 0.0217 |
| CA input offset after CDS, 10 mismatch samples at tt (uV) (2) | reported (stretch) | mean 0.28, sigma 203.6 | | | |
| bit-dependent error at the P sample (mV) (2) | project: within 1 | -0.00008 | -0.00002 | -0.00004 | -0.00026 |
| integral corner at Kp = 0.5, top ki code (Hz) (2) | project: at most 240 | 227.0 | 216.4 | 224.7 | 226.7 |
| integral corner at Kp = 1, top ki code (Hz) (2) | 30 to 120 (stretch) | 116.2 | 112.7 | 115.4 | 116.3 |
| integrator DC gain (2) | project: at least 5000 | 110600 | 18930 | 19870 | 11580 |
| comparator, 1 mV decided right from either held bit | project | yes | yes | yes | yes |
| comparator resolve time (ns) | project: at most 5 | 1.64 | 2.49 | 1.80 | 1.04 |
| slowest electrode edge (ns) | project: at most 10 | 4.43 | 6.10 | 4.95 | 3.27 |
| start-up bench CPU time (min) (2) | project: at most 6 | 2.35 | 1.76 | 2.32 | 2.67 |
| recovery bench CPU time, both runs (min) (2) | project: at most 8 | 6.84 | 7.04 | 7.21 | 7.86 |
| stability bench CPU time (min) (2) | reported | 0.28 | 0.31 | 0.38 | 0.39 |

(1) The phase margins are those of the stability bench on commit f530c1d, run with `signoff sim` at each corner
(schematic leaves, extracted core), and again with the same figures on commit dbc409e, which also refuses an operating
point from ngspice's transient fallback. The run of 1fb67d9 gave the same charge-amplifier and vcmi figures and, before
the toggle's slave latch was held in the P decks, 89.7, 94.0, 91.3 and 87.6 degrees for the P stage and 71.4,
66.7, 70.4 and 74.1 for the integrator.
(2) From `signoff sim` of the bench at each corner on the benches of commit 80347a8, the integrator's on 3cc1042
(schematic leaves, extracted core), on the shared 8-core machine. The CPU times are the benches' own `cpu_min`, every simulation included. No
figure rests on an operating point from ngspice's transient fallback. The recovery figure at tt comes from the
same bench before it checked its own logs for the fallback; those logs show none. The start-up bench now runs the
supply ramp and the clocked cycles as two runs, and the block decks set every latch and floating capacitor where
the cycle leaves it, which moved the integrator's DC gain (Design failures).
Power is held at tt only; the other corners are in brackets. Power includes the vcmi buffer.

The loop transient runs its 256 cycles at every corner with no restart, and its density agrees with the first
model within 0.0078. It starts 10 ns before a cycle and runs with gear and KLU; its phase edges are written in
0.5 ns pieces (phi_cmp in 0.25 ns pieces), and the logic carries small MIM loads on its latch outputs and between
series devices, so that no Newton step crosses a flip that takes a few ps (Design failures). It still takes about
45 to 49 CPU minutes a corner beside the other sign-off simulations, against its 15-minute budget, after four
recorded attempts; that row stands in `signoff/pending`, and so does CI's time (see below). The stability bench
runs one deck for each amplifier loop, so that no loop's operating point depends on another's. The recovery bench
runs the macro twice, with its integrator 40 mV above and 40 mV below the model's settled value, and holds the
decay rate of half their difference over 32 cycles within 25 % of the model's. The planted fault that crosses the
two integrator wires to the comparator turned that row to -1.09, -1.09, -1.10 and -1.06 at the four corners over
64 cycles in the run of 1fb67d9, and to -1.16 at tt over 32 cycles (`signoff sim` on a patched copy of the tree).
The whole run of 1fb67d9 took 8373 s and 633.2 CPU minutes on 8 cores, with a
crossed-corner run beside it for two hours, against an aim of 30 minutes and 200 CPU minutes; it ended SIGNOFF
FAIL for the start-up bench's time-out at slow_cold alone, and SIGNOFF PASS for `signoff/ca_core.toml`.
The rows of the drawn core
alone are in `signoff/ca_core.toml`: DRC and LVS clean, DC gain in hold at least 70 dB (78.8 dB at slow_hot,
the lowest, extracted, in `signoff run signoff/ca_core.toml` on commit 7648379), area 29,723 um2. The first layout put
102.7 mV of output offset after CDS on the charge amplifier, because its two halves coupled differently to the
reset clock (Design failures); the core is now drawn as one half and its mirror image. The vcmi reference is a buffered follower
that sinks the 15 pC Cref reset charge of every cycle (`doc/vcmi_reference.rst`). The short block benches ran at
eight crossed corners of process, supply, temperature and passives (`doc/crossed_corners.rst`), and every figure
met its row there. The nonlinearity, displacement-ratio and dynamic-range rows need the fitted model, which is listed in
`signoff/pending` with its planted fault.

The sinc3 decimator (`doc/decimator.rst`) is judged at tt alone by its own two command benches, run with
`signoff sim` on commit cea7fc4. Its Verilator bench found no word that differs from the Python reference
among 244 valid words, and its Icarus reset test no unknown output bit in 522 clocks. Through the kit's ORFS flow
it routes with no violation, and with a 5 % derate its worst setup slack is 24.94 ns at the slow corner and
24.99 ns at the fast one, and its worst hold slack 0.384 ns and 0.163 ns. The planted fault that moves the frame
strobe one clock early gives 488 mismatches. The two benches take about 0.2 and 4.6 CPU minutes.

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
| xschem/ | the eight leaf cells as xschem schematics and symbols; xschem/gen/ draws ota_fc, p_network and i_network |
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
