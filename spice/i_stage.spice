* Integral stage: auto-zeroed SC integrator with output clamp
.subckt i_stage inp inn outp outn ki1 ki0 p_only vcm ib phi_fb phi_rst snsd snsdb az tr trb vdd vss
xamp sumn sump outp outn cmc cmc vcm ib phi_fb phi_rst vdd vss ota_fc
xnet inp inn ki1 ki0 p_only vcm snsd snsdb az tr trb sump sumn outp outn vdd vss i_network
.ends i_stage
