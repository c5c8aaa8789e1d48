donforcebalance bias start-up: OTA tail currents after a supply ramp
.include spice/donforcebalance.spice
.include spice/charge_amp.spice
.include spice/p_stage.spice
.include spice/i_stage.spice
.include bench/clocks.inc

* supplies ramp together from 1 us to 11 us; the reference current follows them
vsupply vdd_s 0 pwl(0 0 1u 0 11u {vdd})
rsupply vdd_s vdd 1
vrail_s vrail_b 0 pwl(0 0 1u 0 11u {vrail})
rrail vrail_b vrail 1
vdigital vddd_s 0 pwl(0 0 1u 0 11u 1.2)
rdigital vddd_s vddd 1
iref_s vdd iref pwl(0 0 1u 0 11u 10u)
riref vdd iref 10meg

* The phases start at 12 us, once the supply is up: full-swing phases on a supply near 0.6 V stop ngspice at
* slow_cold. The charge amplifier tail conducts only after its first phi_rst sets the input common mode.
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd} tshift=12000

* default gains: Kp = 1, top integrator code
xdut vdd 0 vrail vddd iref phi_fb phi_rst phi_sns phi_tr phi_cmp
+ 0 vdd vdd vdd 0 ep en pm bs donforcebalance

* sensor at rest: 3 pF per electrode to the proof mass, each pin through its pad
xpad_ep ep ep_b bench_pad
xpad_en en en_b bench_pad
xpad_pm pm pm_b bench_pad
csensor_p ep_b pm_b 3p
csensor_n en_b pm_b 3p
xff ffq ffqn 0 bs vddd vddd 0 sg13g2_dfrbp_1

.save v(vdd) @n.xdut.xca.xcore.xm0.nsg13_hv_nmos[ids] @n.xdut.xp.xamp.xmt.nsg13_hv_nmos[ids]
+ @n.xdut.xi.xamp.xmt.nsg13_hv_nmos[ids] v(xdut.vcm) v(xdut.vcmi)

.control
tran 50n 26u

* tails sampled at the same phase of every cycle (1900 ns, in phi_tr), so the switched loads do not alias
let tail_ca = @n.xdut.xca.xcore.xm0.nsg13_hv_nmos[ids]
let tail_p = @n.xdut.xp.xamp.xmt.nsg13_hv_nmos[ids]
let tail_i = @n.xdut.xi.xamp.xmt.nsg13_hv_nmos[ids]
meas tran vdd_final find v(vdd) at=25u
let v90 = 0.9*vdd_final
meas tran t90 when v(vdd)=$&v90 rise=1

let times = vector(13)*2u + 1.9u
let ca = vector(13)
let pp = vector(13)
let ii = vector(13)
let k = 0
repeat 13
  let t = times[k]
  meas tran ca_now find tail_ca at=$&t
  meas tran p_now find tail_p at=$&t
  meas tran i_now find tail_i at=$&t
  let ca[k] = ca_now
  let pp[k] = p_now
  let ii[k] = i_now
  let k = k + 1
end

* worst deviation from the final sample, over the three tails
let dev_ca = abs(ca/ca[12] - 1)
let dev_p = abs(pp/pp[12] - 1)
let dev_i = abs(ii/ii[12] - 1)
let dev = dev_ca
let dev = (dev_p gt dev)*dev_p + (dev_p le dev)*dev
let dev = (dev_i gt dev)*dev_i + (dev_i le dev)*dev

* first sample after which every later one stays within 5 %
let settled_at = times[0]
let k = 0
repeat 13
  if dev[k] gt 0.05
    let settled_at = times[k] + 2u
  end
  let k = k + 1
end
let bias_settle_us = (settled_at - t90)*1e6
if bias_settle_us lt 0
  let bias_settle_us = 0
end
let tail_ca_ua = ca[12]*1e6
let tail_p_ua = pp[12]*1e6
let tail_i_ua = ii[12]*1e6
print times dev_ca dev_p dev_i
echo "tail_ca_ua = $&tail_ca_ua"
echo "tail_p_ua = $&tail_p_ua"
echo "tail_i_ua = $&tail_i_ua"
echo "bias_settle_us = $&bias_settle_us"

* reference disturbance from the electrode and summing-node resets, over the last two cycles
meas tran vcmi_max max v(xdut.vcmi) from=22u to=26u
meas tran vcmi_min min v(xdut.vcmi) from=22u to=26u
meas tran vcm_max max v(xdut.vcm) from=22u to=26u
meas tran vcm_min min v(xdut.vcm) from=22u to=26u
let vcmi_ripple_mv = (vcmi_max - vcmi_min)*1e3
let vcm_ripple_mv = (vcm_max - vcm_min)*1e3
echo "vcmi_ripple_mv = $&vcmi_ripple_mv"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
.endc
.end
