Loop model
==========

The loop model (``model/loop.py``) steps the sensor exactly between the edges of each 2 us cycle and treats the
electronics as a few numbers a cycle. The model bench (``bench/model.py``) fits those numbers at its corner from
short block runs (``bench/blocks.py``), then uses the model for everything that is too long for a transistor run:
nonlinearity, the displacement ratio, dynamic range, the limit cycle and overload recovery. The loop bench fits the
same model at its own corner and compares it with the transistor loop.

Cycle equations
---------------

The mass obeys m x'' + b x' + k x = F over each segment of the cycle with the force held, so each segment is an
exact two-by-two step. The force is the acceleration, the Brownian force of the cycle and the electrostatic pull of
both gaps. The pull depends only on the squared gap voltage, so each bit's feedback pulse enters as the mean square
of the measured gap voltage over the feedback segment (0 to 1020 ns) and over the rest of the cycle.

At the sample (1700 ns) the charge amplifier gives::

   s[n] = G vrail (Cn - Cp) / Cint + Vos + E (b[n] - 1/2) + noise

with G its gain against the ideal vrail / Cint, Vos its output offset after CDS and E the bit-dependent error
(b[n] is the bit that drove this cycle's feedback). The P stage, the integrator and the comparator then give::

   p[n] = Kp ((1 + a) s[n] - a s[n-1]) + Vp
   i[n] = clip((1 - L) i[n-1] + (C3/C4) (s[n] + noise), +-Vclamp)
   b[n+1] = p[n] + w i[n] - Vth - H (b[n] - 1/2) > 0

L is the integrator's leak a cycle (1/A), w the weight of the comparator's I pair, Vth its threshold on the P input
and H how far the threshold moves with the held bit. In P-only mode i[n] is held at zero.

Fitted values
-------------

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Value
     - Block run
     - Tolerances
   * - G, Vos, E
     - charge amplifier in its fixture (real feedback switches, sensor capacitors behind pads, P and I stages as
       load), 3 cycles at each sign of a 10 fF imbalance, bits 1 0 1 and 0 1 0
     - loop bench's
   * - feedback pulse of each bit
     - the same runs: squared gap voltage behind the pads, integrated over each segment
     - loop bench's
   * - Kp of each code, a, Vp
     - P stage alone, 12 cycles, the kp code stepped down with +-10 mV inputs
     - sign-off's (Kp = 4 drifts at the loop's)
   * - C3/C4 of each code, w, Vth, H
     - P stage, integrator, comparator and feedback switches, two copies side by side for 5 cycles, with the
       integrator started at +25 mV and -25 mV; the comparator is read while its regeneration is still linear,
       and its decisions must fall on both sides of the flip at each level
     - loop bench's
   * - L, Vclamp
     - integrators held at +-0.5 V with no input (8 cycles), and driven past the clamp (3 cycles)
     - sign-off's for the hold
   * - OTA noise, sense crossover
     - ``.noise`` in hold, and the sense-phase loop gain of the stability deck
     - default, no KLU

Every block run starts 10 ns before a cycle with every lasting state set by ``.ic``, and fails on an operating
point from ngspice's transient fallback or an ``.ic`` on a missing node. The whole fit took 1.4 to 1.8 CPU minutes
a corner in the whole sign-off run of commit 59c625e (extracted ca_core, schematic leaves).

Noise
-----

The Brownian force is the damping's thermal force, sqrt(4 kT b), held over each cycle, which is sqrt(fs / 2) of
its density (14 ug/rtHz at 300 K). The charge amplifier's sample noise is an estimate: the OTA's input noise from
``.noise`` times the noise gain 1/0.10, over pi/2 of the sense crossover, taken twice by the double sampling. The
integrator adds 2kT/C3 at its input. Each run draws its noise from its own fixed seed.

Figures
-------

Nonlinearity uses 17 levels from -4 g to +4 g, each started from rest and recorded for 200 ms after 10 ms of
settling. Each level's density is a Hann-weighted mean, because a plain mean carries up to two bits of the limit
cycle's phase at the record's ends. The figure is the largest residual from the least-squares line, read back in g
through the line's slope, as ppm of 4 g, and it is printed for the last 50 ms and for the whole 200 ms. The
displacement ratio is the mean position over 50 ms at +4 g from rest with the integral path, over that in P-only
mode, the worst of four noise seeds. Dynamic range is a 4 g sine at 55 Hz over the noise in 100 Hz, from the same
200 ms record; the sine sits on a bin and its harmonics fall above the band.

The integral path centres the capacitive bridge, not the mass. A CA output offset moves the mass to where the
bridge reads zero, so the model bench also prints the displacement ratio with the mismatch run's output sigma
(2.0 mV) added to the offset in each sign. A constant offset costs offset, not linearity.
