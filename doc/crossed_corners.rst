Crossed corners
===============

The four corners of the sign-off move process, supply and temperature together (tt, slow_hot, slow_cold and
fast_cold). A circuit can still fail where they cross, for example with a slow NMOS and a fast PMOS, or with fast
transistors and slow passives. We therefore run the short block benches once at the crossings that the operating
range allows, outside CI, and keep every figure here, failures too. The loop transient is not part of this run.

Corners
-------

The corners are in ``bench/crossed.toml``, which includes the sign-off configuration and adds its own corners.
It stays out of ``signoff/`` because CI runs every configuration there whole. vrail is 2.5 V throughout, and
resistors and capacitors are typical unless named.

=============  =======  =======  ========  =====================
corner         process  vdd (V)  temp (C)  passives
=============  =======  =======  ========  =====================
ss_cold_typ    ss       3.0      -40       typical
ff_hot_low     ff       3.0      85        typical
sf_cold        sf       3.0      -40       typical
sf_hot         sf       3.0      85        typical
fs_cold        fs       3.0      -40       typical
fs_hot         fs       3.0      85        typical
ss_hot_bcs     ss       3.0      85        bcs res, cap and hbt
ff_cold_wcs    ff       3.6      -40       wcs res, cap and hbt
=============  =======  =======  ========  =====================

ss_cold_typ differs from slow_cold only in its passives. The mixed-process corners use 3.0 V, where headroom is
least.

Running
-------

``make crossed`` runs the start-up, stability, settle, istage, comparator and fbsw benches at each corner with
``signoff sim bench/crossed.toml BENCH --corner NAME``, two simulations at a time (``CROSSED_JOBS``), each in its
own folder under ``build/crossed``. It writes the commit it ran on to ``build/crossed/commit``.
``python3 bench/crossed_table.py`` prints the figures of the logs there as the table below, with a line for each
bench and corner that gave none.

First run, 2026-12-20
---------------------

``make crossed`` ran on commit d77ce2b, on the schematic (no extracted core). It was started in two parts with one
simulation each, because the four sign-off corners of the start-up bench were still running beside it, and it was
stopped at 14:10, before it had finished. Every figure that it gave is below, and every one meets its row.

====================  ===========  ===========
row                   sf_cold      fs_cold
====================  ===========  ===========
comparator_plus_1mv   1            1
comparator_minus_1mv  0            0
comparator_resolve    0.916369 ns  0.911116 ns
electrode_edge        3.96526 ns   4.20155 ns
settling              246.199 ns   242.18 ns
integrator_dc_gain    not run      17429.4
pm_ca_dm              not run      75.9917 deg
pm_ca_cm              not run      88.9653 deg
pm_p                  not run      89.886 deg
pm_i                  not run      71.4056 deg
pm_vcmi               not run      88.685 deg
====================  ===========  ===========

What was not run: the start-up bench at every crossed corner (at fs_cold and sf_cold it was stopped before it
finished), the istage and stability benches at sf_cold, and every bench at ss_cold_typ, ff_hot_low, sf_hot, fs_hot,
ss_hot_bcs and ff_cold_wcs. At fs_cold the vcmi buffer had 88.7 degrees of phase margin in phi_rst and 89.2
between resets, with a crossover of 137 kHz and 45 dB of loop gain.

Second run, 2026-12-20
----------------------

``make crossed`` with ``CROSSED_JOBS=3`` ran on commit d50778d, which carries the latch and stack loads of the
logic, with the extracted core, from 19:18. It ran beside loop transients and the whole sign-off run, and it was
stopped at 20:55, before it had finished, so that the sign-off run could have the machine. 24 of its 48 runs
ended. The table is the output of ``python3 bench/crossed_table.py`` on that run's logs; "-" is a figure that the
run did not give.

====================  ===========  ==========  ===========  ==========  =======  ======  ==========  ===========
row                   ss_cold_typ  ff_hot_low  sf_cold      sf_hot      fs_cold  fs_hot  ss_hot_bcs  ff_cold_wcs
====================  ===========  ==========  ===========  ==========  =======  ======  ==========  ===========
startup               8.39002 us   8.39003 us  8.39004 us   8.39003 us  -        -       -           -
vcmi_error            2.9955 mV    5.2515 mV   3.8095 mV    4.1725 mV   -        -       -           -
pm_ca_dm              67.7786 deg  -           69.4265 deg  -           -        -       -           -
pm_ca_cm              89.7663 deg  -           89.7524 deg  -           -        -       -           -
pm_p                  90.8827 deg  -           90.9421 deg  -           -        -       -           -
pm_i                  69.914 deg   -           71.022 deg   -           -        -       -           -
pm_vcmi               88.7297 deg  -           88.6182 deg  -           -        -       -           -
settling              252.769 ns   295.018 ns  244.242 ns   309.437 ns  -        -       -           -
integrator_dc_gain    105899       38155.9     62017.1      104945      -        -       -           -
comparator_plus_1mv   1            1           -            1           -        -       -           -
comparator_minus_1mv  0            0           -            0           -        -       -           -
comparator_resolve    1.71379 ns   1.80412 ns  -            2.07614 ns  -        -       -           -
electrode_edge        4.9296 ns    4.61148 ns  4.11891 ns   5.08981 ns  -        -       -           -
====================  ===========  ==========  ===========  ==========  =======  ======  ==========  ===========

What failed:

- stability at ff_hot_low and at sf_hot: ngspice had not finished after the bench's 30 minutes. In both the
  operating point failed with gmin and source stepping, and ngspice was still in its transient operating point
  when it was stopped. At the four sign-off corners and at ss_cold_typ and sf_cold the same bench finished. Not
  mended.
- comparator at sf_cold: the operating point of one of the bench's runs failed ("Transient op failed, timestep
  too small"), so the bench gave no figure. The same deck, run again alone from the same folder's files, finished
  and resolved in 1.48 ns. Not mended. Operating points of the settle, stability and coupling benches failed at
  fast_cold in the sign-off run of the same circuits too, and those decks now use KLU (Design failures); the
  comparator deck does not, and whether this is the same failure was not checked.

Not run, because the run was stopped: every bench at fs_hot, ss_hot_bcs and ff_cold_wcs; settle, stability and
start-up at fs_cold (started, not finished); istage, comparator and fbsw at fs_cold. Every figure that the run gave
meets its row.

Third run, 2026-12-21
---------------------

``make crossed`` ran on commit 1fb67d9 from 01:20 with two simulations at a time, beside the whole sign-off run
of the same commit, with the stability bench split into one deck for each amplifier loop. It finished every bench
at ss_cold_typ and ff_hot_low and the start-up, stability, settle and istage benches at sf_cold. The stability
bench met every row at ss_cold_typ, but at ff_hot_low the P stage's transfer loop lost its operating point below
the top gain code (every node NaN), so that bench gave no figure there. Commit f530c1d mends it (1 nS to ground in
the P and I decks for the capacitor plates of the switched-off gain sections, and the toggle's slave held by a
source, which the start guess had left in its metastable middle; Design failures). Commit f530c1d changes only
the stability bench, its test and the documents, so the circuits and the other benches are those of 1fb67d9. At
02:13 the make was stopped, and the other 35 runs went on from the same working tree at f530c1d, three at a time,
until 03:16: the stability bench again at ss_cold_typ, ff_hot_low and sf_cold, every other corner whole, and the
comparator and fbsw benches at sf_cold. Every one of the 48 bench and corner pairs gave its figures, and every
figure meets its row. Like the sign-off, every run simulates the extracted core and the other leaves' schematics.
The table is the output of ``python3 bench/crossed_table.py`` on that run's logs.

====================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
row                   ss_cold_typ  ff_hot_low   sf_cold      sf_hot       fs_cold      fs_hot       ss_hot_bcs   ff_cold_wcs
====================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
startup               8.39002 us   8.39003 us   8.39004 us   8.39003 us   8.39004 us   8.39003 us   8.39004 us   8.39004 us
vcmi_error            2.9975 mV    5.2485 mV    3.8195 mV    4.1725 mV    4.0585 mV    4.4745 mV    3.2565 mV    6.686 mV
pm_ca_dm              67.7786 deg  69.5509 deg  69.4265 deg  68.2898 deg  69.372 deg   68.1359 deg  64.9644 deg  73.7713 deg
pm_ca_cm              89.7663 deg  89.7542 deg  89.7524 deg  89.7853 deg  89.7342 deg  89.7675 deg  89.8096 deg  89.7154 deg
pm_p                  92.0251 deg  93.3898 deg  91.9898 deg  94.9892 deg  90.969 deg   93.4323 deg  94.4973 deg  89.3252 deg
pm_i                  69.9244 deg  69.1291 deg  71.0322 deg  67.6534 deg  71.4154 deg  68.0409 deg  65.6203 deg  75.2055 deg
pm_vcmi               88.7297 deg  88.6369 deg  88.6182 deg  88.6603 deg  88.685 deg   88.7125 deg  88.6774 deg  88.6556 deg
settling              252.45 ns    295.139 ns   244.213 ns   309.103 ns   239.453 ns   302.653 ns   304.136 ns   231.865 ns
integrator_dc_gain    104570       38155.9      62017.1      101129       28629.7      13204.1      37169.4      7798.91
comparator_plus_1mv   1            1            1            1            1            1            1            1
comparator_minus_1mv  0            0            0            0            0            0            0            0
comparator_resolve    1.7139 ns    1.80412 ns   1.47532 ns   2.07615 ns   1.44666 ns   2.05093 ns   2.25609 ns   1.16114 ns
electrode_edge        4.92656 ns   4.61153 ns   4.12079 ns   5.08988 ns   4.33746 ns   5.41448 ns   6.04361 ns   3.30254 ns
====================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

What failed: in this run, only the stability bench at ff_hot_low on commit 1fb67d9, mended as above. The earlier
failures are mended too: the stability bench no longer puts every amplifier into one operating point, and the
comparator, fbsw and offset decks give floating switch nodes 1 pS to ground, with which the comparator bench found
its operating point at sf_cold (1.48 ns resolve in this run). The lowest margins are the charge amplifier's
64.96 degrees and the integrator's 65.6 degrees at ss_hot_bcs, and the integrator's DC gain falls to 7800 at
ff_cold_wcs and 13,200 at fs_hot, still well above its 1000. vcmi stays within 6.7 mV of vrail/2 (ff_cold_wcs).

Later, the start-up bench (supply ramp and clocked cycles as two runs) and the istage bench (every latch and
floating capacitor started where the cycle leaves it) ran again at the eight crossed corners with ``signoff sim
bench/crossed.toml``, two simulations at a time, on the schematic leaves with the extracted core. Every figure meets
its row, the integrator's DC gain against its new limit of 5000. The istage run at sf_hot needed the transient
fallback for ki codes 0 to 2 and was run again after the deck's fix (Design failures).

====================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
row                   ss_cold_typ  ff_hot_low   sf_cold      sf_hot       fs_cold      fs_hot       ss_hot_bcs   ff_cold_wcs
====================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
startup               8.39 us      8.39 us      8.39 us      8.39 us      8.39 us      8.39 us      8.39 us      8.39 us
vcmi_error            3.163 mV     5.466 mV     3.942 mV     4.428 mV     4.195 mV     4.741 mV     3.474 mV     6.824 mV
integrator_dc_gain    17525        91209        19494        20842        75277        84143        15071        12964
start-up CPU (min)    2.27         2.11         1.80         1.57         1.95         2.00         1.63         1.90
====================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
