Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it: headroom, range,
stability and start-up at the worst corner, the sequences of the switches, and the CPU time of the longest run.
Each fault below was shown by such a case. The fix is in the design, and the last column names the run that
covers it. "Now" means the run exists and prints the figure in every sign-off; "later" means the part it needs is
not built yet and the item stands in ``signoff/pending``. The figures in the failing cases are hand calculations
on the plan, not simulations.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With three microseconds from sense to force, the relay limit cycle ran near 30 cycles, so a 128-cycle window
       missed the mean density by 0.04 to 0.057. A pure P path at one cycle of delay still tones at 11 to 17 cycles.
     - blocker
     - Decide in the same cycle (sample at 1700 ns, force from 2000 ns) and give the P stage a one-sample lead,
       Kp((1 + a)x[n] - a x[n-1]) with a = 1, later 1.5 (the worst window error fell from 0.015 to 0.008).
     - Now: ``python3 -m model`` prints the tone period and worst window error of the first model; loop bench rows
       density_typical, density and agreement; the model bench prints both at each corner.
   * - 2
     - The loop bench set only x and v. An integrator started at the wrong charge moves the mass by tens of nm and
       the density by up to 0.36, and that error outlasts the 256-cycle run.
     - major
     - Every state that outlives a cycle is set from the model by ``.ic``: x, v, the integrator capacitors, the
       lead's held sample, the CMFB capacitors, the latches.
     - Now: the loop bench prints the integrator output after the first phi_tr beside the model's.
   * - 3
     - phi_sns ended where phi_fb began, so the sense switches, the falling pm and the electrode drivers shared one
       edge and put a bit-dependent charge on the held summing nodes.
     - blocker
     - phi_sns ends at 1700 ns where P and I sample; pm and the electrode drivers move only on phi_fb, 300 ns later.
     - Now: the model bench's sense runs (charge amplifier with the real feedback switches, balanced sensor, the
       bit toggling) give the bit-dependent error at the P sample; the project's row bit_error holds it within
       1 mV at every corner. Until the leaner macro a separate coupling bench printed it, and the two agreed
       within 0.016 mV at the four corners side by side (one ``signoff sim`` of both benches on commit af45664).
   * - 4
     - Off switches couple the electrode edges into the held CA output with the sign of the bit, and the integrator
       then nulls a biased value.
     - major
     - The CA output is sampled before any feedback edge, and vcmi = vrail/2 makes the reset steps of ep and en
       equal and opposite.
     - Now: the model bench's sense runs, as for finding 3.
   * - 5
     - The CA feedback factor is 0.10, not 0.13, once the sensor's fixed capacitance and the CDS capacitor are
       counted, so the planned 30 MHz OTA misses 0.1 % in 400 ns.
     - major
     - Budget beta = 0.10 and f_u above 45 MHz loaded with 60 degrees in sense. The P sampling capacitors load the
       CA, and the stability bench covers reset, sense and hold.
     - Now: settle and stability benches at every corner.
   * - 6
     - A 2.5 pF Cref left the sensor's fixed 0.5 pF uncancelled, a 0.16 to 0.25 V jump of the OTA input common mode
       in every sense phase.
     - minor
     - Cref is 3.0 pF.
     - Now: the settle bench prints the input common-mode excursion in sense.
   * - 7
     - An integral corner of 75 to 300 Hz needed C3/C4 near 1/1000, below the smallest MIM capacitor, and the corner
       scales as 1/Kp, reaching 600 Hz at Kp = 0.5.
     - major
     - The integrator is weighted w = 1/4 at the comparator, C4 = 4 pF, and C3 = 6 to 24 fF is sized at the lowest
       Kp so the corner never exceeds 240 Hz. The integrator keeps the auto-zeroed form on the CA sample.
     - Now: the model bench prints the corner of every kp and ki code from the fitted Kp, C3/C4 and comparator
       weight at each corner, and the row integral_corner_highest holds Kp = 0.5 with the top code under 240 Hz
       (finding 29).
   * - 8
     - Past +6 g the integrator rails and, back at 0 g, holds the mass about 230 nm off centre for 4 ms.
     - major
     - The integrator output is clamped so that w times its swing stays under half the P swing.
     - Now: the istage bench prints the clamp level. Later: the model bench prints the recovery time after 5 ms at
       +8 g.
   * - 9
     - Three of the blocks were xschem cells holding another cell, against the rule that xschem stays at the leaves.
     - minor
     - Eight leaves, none holding another; the blocks above them are SPICE.
     - Now: the sign-off cell list. Later: LVS of ca_core.
   * - 10
     - A linear range of +-300 nm needs +-0.94 V a side, beyond the +-0.6 V swing.
     - minor
     - The linear range is stated as +-190 nm.
     - Now: settle bench (1 V differential step).
   * - 11
     - The electrode floats at its drive level for the 20 ns gap after phi_fb, so the pulse is about 1.02 us long:
       full scale is near 6.1 g and the ideal +2 g density 0.664.
     - minor
     - The model carries the real pulse length.
     - Now: loop bench agreement row.
   * - 12
     - A 1 ns cap on the transient step makes the 256-cycle run about 512k steps, five times its CPU budget.
     - minor
     - No step cap, and only the nodes needed are saved.
     - Now: the loop bench prints its CPU time.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A reversed or dead integral path in the macro goes unseen: from the settled state the integrator moves only
       a few mV in 256 cycles, the P path absorbs it with under 1 nm, and density and agreement still pass. On
       silicon the integrator would run to its clamp, 40 nm and about 1 g off.
     - major
     - A short macro run starts the integrator 40 mV away from its settled value and must see it return at the
       model's rate and with the model's sign.
     - Now: the recovery bench, 32 macro cycles from the settled state at +2 g with the integrator 40 mV off, at
       every corner. The row recovery_rate holds the decay rate within 25 % of the model's, and the planted fault
       that crosses the integrator wires at the comparator must fail it.
   * - 14
     - The CA load counted C1 alone. At Kp = 4 the P stage samples x[n] on 2 pF and holds another 1 pF for the lead,
       so the load nearly doubles and 0.1 % settling takes about 440 ns, while the settle bench named no gain code.
     - major
     - The settling budget counts the whole sampling load at Kp = 4 with C3, and the settle bench loads the CA with
       the real P and I networks at the highest kp and ki codes.
     - Now: settle bench.

Cases from the review of the first circuit
------------------------------------------

These came from reading the first circuit's netlists and a whole sign-off run, and from repeating some of its
runs with other settings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The whole-loop transient took 58 CPU minutes a corner against 15 and stopped at fast_cold with "timestep too
       small" 0.5 to 2 ns after a phase edge. About 750 of the 860 accepted points a cycle fell in the 50 ns after
       the five phase edges.
     - blocker
     - The cause was looked for in the macro's answer to a phase edge, keeping real edges; see the loop entries of
       the design failures.
     - Now: the loop bench prints its CPU time and its reruns as project rows at every corner.
   * - 16
     - vcmi took the 15 pC that the Cref plates push into it in every phi_rst from 30 pF on a 28 kOhm ladder, so it
       swung 335 to 376 mV a cycle and pulled vcm, the CMFB reference of every OTA, up to 200 mV with it.
     - major
     - vcmi comes from a buffer that sinks the reset charge, fed from a ladder tap that carries no load.
     - Now: the startup bench prints vcm and vcmi and holds vcmi within 10 mV of vrail/2 at the end of phi_rst.
   * - 17
     - The integrator nulls the CA sample, not the mass, so a CA output offset of 1 mV moves the PI mass position
       by more than the P-only loop leaves, and the displacement ratio fails.
     - blocker
     - The CA output offset after CDS, with no mismatch, is budgeted at 0.1 mV at every corner (finding 24 narrowed
       it from 0.3 mV).
     - Now: the model bench's sense runs (real feedback switches, balanced sensor) and the row ca_output_offset,
       which agreed with the former coupling bench within 0.00002 mV at the four corners side by side (the same
       run); the model bench holds the displacement ratio with that offset.
   * - 18
     - Once ca_core is extracted its devices are renumbered and may be split a finger each, so the startup bench's
       probe of the CA tail by name fails, and the loop grows by about 90 devices.
     - major
     - No bench probes a ca_core device by name, and the loop's CPU budget counts the extracted core.
     - Now: startup, loop and stability benches on the extracted core.
   * - 19
     - A fitted model with noise drifts out of step with the transistors within a few tone periods, so the
       agreement row would fail about one run in three.
     - major
     - Agreement compares with the fitted model with its noise off, from the same state over the same cycles, and
       prints the first cycle at which the two bitstreams part.
     - Now: the loop bench fits the model at its own corner and prints the agreement, the first P and I samples
       beside the fitted model's and the parting cycle.
   * - 20
     - A sinc3 by 128 has a gain of 2^21, so +1/-1 bits overflow a 22-bit output after 382 ones in a row.
     - major
     - Bits are taken as 0 or 1 on 22-bit registers and 2^20 is subtracted at the output.
     - Now: the decimator bench runs all ones, all zeros and a +8 g stream against the Python reference.

Cases from the review of the remaining plan
-------------------------------------------

These came from a whole CI run on a clean clone, the loop waveforms at tt, two more transistor loops at other
accelerations, and runs of the first model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - CI took 71 minutes and 393 CPU minutes on 8 cores, with the start-up bench at 20 and 26 CPU minutes at the
       cold corners and the recovery bench at 13 a corner and again under its fault. The model fit would be paid
       three times a corner on top, so CI could not finish on a 2-core machine.
     - blocker
     - Start-up runs its supply ramp at the sign-off's tolerances and the cycles after it at the loop's; recovery
       runs 32 cycles a side; the fit uses short block runs at the loop's tolerances. Every command bench prints its
       CPU minutes and CI prints a ledger by bench and corner.
     - Now: ``bench/ledger.py`` after every sign-off run; the ledger of the last whole run is in the README.
   * - 22
     - Fitting the CA gain and cubic term by a sweep over +-200 nm costs 9 to 16 CPU minutes at the sign-off's
       tolerances, and the fixture given only the loop's tolerances lost its operating point.
     - major
     - Gain, offset and bit error come from two short fixture runs at +-10 fF of imbalance with the bit toggling,
       at the loop's tolerances and started as the loop is, every lasting state set by ``.ic``.
     - Now: the model bench prints the fit's CPU time beside its values.
   * - 23
     - A level's plain mean carries up to two bits of tone phase at the record's ends, 103 to 182 ppm at 50 ms.
     - major
     - Each level's density is a Hann-weighted mean, and nonlinearity is printed at 50 and 200 ms.
     - Now: ``measure.windowed_density`` with its tests (a known density with a tone that the record cuts); the
       model bench prints both record lengths.
   * - 24
     - With a leak of 1/6720 a cycle, or -0.3 mV of CA offset with Brownian noise, the displacement ratio reaches
       0.11 to 0.22 while both block rows pass. The mismatch sigma alone (2.0 mV at the CA output) gives 0.9.
     - major
     - Integrator DC gain at least 5000 and CA output offset within 0.1 mV, at every corner. The ratio takes the
       worst of four noise seeds, and the model bench prints it with the mismatch sigma added in each sign.
     - Now: rows integrator_dc_gain and ca_output_offset; the model bench's displacement_ratio and its
       mismatch figures.
   * - 25
     - The first two sinc3 words after reset come from a partly filled filter (-5.07 g and -1.00 g at rest), and a
       reference that copies the RTL's arithmetic shares the slip.
     - minor
     - Valid stays low for the first two words. The reference is a direct convolution with the 382-tap kernel.
     - Now: the decimator bench compares valid words only and counts a valid strobe among the first two words as
       a mismatch; its planted fault raises the strobe a word early.
   * - 26
     - The transistor P output after the first transfer differed from the first model by 0.3 to 1.0 mV, while the
       integrator agreed within 0.5 %.
     - major
     - The fitted model carries each Kp, the lead, the P offset and the held sample's state.
     - Now: the loop bench prints the first P and I samples beside the fitted model's.

Cases from the review of the plan beyond the specification
----------------------------------------------------------

These came from reading the plan for the leaner macro, power-down, self-test and the drawn OTA and comparator
against the built leaves, the kit's capacitor corners and the last sign-off runs, with hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A self-test capacitor on one summing node alone, with st low, turns the cap corners' Cref error (2.7 or
       3.3 pF against the sensor's 3.0 pF) into about 1.2 mV at the CA output, against the 0.1 mV row.
     - blocker
     - Two equal self-test capacitors, one on each summing node, both bottom plates at vss while st is low.
     - Later: the CA output offset row at every corner with them in, when power-down and self-test are built.
   * - 28
     - After a long power-down at 85 C the floating C4 wakes anywhere up to the clamp, about 1.2 g of mass offset
       that takes 3 to 23 ms to clear, which a re-acquisition run from rest cannot see.
     - major
     - pd closes the integrator's reset short as p_only does, and p_only stays high for the wake-up time.
     - Later: the re-acquisition figure and the start-up bench's standby and wake-up run.
   * - 29
     - The comparator weight of 1/4 within 3 % contradicted the fit's 0.273 to 0.278, and with that weight the
       integral corner at Kp = 0.5 and the top ki code reached 252 Hz at tt against 240 Hz.
     - major
     - The budget is w C3 / C4 within 3 % of its design value at every corner, with the weight that sets the
       decisions. Measured by decisions from the real P and I stages (``bench/cmp_weight.py`` at tt, schematic
       leaves, before the lead change of 413efee) it was 0.2754 against the fit's 0.2760, so the fit was right; the comparator bench's ideal sources hold the common mode
       that the real stages give up in phi_cmp (Design failures). The I pair went from 2 um to 1.82 um: 0.2493 by
       decisions and 0.2508 by the fit at tt.
     - Now: the model bench's rows integral_product_low and integral_product_high, and integral_corner_highest
       and integral_corner_default from the fitted weight, at every corner (whole run of commit b3e96e3).
   * - 30
     - The CPU budgets did not close: the loop at 15 minutes needed about 300 PSP devices against about 420
       after the named levers, and CI at 30 minutes needs its ledger near 175 CPU minutes.
     - major
     - Every leaf has a device count (README) and the macro went from about 490 to 316 PSP devices; the coupling
       rows take the model fit's figures after a side-by-side run; the gains bench's rows moved to the model bench;
       the settle, istage and comparator decks take coarser step limits where their figures did not move. The
       crossed integrator wires stay on the recovery bench, the shortest that holds the macro's own wiring, since
       the fit's fixtures hold the stages and the comparator but not the macro's top level.
     - Now: the ledger that CI prints and the loop_cpu row (whole run of commit b3e96e3). Not met: the loop
       transient still takes 22.2 to 23.4 CPU minutes a corner there, the ledger 220.9 minutes and CI 2541 s,
       and loop_cpu and CI's time stay in ``signoff/pending``.
   * - 31
     - 12 fF of self-test capacitance gives -0.136 g against the plan's -0.15 g, and the MIM corner moves it by
       10 %, so fast_cold would read 19 % low against a 15 % window.
     - major
     - C_st = 13.2 fF, and a window of 10 % for the MIM corner plus 5 % for the loop.
     - Later: the self-test row at every corner, when self-test is built.
