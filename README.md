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

RESULTS_TABLE

## Tools and set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, OpenVAF, Python 3.11 and the
`signoff` command. `signoff` is the project's sign-off: it runs every bench at every corner and holds each figure
to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI prints.

On a fresh machine these two commands do all the set-up. The first builds the leaf netlists and the bench sensor
and runs the whole sign-off (about 80 minutes on 8 cores, most of it the loop transient). The second passes the
tests.

```
make signoff
make test
```

`.ci/run` does both from a clean tree. While designing, one bench at one corner is run with
`signoff sim signoff/donforcebalance.toml BENCH --corner tt`. `python3 -m model` prints the loop model's settled
state at +2 g and its limit-cycle figures.

## Files

| folder | contents |
|---|---|
| xschem/ | the eight leaf cells as xschem schematics and symbols; xschem/gen/ draws ota_fc, p_network and i_network |
| spice/ | charge_amp, p_stage, i_stage and the macro donforcebalance, in SPICE above the leaves |
| bench/ | the bench sensor (Verilog-A), the testbenches and the loop bench command |
| model/ | the loop model and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, design failures |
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
