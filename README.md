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

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit 0691e25 (2026-12-20),
extracted core, unless the row says otherwise.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| bitstream density at +2 g, last 128 of 256 cycles | 0.637 to 0.6966 | 0.6719 | 0.6719 | 0.6641 | 0.6641 |
| density agreement with the first model | at most 0.02 | 0.0078 | 0.0078 | 0.0000 | 0.0000 |
| power (mW) | at most 3.0 at tt | 2.28 | (2.08) | (2.06) | (2.49) |
| loop transient CPU time (min, one thread) | project: at most 15 | 51.3, unmet | 50.5, unmet | 51.0, unmet | 51.6, unmet |
| loop transient reruns | project: 0 | 0 | 0 | 0 | 0 |
| integrator error decay rate over 64 cycles, against the model's | project: 0.75 to 1.25 | 1.037 | 0.988 | 0.973 | 1.075 |
| settling, 1 V differential step (ns) (1) | at most 400 | 263.3 | 334.4 | 264.4 | 213.8 |
| phase margin, CA differential (deg) | at least 55 | 70.5 | not measured (2) | 69.2 | not measured (2) |
| phase margin, CA common mode (deg) | at least 55 | 89.8 | not measured (2) | 89.8 | not measured (2) |
| phase margin, P stage (deg) | at least 55 | 89.7 | not measured (2) | 91.3 | not measured (2) |
| phase margin, integrator (deg) | at least 55 | 71.4 | not measured (2) | 70.4 | not measured (2) |
| phase margin, vcmi buffer (deg) | project: at least 55 | 88.7 | not measured (2) | 88.8 | not measured (2) |
| bias start-up (us) | at most 20 | 8.39 | 8.39 | 8.39 | 8.39 |
| vcmi error at the end of phi_rst (mV) | project: at most 10 | 4.28 | 3.80 | 4.46 | 3.77 |
| CA input noise at 100 kHz (nV/rtHz), .noise estimate | at most 20 at slow_hot | | 15.5 | | |
| CA output offset after CDS, no mismatch (mV) (1) | project: within 0.3 | 0.0013 | -0.0133 | -0.0133 | 0.0217 |
| bit-dependent error at the P sample (mV) (1) | project: within 1 | -0.00009 | -0.00002 | -0.00004 | -0.00024 |
| integral corner at Kp = 0.5, top ki code (Hz) | project: at most 240 | 228.2 | 212.8 | 223.6 | 232.3 |
| integral corner at Kp = 1, top ki code (Hz) | 30 to 120 (stretch) | 116.3 | 111.3 | 115.0 | 118.0 |
| integrator DC gain | project: at least 1000 | 18700 | 31300 | 165500 | 6740 |
| comparator, 1 mV decided right from either held bit | project | yes | yes | yes | yes |
| comparator resolve time (ns) | project: at most 5 | 1.64 | 2.49 | 1.80 | 1.04 |
| slowest electrode edge (ns) | project: at most 10 | 4.43 | 6.10 | 4.95 | 3.27 |

(1) Settling, CA output offset and bit-dependent error come from `signoff sim` of the settle and coupling benches
on commit 5930be0, whose decks use KLU. In the run of 0691e25 (default solver) these two benches lost their
operating point at fast_cold and gave no figure there (Design failures); at the other corners that run gave
263.3, 341.3 and 264.4 ns of settling, bit-dependent errors of -0.00009, -0.00003 and -0.00003 mV and the same
output offsets to the digits shown.
(2) The stability bench gave the sign-off no value at slow_hot, where it hung in the operating point of its last
analysis (the vcmi buffer between resets) until its 30-minute time-out, or at fast_cold, where it lost its
operating point after the charge amplifier's analyses. Before that, its log printed at slow_hot 68.0, 89.8, 94.0,
66.7 and 88.8 (vcmi, in phi_rst) degrees, and at fast_cold 71.1 and 89.7 for the charge amplifier. These rows
stand in `signoff/pending`. The offset bench's 10 mismatch samples at tt gave no figure either: 3 of them lost
their operating point, so the reported offset mean and sigma were not measured in this run. Power is held at tt only; the other corners are in brackets. Power includes the vcmi buffer.

The loop transient now runs its 256 cycles at every corner with no restart, and its density agrees with the first
model within 0.0078. It starts 10 ns before a cycle, runs with gear and KLU, keeps its phase edges in 0.25 ns pieces,
and the logic carries small MIM loads on its latch outputs and between series devices, so that no Newton step
crosses a flip that takes a few ps (Design failures). It still takes about 51 CPU minutes a corner beside the
other sign-off simulations, against its 15-minute budget, after three recorded attempts; that row stands in
`signoff/pending`. The whole sign-off took 8189 s and 725.3 CPU minutes on 8 cores (`.ci/run` on commit 0691e25,
with a crossed-corner run beside it for its first hour), against an aim of 30 minutes and 200 CPU minutes. The
same loads upset operating points elsewhere: the stability bench gave no figure at slow_hot
and fast_cold, and those rows stand in `signoff/pending`; the settle and coupling benches found theirs at
fast_cold only with KLU. The recovery bench runs the macro twice, with its integrator 40 mV above and 40 mV below
the model's settled value, and holds the decay rate of half their difference over 64 cycles within 25 % of the
model's; the shared drift that defeated a single run at fast_cold cancels. The planted fault that crosses the two
integrator wires to the comparator turns the rate to -1.07, -1.09, -1.08 and -1.03 at the four corners, and the
sign-off catches it.
The rows of the drawn core
alone are in `signoff/ca_core.toml`: DRC and LVS clean, DC gain in hold at least 70 dB (78.8 dB at slow_hot,
the lowest, in `signoff run signoff/ca_core.toml` on commit 7648379), area 29,723 um2. The first layout put
102.7 mV of output offset after CDS on the charge amplifier, because its two halves coupled differently to the
reset clock; the core is now drawn as one half and its mirror image. The vcmi reference is a buffered follower
that sinks the 15 pC Cref reset charge of every cycle (`doc/vcmi_reference.rst`). The crossed corners ran in
part (`doc/crossed_corners.rst`): every figure they gave is met, but the stability bench did not finish at two hot
crossings and the comparator bench lost an operating point at sf_cold. The nonlinearity, displacement-ratio and
dynamic-range rows need the fitted model, and the decimator rows the decimator; both are listed in
`signoff/pending` with their planted faults.

## Tools and set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, OpenVAF, Python 3.11 and the
`signoff` command. `signoff` is the project's sign-off: it runs every bench at every corner and holds each figure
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
`doc/crossed_corners.rst` records what they gave. `python3 -m model` prints the loop model's settled
state at +2 g and its limit-cycle figures.

## Files

| folder | contents |
|---|---|
| xschem/ | the eight leaf cells as xschem schematics and symbols; xschem/gen/ draws ota_fc, p_network and i_network |
| layout/ | the KLayout script of the drawn core and its picture (doc/ca_core_layout.png, `make picture`) |
| spice/ | charge_amp, p_stage, i_stage and the macro donforcebalance, in SPICE above the leaves |
| bench/ | the bench sensor (Verilog-A), the testbenches, the command benches (loop, recovery, start-up) and the crossed-corner table printer |
| model/ | the loop model and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, design failures, the vcmi reference, the crossed corners |
| tests/ | pytest tests of the measurement code, the model and the start-up bench's netlist reading, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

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
