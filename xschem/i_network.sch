v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 160 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 720 0 0 {name=p2 lab=inn}
C {iopin.sym} 2900 100 0 0 {name=p3 lab=sump}
C {iopin.sym} 2900 660 0 0 {name=p4 lab=sumn}
C {iopin.sym} 3640 380 0 0 {name=p5 lab=outp}
C {iopin.sym} 3640 940 0 0 {name=p6 lab=outn}
C {ipin.sym} -120 2160 0 0 {name=p7 lab=ki1}
C {ipin.sym} -120 2120 0 0 {name=p8 lab=ki0}
C {ipin.sym} -120 2200 0 0 {name=p9 lab=p_only}
C {ipin.sym} -120 2240 0 0 {name=p10 lab=vcm}
C {ipin.sym} -120 2040 0 0 {name=p11 lab=phi_fb}
C {ipin.sym} -120 2000 0 0 {name=p12 lab=phi_sns}
C {ipin.sym} -120 2080 0 0 {name=p13 lab=phi_tr}
C {iopin.sym} -120 1280 0 1 {name=p14 lab=vdd}
C {iopin.sym} -120 1700 0 1 {name=p15 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1340 0 0 {name=MX1PA l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1430 0 1 {name=MX1PB l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1550 0 0 {name=MX1NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1550 0 1 {name=MX1NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 1360 2 1 {name=CX1M model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1340 0 1 {name=MX2PA l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 1430 0 0 {name=MX2PB l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1550 0 1 {name=MX2NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1550 0 0 {name=MX2NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1980 1360 2 0 {name=CX2M model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 1520 0 0 {name=CLX model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2360 1520 0 0 {name=CLXB model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1430 0 0 {name=MD1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1550 0 0 {name=MD1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1430 0 0 {name=MD2P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1550 0 0 {name=MD2N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1430 0 0 {name=MD3P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1550 0 0 {name=MD3N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1430 0 0 {name=MD4P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1550 0 0 {name=MD4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 1340 0 0 {name=MAZPA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 1340 0 0 {name=MAZPB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 1450 0 0 {name=MAZPC l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 1560 0 0 {name=MAZNA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 1650 0 0 {name=MAZNB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1560 0 1 {name=MAZNC l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3140 1420 0 0 {name=CAZM1 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3140 1630 0 0 {name=CAZN model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1960 0 0 {name=MT1PA l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2050 0 1 {name=MT1PB l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2170 0 0 {name=MT1NA l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 2170 0 1 {name=MT1NB l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 1980 2 1 {name=CT1M model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1960 0 1 {name=MT2PA l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2050 0 0 {name=MT2PB l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 2170 0 1 {name=MT2NA l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2170 0 0 {name=MT2NB l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 1980 2 0 {name=CT2M model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 2140 0 0 {name=CLTR model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 2140 0 0 {name=CLTRB model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MSPN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 1 {name=MSPP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 380 0 0 {name=MRP l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 240 0 0 {name=C3P0 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 240 0 0 {name=C3P1 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 240 0 0 {name=C3P2 model=cap_cmim w=2.776e-6 l=2.776e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 150 2 1 {name=MEP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 150 2 1 {name=MEP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 160 0 0 {name=C4P model=cap_cmim w=51.586e-6 l=51.586e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 290 0 0 {name=MTPN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 290 0 1 {name=MTPP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 300 0 0 {name=MUPN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 300 0 0 {name=MUPP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 160 0 0 {name=MZP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 160 2 1 {name=MCP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2820 160 0 0 {name=CWP1 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 280 0 0 {name=CWP2 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3000 440 0 0 {name=CWP3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 440 0 0 {name=CLP model=cap_cmim w=8.112e-6 l=8.112e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 780 0 0 {name=MSNN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 780 0 1 {name=MSNP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 940 0 0 {name=MRN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 800 0 0 {name=C3N0 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 800 0 0 {name=C3N1 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C3N2 model=cap_cmim w=2.776e-6 l=2.776e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 710 2 1 {name=MEN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 710 2 1 {name=MEN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 720 0 0 {name=C4N model=cap_cmim w=51.586e-6 l=51.586e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 850 0 0 {name=MTNN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 850 0 1 {name=MTNP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 860 0 0 {name=MUNN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 860 0 0 {name=MUNP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 720 0 0 {name=MZN l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 720 2 1 {name=MCN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2820 720 0 0 {name=CWN1 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 840 0 0 {name=CWN2 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3000 1000 0 0 {name=CWN3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 1000 0 0 {name=CLN model=cap_cmim w=8.112e-6 l=8.112e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 620 0 0 {name=MKP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 620 2 0 {name=MKN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {i_network, integrator capacitor network, switches and phase logic} 0 -120 0 0 0.4 0.4 {}
N 60 160 500 160 {lab=inp}
N 220 190 220 160 {lab=inp}
N 500 190 500 160 {lab=inp}
N 220 250 220 300 {lab=ap}
N 220 300 1200 300 {lab=ap}
N 500 250 500 300 {lab=ap}
C {lab_wire.sym} 300 300 0 0 {name=l1 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 220 0 0 {name=l2 sig_type=std_logic lab=snsd}
C {lab_pin.sym} 540 220 0 1 {name=l3 sig_type=std_logic lab=snsdb}
N 220 220 300 220 {lab=vss}
C {lab_pin.sym} 300 220 0 1 {name=l4 sig_type=std_logic lab=vss}
N 500 220 420 220 {lab=vdd}
C {lab_pin.sym} 420 220 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 600 350 600 300 {lab=ap}
N 600 410 600 430 {lab=vcm}
N 600 430 640 430 {lab=vcm}
C {lab_pin.sym} 640 430 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 560 380 0 0 {name=l7 sig_type=std_logic lab=tr}
N 600 380 680 380 {lab=vss}
C {lab_pin.sym} 680 380 0 1 {name=l8 sig_type=std_logic lab=vss}
N 760 270 760 300 {lab=ap}
N 760 210 760 100 {lab=sump}
N 980 270 980 300 {lab=ap}
N 980 120 980 100 {lab=sump}
N 980 180 980 210 {lab=t1p}
C {lab_pin.sym} 940 150 0 0 {name=l9 sig_type=std_logic lab=ki0}
N 980 150 1040 150 {lab=vss}
C {lab_pin.sym} 1040 150 0 1 {name=l10 sig_type=std_logic lab=vss}
N 1200 270 1200 300 {lab=ap}
N 1200 120 1200 100 {lab=sump}
N 1200 180 1200 210 {lab=t2p}
C {lab_pin.sym} 1160 150 0 0 {name=l11 sig_type=std_logic lab=ki1}
N 1200 150 1260 150 {lab=vss}
C {lab_pin.sym} 1260 150 0 1 {name=l12 sig_type=std_logic lab=vss}
N 760 100 2900 100 {lab=sump}
C {lab_wire.sym} 860 100 0 0 {name=l13 sig_type=std_logic lab=sump}
N 1400 130 1400 100 {lab=sump}
N 1400 190 1400 220 {lab=bp}
N 1400 220 2500 220 {lab=bp}
C {lab_pin.sym} 1360 160 0 0 {name=l14 sig_type=std_logic lab=p_only}
N 1400 160 1460 160 {lab=vss}
C {lab_pin.sym} 1460 160 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1580 130 1580 100 {lab=sump}
N 1580 190 1580 220 {lab=bp}
C {lab_wire.sym} 1800 220 0 0 {name=l16 sig_type=std_logic lab=bp}
N 1500 220 1500 250 {lab=bp}
C {lab_pin.sym} 1500 310 3 0 {name=l17 sig_type=std_logic lab=vss}
N 1780 270 1780 220 {lab=bp}
N 1780 330 1780 350 {lab=bp}
N 1780 350 1680 350 {lab=bp}
N 1680 350 1680 220 {lab=bp}
C {lab_pin.sym} 1740 300 0 0 {name=l18 sig_type=std_logic lab=trb}
N 1780 300 1860 300 {lab=vss}
C {lab_pin.sym} 1860 300 0 1 {name=l19 sig_type=std_logic lab=vss}
N 2040 270 2040 220 {lab=bp}
N 2040 330 2040 350 {lab=bp}
N 2040 350 1940 350 {lab=bp}
N 1940 350 1940 220 {lab=bp}
C {lab_pin.sym} 2000 300 0 0 {name=l20 sig_type=std_logic lab=tr}
N 2040 300 2120 300 {lab=vdd}
C {lab_pin.sym} 2120 300 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 2260 260 2260 220 {lab=bp}
N 2500 260 2500 220 {lab=bp}
N 2260 320 2260 380 {lab=outp}
N 2260 380 3640 380 {lab=outp}
N 2500 320 2500 380 {lab=outp}
C {lab_pin.sym} 2220 290 0 0 {name=l22 sig_type=std_logic lab=tr}
C {lab_pin.sym} 2540 290 0 1 {name=l23 sig_type=std_logic lab=trb}
N 2260 290 2320 290 {lab=vss}
C {lab_pin.sym} 2320 290 0 1 {name=l24 sig_type=std_logic lab=vss}
N 2500 290 2440 290 {lab=vdd}
C {lab_pin.sym} 2440 290 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 2680 130 2680 100 {lab=sump}
N 2680 190 2680 380 {lab=outp}
C {lab_pin.sym} 2640 160 0 0 {name=l26 sig_type=std_logic lab=az}
N 2680 160 2740 160 {lab=vss}
C {lab_pin.sym} 2740 160 0 1 {name=l27 sig_type=std_logic lab=vss}
N 2820 100 2820 130 {lab=sump}
C {lab_pin.sym} 2820 190 3 0 {name=l28 sig_type=std_logic lab=vss}
N 2800 380 2800 410 {lab=outp}
C {lab_pin.sym} 2800 470 3 0 {name=l29 sig_type=std_logic lab=vss}
N 3000 380 3000 410 {lab=outp}
C {lab_pin.sym} 3000 470 3 0 {name=l30 sig_type=std_logic lab=vss}
N 60 720 500 720 {lab=inn}
N 220 750 220 720 {lab=inn}
N 500 750 500 720 {lab=inn}
N 220 810 220 860 {lab=an}
N 220 860 1200 860 {lab=an}
N 500 810 500 860 {lab=an}
C {lab_wire.sym} 300 860 0 0 {name=l31 sig_type=std_logic lab=an}
C {lab_pin.sym} 180 780 0 0 {name=l32 sig_type=std_logic lab=snsd}
C {lab_pin.sym} 540 780 0 1 {name=l33 sig_type=std_logic lab=snsdb}
N 220 780 300 780 {lab=vss}
C {lab_pin.sym} 300 780 0 1 {name=l34 sig_type=std_logic lab=vss}
N 500 780 420 780 {lab=vdd}
C {lab_pin.sym} 420 780 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 600 910 600 860 {lab=an}
N 600 970 600 990 {lab=vcm}
N 600 990 640 990 {lab=vcm}
C {lab_pin.sym} 640 990 0 1 {name=l36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 560 940 0 0 {name=l37 sig_type=std_logic lab=tr}
N 600 940 680 940 {lab=vss}
C {lab_pin.sym} 680 940 0 1 {name=l38 sig_type=std_logic lab=vss}
N 760 830 760 860 {lab=an}
N 760 770 760 660 {lab=sumn}
N 980 830 980 860 {lab=an}
N 980 680 980 660 {lab=sumn}
N 980 740 980 770 {lab=t1n}
C {lab_pin.sym} 940 710 0 0 {name=l39 sig_type=std_logic lab=ki0}
N 980 710 1040 710 {lab=vss}
C {lab_pin.sym} 1040 710 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1200 830 1200 860 {lab=an}
N 1200 680 1200 660 {lab=sumn}
N 1200 740 1200 770 {lab=t2n}
C {lab_pin.sym} 1160 710 0 0 {name=l41 sig_type=std_logic lab=ki1}
N 1200 710 1260 710 {lab=vss}
C {lab_pin.sym} 1260 710 0 1 {name=l42 sig_type=std_logic lab=vss}
N 760 660 2900 660 {lab=sumn}
C {lab_wire.sym} 860 660 0 0 {name=l43 sig_type=std_logic lab=sumn}
N 1400 690 1400 660 {lab=sumn}
N 1400 750 1400 780 {lab=bn}
N 1400 780 2500 780 {lab=bn}
C {lab_pin.sym} 1360 720 0 0 {name=l44 sig_type=std_logic lab=p_only}
N 1400 720 1460 720 {lab=vss}
C {lab_pin.sym} 1460 720 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1580 690 1580 660 {lab=sumn}
N 1580 750 1580 780 {lab=bn}
C {lab_wire.sym} 1800 780 0 0 {name=l46 sig_type=std_logic lab=bn}
N 1500 780 1500 810 {lab=bn}
C {lab_pin.sym} 1500 870 3 0 {name=l47 sig_type=std_logic lab=vss}
N 1780 830 1780 780 {lab=bn}
N 1780 890 1780 910 {lab=bn}
N 1780 910 1680 910 {lab=bn}
N 1680 910 1680 780 {lab=bn}
C {lab_pin.sym} 1740 860 0 0 {name=l48 sig_type=std_logic lab=trb}
N 1780 860 1860 860 {lab=vss}
C {lab_pin.sym} 1860 860 0 1 {name=l49 sig_type=std_logic lab=vss}
N 2040 830 2040 780 {lab=bn}
N 2040 890 2040 910 {lab=bn}
N 2040 910 1940 910 {lab=bn}
N 1940 910 1940 780 {lab=bn}
C {lab_pin.sym} 2000 860 0 0 {name=l50 sig_type=std_logic lab=tr}
N 2040 860 2120 860 {lab=vdd}
C {lab_pin.sym} 2120 860 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 2260 820 2260 780 {lab=bn}
N 2500 820 2500 780 {lab=bn}
N 2260 880 2260 940 {lab=outn}
N 2260 940 3640 940 {lab=outn}
N 2500 880 2500 940 {lab=outn}
C {lab_pin.sym} 2220 850 0 0 {name=l52 sig_type=std_logic lab=tr}
C {lab_pin.sym} 2540 850 0 1 {name=l53 sig_type=std_logic lab=trb}
N 2260 850 2320 850 {lab=vss}
C {lab_pin.sym} 2320 850 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2500 850 2440 850 {lab=vdd}
C {lab_pin.sym} 2440 850 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 2680 690 2680 660 {lab=sumn}
N 2680 750 2680 940 {lab=outn}
C {lab_pin.sym} 2640 720 0 0 {name=l56 sig_type=std_logic lab=az}
N 2680 720 2740 720 {lab=vss}
C {lab_pin.sym} 2740 720 0 1 {name=l57 sig_type=std_logic lab=vss}
N 2820 660 2820 690 {lab=sumn}
C {lab_pin.sym} 2820 750 3 0 {name=l58 sig_type=std_logic lab=vss}
N 2800 940 2800 970 {lab=outn}
C {lab_pin.sym} 2800 1030 3 0 {name=l59 sig_type=std_logic lab=vss}
N 3000 940 3000 970 {lab=outn}
C {lab_pin.sym} 3000 1030 3 0 {name=l60 sig_type=std_logic lab=vss}
T {P half} 0 40 0 0 0.25 0.25 {}
T {N half, as the P half} 0 600 0 0 0.25 0.25 {}
T {sampling gate tracks the charge} 20 250 0 0 0.2 0.2 {}
T {amplifier in phi_sns, P twice N} 20 270 0 0 0.2 0.2 {}
T {C3 bank of 6, 6 and 12 fF} 700 30 0 0 0.25 0.25 {}
T {6 fF is about a 2 um square,} 760 330 0 0 0.2 0.2 {}
T {above the MIM minimum} 760 350 0 0 0.2 0.2 {}
T {C4 of 4 pF floats in auto-zero} 1540 30 0 0 0.2 0.2 {}
T {and keeps the integral} 1540 50 0 0 0.2 0.2 {}
T {P-only mode shorts C4} 1220 60 0 0 0.2 0.2 {}
T {half-size dummies take back the channel} 1700 410 0 0 0.2 0.2 {}
T {charge that the switch leaves on C4} 1700 430 0 0 0.2 0.2 {}
T {small, to keep its leakage} 2240 410 0 0 0.2 0.2 {}
T {off the held C4 charge} 2240 430 0 0 0.2 0.2 {}
T {load cap keeps the margin in the} 2830 490 0 0 0.2 0.2 {}
T {near unity-gain integrate phase} 2830 510 0 0 0.2 0.2 {}
N 3220 590 3220 380 {lab=outp}
N 3220 650 3220 940 {lab=outn}
N 3480 590 3480 380 {lab=outp}
N 3480 650 3480 940 {lab=outn}
N 3180 620 3160 620 {lab=outp}
N 3160 620 3160 560 {lab=outp}
N 3160 560 3220 560 {lab=outp}
N 3520 620 3540 620 {lab=outn}
N 3540 620 3540 680 {lab=outn}
N 3540 680 3480 680 {lab=outn}
N 3220 620 3280 620 {lab=vss}
C {lab_pin.sym} 3280 620 0 1 {name=l61 sig_type=std_logic lab=vss}
N 3480 620 3420 620 {lab=vss}
C {lab_pin.sym} 3420 620 0 0 {name=l62 sig_type=std_logic lab=vss}
T {diode pair clamps the output} 3240 440 0 0 0.2 0.2 {}
T {near +-1 V differential} 3240 460 0 0 0.2 0.2 {}
T {phase logic} -200 1130 0 0 0.3 0.3 {}
N -40 1280 3400 1280 {lab=vdd}
N -40 1700 3400 1700 {lab=vss}
N -120 1280 -40 1280 {lab=vdd}
N -120 1700 -40 1700 {lab=vss}
N -120 2000 -40 2000 {lab=phi_sns}
C {lab_pin.sym} -40 2000 0 1 {name=l63 sig_type=std_logic lab=phi_sns}
N -120 2040 -40 2040 {lab=phi_fb}
C {lab_pin.sym} -40 2040 0 1 {name=l64 sig_type=std_logic lab=phi_fb}
N -120 2080 -40 2080 {lab=phi_tr}
C {lab_pin.sym} -40 2080 0 1 {name=l65 sig_type=std_logic lab=phi_tr}
N -120 2120 -40 2120 {lab=ki0}
C {lab_pin.sym} -40 2120 0 1 {name=l66 sig_type=std_logic lab=ki0}
N -120 2160 -40 2160 {lab=ki1}
C {lab_pin.sym} -40 2160 0 1 {name=l67 sig_type=std_logic lab=ki1}
N -120 2200 -40 2200 {lab=p_only}
C {lab_pin.sym} -40 2200 0 1 {name=l68 sig_type=std_logic lab=p_only}
N -120 2240 -40 2240 {lab=vcm}
C {lab_pin.sym} -40 2240 0 1 {name=l69 sig_type=std_logic lab=vcm}
T {sampling delay} 100 1190 0 0 0.25 0.25 {}
N 140 1400 140 1280 {lab=vdd}
N 140 1580 140 1700 {lab=vss}
N 140 1460 140 1490 {lab=snsb}
N 140 1490 140 1520 {lab=snsb}
N 100 1430 80 1430 {lab=phi_sns}
N 80 1430 80 1550 {lab=phi_sns}
N 80 1550 100 1550 {lab=phi_sns}
N 140 1430 140 1400 {lab=vdd}
N 140 1550 140 1580 {lab=vss}
N 360 1400 360 1280 {lab=vdd}
N 360 1580 360 1700 {lab=vss}
N 360 1460 360 1490 {lab=sd2}
N 360 1490 360 1520 {lab=sd2}
N 320 1430 300 1430 {lab=snsb}
N 300 1430 300 1550 {lab=snsb}
N 300 1550 320 1550 {lab=snsb}
N 360 1430 360 1400 {lab=vdd}
N 360 1550 360 1580 {lab=vss}
N 580 1400 580 1280 {lab=vdd}
N 580 1580 580 1700 {lab=vss}
N 580 1460 580 1490 {lab=snsdb}
N 580 1490 580 1520 {lab=snsdb}
N 540 1430 520 1430 {lab=sd2}
N 520 1430 520 1550 {lab=sd2}
N 520 1550 540 1550 {lab=sd2}
N 580 1430 580 1400 {lab=vdd}
N 580 1550 580 1580 {lab=vss}
N 800 1400 800 1280 {lab=vdd}
N 800 1580 800 1700 {lab=vss}
N 800 1460 800 1490 {lab=snsd}
N 800 1490 800 1520 {lab=snsd}
N 760 1430 740 1430 {lab=snsdb}
N 740 1430 740 1550 {lab=snsdb}
N 740 1550 760 1550 {lab=snsdb}
N 800 1430 800 1400 {lab=vdd}
N 800 1550 800 1580 {lab=vss}
C {lab_pin.sym} 80 1490 0 0 {name=l70 sig_type=std_logic lab=phi_sns}
N 140 1490 300 1490 {lab=snsb}
C {lab_wire.sym} 240 1490 0 0 {name=l71 sig_type=std_logic lab=snsb}
N 360 1490 520 1490 {lab=sd2}
C {lab_wire.sym} 460 1490 0 0 {name=l72 sig_type=std_logic lab=sd2}
N 580 1490 740 1490 {lab=snsdb}
C {lab_wire.sym} 680 1490 0 0 {name=l73 sig_type=std_logic lab=snsdb}
N 800 1490 880 1490 {lab=snsd}
C {lab_pin.sym} 880 1490 0 1 {name=l74 sig_type=std_logic lab=snsd}
N 640 1490 640 1390 {lab=snsdb}
N 640 1390 680 1390 {lab=snsdb}
C {lab_pin.sym} 680 1390 0 1 {name=l75 sig_type=std_logic lab=snsdb}
T {slow pair delays the} 340 1730 0 0 0.2 0.2 {}
T {sampling switches} 340 1750 0 0 0.2 0.2 {}
T {auto-zero ends at the fall of phi_sns, before} 100 1220 0 0 0.2 0.2 {}
T {the delayed sampling switches open} 100 1240 0 0 0.2 0.2 {}
T {sense latch, x set in phi_sns and cleared in phi_fb} 1200 1230 0 0 0.25 0.25 {}
N 1420 1310 1420 1280 {lab=vdd}
N 1420 1370 1420 1400 {lab=x1_m}
N 1420 1390 1580 1390 {lab=x1_m}
C {lab_pin.sym} 1580 1330 0 0 {name=l76 sig_type=std_logic lab=vss}
N 1420 1460 1420 1490 {lab=x}
N 1420 1490 1420 1520 {lab=x}
N 1420 1490 1640 1490 {lab=x}
N 1640 1490 1640 1520 {lab=x}
N 1420 1580 1420 1700 {lab=vss}
N 1640 1580 1640 1700 {lab=vss}
N 1460 1430 1700 1430 {lab=xb}
N 1700 1430 1700 1550 {lab=xb}
N 1700 1550 1680 1550 {lab=xb}
C {lab_pin.sym} 1380 1340 0 0 {name=l77 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 1380 1550 0 0 {name=l78 sig_type=std_logic lab=phi_fb}
N 1420 1340 1420 1310 {lab=vdd}
N 1420 1550 1420 1580 {lab=vss}
N 1640 1550 1640 1580 {lab=vss}
N 1420 1430 1360 1430 {lab=vdd}
C {lab_pin.sym} 1360 1430 0 0 {name=l79 sig_type=std_logic lab=vdd}
N 2140 1310 2140 1280 {lab=vdd}
N 2140 1370 2140 1400 {lab=x2_m}
N 2140 1390 1980 1390 {lab=x2_m}
C {lab_pin.sym} 1980 1330 0 1 {name=l80 sig_type=std_logic lab=vss}
N 2140 1460 2140 1490 {lab=xb}
N 2140 1490 2140 1520 {lab=xb}
N 2140 1490 1920 1490 {lab=xb}
N 1920 1490 1920 1520 {lab=xb}
N 2140 1580 2140 1700 {lab=vss}
N 1920 1580 1920 1700 {lab=vss}
N 2100 1430 1860 1430 {lab=x}
N 1860 1430 1860 1550 {lab=x}
N 1860 1550 1880 1550 {lab=x}
C {lab_pin.sym} 2180 1340 0 1 {name=l81 sig_type=std_logic lab=phi_sns}
C {lab_pin.sym} 2180 1550 0 1 {name=l82 sig_type=std_logic lab=phi_sns}
N 2140 1340 2140 1310 {lab=vdd}
N 2140 1550 2140 1580 {lab=vss}
N 1920 1550 1920 1580 {lab=vss}
N 2140 1430 2200 1430 {lab=vdd}
C {lab_pin.sym} 2200 1430 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1640 1490 1860 1490 {lab=x}
N 2060 1490 2060 1460 {lab=xb}
N 2060 1460 1700 1460 {lab=xb}
N 1420 1490 1140 1490 {lab=x}
N 1140 1490 1100 1490 {lab=x}
C {lab_pin.sym} 1100 1490 0 0 {name=l84 sig_type=std_logic lab=x}
C {lab_pin.sym} 1140 1550 3 0 {name=l85 sig_type=std_logic lab=vss}
N 2140 1490 2360 1490 {lab=xb}
N 2360 1490 2400 1490 {lab=xb}
C {lab_pin.sym} 2400 1490 0 1 {name=l86 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2360 1550 3 0 {name=l87 sig_type=std_logic lab=vss}
T {latch loads slow the flip, which the loop transient} 1200 1740 0 0 0.2 0.2 {}
T {Newton steps could not follow} 1200 1760 0 0 0.2 0.2 {}
T {the caps on the nodes between series devices hold them, as such a node alone} 1200 1790 0 0 0.2 0.2 {}
T {jumps rail to rail in a few ps} 1200 1810 0 0 0.2 0.2 {}
T {auto-zero gate, az = not (x and snsb or tr), so tr alone fixes a static transfer state} 2660 1230 0 0 0.25 0.25 {}
N 2780 1310 2780 1280 {lab=vdd}
N 2980 1310 2980 1280 {lab=vdd}
N 2780 1370 2780 1390 {lab=az_m}
N 2780 1390 2980 1390 {lab=az_m}
N 2980 1370 2980 1420 {lab=az_m}
N 2980 1480 2980 1530 {lab=az}
N 2980 1590 2980 1620 {lab=az_n}
N 2980 1680 2980 1700 {lab=vss}
N 2980 1500 3340 1500 {lab=az}
N 3340 1500 3340 1530 {lab=az}
N 3340 1590 3340 1700 {lab=vss}
N 3340 1500 3440 1500 {lab=az}
C {lab_pin.sym} 3440 1500 0 1 {name=l88 sig_type=std_logic lab=az}
C {lab_pin.sym} 2740 1340 0 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 2940 1340 0 0 {name=l90 sig_type=std_logic lab=snsb}
C {lab_pin.sym} 2940 1450 0 0 {name=l91 sig_type=std_logic lab=tr}
C {lab_pin.sym} 2940 1560 0 0 {name=l92 sig_type=std_logic lab=x}
C {lab_pin.sym} 2940 1650 0 0 {name=l93 sig_type=std_logic lab=snsb}
C {lab_pin.sym} 3380 1560 0 1 {name=l94 sig_type=std_logic lab=tr}
N 2780 1340 2780 1310 {lab=vdd}
N 2980 1340 2980 1310 {lab=vdd}
N 2980 1650 2980 1680 {lab=vss}
N 3340 1560 3340 1590 {lab=vss}
N 2980 1450 3020 1450 {lab=vdd}
C {lab_pin.sym} 3020 1450 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 2980 1560 3020 1560 {lab=vss}
C {lab_pin.sym} 3020 1560 0 1 {name=l96 sig_type=std_logic lab=vss}
N 2980 1390 3140 1390 {lab=az_m}
C {lab_pin.sym} 3140 1450 3 0 {name=l97 sig_type=std_logic lab=vss}
N 2980 1600 3140 1600 {lab=az_n}
C {lab_pin.sym} 3140 1660 3 0 {name=l98 sig_type=std_logic lab=vss}
N -40 1900 2200 1900 {lab=vdd}
N -40 2320 2200 2320 {lab=vss}
C {lab_pin.sym} -40 1900 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 2320 0 0 {name=l100 sig_type=std_logic lab=vss}
T {transfer latch, set by phi_tr and cleared by phi_fb} 560 1850 0 0 0.25 0.25 {}
N 780 1930 780 1900 {lab=vdd}
N 780 1990 780 2020 {lab=t1_m}
N 780 2010 940 2010 {lab=t1_m}
C {lab_pin.sym} 940 1950 0 0 {name=l101 sig_type=std_logic lab=vss}
N 780 2080 780 2110 {lab=tr}
N 780 2110 780 2140 {lab=tr}
N 780 2110 1000 2110 {lab=tr}
N 1000 2110 1000 2140 {lab=tr}
N 780 2200 780 2320 {lab=vss}
N 1000 2200 1000 2320 {lab=vss}
N 820 2050 1060 2050 {lab=trb}
N 1060 2050 1060 2170 {lab=trb}
N 1060 2170 1040 2170 {lab=trb}
C {lab_pin.sym} 740 1960 0 0 {name=l102 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 740 2170 0 0 {name=l103 sig_type=std_logic lab=phi_fb}
N 780 1960 780 1930 {lab=vdd}
N 780 2170 780 2200 {lab=vss}
N 1000 2170 1000 2200 {lab=vss}
N 780 2050 720 2050 {lab=vdd}
C {lab_pin.sym} 720 2050 0 0 {name=l104 sig_type=std_logic lab=vdd}
N 1500 1930 1500 1900 {lab=vdd}
N 1500 1990 1500 2020 {lab=t2_m}
N 1500 2010 1340 2010 {lab=t2_m}
C {lab_pin.sym} 1340 1950 0 1 {name=l105 sig_type=std_logic lab=vss}
N 1500 2080 1500 2110 {lab=trb}
N 1500 2110 1500 2140 {lab=trb}
N 1500 2110 1280 2110 {lab=trb}
N 1280 2110 1280 2140 {lab=trb}
N 1500 2200 1500 2320 {lab=vss}
N 1280 2200 1280 2320 {lab=vss}
N 1460 2050 1220 2050 {lab=tr}
N 1220 2050 1220 2170 {lab=tr}
N 1220 2170 1240 2170 {lab=tr}
C {lab_pin.sym} 1540 1960 0 1 {name=l106 sig_type=std_logic lab=phi_tr}
C {lab_pin.sym} 1540 2170 0 1 {name=l107 sig_type=std_logic lab=phi_tr}
N 1500 1960 1500 1930 {lab=vdd}
N 1500 2170 1500 2200 {lab=vss}
N 1280 2170 1280 2200 {lab=vss}
N 1500 2050 1560 2050 {lab=vdd}
C {lab_pin.sym} 1560 2050 0 1 {name=l108 sig_type=std_logic lab=vdd}
N 1000 2110 1220 2110 {lab=tr}
N 1420 2110 1420 2080 {lab=trb}
N 1420 2080 1060 2080 {lab=trb}
N 780 2110 500 2110 {lab=tr}
N 500 2110 460 2110 {lab=tr}
C {lab_pin.sym} 460 2110 0 0 {name=l109 sig_type=std_logic lab=tr}
C {lab_pin.sym} 500 2170 3 0 {name=l110 sig_type=std_logic lab=vss}
N 1500 2110 1720 2110 {lab=trb}
N 1720 2110 1760 2110 {lab=trb}
C {lab_pin.sym} 1760 2110 0 1 {name=l111 sig_type=std_logic lab=trb}
C {lab_pin.sym} 1720 2170 3 0 {name=l112 sig_type=std_logic lab=vss}
T {wider than the sense latch, as tr and trb} 560 2360 0 0 0.2 0.2 {}
T {drive every transfer and reset switch} 560 2380 0 0 0.2 0.2 {}
T {resets the C3 plates to} 300 340 0 0 0.2 0.2 {}
T {vcm in transfer, as MSPN} 300 360 0 0 0.2 0.2 {}
T {bank switches pass only} 990 40 0 0 0.2 0.2 {}
T {a few fF, so 0.5 um} 990 60 0 0 0.2 0.2 {}
T {widest switch, as it sits in the OTA} 2600 30 0 0 0.2 0.2 {}
T {unity-gain loop during auto-zero} 2600 50 0 0 0.2 0.2 {}
T {wire load estimates} 2860 240 0 0 0.2 0.2 {}
T {MD1 and MD4 at minimum length, P twice N} 100 1780 0 0 0.2 0.2 {}
T {series PMOS four times the NMOS,} 1200 1840 0 0 0.2 0.2 {}
T {two in series at half the mobility} 1200 1860 0 0 0.2 0.2 {}
T {stacked devices 1.2 um,} 3200 1720 0 0 0.2 0.2 {}
T {twice the single MAZNC} 3200 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 210 0 0 {name=lnode1 lab=t1p}
C {lab_pin.sym} 1500 1990 0 0 {name=lnode2 lab=t2_m}
C {lab_pin.sym} 1200 210 0 0 {name=lnode3 lab=t2p}
C {lab_pin.sym} 980 770 0 0 {name=lnode4 lab=t1n}
C {lab_pin.sym} 1200 770 0 0 {name=lnode5 lab=t2n}
C {lab_pin.sym} 1420 1370 0 1 {name=lnode6 lab=x1_m}
C {lab_pin.sym} 2140 1370 0 0 {name=lnode7 lab=x2_m}
C {lab_pin.sym} 2780 1370 0 1 {name=lnode8 lab=az_m}
C {lab_pin.sym} 2980 1590 0 1 {name=lnode9 lab=az_n}
C {lab_pin.sym} 780 1990 0 1 {name=lnode10 lab=t1_m}
