* Charge amplifier in its macro surroundings: the real feedback switches, a sensor of fixed capacitors behind its
* pads, the P stage and integrator as its sampling load at the loop bench's codes. Instances and nets carry
* their names in the macro, so that the loop bench's state lines apply under xdut. The bit comes from the bench.
.subckt blocks_sense bit_drive bitb_drive vdd vrl vcmi vcm phi_fb phi_rst phi_sns phi_tr kp1 kp0 ki1 ki0 p_only
+ csense_p=3p csense_n=3p
rbit bit_drive bit 200
rbitb bitb_drive bitb 200
xfb bit bitb ep en pm cref phi_fb phi_rst phi_sns vrl vdd 0 fb_switches

* sensor behind its pads
xpad_ep ep ep_s bench_pad
xpad_en en en_s bench_pad
xpad_pm pm pm_s bench_pad
csense_p ep_s pm_s {csense_p}
csense_n en_s pm_s {csense_n}

* bias currents
iib_ca ib_ca 0 10u
rib_ca ib_ca 0 10meg
iib_p ib_p 0 10u
rib_p ib_p 0 10meg
iib_i ib_i 0 10u
rib_i ib_i 0 10meg

xca ep en cref ca_p ca_n vcmi vcm ib_ca phi_fb phi_rst phi_sns vdd 0 charge_amp
xph phi_fb phi_rst phi_sns phi_tr snsd snsdb az tr trb q qb vdd 0 phase_logic
xp ca_p ca_n p_p p_n kp1 kp0 vcm ib_p phi_fb phi_rst snsd snsdb az tr trb q qb vdd 0 p_stage
xi ca_p ca_n i_p i_n ki1 ki0 p_only vcm ib_i phi_fb phi_rst snsd snsdb az tr trb vdd 0 i_stage
.ends blocks_sense
