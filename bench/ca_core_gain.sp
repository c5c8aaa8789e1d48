charge amplifier core DC gain in hold, from the virtual-ground error
.include bench/clocks.inc

* supplies and references
vdd vdd 0 {vdd}
vcmi vcmi 0 {vrail/2}
vcm vcm 0 1.5
iib ib 0 10u
rib ib 0 10meg

xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd}

* differential input steps at the start of sensing: +0.5 V, -0.5 V, +0.5 V, -0.5 V from the second cycle
vinp inp_s 0 pwl(0 1.25 3220n 1.25 3222n 1.5 5000n 1.5 5002n 1.25 5220n 1.25 5222n 1.0 7000n 1.0 7002n 1.25
+ 7220n 1.25 7222n 1.5 9000n 1.5 9002n 1.25 9220n 1.25 9222n 1.0)
vinn inn_s 0 pwl(0 1.25 3220n 1.25 3222n 1.0 5000n 1.0 5002n 1.25 5220n 1.25 5222n 1.5 7000n 1.5 7002n 1.25
+ 7220n 1.25 7222n 1.0 9000n 1.0 9002n 1.25 9220n 1.25 9222n 1.5)
rinp inp_s inp 200
rinn inn_s inn 200

* input and feedback capacitors and the summing-node reset, sized as in the sense network
xcinp inp sump cap_cmim w=25.77u l=25.77u m=1
xcinn inn sumn cap_cmim w=25.77u l=25.77u m=1
xcfp sump outp cap_cmim w=25.77u l=25.77u m=1
xcfn sumn outn cap_cmim w=25.77u l=25.77u m=1
xrstp sump phi_rst vcmi 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xrstn sumn phi_rst vcmi 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1

xdut sump sumn outp outn outp outn vcm ib phi_fb phi_rst vdd 0 ca_core

* sampling capacitors of the next stages
xloadp outp 0 cap_cmim w=25.77u l=25.77u m=1
xloadn outn 0 cap_cmim w=25.77u l=25.77u m=1

* The gates and the CMFB node float between resets. A 1 Tohm shunt on every node gives the operating point a
* DC path, and the first cycles let the switched-capacitor CMFB settle before anything is measured.
.option rshunt=1e12

.control
save outp outn xdut.inp xdut.inm sump sumn
tran 0.5n 11u 0 2n
let vout = v(outp) - v(outn)
let vgate = v(xdut.inp) - v(xdut.inm)

* end of hold, just before each reset: cycles with +0.5 V and -0.5 V steps
meas tran out_plus find vout at=8990n
meas tran out_minus find vout at=10990n
meas tran gate_plus find vgate at=8990n
meas tran gate_minus find vgate at=10990n
let vcm_out = (v(outp) + v(outn)) / 2
meas tran out_cm find vcm_out at=8990n
let swing = out_plus - out_minus
let dc_gain = swing / (gate_plus - gate_minus)
let dc_gain_db = 20 * log10(abs(dc_gain))
let gate_step_uv = (gate_plus - gate_minus) * 1e6
echo "output_swing_v = $&swing"
echo "output_cm_v = $&out_cm"
echo "gate_step_uv = $&gate_step_uv"
echo "dc_gain = $&dc_gain"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
