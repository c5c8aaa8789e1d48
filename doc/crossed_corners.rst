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
``signoff sim bench/crossed.toml BENCH --corner NAME``, two simulations at a time, each in its own folder under
``build/crossed``. It writes the commit it ran on to ``build/crossed/commit``.

RUN_RECORD
