* Integrator fed from a bench source through the charge amplifier's output resistance, its output loaded as by
* the comparator's I pair. The stage and its phase logic are named as in the macro, so that the loop bench's state
* lines apply.
.subckt blocks_integrator in_p in_n vdd vcm phi_fb phi_rst phi_sns phi_tr ki1 ki0 p_only
rin_p in_p ia_p 1k
rin_n in_n ia_n 1k
iib_i ib_i 0 10u
rib_i ib_i 0 10meg
xph phi_fb phi_rst phi_sns phi_tr snsd snsdb az tr trb q qb vdd 0 phase_logic
xi ia_p ia_n i_p i_n ki1 ki0 p_only vcm ib_i phi_fb phi_rst snsd snsdb az tr trb vdd 0 i_stage
cload_p i_p 0 20f
cload_n i_n 0 20f
.ends blocks_integrator
