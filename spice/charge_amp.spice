* Charge amplifier: sense network around the CDS folded-cascode core
.subckt charge_amp ep en cref outp outn vcmi vcm ib phi_fb phi_rst phi_sns vdd vss
xnet ep en cref sump sumn outp outn vcmi phi_rst phi_sns vdd vss ca_network
* The core's feedback taps join its outputs here. The stability testbench keeps them apart to break every loop.
xcore sump sumn outp outn outp outn vcm ib phi_fb phi_rst vdd vss ca_core
.ends charge_amp
