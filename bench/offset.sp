charge amplifier output offset after CDS with a balanced sensor, referred to the OTA input
.include bench/clocks.inc
.include spice/charge_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vrl vrl 0 {vrail}
vcmi vcmi 0 {vrail/2}
vcm vcm 0 1.5
iib ib 0 10u
rib ib 0 10meg

xclk phi_fb phi_rst phi_sns phi_tr phi_cmp bench_clocks vhi={vdd}

* proof mass up from phi_sns to the next phi_fb, Cref plates at vrail through phi_rst only
vpm pmdrv 0 pulse(0 {vrail} 1220n 3n 3n 777n 2u)
rpm pmdrv pm 200
vcref crefdrv 0 pulse(0 {vrail} 1020n 3n 3n 197n 2u)
rcref crefdrv cref 200

* electrode drivers in phi_fb, bit 1 every cycle
vepd epd 0 {vrail}
vend end 0 0
sfbp epd ep phi_fb 0 swfb
sfbn end en phi_fb 0 swfb
.model swfb sw vt=1.65 vh=0.1 ron=200 roff=1e12

* balanced sensor
xpadp ep epb bench_pad
xpadn en enb bench_pad
xpadm pm pmb bench_pad
csenp epb pmb 3p
csenn enb pmb 3p

xca ep en cref outp outn vcmi vcm ib phi_fb phi_rst phi_sns vdd 0 charge_amp

* stand-in for the sampling load of the P stage and the integrator
xloadp outp 0 cap_cmim w=44.67u l=44.67u m=1
xloadn outn 0 cap_cmim w=44.67u l=44.67u m=1

* settled common mode, with Cc and Cs holding vcm - vbn (about 0.55 V)
.ic v(outp)=1.5 v(outn)=1.5 v(xca.xcore.inp)=1.5 v(xca.xcore.inm)=1.5
.ic v(xca.sump)=1.25 v(xca.sumn)=1.25 v(xca.xcore.vcmfb)=0.95
.ic v(xca.xcore.csap)=1.5 v(xca.xcore.csan)=1.5 v(xca.xcore.csbp)=0.95 v(xca.xcore.csbn)=0.95

.control
save outp outn
tran 0.2n 5.8u 0 1n

* The output at the end of the third sense phase is multiplied by the sense
* feedback factor (0.10) to refer it to the OTA input.
let vd = v(outp)-v(outn)
meas tran vout find vd at=5699n
let offset_uv = vout * 0.1 * 1e6
let offset_out_mv = vout * 1e3
echo "offset_uv = $&offset_uv"
echo "offset_out_mv = $&offset_out_mv"
.endc
.end
