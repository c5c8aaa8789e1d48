Bit-dependent error at the P sample: feedback in either direction, sensor balanced
.include bench/clocks.inc
.include spice/charge_amp.spice
.include spice/p_stage.spice
.include spice/i_stage.spice

* KLU: with the default sparse solver the operating point failed at fast_cold (Design failures)
.option klu
* every floating switched-capacitor node gets a path to ground, so that the operating point is a true one
.option rshunt=1e12

vdd vdd 0 {vdd}
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd}

* bit pattern that changes in phi_cmp: 1 1 0 0 1 0 1 1 0 0 1 0
vbit bitd 0 pwl(0 {vdd} 3950n {vdd} 3951.5n 0 7950n 0 7951.5n {vdd} 9950n {vdd} 9951.5n 0 11950n 0 11951.5n {vdd} 15950n {vdd} 15951.5n 0 19950n 0 19951.5n {vdd} 21950n {vdd} 21951.5n 0)
vbitb bitbd 0 pwl(0 0 3950n 0 3951.5n {vdd} 7950n {vdd} 7951.5n 0 9950n 0 9951.5n {vdd} 11950n {vdd} 11951.5n 0 15950n 0 15951.5n {vdd} 19950n {vdd} 19951.5n 0 21950n 0 21951.5n {vdd})
rbit bitd bit 200
rbitb bitbd bitb 200

* sensor at balance
.param csense_p=3.0p csense_n=3.0p
.include bench/ca_fixture.inc

.control
save outp outn pp pn bit
tran 0.5n 24u 0 20n
let vd = v(outp) - v(outn)
let vp = v(pp) - v(pn)

* cycles 2 to 11: the CA output at the P sample, split by the bit that drove that cycle's feedback
let sum1 = 0
let sum0 = 0
let count1 = 0
let count0 = 0
let psum1 = 0
let psum0 = 0
let cycle = 2
while cycle < 12
  let tsample = cycle*2u + 1699n
  let ttransfer = cycle*2u + 1939n
  let tbit = cycle*2u + 500n
  meas tran vs find vd at=tsample
  meas tran ps find vp at=ttransfer
  meas tran bs find v(bit) at=tbit
  if bs > 1.5
    let sum1 = sum1 + vs
    let psum1 = psum1 + ps
    let count1 = count1 + 1
  else
    let sum0 = sum0 + vs
    let psum0 = psum0 + ps
    let count0 = count0 + 1
  end
  let cycle = cycle + 1
end
let bit_error_mv = 1000*(sum1/count1 - sum0/count0)
let p_bit_error_mv = 1000*(psum1/count1 - psum0/count0)
let ca_offset_mv = 1000*(sum1 + sum0)/(count1 + count0)
echo "bit_error_mv = $&bit_error_mv"
echo "p_bit_error_mv = $&p_bit_error_mv"
echo "ca_output_offset_mv = $&ca_offset_mv"
.endc
.end
