* Bench phase drivers: 500 kHz, 1.5 ns edges, 200 ohm source
* Each phase rises at the first time given and falls at the second, in ns from the cycle start. hold (ns)
* stretches phi_sns and the cycle by the same time, for benches that need a settled sense output.
.subckt bench_clocks phi_fb phi_rst phi_sns phi_tr phi_cmp vhi=3.3 tshift=0 hold=0
vfb  fb_s  0 pulse(0 {vhi} {tshift*1n+0}             1.5n 1.5n {1000n-1.5n}       {2u+hold*1n})
vrst rst_s 0 pulse(0 {vhi} {tshift*1n+1020n}         1.5n 1.5n {180n-1.5n}        {2u+hold*1n})
vsns sns_s 0 pulse(0 {vhi} {tshift*1n+1220n}         1.5n 1.5n {480n+hold*1n-1.5n} {2u+hold*1n})
vtr  tr_s  0 pulse(0 {vhi} {(tshift+hold)*1n+1720n}  1.5n 1.5n {240n-1.5n}        {2u+hold*1n})
vcmp cmp_s 0 pulse(0 {vhi} {(tshift+hold)*1n+1940n}  1.5n 1.5n {35n-1.5n}         {2u+hold*1n})
rfb  fb_s  phi_fb  200
rrst rst_s phi_rst 200
rsns sns_s phi_sns 200
rtr  tr_s  phi_tr  200
rcmp cmp_s phi_cmp 200
.ends bench_clocks

* Sensor pin as the bench sees it: pad, bond wire
.subckt bench_pad chip board
cpad chip 0 1p
lbond chip mid 2n
rbond mid board 1
.ends bench_pad
