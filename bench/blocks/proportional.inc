* P stage fed from a bench source through the charge amplifier's output resistance, its output loaded as by
* the comparator's P pair. The stage and its phase logic are named as in the macro, so that the loop bench's state
* lines apply.
.subckt blocks_proportional in_p in_n vdd vcm phi_fb phi_rst phi_sns phi_tr kp1 kp0
rin_p in_p pa_p 1k
rin_n in_n pa_n 1k
iib_p ib_p 0 10u
rib_p ib_p 0 10meg
xph phi_fb phi_rst phi_sns phi_tr snsd snsdb az tr trb q qb vdd 0 phase_logic
xp pa_p pa_n p_p p_n kp1 kp0 vcm ib_p phi_fb phi_rst snsd snsdb az tr trb q qb vdd 0 p_stage
cload_p p_p 0 20f
cload_n p_n 0 20f
.ends blocks_proportional
