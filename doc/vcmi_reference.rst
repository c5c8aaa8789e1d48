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
the phases at 7 us and runs five cycles of the whole macro. It finds each OTA's tail by net in the netlist it is
given (every MOS that joins ``tail`` to ``vss``), so it still works on the extracted core, where the tail is
renumbered and split into fingers. It prints the tails, the settling time of the start-up row, and vcm and vcmi in
the last cycle. The project row ``startup.vcmi_error_mv`` is abs(vcmi - vrail/2) 2 ns before the end of phi_rst in
that cycle.

RESULTS_TABLE
