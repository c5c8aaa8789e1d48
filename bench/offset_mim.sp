* charge amplifier output offset with the MIM capacitors' mismatch alone
.include bench/offset.sp

* MOS mismatch off. The spread is tiny rather than zero because ngspice draws no number for a zero spread, and
* every capacitor would then get another sample's draw than in the full run.
.param sg13g2_hv_nmos_delvto_mm=1e-15 sg13g2_hv_nmos_factuo_mm=1e-15 sg13g2_hv_nmos_dw_mm=1e-15 sg13g2_hv_nmos_dl_mm=1e-15
.param sg13g2_hv_pmos_delvto_mm=1e-15 sg13g2_hv_pmos_factuo_mm=1e-15 sg13g2_hv_pmos_dw_mm=1e-15 sg13g2_hv_pmos_dl_mm=1e-15

* drawn Cref and Cint of this sample, P side less N side
.control
let cref_diff = @c.xca.xnet.xc3.c1[capacitance] - @c.xca.xnet.xc4.c1[capacitance]
let cint_diff = @c.xca.xnet.xc1.c1[capacitance] - @c.xca.xnet.xc2.c1[capacitance]
let cint = @c.xca.xnet.xc1.c1[capacitance]
let cref_diff_af = cref_diff * 1e18
let cint_diff_af = cint_diff * 1e18
let cint_ff = cint * 1e15
echo "cref_diff_af = $&cref_diff_af"
echo "cint_diff_af = $&cint_diff_af"
echo "cint_ff = $&cint_ff"
.endc
.end
