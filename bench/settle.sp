charge amplifier settling after a 1 V differential output step
.include bench/clocks.inc
.include spice/charge_amp.spice
.include spice/p_stage.spice
.include spice/i_stage.spice

* KLU: with the default sparse solver the operating point failed at fast_cold (Design failures)
.option klu
* every floating switched-capacitor node gets a path to ground, so that the operating point is a true one
.option rshunt=1e12

vdd vdd 0 {vdd}

* phi_sns held 1.5 us longer than in the macro, so the output has settled when the final value is taken
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd} hold=1500

* bit 1 every cycle
vbit bitd 0 {vdd}
vbitb bitbd 0 0
rbit bitd bit 200
rbitb bitbd bitb 200

* sensor unbalanced by 0.4 pF, about 1 V at the output; the control block rescales it to the measured gain
.param csense_p=2.8p csense_n=3.2p
.include bench/ca_fixture.inc

.control
save outp outn xca.sump xca.sumn xca.xcore.inp xca.xcore.inm

* first sense: the imbalance that gives 1 V with this corner's gain
tran 0.2n 3.4u 0 4n
let vd_first = v(outp)-v(outn)
meas tran vfirst find vd_first at=3199n
let imbalance = 0.4e-12 / vfirst
let cp = 3.0e-12 - imbalance / 2
let cn = 3.0e-12 + imbalance / 2
alter csenp = $&cp
alter csenn = $&cn
let imbalance_ff = imbalance * 1e15
echo "imbalance_ff = $&imbalance_ff"

tran 0.2n 13.8u 0 4n
let vd = v(outp)-v(outn)

* fourth cycle of 3.5 us: step at 11720 ns, final value at the end of the long sense phase
let tstep = 11720e-9
meas tran vfinal find vd at=13699n
meas tran vsample find vd at=12199n
meas tran vcm_sum0 find v(xca.sump) at=11715n
meas tran vcm_sum1 find v(xca.sumn) at=11715n
let window = (time gt tstep) * (time lt 13699e-9)
* the last crossing of the 0.1 % band, interpolated between time points, so that a 4 ns step limit serves
* (at slow_hot it gave 142.4 ns against 143.0 ns from the last point outside the band at a 1 ns limit)
let error_rel = abs(vd - vfinal) / abs(vfinal)
meas tran tsettled when error_rel=1e-3 cross=LAST from=11720n to=13699n
let settling_ns = (tsettled - tstep) * 1e9
let sample_error_pct = 100*(vsample - vfinal)/vfinal
let cm_sum = (v(xca.sump)+v(xca.sumn))/2 - (vcm_sum0+vcm_sum1)/2
let vin_cm_excursion_mv = vecmax(window * abs(cm_sum)) * 1e3
let vcm_out = (v(outp)+v(outn))/2
meas tran out_cm find vcm_out at=13699n
meas tran cm_sum_end find cm_sum at=13699n
let vin_cm_shift_mv = cm_sum_end * 1e3
echo "settling_ns = $&settling_ns"
echo "sample_error_pct = $&sample_error_pct"
echo "vin_cm_excursion_mv = $&vin_cm_excursion_mv"
echo "vin_cm_shift_mv = $&vin_cm_shift_mv"
echo "step_v = $&vfinal"
echo "out_cm_v = $&out_cm"

* differential output for the datasheet's settling curve
wrdata settle_wave.txt vd
.endc
.end
