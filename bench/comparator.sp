donforcebalance comparator: 1 mV decisions, resolution time, I-pair weight, bitstream levels
.include bench/clocks.inc

.param dp1=1m dp2=-1m di=0

* supplies and phases
vsupply vdd 0 {vdd}
vdigital vddd 0 1.2
vrail_s vrail 0 {vrail}
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd}

* phi_tr is unused here and gets a gate load, because a node on its driver resistor alone stalls the time step
ctr phi_tr 0 10f

* held stage outputs, each through the resistance of a settled OTA
vpp pp_s 0 pwl(0 {1.5+dp1/2} 4000n {1.5+dp1/2} 4001n {1.5+dp2/2})
vpn pn_s 0 pwl(0 {1.5-dp1/2} 4000n {1.5-dp1/2} 4001n {1.5-dp2/2})
vip ip_s 0 {1.5+di/2}
vin in_s 0 {1.5-di/2}
rpp pp_s pp 1k
rpn pn_s pn 1k
rip ip_s ip 1k
rin in_s in 1k
cpp pp 0 0.5p
cpn pn 0 0.5p
cip ip 0 0.5p
cin in 0 0.5p

xdut pp pn ip in bit bitb bs phi_cmp vdd vddd 0 comparator

* the feedback switches load bit and bitb, with their electrode loads lumped
xfb bit bitb ep en pm cref phi_fb phi_rst phi_sns vrail vdd 0 fb_switches
cep ep 0 4p
cen en 0 4p
cpm pm 0 7p
ccref cref 0 6p

* bitstream into one flip-flop of the standard cell library, clocked after the decision
vffclk ffclk 0 pulse(0 1.2 1985n 0.3n 0.3n 5n 2u)
xff ffq ffqn ffclk bs vddd vddd 0 sg13g2_dfrbp_1

* the latch nodes are the bit and bitb ports
.ic v(bit)=0 v(bitb)=3 v(ffq)=0 v(ffqn)=1.2

* floating switch nodes get a path to ground for the operating point, which the comparator bench lost at
* the sf corner at -40 C without it
.option rshunt=1e12

.control
* +1 mV for two decisions, then -1 mV for two, so each sign is taken from either held bit
tran 1n 8000n
meas tran vdd_level find v(vdd) at=100n
let half = vdd_level/2
set half = $&half
meas tran bit_plus_from_0 find v(bit) at=1990n
meas tran bit_plus_from_1 find v(bit) at=3990n
meas tran bit_minus_from_1 find v(bit) at=5990n
meas tran bit_minus_from_0 find v(bit) at=7990n
meas tran t_rise trig v(phi_cmp) val=$&half rise=1 targ v(bit) val=$&half rise=1
meas tran t_fall trig v(phi_cmp) val=$&half rise=3 targ v(bit) val=$&half fall=1
meas tran bs_high find v(bs) at=1990n
meas tran bs_low find v(bs) at=5990n
meas tran ff_one find v(ffq) at=1999n
meas tran ff_zero find v(ffq) at=5999n
let decision_plus_1mv = (bit_plus_from_0 gt half) and (bit_plus_from_1 gt half)
let decision_minus_1mv = (bit_minus_from_1 gt half) or (bit_minus_from_0 gt half)
let resolve_rise_ns = t_rise*1e9
let resolve_fall_ns = t_fall*1e9
let resolve_ns = resolve_rise_ns
if resolve_fall_ns gt resolve_rise_ns
  let resolve_ns = resolve_fall_ns
end
let ff_captures = (ff_one gt 0.6) and (ff_zero lt 0.6)
echo "decision_plus_1mv = $&decision_plus_1mv"
echo "decision_minus_1mv = $&decision_minus_1mv"
echo "resolve_rise_ns = $&resolve_rise_ns"
echo "resolve_fall_ns = $&resolve_fall_ns"
echo "resolve_ns = $&resolve_ns"
echo "bs_high_v = $&bs_high"
echo "bs_low_v = $&bs_low"
echo "ff_captures = $&ff_captures"

* I-pair weight: the P input that balances +40 mV and then -40 mV on the I pair, to 29 uV in eleven halvings
* of 60 mV; only the latched bit is read, so the runs take a 5 ns step limit (the weight moved by 0.1 % against
* fourteen halvings at 1 ns, slow_hot)
* Search state is kept in variables because each tran starts a new plot.
foreach sign 1 -1
  set lo = -30m
  set hi = 30m
  let di_value = $sign*40m
  set di_value = $&di_value
  repeat 11
    let mid = ($lo + $hi)/2
    set mid = $&mid
    alterparam dp1 = $mid
    alterparam dp2 = $mid
    alterparam di = $di_value
    reset
    tran 5n 1990n
    meas tran bit_search find v(bit) at=1985n
    if bit_search gt $half
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let balance = ($lo + $hi)/2
  if $sign gt 0
    set balance_plus = $&balance
  else
    set balance_minus = $&balance
  end
end
let weight_i = ($balance_minus - $balance_plus)/80m
let offset_mv = ($balance_plus + $balance_minus)/2*1e3
let balance_mv = $balance_plus*1e3
echo "balance_p_for_i_plus_40mv_mv = $&balance_mv"
echo "weight_i = $&weight_i"
echo "offset_at_40mv_i_mv = $&offset_mv"
.endc
.end
