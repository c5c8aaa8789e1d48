* P stage, integrator and comparator as in the macro, each stage fed from its own bench source through the
* charge amplifier's output resistance. The feedback switches load bit and bitb, with their electrode loads
* lumped. Instances and nets carry their names in the macro, so that the loop bench's state lines apply
* under xdut.
.subckt blocks_stages pin_p pin_n iin_p iin_n vdd vddd vrl vcm phi_fb phi_rst phi_sns phi_tr phi_cmp
+ kp1 kp0 ki1 ki0 p_only
rpin_p pin_p pa_p 1k
rpin_n pin_n pa_n 1k
riin_p iin_p ia_p 1k
riin_n iin_n ia_n 1k

* bias currents
iib_p ib_p 0 10u
rib_p ib_p 0 10meg
iib_i ib_i 0 10u
rib_i ib_i 0 10meg

xph phi_fb phi_rst phi_sns phi_tr snsd snsdb az tr trb q qb vdd 0 phase_logic
xp pa_p pa_n p_p p_n kp1 kp0 vcm ib_p phi_fb phi_rst snsd snsdb az tr trb q qb vdd 0 p_stage
xi ia_p ia_n i_p i_n ki1 ki0 p_only vcm ib_i phi_fb phi_rst snsd snsdb az tr trb vdd 0 i_stage
xcmp p_p p_n i_p i_n bit bitb bs phi_cmp vdd vddd 0 comparator
cbs bs 0 5f

* feedback switches with the sensor, pad and Cref loads lumped
xfb bit bitb ep en pm cref phi_fb phi_rst phi_sns vrl vdd 0 fb_switches
cep ep 0 4p
cen en 0 4p
cpm pm 0 7p
ccref cref 0 6p
.ends blocks_stages
