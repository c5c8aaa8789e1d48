Design failures
===============

Each failure met while bringing up the first transistor loop, with its cause and the fix that went in. The figures
here come from schematic simulations of the block benches (and of the loop bench for the last three) run through
``signoff sim`` while each fix was made, at tt unless a corner is named. The current figures are in the results
table of the README.

Charge amplifier
----------------

Netlisting stopped with an empty log
   xschem exited with code 10 because the gates of the folding sources sat on a net that nothing else touched.
   They now share the net of the ib diode.

Open-loop gain of 65 dB
   The folding sources had 0.36 V across them and the sinks 0.29 V, both at the edge of saturation. The bias
   branches were reworked to give each about 0.5 V, and the NMOS cascodes went to L = 1 um. A0 is now 81 dB.

Phase margins near 262 degrees
   The current-injection ratio of the Middlebrook loop-gain measurement had the wrong sign. The bench now uses
   T_i = i_drv / i_load.

Output of 7 mV instead of 1 V at slow_cold
   The operating point at t = 0 left the CMFB node at 5.8 V and the output common mode at 0.14 V, because every
   phase is low then and the switched-capacitor nodes float. Every floating node of the charge amplifier now gets
   an ``.ic`` in the benches.

Reset and CMFB loops could not be broken for the stability bench
   Both sit inside ca_core. The feedback taps became separate ca_core pins, joined to the outputs in the block.

Noise of 19.8 nV/rtHz at slow_hot
   Flicker noise of the sinks and folding sources dominated. Mirrors at L = 2 um brought it to 16.3 nV/rtHz and a
   wider input pair to 14.9 nV/rtHz.

Settling of 360 ns at slow_hot with the real P stage as load
   The P stage's sampling capacitors and switches load the output more than the stand-in did. A wider input pair
   and more of the bias current moved into a 180 uA tail brought it to 334 ns.

Proportional stage and integrator
---------------------------------

Kp and C3 too high
   The sampling switch's channel charge depended on the input and added about 1.4 fF to C3 (+24 % at 6 fF) and
   about 0.02 to Kp. Auto-zero now ends at the fall of phi_sns and the sampling switches open a few ns later from
   a delayed phi_sns, so the sample is taken on the bottom plate.

Integrator output grew on its own
   The C4 output switch left channel charge on the floating C4 in every phi_fb, 330 ppm of the output per cycle.
   Half-size dummy switches turned this into a 61 ppm per cycle decay, a DC gain of about 16000.

Latches and C4 started wrong
   The operating point failed on floating capacitor nodes and the fallback ignored ``.ic``. The benches set
   ``rshunt = 1e12``, which gives every node a DC path and lets ``.ic`` hold.

Wrong transfer state in the stability bench
   With the phases held static the sense latch could settle either way, and ``.nodeset`` did not choose it.
   Auto-zero now also depends on the transfer latch, so that one latch fixes the state.

Output common mode 30 to 100 mV off vcm
   The mirror drain voltages differed from the reference diode's. L = 2 um current sources and a higher NMOS
   cascode bias bring it within about 30 mV.

Comparator, feedback switches and bias
--------------------------------------

Comparator offset depended on the held bit
   With the StrongARM outputs driving the NAND latch directly, the held bit loaded one side more than the other,
   a 1.33 mV offset that made +1 mV fail from bit = 1. Two inverters now buffer each side (0 mV measured).

Unused phase inputs stopped ngspice
   A phase node with nothing but its 200 ohm bench resistor gave "timestep too small" at its edges. The comparator
   bench loads every unused phase with 10 fF.

``.ic`` on a port net did nothing
   ``bit`` and ``bitb`` are ports of the comparator, so inside it they carry the parent's net names. The loop bench
   sets them on the macro's nets.

Electrode edges of 6.5 ns
   pm falls by 2.5 V through the 3 pF sensor capacitance on the same edge, which about triples the charge the
   24 um PMOS had to supply. The drivers are 48 um wide now: 4.4 ns at tt, 5.9 ns at slow_hot.

Start-up run stopped at slow_cold
   With the phases running during the supply ramp, ngspice stopped at 3.1 us with "timestep too small" at vdd.
   The bench phases now start at 12 us, after the ramp.

Loop bench and sensor
---------------------

Mass kicked by 2.8 mm/s at the start of the loop run
   With ``ddt()`` on the mechanical state nodes inside the Verilog-A sensor, ngspice 45 started the transient
   from a charge that ignored the ``.ic`` on those nodes, so the mass left the model's state with a velocity error
   of 3 mm/s. The state nodes now integrate on ordinary 1 F capacitors outside the module (bench/sensor.inc).

256 cycles would take about 2.8 hours
   The bond wire and pad of each electrode ring near 4 GHz with a Q near 50 after every edge, and the default
   truncation-error bound tracked that ring for thousands of steps per cycle. The bench sensor now reaches each
   plate through 200 ohm of interconnect, and the loop deck sets ``trtol = 20``; the first 8 cycles gave the same
   bits and P samples within 3 uV as the default setting. The run still takes about 58 CPU minutes a corner,
   against a budget of 15: the macro has about 360 PSP transistors and each cycle needs about 600 time points.

Loop transient stopped with "timestep too small"
   Long runs stopped after 2 to 84 cycles, at phase edges near the comparator's decision and reset, with ngspice
   naming vdd as the trouble node and the step cut to 2.5e-20 s. The cause was not found: board decoupling, more
   Newton iterations and a larger node shunt each moved the stop to another cycle, and any change of step limit or
   tolerance let that one run past it. The loop bench now runs 16 cycles at a time, each chunk starting from every
   node voltage at the end of the last, and reruns a chunk that stops with a different step limit. It prints the
   number of reruns. At fast_cold this is not enough: one chunk stopped at the comparator's reset edge (phi_cmp
   falling, about 1976 ns into the cycle) with all three step limits, so the fast_cold loop rows are still open.

Wrong comparator decisions with a loose time step
   At ``trtol = 40`` the StrongARM decided the wrong way on a 3.6 mV input: the truncation-error bound then
   allows tens of mV of error on its 10 fF internal nodes. ``trtol = 20`` and ``reltol = 1e-4`` keep the decisions
   of the default setting.

Drawn core
----------

These came from the kit's KLayout DRC deck on the first GDS of ca_core, run through ``signoff run
signoff/ca_core.toml --only drc,lvs``.

NWell enclosure of the NWell ties (NW.e1)
   The PMOS rows had their NWell drawn 0.5 um beyond the ntap1 guard ring, but inside ThickGateOx the deck wants
   0.62 um. The NWell now extends 0.8 um beyond the ring.

Metal4 area below 0.144 um2 (M4.d)
   A net that has a single track got a Metal4 trunk only as long as its via, and the via stacks from the MIM
   plates had 0.3 um Metal4 landings. Trunks now run 0.4 um past their last via and the landings are 0.4 um.

Metal1 notches at the guard ring corners (M1.b)
   The ptap1 and ntap1 bars stop their own Metal1 short of their ends, so two abutted bars left a 0.145 um notch.
   One Metal1 loop is now drawn over the whole ring.

Output offset of 102.7 mV with the extracted core
   The coupling bench at tt printed ca_output_offset_mv = 102.7 with the extracted core of commit a836cba, where
   the schematic gives about 0.00001 mV. The first layout was not mirror-symmetric, so the two halves coupled
   differently to moving nets. For example inp saw 6.5 fF to rstb and inm less than 2 fF, and 6.5 fF times the
   3.3 V edge of rstb at the end of reset is about 10 mV at the OTA input. The script now draws the n half and
   its mirror image about one axis, and the image carries the p nets. Shared devices are split into two
   half-width fingers, one on each side, and shared tracks run across the axis. The input pair takes an ABBA
   BAAB order, which stays common-centroid under the mirror. The three twin pairs with fingers on both sides
   (inp and inm, foldn and foldp, botn and botp) cross once each, below the input pair and away from every
   clock. In the extracted netlist the largest difference between a p net's and its n twin's coupling to any
   third net is now 0.025 fF (botp and botn to vss), and zero to every clock.

   The mirror left inp and inm with 11 fF each to rstb, equal but a common-mode step of about 18 mV, because
   their trunks ran beside the rstb trunk. They now sit innermost between the vdd and vss trunks, which brings
   this to 5.4 fF. With the extracted core of commit 1dad8b7 at tt, the coupling bench gives
   ca_output_offset_mv = 0.0013 and the offset bench (no mismatch) offset_out_mv = 0.0013.

Loop transient stopped at phase edges, the mechanism
   Every stop seen starts with one failed Newton solve during a phase edge. ngspice then retries with a step eight
   times shorter, but the transistors are compiled Verilog-A (PSP through OSDI), and ngspice evaluates those at the
   last Newton iterate. Its own built-in models start a retry from a value predicted from the accepted points,
   these do not. Every retry therefore starts from the diverged iterate and fails as well, down to 2.5e-20 s, which
   is why no step limit or tolerance cured a stop and any change only moved it. The trouble node vdd is only the
   first free node of the matrix. With ``reltol = 1e-3`` at tt, the bench's pulse sources reproduced this in each
   of three runs of two to eight cycles, 0.45 ns into phi_fb rising (at 2000.45 ns or 4000.45 ns), after the step
   had doubled from 0.15 ns to 0.6 ns across the middle of the ramp.

   The solves that fail are those across a regenerative event. With the present bench every logged stop of the
   256-cycle runs came 0.6 to 2 ns into phi_cmp rising (tt at 1940.6 ns of a cycle twice and at 1942.0 ns,
   slow_cold at 1941.7 ns and 1940.8 ns), where the StrongARM regenerates on 2 to 3 fF nodes. The short runs with
   pulse sources stopped at phi_fb rising, where the P and I networks' toggle latches flip. A step longer than the
   regeneration time leaves Newton to choose between the two states of the latch. This agrees with the fast_cold
   chunk that ran through once the comparator's tail and drain nodes had 20 fF instead of 2 fF.

   The stack nodes that float between two off transistors do go past the rails (the comparator's stack_p and sp_cr
   in the feedback switches to -0.37 V, t1_m of the P and I networks to 3.52 V), but they are not the trigger: 5 fF
   on each of the 34 such nodes left the stop at 4000.45 ns where it was.

   Two changes went in, both in the loop bench. The bench phase sources write every 1.5 ns ramp as six 0.25 ns
   pieces, the same straight ramp through 200 ohm, so that each corner is a breakpoint and no step spans more than
   a sixth of an edge. The eight cycles above then ran through, but 256-cycle runs still stop now and then. A
   stopped chunk is therefore no longer rerun from its start. Its whole cycles are kept, and the next chunk starts
   from every node voltage at the start of the last cycle that began at least 1 ns before the stop, with the next
   step limit. Each stop still counts as a rerun, so the reruns row stays open. The fix in the circuit would be to
   slow the regeneration of the comparator and the toggle latches to a few hundred ps with wire load on their
   internal nodes, which the 5 ns resolve limit allows. It was not made, because the block benches and the loop at
   every corner could not be run again in the time.

Loop transient over its CPU budget
   The macro holds about 360 PSP transistors, and each carries its gate, bulk and junction resistor networks as
   internal nodes, so the matrix has about 3000 unknowns and 80 % of the CPU time goes into the device models. With
   ``reltol = 1e-4`` and ``trtol = 20`` a cycle needed about 1100 time points at 3.5 Newton iterations each, most
   of them during and just after the ten phase edges. The points follow the truncation error (``trtol = 7`` gave
   1580 a cycle, ``trtol = 50`` gave 820), not Newton or the step limit. Edges of 2 ns through 300 ohm changed
   nothing, and removing the bond-wire ring or the comparator's clock each saved only about 10 %.

   The loop deck now sets ``reltol = 1e-3``, ``abstol = 1e-10`` and ``chgtol = 1e-13`` for itself, and runs 32
   cycles a chunk. A cycle takes about 550 points at 3.3 iterations each. Run back to back on the shared machine at
   tt, that is about 10 CPU s a cycle against 25 before. Over the first two cycles the P and I samples stayed
   within 3 uV and 18 uV of a ``reltol = 1e-4`` run, and the 256-cycle density matches the model at tt and
   fast_cold and is within 0.008 of it at slow_cold. The whole run still takes 37 to 50 CPU minutes a corner, about
   three times its budget, and that row stays open.

   With the causes of the stops removed (below), the deck runs gear with KLU and a 100 ns step limit, and each
   chunk starts 10 ns before a cycle. In the whole sign-off run of commit 0691e25 the four corners took 50.5 to
   51.6 CPU minutes for 256 cycles, with 482 to 504 points a cycle, beside seven other simulations on 8 cores.
   Two-cycle decks run alone count about 3.4 Newton iterations a point at about 4.6 ms each, the cost of about
   500 PSP devices and their internal nodes, so the run alone would take about 33 minutes. The trapezoidal rule
   with straight edges took about 1000 iterations a cycle, about 20 minutes for the run, but it stopped often and
   gave a wrong P output. 15 minutes needs fewer transistors or fewer points at the ten phase edges; the row stays
   open after these three attempts.

   A fourth attempt took points off the edges. ngspice cuts its step to a tenth of the next piece at every
   breakpoint and then doubles it, so each 0.25 ns piece cost about four points, some 25 an edge. With every
   edge one straight 1.5 ns piece except phi_cmp's (kept in six pieces), a cycle took about 300 points, but in
   64-cycle runs slow_hot stopped once and fast_cold five times; with three 0.5 ns pieces everywhere, tt
   stopped 1.2 ns into phi_cmp rising in its third cycle. Three 0.5 ns pieces with phi_cmp in six ran 64
   cycles at all four corners, and then 256 cycles with no stop: 377 to 395 points a cycle, 41.5 to 44.9 CPU
   minutes beside eleven to thirteen other simulations on 8 cores, density within 0.0078 of the model (all of
   these are ``signoff sim`` loop runs on copies of commit 5d97c4b with only the edges changed, extracted core,
   schematic leaves). In the whole sign-off run of 1fb67d9 the same edges took 45.3 to 49.2 CPU minutes with no
   rerun. The bench keeps these edges. That is about a fifth off, not the factor of three that the budget needs, so the row
   stays open.

   A fifth attempt made the macro leaner: ca_core's parallel fingers merged in its extracted view (33 devices
   from Magic's 128), one phase_logic leaf for the P and I stages, and the P network as two p_half leaves with a
   two-switch gain bank, 316 PSP devices in all against about 490 (the bench's load flip-flop adds 34). Side by side
   on the same machine, a four-cycle deck cut from the loop bench's first chunk at tt (plain ngspice, schematic
   leaves with the extracted core, commit 03250cc) took 35.1 CPU s against 43.9 for the macro with only the fingers
   merged, the same 1786 and 1799 time points and 6597 and 6733 Newton
   iterations: the time follows the device count. A profile of that deck (``perf``) puts about 60 % of the time in
   the PSP model's evaluation, so the time is devices times Newton iterations, with nothing else to gain. The
   whole loop at tt then took 27.4 CPU minutes beside up to eight other simulations (``signoff sim`` of the loop
   bench on commit 03250cc), against 15, and in the whole sign-off run of commit b3e96e3 the four corners took
   22.2 to 23.4 CPU minutes with no rerun. The same four-cycle deck took 30.1 to 42.5 CPU s as the machine's load
   changed.

   The edges were tried again on that macro, each in four-cycle decks of the same kind side by side, and then in
   256-cycle ``signoff sim`` loop runs on copies of commit 03250cc where it looked worth it. Every edge one straight 1.5 ns piece, phi_cmp's too, with a 40 ns step limit took
   275 points a cycle instead of 445, but at slow_cold two of six chunks stopped 0.5 ns into phi_cmp rising and
   1.7 ns into its fall, the fit's sense run stopped at fast_cold 0.45 ns into phi_sns rising, and at tt and
   slow_hot the fit's stages run lost the comparator's linear metric. phi_cmp in six pieces and the others
   straight cut the Newton iterations by 9 %, and two 0.75 ns pieces instead of three by 7 %, the flip-flop
   lumped as its D pin's 2 fF by 2.5 %, ``vntol = 1e-4`` by 3 % and ``itl4 = 50`` by nothing. Edges as smooth
   tanh ramps from B sources, with no breakpoints, let the step jump into an edge and stopped in the first cycle;
   with breakpoints 2.5 and 1.5 ns before every edge they stopped in the fourth, after 3.7 to 12 Newton iterations
   a point. ``reltol = 2e-3`` took 14 % fewer iterations, which the agreement row's 0.016 at slow_cold leaves no
   room for. None of these is taken: together they would bring 27 minutes to about 22, and the straight edges
   need more stops chased. The row stays open after these attempts: 15 minutes on this machine would need about
   half the device evaluations a cycle that the leaner macro takes.

Loop transient stopped for good at tt with the extracted core
   In the whole sign-off run of commit c080492 (extracted core, vcmi buffer) the tt loop transient stopped
   0.9 ns into phi_cmp rising in the first cycle of its third chunk, and again from the same state with each of
   the three step limits, so the bench ended with no figures. It is the same regeneration trigger as above, and a
   restart from the same node voltages meets it again whatever the step limit. Not fixed yet. The next steps are
   the circuit fix above (slower regeneration of the comparator and the toggle latches) and, in the bench, a
   restart of the stopped cycle with other tolerances rather than another step limit.

Loop transient stops, the causes found
   These come from 64-cycle runs of the loop bench at all four corners (schematic leaves, extracted core) and
   from one-cycle decks cut out of them at a stop, run through ``signoff sim`` on a configuration with a shorter
   loop bench, on commits after a4de2ab. Every stop below is the same "timestep too small" as above.

   - Straight 1.5 ns edges with the trapezoidal rule stopped within 1 to 12 cycles at every corner, 0.45 to
     0.5 ns into phi_fb, phi_rst or phi_sns rising. A slow_cold deck that stopped 0.45 ns into phi_fb with the
     default sparse solver ran through with KLU; an iteration limit of 10 or 100 or a larger gmin changed nothing.
   - In a tt deck that stopped 0.45 ns into phi_tr falling, the node between the two series PMOS of the transfer
     latch's NOR gate (t2_m) had floated down to 0.29 V while the outer device was off, and went to 0.97 V within
     0.3 ns as the clock turned it on. With 10 fF on every node between two series devices the deck ran through.
     A stop 0.45 ns into phi_fb, where the P and I toggles flip, went away with 20 fF on each latch output.
   - The trapezoidal rule left the P output at -64 mV after the first transfer at slow_cold, against +3.3 mV with
     gear and 4.1 mV in the model, so it is not used.
   - With gear and straight edges, fast_cold stopped 0.5 ns into phi_fb rising in cycle 7, where the step had
     grown to 0.3 ns and the next one would cross the middle of the ramp. The edges stay in 0.25 ns pieces.
   - A chunk started from every node voltage at the start of a cycle, on the rise of phi_fb, failed its first
     time step. Chunks now start 10 ns before a cycle, where every phase is low.
   - With all of the above, 3 of 4 corners still stopped once in 64 cycles, each 0.8 to 1.7 ns into phi_cmp
     rising, with 10 fF and again with 50 fF on the comparator's latch nodes; one stop named vddd. vddd feeds
     only the bs driver and the bench's load flip-flop, whose clock was held low, so its master latch followed
     every bit. With that clock held high (the master holds, and bs sees the D input alone), the four corners
     ran 64 cycles each with no stop.

   The circuits keep the loads, MIM capacitors: 10 fF on every node between two series devices in the P, I,
   feedback and comparator logic, 20 fF on each latch output of the phase logic, the P toggle and the feedback latches, and
   50 fF and 30 fF on the comparator's latch and drain nodes. They cost about 0.3 ns of electrode edge and 0.6 ns
   of comparator resolve time at slow_hot (6.10 ns and 2.49 ns). Which of the comparator loads were needed was
   not separated, since the flip-flop was found last.

Operating points failed at fast_cold with the logic loads
   In the whole sign-off run of commit 0691e25 the settle, stability and coupling benches lost their operating
   point at fast_cold (gmin and source stepping failed, and then ngspice's transient operating point too), so
   those rows had no figure there; at the other corners they were met. In the run of commit c080492, before the
   logic loads, the same benches found it at fast_cold. The settle deck of the 0691e25 run found its operating
   point and settled in 213.8 ns with KLU; a hand-edited copy with the loads as plain capacitors found it too, but
   with the loads as plain capacitors in the schematics the settle and coupling benches failed at fast_cold
   again. So the loads stay MIM capacitors, and the settle and coupling decks use KLU. The stability deck lost its
   operating point at fast_cold with KLU as well and was still searching for it at tt after several minutes, so it
   keeps the default solver; in the run of 0691e25 it also hung at slow_hot in its last analysis, the vcmi buffer
   between resets, until its 30-minute time-out, so the sign-off took none of its figures at slow_hot and
   fast_cold, and those rows stay open. In the same run 3 of the offset bench's 10 mismatch samples at tt lost
   their operating point. The offset deck was not tried with KLU and keeps the default solver, and so does the
   noise bench, since KLU breaks ``.noise``. Fixed on commits after 5d97c4b, below.

Stability and offset benches lost their operating points: one deck for every amplifier, floating nodes
   The stability deck held the charge amplifier, all eight P and I loops and the vcmi buffer in one netlist, so
   every ``.ac`` solved one operating point for all of them. At fast_cold it was lost when the gain code went
   from 3 to 2; each of the eight P and I loops run alone in its own deck found its operating point at every
   code in seconds at the same corner, and a ``.nodeset`` for the undecided latches in the shared deck did not
   help. The bench is now a command (``bench/stability.py``) that runs one deck for the charge amplifier, one for
   each P and I loop (with a ``.nodeset`` for each latch that a static phase leaves undecided, set as the cycle
   leaves it) and one for the vcmi buffer; with ``signoff sim`` on commit 1fb67d9 (extracted core, schematic
   leaves) it met every phase-margin row at tt, slow_hot, slow_cold and fast_cold, about 2.5 minutes a corner.
   The comparator deck had lost its operating point at sf, 3.0 V, -40 C; a hand-run copy of that deck with
   ``rshunt = 1e12`` found it, and the deck keeps it (1.48 ns resolve there in the third crossed-corner run). The offset samples that failed had a singular matrix
   at the CMFB capacitors of the P stage's OTA, whose switches are all open in the operating point; the loop and
   stability decks give such nodes ``rshunt = 1e12`` and the offset deck did not. With it the three samples
   that had failed (seeds 1, 2 and 9 of the sign-off run of 0691e25) ran through.

   In the crossed-corner run the P stage's transfer loop alone still lost its operating point at ff, 3.0 V, 85 C,
   below the top gain code (at codes 1 and 0 when each code's operating point starts afresh): the capacitor plates
   of the gain sections that those codes switch off sit on open switches alone, and with 1 pS to ground the
   operating point came out as NaN at every node. The P and I decks now give every node 1 nS (``rshunt = 1e9``),
   which moved the phase margins there by under 0.1 degree. The same runs showed the toggle's slave latch in its
   metastable middle (q at 0.85 V, both lead capacitors half switched in) from its start guess alone, and the P
   transfer loop's margin at 121.6 degrees; a source now holds q low as the latch does in the cycle, and the margin
   there is 111.8 degrees at the top code (hand-run copies of the bench's deck from that run, extracted core,
   schematic leaves). The bench now also refuses a deck whose operating point needed ngspice's transient
   fallback: with the 1 GH loop-breaking inductors unsettled, that fallback had left an OTA's output and gate,
   which an inductor joins, 1.3 V apart.

Operating points failed at fast_cold through the shared phase logic
   In the whole run of commit 413efee, the first with one phase_logic leaf for both stages, the model fit's P stage
   fixture found no operating point at fast_cold (gmin and source stepping failed, and ngspice's transient
   fallback too), so the loop and model benches gave no figures there; the settle bench lost its operating point
   at fast_cold as well, and the istage bench took one from the transient fallback at slow_hot. The phases are all
   low where the runs start, so the leaf's outputs are fixed, but from a zero start Newton did not find them through
   the delay chain of 2 um inverters that makes snsd. With ``.ic`` on that chain and on az, as phi_sns low leaves
   them (snsb and snsdb high, sd2 and snsd low, az high), the fixture's operating point converged directly (a copy
   of its deck at fast_cold), and the model, settle and istage benches ran at fast_cold, and istage at slow_hot,
   with no fallback (``signoff sim``). The loop, the fixtures, the charge amplifier fixture and the istage deck
   now set them.

   The fit's stages run then stopped at fast_cold: the comparator's metric at the first breakpoint of phi_cmp read
   9.5 mV on one row, past the 5 mV taken as its linear range. Its P outputs sat up to 2.6 mV away from what the P
   stage's own run predicts on the cycles where the integrator's input is 0.4 V (0.3 mV at tt), so a row landed
   2 mV from the flip. With the range at 10 mV, the whole run of commit 362cac4 stopped there again the other way:
   a row aimed 0.5 mV from the flip landed 0.06 mV from it, and its bit disagreed with the fitted metric. 1 ns into
   the edge the metric was still 82 to 94 times the decision input over rows 0.4 to 1 mV from the flip, so the
   rows now aim 1.5 mV from the flip and the metric is read within 20 mV. At fast_cold the rows then land 0.35 to
   2.7 mV from it, and at the other corners 1.2 to 1.8 mV (``signoff sim`` of the model bench at the four corners).
   Integrator inputs of 0.1 V instead of 0.4 V brought the rows within 0.3 mV of their aim at fast_cold, but the
   smallest code's C3/C4 then read 1.9 % off and w C3 / C4 reached 1.032 there, so the inputs stay at 0.4 V. Why the
   P output moves with the integrator's input in this fixture at fast_cold was not traced; in the macro both
   stages sample the same charge amplifier output.

Loop bench ran out of memory reading its own state
   Four loop benches at once were killed by the kernel's out-of-memory handler: spicelib's RawRead took about
   2 MB a trace to read one point of each of the 3800 traces in a 1.2 MB state file, about 7 GB a bench. The
   bench now reads ngspice's binary raw files with a short reader of its own (``model.measure.read_raw``),
   which fails on a truncated, complex or garbled file.

Loop bench failed after a stop on its own time axis
   At slow_cold in the run of commit c080492 the transient finished, but the bench then raised "averaging
   interval lies outside the simulated time". After a stopped chunk the chunks' time offsets no longer add up
   exactly, and the joined axis ended at 0.000511999...9 s, an ulp short of 256 cycles. The bench now averages
   power and displacement up to the last point when it lies within 1 ppm of the run length, and fails when it
   is shorter than that. Read again from that run's raw files, slow_cold gives density 0.6719 and agreement
   0.0078.

Integrator error grew at fast_cold in the recovery bench
   In the run of commit c080492 the recovery bench read rate ratios of 1.086, 0.988 and 1.028 at tt, slow_hot
   and slow_cold, but -1.99 at fast_cold, where the 40 mV error grew to 48.4 mV in 64 cycles. The bench runs the
   macro once and measures the integrator against the model's settled trajectory. At fast_cold the loop bench
   holds the mass 4.4 nm off centre (0.29 nm at slow_hot), so the transistor integrator is still ramping at
   about 0.16 mV a cycle towards an equilibrium of its own, and that ramp swamps the 0.06 mV a cycle of the
   decay. The bench now runs the macro twice, started 40 mV above and 40 mV below the model's settled integrator,
   and takes half the difference of the two integrator outputs as the error, which cancels the ramp that both
   share; the model's error is taken the same way. ``signoff sim`` of the recovery bench on commit b5fd579 read
   1.037 at tt and 1.075 at fast_cold, with 0.15 mV and 0.36 mV of shared drift over the 64 cycles. In the loop
   bench of the same circuits (64 cycles) the mass sits 0.04 to 0.14 nm off centre at every corner.

Extracted view of the core
--------------------------

These came up while the parallel fingers of Magic's netlist of ca_core were merged by ``layout/merge_fingers.py``.

Merged fingers 30 % weak with ng left at 1
   Sixteen input fingers (w = 10 um, l = 0.8 um) merged into one device of w = 160 um with ng = 1 carried 17.6 uA
   where the sixteen fingers carry 25.7 uA (tt, 0.7 V from gate to source, 1.2 V across, one device alone in
   ngspice). The kit's PSP model takes w/ng as the width of one finger, so a single 160 um finger is another
   device. The merged device now keeps ng at the number of its fingers and gives the fingers' drain current and
   gm to seven digits.

signoff extract wrote no netlist for the merge
   Once the extracted key of ca_core named the merged netlist, ``signoff extract`` checked that file instead of
   writing Magic's, so a clean build stopped for want of the file that it was to make. The key now takes its
   path from the merged_view entry of the configuration's [vars], and make empties that entry for the one
   extraction that feeds the merge.


vcmi reference and start-up bench
---------------------------------

vcmi swung 0.34 V every cycle
   In phi_rst both Cref bottom plates rise by vrail while the summing nodes are held at vcmi, so 15 pC flows into
   vcmi every cycle. The ladder tap and its 30 pF could not take it back, and vcm, one tap higher, moved with it.
   vcmi now comes from a buffer in the bias cell (a PMOS follower whose gate a slow amplifier trims), and the ladder
   tap that feeds it carries no current.

Start-up bench probed the charge amplifier tail by device name
   Once the core is extracted its devices are renumbered and can be split into fingers, so the probe would find
   nothing. The bench is now a command that finds every device joining the tail net to vss in the netlist it is
   given and sums their currents.

vcmi 6 to 14 mV low at the end of the start-up run
   The first buffer's trim loop crossed over near 60 kHz and its follower gate started from 0 V, so vcmi was still
   rising 10 us after the ramp (14 mV low at slow_cold). The CMFB kicks on vcm also reached the buffer input
   through the ladder (15 mV dips). A 5 uA tail, a longer mirror for more loop gain and 15 pF on the tap made the
   loop faster and steadier, and vcm got 30 pF. The bench now starts the phases 6 us after the ramp, so that the
   last cycle shows the level that the buffer holds, and it prints how long vcmi took to come within 10 mV.

Start-up transient stopped during the supply ramp
   After the buffer grew, the tt run stopped at 2.2 us with "timestep too small" at vdd. The bench supplies now
   have the same 10 nF board decoupling as the loop bench.

Block benches
-------------

Coupling bench over its 30-minute time-out
   Once the charge amplifier drove the real feedback switches and the P and I stages from one shared fixture,
   the coupling bench's 2 ns step cap forced more than 12,000 points into its 24 us, and at tt it ran out of time
   on a loaded machine. The cap is now 20 ns, as in the loop bench, and the run takes about 9 CPU minutes. The
   offset bench went the same way (15 to 4 CPU minutes), and its schematic offset stayed below 1 nV.

Start-up bench over its minutes at slow_cold
   In the whole sign-off run of commit 1fb67d9, beside a crossed-corner run of two simulations, the start-up bench
   at slow_cold had not finished after its 40 minutes, so the startup and vcmi_error rows had no figure there; the
   other three corners met both rows (8.39 us; 4.28, 3.80 and 3.77 mV). In the run of 0691e25 the same corner had
   taken 38 minutes, and in the crossed-corner runs the cold corners took 20 to 32 minutes, so the time-out was
   marginal under load rather than a new fault. The loop bench's tolerances (``reltol = 1e-3``, ``trtol = 20``)
   ran tt, slow_hot and slow_cold in about 4 minutes each, but stopped with "timestep too small" during the
   supply ramp at fast_cold with every step limit, with or without KLU and with the load flip-flop's clock high
   or low; at tt they moved vcmi's error by 0.16 mV (``signoff sim`` on copies of 1fb67d9, extracted core,
   schematic leaves). The bench keeps the sign-off's tolerances and gets 60 minutes. Run alone
   with ``signoff sim`` on commit f530c1d, slow_cold took 31.8 CPU minutes and met both rows (8.39 us, 4.46 mV).

Decimator
---------

Flow stopped after synthesis with STA-0171
   OpenSTA's Verilog reader gave a syntax error on line 18 of Yosys's netlist, ``output signed [21:0] word``, in the
   first run of ``flow/run.sh`` on the RTL of commit 12d7c47. The port is now a plain 22-bit vector that holds the
   word in two's complement, and the benches read it that way.

Detailed routing took most of the flow's time
   At CORE_UTILIZATION 40 and PLACE_DENSITY 0.6 the whole flow took 331 s on one thread, 246 s of it in detailed
   routing, whose first pass left 340 violations (mostly Metal2 spacing and shorts). At 30 and 0.5 the first pass
   left 296, routing took 132 s and the flow 230 s, with no violation left in either run.

Model fit
---------

These came from the blocks bench (``bench/blocks.py``), run through ``signoff sim`` at the four corners with the
extracted core, and from copies of its decks run with other tolerances or with the schematic core.

Charge amplifier gain 6.7 % low with the extracted core
   At tt the fixture gives 23.35 mV at the P sample for Cn - Cp = 10 fF, where vrail / Cint gives 25 mV, and the
   same at the sign-off's tolerances. With the schematic core in the same deck it gives 24.95 mV. The extraction
   puts 12.6 fF from each OTA input to its own output tap (inm to tapp, inp to tapn) and 9.7 fF to its folding
   node. Holding the gate still against that coupling moves the summing nodes by 0.16 mV differentially through
   the 2 pF CDS capacitor, and with about 8 pF on each summing node (sensor, Cref, pad, Cint) some 6 % of the
   signal charge stays there instead of on Cint. The cap_cmim corners move the gain further, to 0.88 at the wcs
   corners and 0.99 at fast_cold (bcs), because the bench sensor does not scale with them; at slow_hot the
   schematic core gives 0.943 and the extracted one 0.885. Not fixed. The blocks bench reports the measured
   gain for the model fit. Routing the input nets away from the tap wires should recover most of it.
   The settle bench's 0.4 pF imbalance gave a step of 0.88 to 0.99 V with this gain rather than the row's 1 V. It
   now senses once at its corner and sets the imbalance that gives 1 V: at tt 428.6 fF, a step of 0.99996 V, and
   settling in 262.6 ns against 262.2 ns with the old step (``signoff sim`` of the settle bench at tt).

Sense runs refused their own last time point
   With straight phase edges (a loop trial on a copy of commit 03250cc) every sense run of the fit stopped the
   bench: "5.03e-06 to 6.01e-06 s is not inside the simulated time". The feedback pulse's window ends on the run's
   stop time, and the two differed by a rounding error, the window's end above the last time point written. The
   integral of the pulse now takes its window within 1 fs of the simulated span and clips it there; a window that is
   really outside still stops the bench.

Held integrator output grew with the loop bench's tolerances
   An integrator held at 0.5 V with no input rose by about 20 uV a cycle at tt with ``reltol = 1e-3``,
   ``abstol = 1e-10``, ``chgtol = 1e-13`` and ``trtol = 20``, and by 3.9 uV a cycle when held at 40 mV, where the
   sign-off's tolerances give a droop of about 4 uV a cycle. It still grew with ``reltol = 1e-4`` and the loop's
   other options, and with ``reltol = 1e-3`` and the default ``abstol`` and ``chgtol``. Only the sign-off's
   tolerances (``reltol = 1e-4``, the defaults otherwise) gave the droop, which ``reltol = 1e-5`` confirmed. The
   leak run of the blocks bench keeps the sign-off's tolerances.

Kp = 4 with the loop bench's tolerances
   The P output at Kp = 4 drifted by about 2 mV through phi_tr, and the fitted Kp came out 4.15 from 10 mV inputs
   and 2.65 from 2.5 mV, against 4.01 at the sign-off's tolerances (the gains bench gives 4.015). Kp = 1 agreed
   within 0.1 %. The P stage run of the blocks bench keeps the sign-off's tolerances.

Integrator output that grows at the slow corners
   Held at +-0.5 V with no input, the integrator's output rises by 15 uV a cycle at slow_hot and 20 uV at
   slow_cold (17 uV with ``reltol = 1e-5``), so its leak is negative there: -2.9e-5 and -4.0e-5 a cycle, against
   8.4e-6 at tt and 4.7e-5 at fast_cold. The istage bench takes the absolute value of the droop over its first
   five cycles, and those are mostly the settling of the OTA's common mode from its start (49, 34, 23, 16 and
   11 uV at tt, then about 4 uV), so its DC gains (18750 at tt, 164400 at slow_cold) show neither the sign nor
   the settled size. The cause of the growth is not found yet. The blocks bench reports the leak with its sign,
   and the istage bench is unchanged.

Lead coefficient below 0.9 at the hot and fast corners
   The P stage's lead falls at the corners where the switches leak most: at Kp = 0.5 it is 0.92 at tt, 0.82 at
   slow_hot and 0.89 at fast_cold, and at the default Kp = 1 it is 0.96, 0.89 and 0.94. The smallest lead
   capacitor loses the most, which fits a held sample that decays through the off switches over its 2 us hold.
   Not changed. The blocks bench reports the lead of every kp code.

   The gain bank with two switches a side made this worse at Kp = 2 and 4. Those codes now cut C2 to a quarter
   instead of quadrupling the sampling and lead capacitors, so they hold the lead on the capacitors of Kp = 0.5
   and 1, and the loss, about 10 fF of the lead capacitance at every size, takes the same share. At tt the fit
   gives a lead of 0.928 at Kp = 2 and 0.962 at Kp = 4, against 0.979 and 0.989 with the old bank, while Kp = 0.5
   and 1 keep 0.924 and 0.960. We kept the bank, since the default code is unchanged and the lead can only stay
   the same at every code if kp1 switches the input capacitors, which needs the decoder back.

Limit-cycle window error at 0.015 with a lead near 1
   With a lead of 0.96 (1 by design) the fitted model's worst 128-cycle window error of the limit cycle at +2 g was
   0.0149 to 0.0154 at the four corners (whole run of commit 7316ae1), against the plan's 0.015. The model fitted at
   tt (model bench of commit 03250cc), run again in Python with only the lead changed, gave 0.0154 at 0.96, 0.0160
   from 1.1 to 1.2, 0.0082 from 1.25 to 1.3, 0.0081 from 1.35 to 1.5 and 0.0082 at 1.6, with the tone period at
   5.95 cycles throughout: the worst window follows how the tone's pattern falls against 128 cycles, not its
   period. At a lead of 1.45 the nonlinearity went from 15.5 to 16.3 ppm, the displacement ratio from 0.0372 to
   0.0375 and the recovery after +8 g from 6.46 to 6.50 ms. Fix: the lead capacitors are 150 fF instead of
   125 fF and C2 is 200 fF instead of 250 fF, so a = 1.5 by design with Kp unchanged, inside the band with room
   for the leakage, which takes about 0.07 at tt and more at the hot corners. The fit then read a lead of 1.435 at
   tt and a window error of 0.0082 (``signoff sim`` of the model bench at tt). The CA's load grows by 50 fF a side
   where kp0 is high (Kp = 1 and 4); the settle bench, at Kp = 4, gave 142.4 ns at slow_hot with it.

Loop model and its bench
------------------------

These came from the model bench (``bench/model.py``) run on its own in Python with the nominal block values, and
through ``signoff sim`` at tt.

Dynamic range of 75 dB with the sine at 25 Hz
   The full-scale sine first sat at 25 Hz, so its second to fourth harmonics (50, 75 and 100 Hz) fell inside the
   100 Hz band and were counted as noise. The first model gave 74.9 dB with its noise and 79.3 dB without it. The
   sine now sits at 55 Hz, on a bin of the 200 ms record, with every harmonic above the band: 83.5 dB with noise,
   86.3 dB with the Brownian force alone.

Planted circuit faults that stopped the fit instead of moving a figure
   The first circuit fault swapped the ki0 and p_only pins of the integrator network, which holds the integrator
   in reset at the default ki code. The blocks bench then refused the run ("a holding integrator left its
   level"), so the model rows failed for want of a value rather than by a figure. A measurement should report
   what the block does, so the leak fit now returns 1 when a held output keeps less than a tenth of its level.
   The second fault wired the network's p_only pin to phi_fb, which clears the integrator in every feedback phase.
   At tt and slow_hot it moved the figures as it should (at tt a leak of 1, a displacement ratio of 1.02 and
   433 ppm), but in the whole run of commit bd24b45 the comparator fit stopped at two corners ("the comparator
   metric does not rise with the P input"), because its stimulus is placed about the threshold for an integrator
   that holds. signoff then found no pass-to-fail change there and failed the fault. The fault is now a typo in
   one Cref capacitor's width (44.76 um against 44.67 um), a slip that leaves every block measurable: the fit reads
   a CA offset of -14.1 mV at tt, and the displacement ratio goes to 0.79 to 0.81 at the four corners
   (``signoff sim`` of the model bench on a patched copy of the tree of commit af890f8).

Model bench stopped by an overload that did not settle
   In the whole run of commit 59c625e the Cref width fault moved the displacement ratio to 0.80 and 0.81 at three
   corners, but at slow_cold the +8 g recovery had not settled within its 30 ms record (the 128-cycle density
   stayed more than 0.01 from where it ends) and the measurement stopped the bench, so signoff found no value
   there and failed the fault. A printed figure should not stop the rows: the bench now prints
   ``overload_recovered = 0`` and no time in that case. On a patched copy at slow_cold it then gave a ratio of
   0.807, and 0.0135 unpatched, with the overload recovered in 6.7 ms (``signoff sim``).

Loop transient stopped at slow_cold from the fitted model's state
   Started from the fitted model's settled state, one chunk of the loop transient at slow_cold stopped with
   "timestep too small" at 1952 ns of its sixth cycle, in phi_cmp, naming vdd, and ran again with a 20 ns step
   limit, so the row loop_reruns read 1 there in the whole run of commit bd24b45 (the other corners ran through
   with 100 ns). With 20 ns as the first step limit all four corners ran through with no rerun, at 438 to 457
   points a cycle against about 390, and 26.7 to 28.5 CPU minutes, run side by side; 50 ns also ran
   slow_cold through (``signoff sim`` of the loop bench on copies of commit fb4bf96). The block runs of the fit
   take the same first limit. The bench now starts every chunk with 20 ns.

Comparator weight read three ways
   The blocks bench fits the I pair's weight from the comparator's set and reset nodes while regeneration is still
   linear, and reads 0.276 at tt (0.273 to 0.278 at the four corners). The comparator bench, which decides with
   40 mV on the I pair, gives 0.255, and the recovery bench's decay rate, which scales with the weight over Kp,
   is 0.99 of the nominal model's at tt where 0.276 over the fitted Kp of 1.023 would give 1.08. We first took the
   early reading to weigh the pairs' drain capacitances, which differ (four fingers against one), more than the decision
   does. With 0.276 the model puts the integral corner at Kp = 0.5 and the top ki code at 252 Hz, above its
   240 Hz bound, while the gains bench's row with the nominal 1/4 gives 227 Hz.

   Two copies at tt then ruled out the reading instant. The fit's metric, read at ten instants from 0.75 to 3.5 ns
   after phi_cmp rises (the latest with the latch at the rails), gave 0.2736 to 0.2790, every bit agreeing with it.
   The comparator bench's search with 4 mV on the I pair, the loop's own level, gave 0.2549. The early reading is
   therefore not what differs. The comparator alone is driven by ideal sources, while in the fit it is driven by the
   P and I stages' own outputs, so the 8 % must come from that drive or from the fit deck's other conditions.

   Decisions then settled which reading is right. ``bench/cmp_weight.py`` runs eight copies of the stages fixture
   side by side, with the integrator held at -40, -10, +10 and +40 mV by ``.ic`` and each held bit, and bisects
   the P input over six runs. At tt the bit flips at P = 11.02 mV for I = -40 mV and 2.73 mV for -10 mV (and
   mirrored), a weight of 0.2754 by decisions against 0.2760 from the fit's metric. The fit was right, and the
   comparator bench is the one that differs, because of the common mode that its sources hold. When phi_cmp rises
   the tail pulls the pairs' sources down, and the gates follow through their capacitance. The stage outputs give
   way: in the stages run at tt the P outputs' common mode fell 63 mV in the first nanosecond of phi_cmp and the I
   outputs' 16 mV, since the P pair has four times the gate area. The P pair thus decides with less overdrive than
   the I pair. The comparator bench's sources hold their common mode through 1 kOhm. Its search with the P pair's
   common mode set 45 mV below the I pair's gave 0.2739, against 0.2549 with both at 1.5 V and 0.2578 with the
   source capacitors cut from 0.5 pF to 20 fF (copies of the comparator bench at tt).

   Fix: the I pair is 1.82 um instead of 2 um, scaled from 0.2754 to the 0.2502 that puts w C3 / C4 on its design
   value with the measured C3/C4 at tt. The decisions then give 0.2493 at tt and the fit 0.2508. The blocks bench now
   reads the weight across 50 mV of I output (two copies of the stages run with the integrator started at +25 mV and
   -25 mV), so that the decisions bracket the flip at both ends and the metric only interpolates between them.
   Earlier the I output spanned 7 mV, where the bits could not tell 0.255 from 0.276. The integral-corner rows take
   the fitted model's figures, and the model bench prints w C3 / C4 over its design value for each ki code.

CI time and operating points
----------------------------

The figures in this section come from ``signoff sim`` of each bench at each corner on the schematic leaves with
the extracted core, which is what ``signoff sim`` simulates in this configuration, unless a hand-run copy of a
deck is named.

Start-up bench over its CPU budget
   As one run at the sign-off's tolerances the start-up bench took 20.1 CPU minutes at fast_cold and 25.7 at
   slow_cold, against 6. It is now two runs. The ramp runs from power-up to 20 ns before the first phase edge at the
   sign-off's tolerances, with ``uic``, since every node is at 0 V before the supplies rise and the run then needs
   no operating point. The clocked cycles continue from every node voltage where the ramp ends. With the loop
   bench's tolerances there (``reltol = 1e-3``, ``trtol = 20``) the cycles took under a minute, but vcmi ended 6.16
   mV from vrail/2 at slow_cold against 4.46 mV in one run at the sign-off's tolerances, because it is still
   recovering from the Cref charge (-39.8, -22.3, -13.5, -8.6 and -6.2 mV at the end of the five resets), and the tt
   run stopped 39 ns into the first phi_fb with the 100 ns and 20 ns step limits. Hand-run copies of that slow_cold
   cycles deck gave 4.45 mV in 4.3 CPU minutes at the sign-off's own options, 4.64 mV in 2.4 minutes with ``reltol =
   1e-4``, KLU and the loop bench's ``abstol`` and ``chgtol``, and 4.90 mV in 1.5 minutes with ``trtol = 20`` added.
   The bench takes the second. By its own ``cpu_min`` it took 2.35 CPU minutes at tt, 1.76 at slow_hot, 2.32 at
   slow_cold and 2.67 at fast_cold, with no rerun, on the shared 8-core machine. Bias start-up stays 8.39 us at
   every corner, and the vcmi error is 4.48, 4.07, 4.64 and 3.88 mV (4.28, 3.80, 4.46 and 3.77 mV as one run).

Recovery bench over its CPU budget
   Two runs of 64 cycles took about 13 CPU minutes a corner. Each run is now 32 cycles. By the bench's own
   ``cpu_min``, both took 6.84 CPU minutes at tt, 7.04 at slow_hot, 7.21 at slow_cold and 7.86 at fast_cold, on the
   shared 8-core machine, so the 8-minute budget has little room under load. Nearly all of it is the loop bench's
   transient at about 6.5 CPU s a cycle, which this bench cannot change. The rate ratios are 0.990, 0.982, 0.946 and
   1.019. Over 32 cycles the error decays by only 1.75 mV of its 40 mV at tt (model 1.82 mV), and the bits of the
   two runs differ, which leaves 35 uV rms (90 uV at most) about the fitted exponential. To see what this does to
   the rate, the model was started from 40 successive cycles of its settled trajectory at +2 g: the 32-cycle rate
   spread by 4.3 % (1 sigma, -7 % to +8 %), against 1.9 % over 64 cycles. That is the resolution of the row, well
   inside its 25 % band. The planted fault (integrator wires crossed) still fails it: -1.164 at tt on a copy of the
   tree with the patch applied (6.4 CPU minutes). The bench now also fails when the bias point or a chunk of either
   run needed ngspice's transient fallback; none did.

Block benches on ngspice's transient fallback
   The settle and coupling benches had no node shunt, so the switched-capacitor plates that every open switch leaves
   floating made gmin and source stepping fail, and ngspice took the transient operating point (settle at tt in
   ``signoff sim``). Both now set ``rshunt = 1e12``, and the charge amplifier fixture starts every latch of the P
   and I stages and every floating capacitor (the lead, sampling and C4 plates, the OTAs' CMFB capacitors) as the
   cycle leaves it before phi_fb, where each run starts with every phase low. Hand-run copies of both decks then
   found their operating point at all four corners by dynamic gmin stepping or at once.
   The offset bench includes the same fixture. Its ten mismatch samples at tt then gave 0.28 uV mean and
   203.6 uV sigma of input offset (0.23 and 203.5 uV before), with no transient fallback in any sample.

   The gains deck runs at ``reltol = 1e-5``, and at slow_hot the P stage's operating point failed for every code
   with 1 pS on each node, also with KLU, more iterations, or every floating plate and stack node set by ``.ic``.
   With ``reltol = 1e-4``, or with 10 pS on each node, it was found at once. The deck now sets ``rshunt = 1e11``,
   which leaks about 80 ppm a cycle off a 250 fF plate, and at tt moved the integral corners by under 0.1 % (227.19
   to 226.98 Hz). The transient fallback had read Kp 1.7 % high at slow_hot (0.5585 against 0.5493 at code 0,
   integral corner 212.8 against 216.4 Hz).

   At tt and fast_cold the istage deck found a true operating point before as well, but it started the OTA's CMFB
   capacitors and the sampling plates from wherever the shunt left them. Their first cycles moved the held output,
   and that transient, not the droop of C4, set the DC gain read over the first five cycles. A hand-run copy of the
   droop run at tt, 30 cycles from the old start, drooped 47 ppm a cycle over the first five and 6.5 ppm a cycle
   from cycle 10 on. With those nodes set where the cycle leaves them it droops about 7 ppm a cycle from the start.
   The DC gain figures changed with it: 110,600 at tt, 18,900 at slow_hot, 19,900 at slow_cold and 11,600 at
   fast_cold, against 18,750, 30,860, 164,400 and 6,720 before. At the slow corners the held output grows rather
   than droops, and the figure reads the magnitude. At slow_cold both starts grow by about 33 ppm a cycle from cycle
   10 on (a gain of about 30,000). Over the first five cycles the new start still reads 50 ppm a cycle, since the
   CMFB capacitors start at 1.05 V rather than at that corner's own level, and the old start read 164,400 only
   because its start transient cancelled the growth. These are hand-run copies of the droop run with ki at its top
   code, schematic leaves.


   At the crossed corners (``signoff sim bench/crossed.toml``) the istage deck still needed the transient fallback
   at sf_hot for ki codes 0 to 2, whose switched-off C3 sections left their plates on open switches alone. Those
   plates now start at vcm too, and the deck found a true operating point at sf_hot and at the four sign-off
   corners, with the same DC gain figures. The other seven crossed corners ran just before this change, with no
   fallback, and their DC gain is 12,960 at the least (ff_cold_wcs). The start-up bench met both rows at all eight
   in 1.6 to 2.3 CPU minutes. At fs_hot and ff_cold_wcs its ramp stopped once, 2.8 to 3.1 us into the supply ramp
   with the 20 ns step limit, and ran through with the next.


Schematics
----------

Redrawn leaves lost the names of their internal nets
   The leaves were redrawn with wires, and their netlists were compared with the old ones device by device. The
   comparison let an unlabelled net take xschem's own name (net1, net2 and so on) as long as it joined the same
   pins. Eighty internal nets lost their names that way in six cells, among them pm_off and cref_off in
   fb_switches, csp and csb1 in ota_fc and the lead capacitor nodes of p_network. The benches set those nodes by
   .ic and read some of them, so the whole run of commit 0b2e2c9 failed within 11 minutes: ngspice refused the
   decks that named a missing node, and the loop, model and recovery benches stopped on it. Every such net now
   carries its old name on a label at one of its pins.

   The next whole run (commit 7c1d57f) failed loop_reruns at slow_hot, where one chunk of the loop transient
   stopped 24 us in with the 20 ns step limit and ran again. At tt the loop bench gave a density of 0.6719 where
   the run before the redraw gave 0.6641, and its bitstream parted from the model's at cycle 12 rather than 101.
   Every other row held. The netlists held the same lines in another order, because xschem writes the instances
   in the order of the file, and ngspice's matrix follows that order. Its rounding differs, and 256 cycles of a
   relay loop carry the difference into the bits. The instances now stand in each file in the old netlist's order, and every leaf's
   netlist is the old one byte for byte but for the path comment.
