charge amplifier settling after a 1 V differential output step
.include bench/clocks.inc
.include spice/charge_amp.spice
.include spice/p_stage.spice
.include spice/i_stage.spice

* supplies and references
vdd vdd 0 {vdd}
vrl vrl 0 {vrail}
vcmi vcmi 0 {vrail/2}
vcm vcm 0 1.5
iib ib 0 10u
rib ib 0 10meg

xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd}

* feedback switches drive pm, cref and the electrodes; bit 1 every cycle
vbit bitd 0 {vdd}
vbitb bitbd 0 0
rbit bitd bit 200
rbitb bitbd bitb 200
xfb bit bitb ep en pm cref phi_fb phi_rst phi_sns vrl vdd 0 fb_switches
.ic v(xfb.pm_on)={vdd} v(xfb.pm_off)=0 v(xfb.cref_on)=0 v(xfb.cref_off)={vdd}

* sensor made of fixed capacitors, unbalanced by 0.4 pF for 1 V at the output
xpadp ep epb bench_pad
xpadn en enb bench_pad
xpadm pm pmb bench_pad
csenp epb pmb 2.8p
csenn enb pmb 3.2p

xca ep en cref outp outn vcmi vcm ib phi_fb phi_rst phi_sns vdd 0 charge_amp

* sampling load: P stage at Kp = 4 and integrator at the top ki code, as in the loop
vkhi khi 0 {vdd}
iibp ibp 0 10u
ribp ibp 0 10meg
iibi ibi 0 10u
ribi ibi 0 10meg
xp outp outn pp pn khi khi vcm ibp phi_fb phi_rst phi_sns phi_tr vdd 0 p_stage
xi outp outn ip in khi khi 0 vcm ibi phi_fb phi_rst phi_sns phi_tr vdd 0 i_stage
.ic v(xp.cmc)=1.05 v(xp.xnet.az)={vdd} v(xp.xnet.tr)=0 v(xp.xnet.q)=0 v(xp.xnet.qb)={vdd}
.ic v(xi.cmc)=1.05 v(xi.xnet.az)={vdd} v(xi.xnet.tr)=0

* settled common mode, with Cc and Cs holding vcm - vbn (about 0.55 V)
.ic v(outp)=1.5 v(outn)=1.5 v(xca.xcore.inp)=1.5 v(xca.xcore.inm)=1.5
.ic v(xca.sump)=1.25 v(xca.sumn)=1.25 v(xca.xcore.vcmfb)=0.95
.ic v(xca.xcore.csap)=1.5 v(xca.xcore.csan)=1.5 v(xca.xcore.csbp)=0.95 v(xca.xcore.csbn)=0.95

.control
save outp outn xca.sump xca.sumn xca.xcore.inp xca.xcore.inm
tran 0.2n 7.8u 0 1n
let vd = v(outp)-v(outn)

* fourth cycle: step at 7220 ns, sampled at 7700 ns
let tstep = 7220e-9
meas tran vfinal find vd at=7699n
meas tran vcm_sum0 find v(xca.sump) at=7215n
meas tran vcm_sum1 find v(xca.sumn) at=7215n
let window = (time gt tstep) * (time lt 7699e-9)
let outside = window * (abs(vd - vfinal) gt 1e-3)
let tlast = vecmax(outside * time)
let settling_ns = (tlast - tstep) * 1e9
let cm_sum = (v(xca.sump)+v(xca.sumn))/2 - (vcm_sum0+vcm_sum1)/2
let vin_cm_excursion_mv = vecmax(window * abs(cm_sum)) * 1e3
let vcm_out = (v(outp)+v(outn))/2
meas tran out_cm find vcm_out at=7699n
meas tran cm_sum_end find cm_sum at=7699n
let vin_cm_shift_mv = cm_sum_end * 1e3
echo "settling_ns = $&settling_ns"
echo "vin_cm_excursion_mv = $&vin_cm_excursion_mv"
echo "vin_cm_shift_mv = $&vin_cm_shift_mv"
echo "step_v = $&vfinal"
echo "out_cm_v = $&out_cm"
.endc
.end
