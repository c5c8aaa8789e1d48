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
   vrail ----+                      [ bias: 10 uA mirrors, vcm, vcmi = vrail/2 ]
```

## Results

All figures are from the transistor schematics with the kit's device models, junction areas and estimated wire
loads; nothing is extracted yet. They come from one whole sign-off run (`.ci/run` on commit 27fb153, 2026-12-20), at the four corners of the locked limits: tt (3.3 V, 27 C), slow_hot (ss,
3.0 V, 85 C), slow_cold (ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C). The exception is the loop bench at
tt, slow_cold and fast_cold, whose figures come from `signoff sim signoff/donforcebalance.toml loop` with the
present loop bench, on commit 7171375 at tt and slow_cold and 04b3357 at fast_cold.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| bitstream density at +2 g, last 128 of 256 cycles | 0.637 to 0.6966 | 0.6641 | 0.6719 | 0.6562 | 0.6641 |
| density agreement with the first model | at most 0.02 | 0 | 0.0078 | 0.0078 | 0 |
| power (mW) | at most 3.0 at tt | 1.74 | 1.58 | 1.56 | 1.90 |
| integrator output after the first phi_tr, transistors / model (mV) | | 5.21 / 5.20 | 5.21 / 5.20 | 5.21 / 5.20 | 5.18 / 5.20 |
| loop transient CPU time (min, one thread) | project: at most 15 | 40.4 | 57 | 37.2 | 50.3 |
| loop transient reruns | project: 0 | 2 | | 2 | 1 |
| settling, 1 V differential step (ns) | at most 400 | 265 | 338 | 263 | 219 |
| phase margin, CA differential (deg) | at least 55 | 77.4 | 74.4 | 75.2 | 78.3 |
| phase margin, CA common mode (deg) | at least 55 | 88.9 | 89.0 | 89.3 | 88.7 |
| phase margin, P stage (deg) | at least 55 | 89.7 | 94.0 | 91.3 | 87.6 |
| phase margin, integrator (deg) | at least 55 | 71.4 | 66.7 | 70.4 | 74.1 |
| bias start-up (us) | at most 20 | 3.9 | 5.9 | not finished | 3.9 |
| CA input noise at 100 kHz (nV/rtHz), .noise estimate | at most 20 at slow_hot | | 14.9 | | |
| CA offset after CDS, 10 mismatch samples (uV) | reported | mean -104, sigma 208 | | | |
| bit-dependent error at the P sample (mV) | project: within 1 | 0.00005 | 0.00001 | 0.00002 | 0.00014 |
| integral corner at Kp = 0.5, top ki code (Hz) | project: at most 240 | 232 | 230 | 227 | 231 |
| integral corner at Kp = 1, top ki code (Hz) | 30 to 120 (stretch) | 118 | 117 | 116 | 118 |
| integrator DC gain | project: at least 1000 | 16300 | 21800 | 49900 | 8160 |
| comparator, 1 mV decided right from either held bit | project | yes | yes | yes | yes |
| comparator resolve time (ns) | project: at most 5 | 1.00 | 1.56 | 1.13 | 0.61 |
| slowest electrode edge (ns) | project: at most 10 | 4.4 | 5.9 | 4.8 | 3.3 |

The loop transient still stops now and then with "timestep too small". Every stop logged with the present bench
came within 2 ns after phi_cmp starts to rise, where the comparator regenerates. The bench keeps the whole cycles of a stopped chunk and starts the next
one from the last of them, and it counts every stop as a rerun. It takes 37 to 50 CPU minutes a corner, about
three times its 15-minute budget. The start-up bench runs the whole macro through a supply ramp, and at slow_cold
it did not finish within its 30-minute time-out. All three stand in `signoff/pending`, and Design failures
explains the stops and the CPU time. The first loop model (`python3 -m model`, nominal block
values) gives a limit-cycle tone of about 6 cycles and a worst 128-cycle window error of 0.0150 at +2 g, on the
edge of its 0.015 budget. The nonlinearity, displacement-ratio and dynamic-range rows need the fitted model, and
the decimator rows the decimator; both are listed in `signoff/pending` with the drawn core and the planted faults.

## Tools and set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, OpenVAF, Python 3.11 and the
`signoff` command. `signoff` is the project's sign-off: it runs every bench at every corner and holds each figure
to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI prints.

On a fresh machine these two commands do all the set-up. The first builds the leaf netlists and the bench sensor
and runs the whole sign-off (most of its time is the loop transient). The second passes the
tests.

```
make signoff
make test
```

`.ci/run` does both from a clean tree. While designing, one bench at one corner is run with
`signoff sim signoff/donforcebalance.toml BENCH --corner tt`. `make crossed` runs the short block benches at the
crossed corners of `bench/crossed.toml`, outside CI, and `doc/crossed_corners.rst` records what it gave. `python3 -m model` prints the loop model's settled
state at +2 g and its limit-cycle figures.

## Files

| folder | contents |
|---|---|
| xschem/ | the eight leaf cells as xschem schematics and symbols; xschem/gen/ draws ota_fc, p_network and i_network |
| spice/ | charge_amp, p_stage, i_stage and the macro donforcebalance, in SPICE above the leaves |
| bench/ | the bench sensor (Verilog-A), the testbenches and the loop bench command |
| model/ | the loop model and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, design failures, the vcmi reference, the crossed corners |
| tests/ | pytest tests of the measurement code and the model, with their inputs in tests/cases/ |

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
