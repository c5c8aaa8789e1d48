* Proportional stage: offset-compensated SC amplifier with a one-sample lead
.subckt p_stage inp inn outp outn kp1 kp0 vcm ib phi_fb phi_rst snsd snsdb az tr trb q qb vdd vss
xamp sumn sump outp outn cmc cmc vcm ib phi_fb phi_rst vdd vss ota_fc
xpos inp inn kp1 kp0 vcm snsd snsdb az tr trb q qb sump outp vdd vss p_half
xneg inn inp kp1 kp0 vcm snsd snsdb az tr trb q qb sumn outn vdd vss p_half
.ends p_stage
