* charge amplifier output offset with the MIM capacitors' mismatch alone
.include bench/offset.sp

* MOS mismatch off. The spread is tiny rather than zero because ngspice draws no number for a zero spread, and
* every capacitor would then get another sample's draw than in the full run.
.param sg13g2_hv_nmos_delvto_mm=1e-15 sg13g2_hv_nmos_factuo_mm=1e-15 sg13g2_hv_nmos_dw_mm=1e-15 sg13g2_hv_nmos_dl_mm=1e-15
.param sg13g2_hv_pmos_delvto_mm=1e-15 sg13g2_hv_pmos_factuo_mm=1e-15 sg13g2_hv_pmos_dw_mm=1e-15 sg13g2_hv_pmos_dl_mm=1e-15
.end
