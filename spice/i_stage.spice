* Integral stage: auto-zeroed SC integrator with output clamp
.subckt i_stage inp inn outp outn ki1 ki0 p_only vcm ib phi_fb phi_rst phi_sns phi_tr vdd vss
xamp sumn sump outp outn cmc cmc vcm ib phi_fb phi_rst vdd vss ota_fc
xnet inp inn sump sumn outp outn ki1 ki0 p_only vcm phi_fb phi_sns phi_tr vdd vss i_network
.ends i_stage
