* donforcebalance: force-feedback accelerometer readout macro

.subckt donforcebalance vdd vss vrail vddd iref phi_fb phi_rst phi_sns phi_tr phi_cmp
+ kp1 kp0 ki1 ki0 p_only ep en pm bs

xbias iref ib_ca ib_p ib_i vcm vcmi vrail vdd vss bias

* sense
xca ep en cref ca_p ca_n vcmi vcm ib_ca phi_fb phi_rst phi_sns vdd vss charge_amp

* proportional and integral paths, one phase logic for both
xph phi_fb phi_rst phi_sns phi_tr snsd snsdb az tr trb q qb vdd vss phase_logic
xp ca_p ca_n p_p p_n kp1 kp0 vcm ib_p phi_fb phi_rst snsd snsdb az tr trb q qb vdd vss p_stage
xi ca_p ca_n i_p i_n ki1 ki0 p_only vcm ib_i phi_fb phi_rst snsd snsdb az tr trb vdd vss i_stage

* decision and feedback
xcmp p_p p_n i_p i_n bit bitb bs phi_cmp vdd vddd vss comparator
xfb bit bitb ep en pm cref phi_fb phi_rst phi_sns vrail vdd vss fb_switches

.ends donforcebalance
