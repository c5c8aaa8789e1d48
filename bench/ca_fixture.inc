* Charge amplifier in its macro surroundings: the real feedback switches, a sensor of fixed capacitors behind
* its pads, and the P stage (Kp = 4) and integrator (top ki code) as its sampling load. The deck gives vdd, the
* phases, bit and bitb, and the sensor capacitors as csense_p and csense_n.

* references
vrl vrl 0 {vrail}
vcmi vcmi 0 {vrail/2}
vcm vcm 0 1.5
iib ib 0 10u
rib ib 0 10meg

xfb bit bitb ep en pm cref phi_fb phi_rst phi_sns vrl vdd 0 fb_switches
.ic v(xfb.pm_on)={vdd} v(xfb.pm_off)=0 v(xfb.cref_on)=0 v(xfb.cref_off)={vdd}

* sensor
xpadp ep epb bench_pad
xpadn en enb bench_pad
xpadm pm pmb bench_pad
csenp epb pmb {csense_p}
csenn enb pmb {csense_n}

xca ep en cref outp outn vcmi vcm ib phi_fb phi_rst phi_sns vdd 0 charge_amp

* sampling load
vkhi khi 0 {vdd}
iibp ibp 0 10u
ribp ibp 0 10meg
iibi ibi 0 10u
ribi ibi 0 10meg
xph phi_fb phi_rst phi_sns phi_tr snsd snsdb az tr trb q qb vdd 0 phase_logic
xp outp outn pp pn khi khi vcm ibp phi_fb phi_rst snsd snsdb az tr trb q qb vdd 0 p_stage
xi outp outn ip in khi khi 0 vcm ibi phi_fb phi_rst snsd snsdb az tr trb vdd 0 i_stage

* Every latch and floating capacitor starts as the cycle leaves it before phi_fb, where the run starts with every
* phase low: the sense and transfer latches cleared, the P toggle with q low, the sampled plates and C4 at vcm.
.ic v(az)={vdd} v(q)=0 v(qb)={vdd} v(xph.m)=0 v(xph.mb)={vdd}
.ic v(xph.x)=0 v(xph.xb)={vdd} v(tr)=0 v(trb)={vdd}
* the phase logic's delay chain as phi_sns low leaves it and the toggle's NMOS stacks discharged: without the
* chain the operating point failed at fast_cold
.ic v(xph.snsb)={vdd} v(xph.sd2)=0 v(snsdb)={vdd} v(snsd)=0
.ic v(xph.tw1)=0 v(xph.tw2)=0 v(xph.tw3)=0 v(xph.tw4)=0
.ic v(xp.cmc)=1.05 v(xi.cmc)=1.05
.ic v(xp.xpos.aa)=1.5 v(xp.xneg.aa)=1.5 v(xp.xpos.ab)=1.5 v(xp.xneg.ab)=1.5
.ic v(xi.xnet.ap)=1.5 v(xi.xnet.an)=1.5 v(xi.xnet.bp)=1.5 v(xi.xnet.bn)=1.5
.ic v(xp.sump)=1.5 v(xp.sumn)=1.5 v(xi.sump)=1.5 v(xi.sumn)=1.5
.ic v(xp.xamp.csp)=1.5 v(xp.xamp.csn)=1.5 v(xp.xamp.csb1)=1.05 v(xp.xamp.csb2)=1.05
.ic v(xi.xamp.csp)=1.5 v(xi.xamp.csn)=1.5 v(xi.xamp.csb1)=1.05 v(xi.xamp.csb2)=1.05

* settled common mode, with Cc and Cs holding vcm - vbn (about 0.55 V)
.ic v(outp)=1.5 v(outn)=1.5 v(xca.xcore.inp)=1.5 v(xca.xcore.inm)=1.5
.ic v(xca.sump)=1.25 v(xca.sumn)=1.25 v(xca.xcore.vcmfb)=0.95
.ic v(xca.xcore.csap)=1.5 v(xca.xcore.csan)=1.5 v(xca.xcore.csbp)=0.95 v(xca.xcore.csbn)=0.95
