donforcebalance feedback switches: electrode edges for bit 1 and bit 0, floating electrodes
.include bench/clocks.inc

* supplies and phases
vsupply vdd 0 {vdd}
vrail_s vrail_b 0 {vrail}
rrail vrail_b vrail 0.5
vreset vcmi_s 0 {vrail/2}
rreset vcmi_s vcmi 10
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd}

* Unused phases get a gate load, because a node on its driver resistor alone stalls the time step.
ctr phi_tr 0 10f
ccmp phi_cmp 0 10f

* the bit is 1 for two cycles and turns to 0 in the second decision (3950 ns)
vbit bit_s 0 pwl(0 {vdd} 3950n {vdd} 3951.5n 0)
vbitb bitb_s 0 pwl(0 0 3950n 0 3951.5n {vdd})
rbit bit_s bit 200
rbitb bitb_s bitb 200

xdut bit bitb ep en pm cref phi_fb phi_rst phi_sns vrail vdd 0 fb_switches

* sensor: 3 pF from each electrode to the proof mass, every pin through its pad
xpad_ep ep ep_b bench_pad
xpad_en en en_b bench_pad
xpad_pm pm pm_b bench_pad
csensor_p ep_b pm_b 3p
csensor_n en_b pm_b 3p

* both Cref bottom plates; their top plates sit at the held summing nodes
cref_load cref vcmi 6p

* charge amplifier side: ep and en join the summing nodes at vcmi in phi_rst and phi_sns
.model summing_switch sw vt=1.5 vh=0.1 ron=300 roff=1e12
sep_rst ep vcmi phi_rst 0 summing_switch
sep_sns ep vcmi phi_sns 0 summing_switch
sen_rst en vcmi phi_rst 0 summing_switch
sen_sns en vcmi phi_sns 0 summing_switch

* phase latches as the previous cycle left them
.ic v(xdut.pm_on)=3 v(xdut.pm_off)=0 v(xdut.cref_on)=0 v(xdut.cref_off)=3

* floating switch nodes get a path to ground for the operating point, as in the comparator bench, which lost
* its operating point at the sf corner at -40 C without it
.option rshunt=1e12

.control
tran 0.2n 6000n

* bit 1, second cycle
meas tran ep_up trig v(ep) val=1.375 rise=1 td=1990n targ v(ep) val=2.375 rise=1 td=1990n
meas tran en_down trig v(en) val=1.125 fall=1 td=1990n targ v(en) val=0.125 fall=1 td=1990n
meas tran pm_down trig v(pm) val=2.25 fall=1 td=1990n targ v(pm) val=0.25 fall=1 td=1990n
meas tran cref_up trig v(cref) val=0.25 rise=1 td=2990n targ v(cref) val=2.25 rise=1 td=2990n
meas tran pm_up trig v(pm) val=0.25 rise=1 td=3200n targ v(pm) val=2.25 rise=1 td=3200n
meas tran cref_down trig v(cref) val=2.25 fall=1 td=3200n targ v(cref) val=0.25 fall=1 td=3200n

* bit 0, third cycle
meas tran ep_down trig v(ep) val=1.125 fall=1 td=3990n targ v(ep) val=0.125 fall=1 td=3990n
meas tran en_up trig v(en) val=1.375 rise=1 td=3990n targ v(en) val=2.375 rise=1 td=3990n

let ep_rise_ns = ep_up*1e9
let en_fall_ns = en_down*1e9
let ep_fall_ns = ep_down*1e9
let en_rise_ns = en_up*1e9
let pm_fall_ns = pm_down*1e9
let pm_rise_ns = pm_up*1e9
let cref_rise_ns = cref_up*1e9
let cref_fall_ns = cref_down*1e9
let edges = vector(8)
let edges[0] = ep_rise_ns
let edges[1] = en_fall_ns
let edges[2] = ep_fall_ns
let edges[3] = en_rise_ns
let edges[4] = pm_fall_ns
let edges[5] = pm_rise_ns
let edges[6] = cref_rise_ns
let edges[7] = cref_fall_ns
let edge_max_ns = vecmax(edges)
echo "ep_rise_ns = $&ep_rise_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "ep_fall_ns = $&ep_fall_ns"
echo "en_rise_ns = $&en_rise_ns"
echo "pm_fall_ns = $&pm_fall_ns"
echo "pm_rise_ns = $&pm_rise_ns"
echo "cref_rise_ns = $&cref_rise_ns"
echo "cref_fall_ns = $&cref_fall_ns"
echo "edge_max_ns = $&edge_max_ns"

* drivers let go within a few ns of the end of phi_fb, long before phi_rst joins the summing nodes
meas tran ep_off trig v(phi_fb) val=1.5 fall=2 targ v(xdut.gp_ep) val=2.2 rise=2
meas tran en_off trig v(phi_fb) val=1.5 fall=2 targ v(xdut.gn_en) val=0.4 fall=2
let release_ns = ep_off*1e9
if en_off*1e9 gt release_ns
  let release_ns = en_off*1e9
end
echo "release_ns = $&release_ns"

* electrodes float between the end of phi_sns and the next phi_fb
meas tran ep_a find v(ep) at=1720n
meas tran ep_b find v(ep) at=1990n
meas tran en_a find v(en) at=5720n
meas tran en_b find v(en) at=5990n
let ep_float_drift_mv = abs(ep_b - ep_a)*1e3
let en_float_drift_mv = abs(en_b - en_a)*1e3
echo "ep_float_drift_mv = $&ep_float_drift_mv"
echo "en_float_drift_mv = $&en_float_drift_mv"

* nothing moves on pm from the end of its edge until the sample at 1700 ns
meas tran pm_low min v(pm) from=3260n to=3700n
meas tran pm_high max v(pm) from=3260n to=3700n
let pm_still_mv = (pm_high - pm_low)*1e3
echo "pm_still_mv = $&pm_still_mv"

* break-before-make: dead time between one driver off and the other on
meas tran pm_dead_fall trig v(xdut.gp_pm) val=2.0 rise=2 targ v(xdut.gn_pm) val=0.6 rise=2
meas tran pm_dead_rise trig v(xdut.gn_pm) val=0.6 fall=2 targ v(xdut.gp_pm) val=2.0 fall=2
meas tran cref_dead_rise trig v(xdut.gn_cr) val=0.6 fall=2 targ v(xdut.gp_cr) val=2.0 fall=2
meas tran cref_dead_fall trig v(xdut.gp_cr) val=2.0 rise=2 targ v(xdut.gn_cr) val=0.6 rise=2
let dead = vector(4)
let dead[0] = pm_dead_fall
let dead[1] = pm_dead_rise
let dead[2] = cref_dead_rise
let dead[3] = cref_dead_fall
let dead_min_ns = vecmin(dead)*1e9
echo "dead_min_ns = $&dead_min_ns"
.endc
.end
