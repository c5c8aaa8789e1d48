* charge amplifier output offset after CDS with a balanced sensor, referred to the OTA input
.include bench/clocks.inc
.include spice/charge_amp.spice
.include spice/p_stage.spice
.include spice/i_stage.spice

vdd vdd 0 {vdd}

* The run starts 10 ns before cycle 0 with every phase low, from the lasting states that the fixture sets by
* .ic. Cycles 0 and 1 then give what cycles 2 and 3 of a longer run give, within 2.5 uV on every sample.
xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd} tshift=10

* bit 0 in cycle 0, 1 in cycle 1
vbit bitd 0 pulse(0 {vdd} 1960n 1.5n 1.5n {2u-1.5n} 4u)
vbitb bitbd 0 pulse({vdd} 0 1960n 1.5n 1.5n {2u-1.5n} 4u)
rbit bitd bit 200
rbitb bitbd bitb 200

* sensor at balance
.param csense_p=3.0p csense_n=3.0p
.include bench/ca_fixture.inc

* floating switched-capacitor nodes get a path to ground for the operating point; without it, 3 of 10 mismatch
* samples found a singular matrix at the CMFB capacitors of the P stage's OTA
.option rshunt=1e12

.control
save outp outn
tran 0.5n 3.72u 0 20n

* cycles 0 (bit 0) and 1 (bit 1) at the P sample, so the bit-dependent part cancels in the mean. The sense
* feedback factor (0.10) refers the output to the OTA input.
let vd = v(outp)-v(outn)
meas tran vout0 find vd at=1709n
meas tran vout1 find vd at=3709n
let vout = (vout0 + vout1)/2
let offset_uv = vout * 0.1 * 1e6
let offset_out_mv = vout * 1e3
echo "offset_uv = $&offset_uv"
echo "offset_out_mv = $&offset_out_mv"
.endc
.end
