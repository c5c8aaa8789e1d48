sinc3 decimator
===============

The decimator turns the 500 kHz bitstream into 22-bit words at 3.9 kHz with a third-order sinc filter, decimating
by 128 (``rtl/sinc3_decimator.sv``). Three integrators run at the bit rate and three differentiators once a frame of
128 bits. The filter's gain is 128^3 = 2^21, so with the bit taken as +1 or -1 a run of 382 ones (6.1 g for
0.76 ms) would reach +2^21, one code past what 22-bit two's complement holds, and read as full negative scale. We
take the bit as 0 or 1 instead. Every register is 22 bits wide and wraps modulo 2^22, the filter output then
spans 0 to 2^21, which fits exactly, and 2^20 is subtracted at the output. A word w reads as
a = w / 2^20 x 6.1 g, so +2 g (density 0.664) gives about +344,000 and the rails give -2^20 and +2^20.

Operation
---------

bit_in is registered on every rising edge of clk and then passes the three integrators. A 7-bit counter marks the
last bit of each frame, and the mark is delayed by four clocks, one for each register between bit_in and the third
integrator, so that the differentiators take the third integrator just after that bit has reached it. Word k
therefore covers bits 128 k - 254 to 128 k + 127, counted from the first bit after reset, and appears at the
output on clock 128 k + 132. valid is high for that one clock, and word holds until the next frame.

The filter spans 382 bits, so words 0 and 1 come from a partly filled filter. For the loop model started at rest
at 0 g they read -5.05 g and -0.97 g, so valid stays low for them and first rises on clock 388.

Reset is synchronous and active low. It clears every register, whatever bit_in does meanwhile.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - width
     - use
   * - clk
     - input
     - 1
     - macro cycle clock, 500 kHz, rising at the start of each cycle
   * - rst_n
     - input
     - 1
     - synchronous reset, active low
   * - bit_in
     - input
     - 1
     - bitstream (bs), settled by the end of phi_cmp
   * - word
     - output
     - 22
     - two's complement, -2^20 to +2^20
   * - valid
     - output
     - 1
     - high for one clock with each full word

.. list-table:: Registers
   :header-rows: 1

   * - register
     - bits
     - clocked
   * - bit_q
     - 1
     - every clock
   * - integrator1 to integrator3
     - 3 x 22
     - every clock
   * - count, strobe
     - 7 + 4
     - every clock
   * - delay1 to delay3, word
     - 4 x 22
     - once a frame
   * - valid, filled
     - 1 + 2
     - valid every clock, filled until two words have passed

Verification
------------

``model/sinc3.py`` is the reference. It convolves the bits directly with the 382 integer taps of three 128-tap
boxcars and reads word k at bit 128 k + 127, so it shares none of the RTL's arithmetic. Its tests check the taps
against a plain count, the rails, a known density of 5/8 (exactly 2^18), a single bit landing on its tap, that a
wrong phase gives other words, and that any input other than 0 and 1 is refused.

``bench/decimator.py`` is the sign-off bench. It builds the RTL with Verilator and plays fixed streams through it
(``tb/sinc3_tb.cpp``), each from a reset taken with the filter still full of the stream before:

- loop model bitstreams at -4, -2, -0.5, 0, +0.7, +2, +4 and +5.9 g, 3,072 bits each
- +8 g and -8 g for 2,048 bits, then 2,048 bits at rest from where the overload left the loop
- all ones and all zeros, 1,536 bits each
- 300 bits, which must end before any valid word

Every valid word is compared with the reference by clock, so a wrong value, a missing word and a valid on the
wrong clock each count as one mismatch. A valid during the first two words is such a mismatch, and the bench also
prints how many there were (``early_valid``). The Icarus test (``tb/sinc3_reset_tb.sv``) holds bit_in unknown
through two reset clocks, runs four words of a fixed pattern, and counts every output bit that is x or z after
each clock from the first reset edge on.

The planted fault ``tests/faults/strobe_one_clock_early.patch`` delays the frame mark by three clocks instead of
four, as if the input register had been forgotten. Every word then ends one bit early.

Flow
----

``flow/run.sh`` runs the kit's stock ORFS flow for ihp-sg13g2 (``$FLOW_HOME``) on the RTL, with the settings in
``flow/config.mk``. Every timing step sees both library corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
The clock keeps its real 2 us period. The bit leaves the comparator's latch at the end of phi_cmp, 25 ns before the
edge that takes it, and ``flow/constraint.sdc`` puts that window on bit_in as an input delay of 1975 ns. Every delay
is derated by 5 %. The clock tree is built with clusters of 8 because of Liberty's fanout limit, the routing tracks
follow the cells' grid, and the fillers carry no decap cells. The flow writes the worst setup and hold slack of
each corner to its own report, ``6_corner_slack.rpt``, after extraction, and ``bench/flow.py`` reads it there,
checks it against the flow's final metrics and takes the router's violation count from ``5_route_drc.rpt``.

.. list-table:: Results (``signoff sim`` of each bench at tt on commit cea7fc4)
   :header-rows: 1

   * - figure
     - limit
     - value
   * - words that differ from the reference
     - 0
     - 0 of 244
   * - output bits unknown after reset
     - 0
     - 0 in 522 clocks
   * - detailed-route violations
     - 0
     - 0
   * - setup slack, slow / fast (ns)
     - at least 0
     - 24.94 / 24.99
   * - hold slack, slow / fast (ns)
     - at least 0
     - 0.384 / 0.163

The setup slack is that of the bit_in window; every path between registers has almost the whole 2 us. The placed
cells take 23,442 um2 at 33 % utilization. The decimator bench takes about 0.2 CPU minutes and the flow bench about
4.6, most of it in detailed routing.
