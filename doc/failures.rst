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
