vcmi reference
==============

vcmi is the level that the electrodes and the charge amplifier's summing nodes are reset to in phi_rst, and it
must sit at vrail/2. It is more than a bias. In phi_rst both Cref bottom plates rise by vrail while the summing
nodes are held at vcmi, so 2 x 3 pF x 2.5 V = 15 pC flows into vcmi every cycle, and nothing later in the cycle
takes it back. On average vcmi therefore sinks 7.5 uA, and it must take each 15 pC kick and be back within 10 mV of
vrail/2 by the end of phi_rst, 180 ns later.

Buffer
------

We take vrail/2 from the middle of the bias ladder (net ``half``) and let only a gate see it. A PMOS source
follower (M18, 300/0.45 um, own well at vcmi) drives vcmi from a 150 uA current source (M13). A charge kick lifts
vcmi, which turns the follower on harder, so the kick is sunk by the follower alone, with no loop in the way. On
30 pF of vcmi decoupling the kick is a step of about 0.2 V that decays with a time constant of 20 to 35 ns.

The follower's Vgs moves by a few hundred mV over the corners, so a slow amplifier trims its gate. It is a PMOS
pair (M14, M15) with an NMOS mirror load and a 5 uA tail, and it compares vcmi with ``half``. Its output node (``g``)
carries 15 pF, which makes it the dominant pole of the loop near 120 kHz, more than a decade below the follower's
own pole. The amplifier is too slow to follow the kick within phi_rst, so the follower gate stays put through it.
Note that the trim loop sets the mean of vcmi, and the kick's positive tail is part of that mean, so the level
between kicks ends up a few mV below vrail/2.

The 15 pF on ``half`` filters the CMFB kicks that vcm passes down the ladder, and vcm has 30 pF of its own. The
buffer adds about 0.54 mW at tt (150 uA follower, 5 uA tail and a 10 uA bias leg at 3.3 V).

Stability
---------

The loop is closed inside the bias cell, so the stability testbench cannot break it. It drives ``half`` from a
source instead and takes the loop gain from the closed-loop response H = vcmi/half as T = H/(1 - H), which holds
exactly for a loop with unity feedback. The load is the charge amplifier's reset network with its sensor, pads and
correlated-double-sampling capacitors, once with phi_rst high and once with it low. The lesser margin is the
project row ``stability.pm_vcmi_deg`` (at least 55 degrees).

Start-up and results
--------------------

The start-up testbench (``bench/startup.py``) ramps every supply and the reference current from 1 to 6 us, starts
the phases at 12 us and runs five cycles of the whole macro. The phases wait until the buffer has settled from its
cold start, so that the last cycle shows the level it holds. It finds each OTA's tail by net in the netlist it is
given (every MOS that joins ``tail`` to ``vss``), so it still works on the extracted core, where the tail is
renumbered and split into fingers. It prints the tails, the settling time of the start-up row, and vcm and vcmi in
the last cycle. The project row ``startup.vcmi_error_mv`` is abs(vcmi - vrail/2) 2 ns before the end of phi_rst in
that cycle.

The figures below are from the schematic (no extracted core) with the kit's models, junction areas and estimated
wire loads, from ``signoff sim signoff/donforcebalance.toml startup --corner NAME`` on 2026-12-20, on commit
97c4019 (tt, slow_hot and slow_cold) and d77ce2b (fast_cold, which adds only the reruns). vcmi and vcm are taken
in the last of the five cycles. Settling times count from VDD reaching 90 % (5.5 us). The charge amplifier tail
usually conducts only after the first phi_rst sets its input common mode, which is why the start-up row reads
8.39 us at three corners.

============================================  ======  ========  =========  =========
figure                                        tt      slow_hot  slow_cold  fast_cold
============================================  ======  ========  =========  =========
start-up row, every OTA tail within 5 % (us)  8.39    8.39      0.39       8.39
vcmi within 10 mV at the end of phi_rst (us)  9.69    11.69     13.69      5.69
vcmi error at the end of phi_rst (mV)         4.35    4.02      4.75       3.78
vcmi at the end of phi_rst (V)                1.2456  1.2460    1.2452     1.2462
vcmi mean over the cycle (V)                  1.2498  1.2491    1.2491     1.2503
vcmi peak to peak in the cycle (mV)           216     176       176        238
vcm at the end of phi_rst (V)                 1.4992  1.4989    1.4984     1.4996
vcm mean over the cycle (V)                   1.4991  1.4987    1.4983     1.4996
vcm peak to peak in the cycle (mV)            3.5     2.5       3.4        4.5
CA tail (uA)                                  181     179       178        183
P and I tails (uA)                            39, 39  40, 40    36, 36     37, 37
power in the last cycle (mW)                  2.28    2.07      2.05       2.49
runs needed (step limit)                      1       1         1          3 (17 ns)
CPU time, one thread (s)                      347     188       1476       994
============================================  ======  ========  =========  =========

At slow_cold the tails were already within 5 % of their final values when VDD reached 90 %, so the start-up row
reads 0.39 us there. At fast_cold the first two runs stopped with "timestep too small" (an earlier run without
step limit stopped at 2.9 us, during the supply ramp, naming vdd), and the third, with a 17 ns step limit,
finished. Its CPU time counts all three. The vcmi error is about 4 mV at every corner, and nearly all of it is the
shift of the mean described above. Before the buffer, vcmi swung 335 to 376 mV a cycle and vcm 176 to 208 mV. The power at tt was
1.74 mW without the buffer (loop bench), and the buffer's own share is about 0.54 mW.

The stability testbench at tt (``signoff sim signoff/donforcebalance.toml stability --corner tt``, commit 97c4019)
gives the buffer 88.7 degrees of phase margin in phi_rst and 89.1 degrees between resets, with a crossover of
120 kHz and 46 dB of loop gain at low frequency. It was not run at the other three corners here.
