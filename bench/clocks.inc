* Bench phase drivers: 500 kHz, 1.5 ns edges, 200 ohm source
* Each phase rises at the first time given and falls at the second, in ns from the cycle start.
* Every edge is a straight ramp written in pieces, so that each corner is a breakpoint and no transient step spans
* a whole edge: three 0.5 ns pieces, and six 0.25 ns pieces for phi_cmp, whose rise starts the comparator's
* regeneration (with three there, the loop transient stopped in it; with six everywhere it took about a quarter
* more time points). The pattern repeats from 10 ns, where every phase is flat, because two loop transient stops
* fell exactly where a pattern repeating from 0 began again. hold (ns) stretches phi_sns and the cycle by the same
* time, for benches that need a settled sense output.
.subckt bench_clocks phi_fb phi_rst phi_sns phi_tr phi_cmp vhi=3.3 tshift=0 hold=0
vfb  fb_s 0 pwl(0n {0*vhi} 0.5n {0.333333*vhi} 1n {0.666667*vhi} 1.5n {1*vhi} 10n {1*vhi} 1000n {1*vhi} 1000.5n {0.666667*vhi} 1001n {0.333333*vhi} 1001.5n {0*vhi} {2000n+hold*1n} {0*vhi} {2000.5n+hold*1n} {0.333333*vhi} {2001n+hold*1n} {0.666667*vhi} {2001.5n+hold*1n} {1*vhi} {2010n+hold*1n} {1*vhi}) r=10n td={tshift*1n}
vrst rst_s 0 pwl(0n {0*vhi} 10n {0*vhi} 1020n {0*vhi} 1020.5n {0.333333*vhi} 1021n {0.666667*vhi} 1021.5n {1*vhi} 1200n {1*vhi} 1200.5n {0.666667*vhi} 1201n {0.333333*vhi} 1201.5n {0*vhi} {2010n+hold*1n} {0*vhi}) r=10n td={tshift*1n}
vsns sns_s 0 pwl(0n {0*vhi} 10n {0*vhi} 1220n {0*vhi} 1220.5n {0.333333*vhi} 1221n {0.666667*vhi} 1221.5n {1*vhi} {1700n+hold*1n} {1*vhi} {1700.5n+hold*1n} {0.666667*vhi} {1701n+hold*1n} {0.333333*vhi} {1701.5n+hold*1n} {0*vhi} {2010n+hold*1n} {0*vhi}) r=10n td={tshift*1n}
vtr  tr_s 0 pwl(0n {0*vhi} 10n {0*vhi} {1720n+hold*1n} {0*vhi} {1720.5n+hold*1n} {0.333333*vhi} {1721n+hold*1n} {0.666667*vhi} {1721.5n+hold*1n} {1*vhi} {1960n+hold*1n} {1*vhi} {1960.5n+hold*1n} {0.666667*vhi} {1961n+hold*1n} {0.333333*vhi} {1961.5n+hold*1n} {0*vhi} {2010n+hold*1n} {0*vhi}) r=10n td={tshift*1n}
vcmp cmp_s 0 pwl(0n {0*vhi} 10n {0*vhi} {1940n+hold*1n} {0*vhi} {1940.25n+hold*1n} {0.166667*vhi} {1940.5n+hold*1n} {0.333333*vhi} {1940.75n+hold*1n} {0.500000*vhi} {1941n+hold*1n} {0.666667*vhi} {1941.25n+hold*1n} {0.833333*vhi} {1941.5n+hold*1n} {1*vhi} {1975n+hold*1n} {1*vhi} {1975.25n+hold*1n} {0.833333*vhi} {1975.5n+hold*1n} {0.666667*vhi} {1975.75n+hold*1n} {0.500000*vhi} {1976n+hold*1n} {0.333333*vhi} {1976.25n+hold*1n} {0.166667*vhi} {1976.5n+hold*1n} {0*vhi} {2010n+hold*1n} {0*vhi}) r=10n td={tshift*1n}
rfb  fb_s phi_fb 200
rrst rst_s phi_rst 200
rsns sns_s phi_sns 200
rtr  tr_s phi_tr 200
rcmp cmp_s phi_cmp 200
.ends bench_clocks

* Sensor pin as the bench sees it: pad, bond wire
.subckt bench_pad chip board
cpad chip 0 1p
lbond chip mid 2n
rbond mid board 1
.ends bench_pad
