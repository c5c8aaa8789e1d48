# donforcebalance datasheet

donforcebalance is a closed-loop readout macro for a varying-gap capacitive MEMS accelerometer on IHP SG13G2. It
holds the proof mass at centre with an electromechanical sigma-delta loop. Every 2 us cycle a fully differential
charge amplifier senses the mass position, a proportional stage with a one-sample lead and an auto-zeroed
integrator take the same sample, and a StrongARM comparator decides from their weighted sum which electrode gets
the 2.5 V rail in the next feedback half-period. The density of ones in the bitstream is the acceleration, and the
integral path drives the mean displacement to zero, so the gap nonlinearity that a finite loop gain leaves is
largely removed. The macro runs on sg13_hv MOS from one 3.0 to 3.6 V supply and draws 2.29 mW at tt. A sinc3
decimator by 128 in synthesisable SystemVerilog turns the bitstream into 22-bit words at 3.9 kHz.

| figure | value |
|---|---|
| full scale (density 0 to 1) | -6.1 g to +6.1 g with the bench sensor and a 2.5 V rail |
| specified range | -4 g to +4 g |
| nonlinearity over the specified range | 16 to 23 ppm of 4 g (fitted model, four corners) |
| sample rate, output word rate | 500 kHz, 3.906 kHz |
| supplies | vdd 3.0 to 3.6 V, vrail 2.5 V, vddd 1.2 V |
| power at tt | 2.29 mW (limit 3.0 mW) |
| temperature | -40 to 85 C |

Every figure in this datasheet comes from the sign-off run named under Results, on the view that its row names
there (schematic leaves with the extracted core, or the loop model fitted at each corner), unless it says
otherwise. The power is the loop bench's at tt and the nonlinearity the fitted model's.

## Block diagram

```
 acc --> [ sensor ] ep,en --> [ charge_amp: ca_network + ca_core ]
            ^   ^   pm                 | sampled at the end of phi_sns
            |   |   |                  +--> [ p_stage: Kp((1+a)x[n] - a x[n-1]) ] --> P --+
            |   |   |                  |                                                 +--> [ comparator ] --> bit --> bs
            |   |   |                  +--> [ i_stage: auto-zeroed, clamped ] ---------> I/4
            |   +---+--------- [ fb_switches: ep, en, pm, Cref drivers ] <------ bit
  vrail ----+                  [ bias: mirrors from iref, vcm, vcmi buffer ]

  bs --> [ sinc3_decimator: /128, 22 bit ] --> word, valid
```

The charge amplifier (ca_network and the drawn core ca_core) integrates the sensor's differential charge on
Cint = 1 pF against two 3.0 pF reference capacitors, with correlated double sampling of the OTA offset. Its output
is about 6.25 mV per nm of displacement. The P stage (ota_fc and two p_half cells, one a side) is an
offset-compensated switched-capacitor amplifier with Kp = (CM - CA) / C2: kp0 doubles the sampling capacitor CM
and the lead capacitors CA, and kp1 cuts C2 to a quarter. Its lead capacitors subtract a = CA / (CM - CA) = 1.5
times the previous sample. The integrator (ota_fc and i_network) adds C3/C4 of the same sample every cycle, is clamped at about
1.2 V, and is held in reset in P-only mode. One phase_logic cell makes the delayed sampling, auto-zero and transfer
phases and the lead toggle for both stages. The comparator weighs the P pair against the I pair four to one
and latches the bit in an SR latch, and fb_switches drives ep, en, pm and the Cref bottom plates from it. The bias
cell mirrors the 10 uA reference, makes vcm and buffers vcmi = vrail/2, which must sink the 15 pC of Cref reset
charge of every cycle.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vrail | supply | 2.5 V | electrode feedback, sense excitation and vcmi; the scale factor follows it |
| vddd | supply | 1.2 V | bitstream output level only |
| iref | input | 10 uA into the pin | bias reference |
| phi_fb, phi_rst, phi_sns, phi_tr, phi_cmp | input | vdd | clock phases, 500 kHz |
| kp1, kp0 | input | vdd, static | proportional gain code |
| ki1, ki0 | input | vdd, static | integral gain code |
| p_only | input | vdd, static | high holds the integrator in reset |
| ep, en | inout | 0 to vrail | sensor electrodes |
| pm | output | 0 to vrail | proof-mass drive |
| bs | output | vddd | bitstream, for one kit flip-flop input |

## Phases

The phases are non-overlapping, with at least 20 ns between any two, the gap into the next phi_fb included.

| phase | time in the cycle (ns) | operation |
|---|---|---|
| phi_fb | 0 to 1000 | bit 1 puts vrail on ep and vss on en, bit 0 the reverse; the P stage and the integrator auto-zero |
| phi_rst | 1020 to 1200 | electrodes and summing nodes reset to vcmi, Cref bottom plates to vrail, CDS stores the OTA offset |
| phi_sns | 1220 to 1700 | pm steps to vrail and the Cref plates to vss, the charge lands on Cint; P and I sample at 1700 |
| phi_tr | 1720 to 1960 | the P stage transfers, the integrator integrates |
| phi_cmp | 1940 to 1975 | the comparator decides on P + I/4 and the latch takes the bit for the next phi_fb |

A bit decided in cycle n acts in cycle n + 1, about 0.8 us after its sample. Nothing moves on the electrodes or pm
between the start of phi_sns and the sample, so the feedback edges never reach a sample.

## Modes

| code | value |
|---|---|
| kp1 kp0 = 00, 01, 10, 11 | Kp = 0.5, 1, 2, 4 |
| ki1 ki0 = 00, 01, 10, 11 | C3 = 6, 12, 18, 24 fF against C4 = 4 pF |
| p_only = 1 | integrator held in reset, proportional loop only |

The defaults are Kp = 1 and the top ki code. The integral corner is w (C3/C4) fs / (2 pi Kp) with w = 1/4, so it
falls as Kp rises and stays at least a decade below the sensor's softened resonance of about 2.65 kHz. The table
after the results gives it for every code from the fitted model.

## Transfer function

A density d reads a = (2d - 1) x FS, where FS is the full scale set by the mean squared electrode voltages of the
feedback pulse, the sensor's gap, rest capacitance and mass. With the bench sensor (2.0 um gap, 2.5 pF per
electrode, 33.2 ug) and a 2.5 V rail FS is about 6.1 g, so +2 g reads 0.664. The electrode floats at its drive level
through the 20 ns gap after phi_fb, which is why FS is 6.1 g rather than the 6 g of a 50 % pulse. The decimator word
w reads a = w / 2^20 x FS (the decimator's own document gives its operation and ports).

## Results

Transistor rows are simulated on the schematics of the leaves with the charge amplifier's core from its extracted
layout wherever a bench holds it ("schematic, extracted core"), or on the schematics alone. Model rows run the loop
model fitted at each corner from short block simulations on the same netlists (doc/loop_model.rst). The decimator
rows come from its RTL and its routed layout. Every figure comes from the one sign-off run named below, and a row
that a corner does not hold is left empty. The corners are tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C), slow_cold
(ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C).

<!-- results: written by doc/datasheet.py (make datasheet) from the run named below; edit that script -->
Run: commit b3e96e3, .ci/run of 2026-12-22.

| row | limit | view | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| bitstream density at +2 g, last 128 of 256 cycles, at tt | 0.637 to 0.6966 | schematic, extracted core | 0.6641 |  |  |  |
| bitstream density at +2 g, last 128 of 256 cycles | 0.637 to 0.6966 | schematic, extracted core | 0.6641 | 0.6641 | 0.6562 | 0.6562 |
| density against the fitted model, same cycles, noise off | at most 0.02 | schematic, extracted core | 0 | 0 | 0.01562 | 0.007812 |
| mean power of every supply over the loop transient (mW) | at most 3 | schematic, extracted core | 2.285 |  |  |  |
| charge amplifier settling to 0.1 % (ns) | at most 400 | schematic, extracted core | 116.3 | 142.4 | 113.3 | 96.05 |
| phase margin, charge amplifier differential (deg) | at least 55 | schematic, extracted core | 70.19 | 67.74 | 68.88 | 70.76 |
| phase margin, charge amplifier common mode (deg) | at least 55 | schematic, extracted core | 89.76 | 89.8 | 89.77 | 89.74 |
| phase margin, P stage (deg) | at least 55 | schematic, extracted core | 82.49 | 83.52 | 83.49 | 81.56 |
| phase margin, integrator (deg) | at least 55 | schematic, extracted core | 71.38 | 66.72 | 70.43 | 74.12 |
| bias start-up (us) | at most 20 | schematic, extracted core | 8.39 | 8.39 | 8.39 | 8.39 |
| charge amplifier input noise at 100 kHz, .noise estimate (nV/rtHz) | at most 20 | schematic, extracted core |  | 15.66 |  |  |
| nonlinearity over -4 to +4 g, 200 ms a level (ppm of 4 g) | at most 300 | fitted model | 15.81 | 22.94 | 19.81 | 20.3 |
| the same against the stretch limit (ppm of 4 g) | at most 150 (stretch) | fitted model | 15.81 | 22.94 | 19.81 | 20.3 |
| nonlinearity in P-only mode (ppm of 4 g) | reported (stretch) | fitted model | 379.4 | 385.2 | 353.2 | 368.6 |
| mean displacement at +4 g over that in P-only mode, worst of four seeds | at most 0.2 | fitted model | 0.03834 | 0.01843 | 0.01043 | 0.06654 |
| dynamic range in 100 Hz (dB) | at least 100 (stretch) | fitted model | 89.72, unmet | 81.14, unmet | 83.52, unmet | 86.93, unmet |
| charge amplifier input offset after CDS, mean of 10 mismatch samples (uV) | reported (stretch) | schematic, extracted core | 17.43 |  |  |  |
| charge amplifier input offset after CDS, sigma of 10 mismatch samples (uV) | reported (stretch) | schematic, extracted core | 214 |  |  |  |
| charge amplifier core, bounding box (um2) | reported (stretch) | drawn layout | 29723 (the bounding box of ca_core) |  |  |  |
| decimator words that differ from the reference | at most 0 | RTL | 0 |  |  |  |
| decimator unknown output bits after reset | at most 0 | RTL | 0 |  |  |  |
| decimator routing violations | at most 0 | routed layout | 0 |  |  |  |
| decimator setup slack, slow library, 5 % derate (ns) | at least 0 | routed layout | 24.94 |  |  |  |
| decimator hold slack, slow library, 5 % derate (ns) | at least 0 | routed layout | 0.3843 |  |  |  |
| decimator setup slack, fast library, 5 % derate (ns) | at least 0 | routed layout | 24.99 |  |  |  |
| decimator hold slack, fast library, 5 % derate (ns) | at least 0 | routed layout | 0.1632 |  |  |  |
| phase margin, vcmi buffer (deg) | at least 55 | schematic, extracted core | 88.68 | 88.8 | 88.79 | 88.52 |
| vcmi error at the end of phi_rst (mV) | at most 10 | schematic, extracted core | 4.304 | 3.893 | 4.464 | 3.748 |
| bit-dependent error at the P sample (mV) | -1 to 1 | fitted model | 0.0003851 | -0.01734 | 0.0005741 | -0.0002488 |
| integral corner at Kp = 0.5, top ki code (Hz) | at most 240 | fitted model | 229.5 | 213.2 | 225.3 | 223.4 |
| integral corner at Kp = 1, top ki code (Hz) | 30 to 120 (stretch) | fitted model | 117.9 | 112.7 | 115.8 | 116 |
| comparator weight times C3/C4 over its design value, lowest of the ki codes | at least 0.97 | fitted model | 1.016 | 1.011 | 0.995 | 1.013 |
| the same, highest of the ki codes | at most 1.03 | fitted model | 1.018 | 1.014 | 1 | 1.018 |
| integrator DC gain | at least 5000 | schematic | 112582 | 18901 | 20040 | 11429 |
| comparator decision for +1 mV from either held bit | at least 0.5 | schematic | 1 | 1 | 1 | 1 |
| comparator decision for -1 mV from either held bit | at most 0.5 | schematic | 0 | 0 | 0 | 0 |
| comparator resolve time (ns) | at most 5 | schematic | 1.638 | 2.496 | 1.805 | 1.039 |
| slowest electrode edge (ns) | at most 10 | schematic | 4.426 | 6.096 | 4.951 | 3.271 |
| integrator error decay over 32 cycles against the model's | 0.75 to 1.25 | schematic, extracted core | 1.048 | 0.951 | 1.034 | 1.129 |
| charge amplifier output offset after CDS, no mismatch (mV) | -0.1 to 0.1 | fitted model | 0.00133 | -0.01328 | -0.0133 | 0.02169 |
| loop transient CPU time, one thread (min) | at most 15 | schematic, extracted core | 23.43, unmet | 22.23, unmet | 22.71, unmet | 23.33, unmet |
| loop transient chunks rerun | at most 0 | schematic, extracted core | 0 | 0 | 0 | 0 |
| charge amplifier core open-loop DC gain in hold (dB) | at least 70 | extracted layout | 81.7 | 78.88 | 80.48 | 82.54 |

Figures printed beside the rows in the same run:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| first cycle at which transistor and model bitstreams part | 0 | 10 | 7 | 3 |
| first P sample, transistors (mV) | -1.209 | -1.175 | 2.871 | -0.942 |
| first P sample, fitted model (mV) | -1.739 | -0.721 | 2.686 | -0.546 |
| first I sample, transistors (mV) | 5.052 | 4.959 | 4.625 | 5.324 |
| first I sample, fitted model (mV) | 5.012 | 4.936 | 4.599 | 5.324 |
| vcmi at the end of phi_rst, last loop cycle (V) | 1.2472 | 1.2481 | 1.2489 | 1.2474 |
| nonlinearity over the last 50 ms of a level (ppm) | 28.3 | 41.9 | 39.6 | 28.0 |
| nonlinearity in P-only mode, last 50 ms (ppm) | 417 | 372 | 343 | 396 |
| displacement ratio with +2.0 mV of CA offset | 1.085 | 1.142 | 1.257 | 1.014 |
| displacement ratio with -2.0 mV of CA offset | 0.382 | 0.373 | 0.370 | 0.392 |
| limit-cycle period at +2 g (cycles) | 5.95 | 2.97 | 6.50 | 5.99 |
| worst 128-cycle window error at +2 g | 0.0082 | 0.0083 | 0.0084 | 0.0082 |
| recovery after 5 ms at +8 g (ms) | 5.60 | 7.70 | 6.48 | 7.81 |
| full scale from the measured feedback pulse (g) | 6.108 | 6.119 | 6.118 | 6.108 |
| settle step (V) | 1.0000 | 0.9999 | 1.0000 | 0.9999 |
| sensor imbalance of the settle step (fF) | 428.6 | 452.4 | 452.1 | 405.0 |
| model bench CPU time, fit included (min) | 3.93 | 3.32 | 3.53 | 3.88 |

The loop model's values, fitted at each corner by the model bench of the same run:

| fitted value | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| charge amplifier gain against vrail / Cint | 0.933 | 0.884 | 0.885 | 0.988 |
| charge amplifier output offset (uV) | 1.3 | -13.3 | -13.3 | 21.7 |
| bit-dependent error (uV) | 0.4 | -17.3 | 0.6 | -0.2 |
| Kp at the default code | 1.029 | 1.074 | 1.031 | 1.044 |
| lead a at the default code | 1.435 | 1.331 | 1.429 | 1.403 |
| C3/C4 at the top ki code (1e-3) | 5.998 | 5.977 | 5.979 | 6.018 |
| integrator leak a cycle (1e-6) | 6.3 | -30.7 | -41.0 | 59.0 |
| integrator clamp (V) | 1.185 | 1.281 | 1.241 | 1.082 |
| comparator I weight | 0.254 | 0.255 | 0.251 | 0.253 |
| comparator hysteresis (uV) | -5.19 | -4.21 | -1.71 | 9.17 |
| OTA input noise at 100 kHz (nV/rtHz) | 13.9 | 15.7 | 12.1 | 12.0 |
| fit CPU time (min) | 2.90 | 2.28 | 2.54 | 3.02 |

Integral corner (Hz) of every code, fitted model at tt:

| Kp code (Kp) | ki 00 (C3 6 fF) | ki 01 (C3 12 fF) | ki 10 (C3 18 fF) | ki 11 (C3 24 fF) |
|---|---|---|---|---|
| 00 (0.5) | 57.5 | 114.7 | 172.2 | 229.5 |
| 01 (1) | 29.5 | 58.9 | 88.4 | 117.9 |
| 10 (2) | 14.4 | 28.8 | 43.3 | 57.7 |
| 11 (4) | 7.4 | 14.8 | 22.2 | 29.6 |
<!-- results: end -->

The rows marked unmet are listed with their reasons in signoff/pending: the loop transient's CPU time and the
dynamic range (a stretch row). The settle bench first senses once at its corner and sets the sensor imbalance
that gives a 1 V step with the measured gain (about 430 fF at tt). The comparator weight in the fitted values is
the one that sets the decisions in the macro's own drive: `bench/cmp_weight.py` bisects the P input at which the
bit flips, with the real P and I stages driving the comparator, and found 0.2493 at tt against the fit's 0.2508
(schematic leaves, before the lead change of commit 413efee; Design failures). The comparator bench's ideal sources hold the common mode that the stages give up when phi_cmp
rises, so its decisions weigh the I pair lower. The integral-corner rows and the table above take the fitted
weight, and w C3 / C4 stays within 3 % of its design value at every corner.

## Curves

![Linearity residual with and without the integral path](figures/nonlinearity_residual.png)

The residual of each level from the best straight line, in ppm of 4 g. In P-only mode the mass moves with the
acceleration and the gap nonlinearity bends the transfer function by several hundred ppm. With the integral path
the mass stays at centre and the residual falls to the noise of the 200 ms records.

![Density against acceleration](figures/density.png)

![Bitstream spectrum at +2 g](figures/spectrum.png)

The in-band floor is set by the sensor's Brownian noise. The noise shaping of the third-order loop lifts the
quantisation noise above about 1 kHz, and the limit-cycle tone sits near 84 kHz (about 6 cycles).

![Charge amplifier settling](figures/settling.png)

The charge amplifier's differential output after the sense step at tt, with the error against its final value.

The curves come from the same run as the tables above and are written with them by `make datasheet` (from
build/signoff, or the run folder given as `SIGNOFF_RUN=`). The residual, the density line and the spectrum run the
loop model fitted in that run at tt; the transistor points of the density plot are the loop bench's, and the
settling curve is the settle bench's own waveform, both on the schematic leaves with the extracted core.

## Layout and schematics

![Drawn core of the charge amplifier](ca_core_layout.png)

The charge amplifier's core is the one drawn cell (`layout/ca_core.py`). Its two halves are mirror images about
the vertical axis, each pair's fingers take a common-centroid order (ABBA BAAB), and its extracted netlist is
simulated wherever a bench holds it. The
leaves are xschem schematics (`make schematic-pictures` writes these pictures):

| cell | picture |
|---|---|
| ca_core | ![ca_core](schematics/ca_core.png) |
| ca_network | ![ca_network](schematics/ca_network.png) |
| ota_fc | ![ota_fc](schematics/ota_fc.png) |
| phase_logic | ![phase_logic](schematics/phase_logic.png) |
| p_half | ![p_half](schematics/p_half.png) |
| i_network | ![i_network](schematics/i_network.png) |
| comparator | ![comparator](schematics/comparator.png) |
| fb_switches | ![fb_switches](schematics/fb_switches.png) |
| bias | ![bias](schematics/bias.png) |

## Changes from the published PI design

The published PI loop (5th Order Sigma Delta MEMS Accelerometer System with Enhanced Linearity, sections 3.2 and
4.1) is a fifth-order system in a 0.35 um process: the PI controller feeds an electronic sigma-delta modulator
whose feed-forward path carries the lead compensation, and the feedback drive is 6 to 14 V. We changed it as
follows.

- Process and drive. The macro uses the sg13_hv devices of SG13G2 at 3.3 V and a 2.5 V feedback rail. The
  electrostatic force goes with the square of the rail, so the full scale is about 6.1 g with the bench sensor,
  and it depends only on the rail and the sensor.
- The lead moves into the P stage. Without the electronic modulator the loop is third order (two mechanical poles
  and the integrator), and a pure proportional path with one cycle of delay rings at the sensor's 30 to 45 kHz
  relay tone. The P stage computes Kp((1 + a) x[n] - a x[n-1]) with a = 1.5 by design (1.33 to 1.44 fitted),
  which moves the tone to about 6 cycles and holds the worst 128-cycle window error near 0.008; with a near 1 it
  was near 0.015.
- The integrator keeps the published auto-zeroed form, so its own offset never reaches the mass, but it
  integrates the charge amplifier's sample beside the P stage rather than after it. The comparator weighs it by
  1/4 (one input finger against four), which sets the corner of the top code at Kp = 1 near 120 Hz. Its output is
  clamped, so after an overload the P path takes over and the integrator unwinds within a few ms (5.6 to 7.8 ms
  after 5 ms at +8 g in the fitted model).
- Same-cycle decision. The P stage and the integrator are valid by 1940 ns, the comparator decides at once, and the
  bit acts in the very next feedback half-period. No phase is spent on a separate quantiser.
- vcmi buffer. Both Cref bottom plates rise by vrail in every reset while the summing nodes are held at vcmi, so
  15 pC flows into vcmi every cycle. A follower buffer sinks it and holds vcmi within 4.5 mV of vrail/2 at the end
  of phi_rst (doc/vcmi_reference.rst).

## Limitations

- The integral path centres the capacitive bridge, not the mass. A charge amplifier offset after CDS moves the
  mass by the offset over the sense gain. The mismatch run's input sigma of 204 uV is 2.0 mV at the output, set by
  the two Cref capacitors (doc/offset_sources.rst), and in the fitted model that offset in one sign leaves the mass
  as far off as the P-only loop does (displacement ratio 1.01 to 1.26) and in the other at about a third of it
  (0.37 to 0.39). The nonlinearity rows are unaffected, but a trim of the offset or matched sensor capacitances is
  needed where the mass position itself matters.
- The dynamic range is set by the sensor's Brownian noise (14 ug/rtHz with the bench sensor), about 86 dB in
  100 Hz for a 4 g sine. The fitted model gives 81 to 90 dB from one 200 ms record a corner, short of the 100 dB
  stretch row.
- The transistor loop is costly to simulate: 256 cycles take 22 to 24 CPU minutes a corner against the 15 of the
  project's row, so the long figures (nonlinearity, displacement, dynamic range) rest on the fitted model, and the
  transistor loop checks the model's density over 128 cycles at each corner.
- The first P sample of the transistor loop differs from the fitted model's by up to 0.53 mV (about 0.085 nm), while
  the integrator agrees within 1 %. The bitstream densities agree within 0.016.
- The extracted core's charge amplifier gain is 6.7 % below the schematic core's at tt (the fixture of the
  model fit, run with each core, Design failures), from 12.6 fF of input-to-tap coupling
  in the drawn core. It scales the sense gain only and leaves the full scale unchanged.
