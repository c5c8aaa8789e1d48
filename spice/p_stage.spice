* Proportional stage: offset-compensated SC amplifier with a one-sample lead
.subckt p_stage inp inn outp outn kp1 kp0 vcm ib phi_fb phi_rst phi_sns phi_tr vdd vss
xamp sumn sump outp outn cmc cmc vcm ib phi_fb phi_rst vdd vss ota_fc
xnet inp inn sump sumn outp outn kp1 kp0 vcm phi_fb phi_rst phi_sns phi_tr vdd vss p_network
.ends p_stage
