charge amplifier OTA noise in hold, referred to the summing nodes
.include bench/clocks.inc

* supplies and references
vdd vdd 0 {vdd}
vrl vrl 0 {vrail}
vcmi vcmi 0 {vrail/2}
vcm vcm 0 1.5
iib ib 0 10u
rib ib 0 10meg

* hold: phi_fb high, electrodes driven for bit 1, pm and Cref plates low
vfb phi_fb 0 {vdd}
vrst phi_rst 0 0
vsns phi_sns 0 0
rpm pm 0 200
rcref cref 0 200
rep ep vrl 200
ren en 0 200

xpadp ep epb bench_pad
xpadn en enb bench_pad
xpadm pm pmb bench_pad
csenp epb pmb 3p
csenn enb pmb 3p

* differential test source in series with the CDS capacitors on their summing-node side
vin vin 0 dc 0 ac 1
ebrkp sumpc sump vin 0 0.5
ebrkn sumnc sumn vin 0 -0.5
xcore sumpc sumnc outp outn outp outn vcm ib phi_fb phi_rst vdd 0 ca_core
xnet ep en cref sump sumn outp outn vcmi phi_rst phi_sns vdd 0 ca_network
cloadp outp 0 0.1p
cloadn outn 0 0.1p

* DC paths for the floating switched-capacitor nodes
lsump sump vcmi 1e9
lsumn sumn vcmi 1e9
lgatep xcore.inm outp 1e9
lgaten xcore.inp outn 1e9
bcmfb cmfbdc 0 v=(v(outp)+v(outn))/2-v(vcm)+v(xcore.vbn)
lcmfb xcore.vcmfb cmfbdc 1e9

.control
noise v(outp,outn) vin dec 10 1k 100meg 1
setplot noise1
let f = real(frequency)
let vn_100k_nv = inoise_spectrum[20] * 1e9
let vn_1m_nv = inoise_spectrum[30] * 1e9
let vn_10k_nv = inoise_spectrum[10] * 1e9
let f_check = f[20]
echo "noise_check_frequency = $&f_check"
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_1m_nv = $&vn_1m_nv"
.endc
.end
