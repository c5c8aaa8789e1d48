Offset sources
==============

With the sensor balanced, the charge amplifier's output after correlated double sampling should be zero. In
phi_sns pm steps from vss to vrail behind each 3 pF sensor capacitor while the Cref bottom plates step from vrail
to vss, so each summing node receives vrail (Csense - Cref) on its Cint, and the two sides cancel. The OTA's own
offset is stored on the CDS capacitors in phi_rst and taken off again in phi_sns. Under mismatch the candidates for
what is left are the Cref and Cint capacitors, the charge that the reset and sense switches inject, and the part
of the OTA's offset that CDS does not remove. The offset testbench (``bench/offset.sp``) prints the result as
``offset_uv``, referred to the OTA input by the sense feedback factor of 0.10, so 100 uV there is 1 mV at the CA
output.

The Cref pair sets the offset. With the MIM capacitors' mismatch alone the ten samples keep almost all of their
spread, and each sample's offset follows the difference between its two Cref capacitors with a residual of
1.6 uV rms.

Running one kind of mismatch
----------------------------

signoff draws a sample by loading the kit's mismatch sections of every device kind together (``mos_tt_mismatch``,
``cap_typ_mismatch``, ``res_typ_mismatch``, ``hbt_typ_mismatch``), and it cannot leave one kind out. The kit
scales the MOS spread by global parameters (``sg13g2_hv_nmos_delvto_mm`` and its seven siblings for sg13_hv), which
a deck can set because the last ``.param`` wins. The MIM spread is drawn inside ``cap_cmim`` with a fixed 1 %, and
only each instance's ``mm_ok`` turns it off, so no deck can switch it off under signoff. We therefore run the
kinds as follows:

- MIM alone: ``bench/offset_mim.sp`` includes the offset deck and sets the eight MOS spread parameters to 1e-15.
  They are tiny rather than zero because ngspice draws no random number for a zero spread, and the capacitors
  would then get other numbers than in the full run. With the tiny spread each capacitor keeps the draw that it
  has in the full run of the same seed, so the two runs compare sample by sample. We checked this on a small deck
  of two transistors and two MIM capacitors. The variant also prints each sample's Cref and Cint differences.
- MOS alone: plain ngspice, since signoff cannot run it. For each seed, make writes a deck with
  ``mos_tt_mismatch`` and the typical capacitor, resistor and bipolar sections, the tt conditions and [spice]
  options that signoff writes, the netlist that signoff simulated in the full run (``cells.spice``, with the
  extracted ca_core first) and the offset deck. The capacitors then draw no numbers, so these samples get other
  MOS draws than the full run and compare as a spread only.
- Resistors: the offset testbench contains no kit resistor and no bipolar, so their mismatch cannot act, and they
  were not run.

``make offset-sources`` runs all three under ``build/offset_sources``, two simulations at a time. It fails if a
sample rests on an operating point from ngspice's transient fallback, and no sample did.

Results
-------

All figures are at tt, with the schematic leaves and the extracted ca_core (``signoff sim`` simulates ca_core's
layout in this configuration). They come from ``make offset-sources`` on commit fecd2c6, which has the two-cycle
offset deck described below.

==============  =========  ==========  ========================
mismatch        mean (uV)  sigma (uV)  sigma at CA output (mV)
==============  =========  ==========  ========================
every kind      0.31       203.6       2.04
MIM alone       13.4       199.7       2.00
MOS alone       16.2       80.4        0.80
==============  =========  ==========  ========================

The three rows come from these runs, which ``make offset-sources`` makes in turn:

- every kind: ``signoff sim signoff/donforcebalance.toml offset --corner tt --samples 10 -j 2``
- MIM alone: ``signoff sim signoff/donforcebalance.toml offset -D offset_deck=bench/offset_mim.sp --corner tt
  --samples 10 -j 2``
- MOS alone: ``ngspice -b run.sp`` in ``build/offset_sources/mos/sample_N`` for seeds 1 to 10, on the decks that
  the target writes

On commit fb3d726, with the four-cycle offset deck, the same target gave 0.23 and 203.5 uV, 13.4 and 199.8 uV,
and 16.2 and 80.9 uV.

=======  ==========  =========  =========  =================
sample   every kind  MIM alone  MOS alone  Cref P - N (aF)
         (uV)        (uV)       (uV)
=======  ==========  =========  =========  =================
1        -33.0       8.6        84.6       35
2        -145.2      -241.3     -60.4      -1029
3        -373.3      -303.3     119.7      -1294
4        284.6       262.7      97.4       1120
5        128.7       200.1      -114.7     855
6        22.8        29.6       18.7       128
7        76.0        103.3      -23.5      430
8        254.2       234.9      89.9       1016
9        -207.4      -184.9     -62.6      -799
10       -4.2        24.1       12.6       95
=======  ==========  =========  =========  =================

The MIM-alone samples follow the full ones with a correlation of 0.97, and the difference between the two has a
sigma of 50 uV, which is the MOS part with the full run's own draws. Within the MIM run the offset is
0.234 uV per aF of Cref difference (plus 0.4 uV), with a residual of 1.6 uV. The Cint difference shows no
correlation (-0.06).

This is what we expect from the kit. Its MIM spread is 1 % over the square root of the area in um2, so each Cref
(44.67 um square, 3.0 pF) varies by 0.022 %, and the difference of the pair by 0.95 fF. At the 2.5 V step on a
1 pF Cint that would be 2.4 mV at the output. The bench shows 0.234 uV/aF at the input, 2.3 mV per fF at the output,
so Cref alone accounts for about 2.2 mV. Cint mismatch only scales what is left of each side's charge once Cref has
cancelled the sensor's, which is nominally well under 1 fC, and the CDS capacitors only hold the OTA's offset, so
neither shows.

Cref has to carry the sensor's charge at the same 2.5 V step, so its area, and with it this mismatch, is set as
long as the step is. Halving the offset would take four times the Cref area on a quarter of the step, or a trim.
At 6.25 mV/nm the 2.0 mV sigma is about 0.33 nm of mass position.

The MOS part (80 uV, 0.8 mV at the output) is what the reset and sense switches' charge injection and the OTA
leave after CDS. These runs do not separate the switches from the OTA. The root-sum-square of the MIM and MOS
sigmas (216 uV) agrees with the full run within the spread of ten samples.

Testbench cost
--------------

The offset deck used to run four cycles from rest and read cycles 2 (bit 0) and 3 (bit 1). It now starts 10 ns
before cycle 0 with every phase low, from the lasting states that the charge amplifier fixture sets by ``.ic``,
and reads cycles 0 (bit 0) and 1 (bit 1) at the same point, 1 ns before the end of phi_sns. The transient is
3.72 us long in place of 7.8 us, with the same 20 ns step limit and tolerances.

The output common mode still settles over these cycles, but the differential output hardly moves. A trial copy
of the four-cycle deck that printed every cycle's P sample (not kept, run the same way on sample 1 and 2) gave
1.486 V of common mode in cycle 0 and 1.515 V in cycle 3 on sample 1, while the differential output stayed within
2.2 uV at the output. Over the ten samples the new figures are within 2.5 uV (1.2 % of the sigma) of the old ones.

=======  ==================  ==================  ==========
sample   four cycles (uV)    two cycles (uV)     difference
=======  ==================  ==================  ==========
1        -32.99              -33.00              -0.01
2        -145.59             -145.24             0.35
3        -373.23             -373.29             -0.07
4        286.75              284.57              -2.18
5        126.28              128.67              2.39
6        20.23               22.76               2.53
7        77.44               75.98               -1.46
8        252.68              254.23              1.56
9        -207.01             -207.37             -0.36
10       -2.29               -4.24               -1.95
mean     0.23                0.31
sigma    203.54              203.58
=======  ==================  ==================  ==========

Both columns come from ``signoff sim signoff/donforcebalance.toml offset --corner tt --samples 10 -j 2``, the
first on commit 4508b08 and the second on 68c2a78 (again on fecd2c6, with the same figures). No log holds
ngspice's "Transient op finished".

The CPU time fell to less than half:

=====================================================  ============  ===========
CPU a sample                                           four cycles   two cycles
=====================================================  ============  ===========
sample 4, both decks side by side in plain ngspice     113.8 s       54.2 s
each sample, from its deck to the end of its log       131 to 155 s  55 to 64 s
=====================================================  ============  ===========

The first row ran the two decks that signoff had written for sample 4, at the same time and with the same load on
the machine, and gives user plus system time. The second row is wall time in the ten-sample runs above (4508b08)
and in ``make offset-sources`` on fecd2c6, two simulations at a time beside other jobs, which for a one-thread
ngspice run on a core of its own is close to its CPU time. The ten-sample run of the four-cycle deck took 24.1
CPU minutes in all.

A trial copy of the two-cycle deck with a 100 ns step limit in place of 20 ns (not kept, ten samples run the same
way) moved no sample by more than 0.8 uV but saved nothing, because nearly all of the about 2,900 accepted points
a cycle follow the phase edges. The deck keeps 20 ns.
