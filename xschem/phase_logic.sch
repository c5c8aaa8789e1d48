v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_logic: switch phases shared by the P and I networks} -200 -120 0 0 0.4 0.4 {}
C {ipin.sym} -120 1020 0 0 {name=p4 lab=phi_rst}
N -120 1020 -40 1020 {}
C {lab_pin.sym} -40 1020 0 1 {name=l1 sig_type=std_logic lab=phi_rst}
C {ipin.sym} -120 940 0 0 {name=p1 lab=phi_fb}
C {ipin.sym} -120 900 0 0 {name=p2 lab=phi_sns}
C {ipin.sym} -120 980 0 0 {name=p3 lab=phi_tr}
C {iopin.sym} -120 180 0 1 {name=p5 lab=vdd}
C {iopin.sym} -120 600 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 240 0 0 {name=MX1PA l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 330 0 1 {name=MX1PB l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 450 0 0 {name=MX1NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 450 0 1 {name=MX1NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 260 2 1 {name=CX1M model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 240 0 1 {name=MX2PA l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 330 0 0 {name=MX2PB l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 450 0 1 {name=MX2NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 450 0 0 {name=MX2NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1980 260 2 0 {name=CX2M model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 420 0 0 {name=CLX model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2360 420 0 0 {name=CLXB model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 330 0 0 {name=MD1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 450 0 0 {name=MD1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 330 0 0 {name=MD2P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 450 0 0 {name=MD2N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 330 0 0 {name=MD3P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 450 0 0 {name=MD3N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 330 0 0 {name=MD4P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 450 0 0 {name=MD4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 240 0 0 {name=MAZPA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 240 0 0 {name=MAZPB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 350 0 0 {name=MAZPC l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 460 0 0 {name=MAZNA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 550 0 0 {name=MAZNB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 460 0 1 {name=MAZNC l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3140 320 0 0 {name=CAZM1 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3140 530 0 0 {name=CAZN model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 860 0 0 {name=MT1PA l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 950 0 1 {name=MT1PB l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1070 0 0 {name=MT1NA l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1070 0 1 {name=MT1NB l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 880 2 1 {name=CT1M model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 860 0 1 {name=MT2PA l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 950 0 0 {name=MT2PB l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1070 0 1 {name=MT2NA l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1070 0 0 {name=MT2NB l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 880 2 0 {name=CT2M model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 1040 0 0 {name=CLTR model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 1040 0 0 {name=CLTRB model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
N -40 180 3400 180 {lab=vdd}
N -40 600 3400 600 {lab=vss}
N -120 180 -40 180 {lab=vdd}
N -120 600 -40 600 {lab=vss}
N -120 900 -40 900 {lab=phi_sns}
C {lab_pin.sym} -40 900 0 1 {name=l63 sig_type=std_logic lab=phi_sns}
N -120 940 -40 940 {lab=phi_fb}
C {lab_pin.sym} -40 940 0 1 {name=l64 sig_type=std_logic lab=phi_fb}
N -120 980 -40 980 {lab=phi_tr}
C {lab_pin.sym} -40 980 0 1 {name=l65 sig_type=std_logic lab=phi_tr}
T {sampling delay} 100 90 0 0 0.25 0.25 {}
N 140 300 140 180 {lab=vdd}
N 140 480 140 600 {lab=vss}
N 140 360 140 390 {lab=snsb}
N 140 390 140 420 {lab=snsb}
N 100 330 80 330 {lab=phi_sns}
N 80 330 80 450 {lab=phi_sns}
N 80 450 100 450 {lab=phi_sns}
N 140 330 140 300 {lab=vdd}
N 140 450 140 480 {lab=vss}
N 360 300 360 180 {lab=vdd}
N 360 480 360 600 {lab=vss}
N 360 360 360 390 {lab=sd2}
N 360 390 360 420 {lab=sd2}
N 320 330 300 330 {lab=snsb}
N 300 330 300 450 {lab=snsb}
N 300 450 320 450 {lab=snsb}
N 360 330 360 300 {lab=vdd}
N 360 450 360 480 {lab=vss}
N 580 300 580 180 {lab=vdd}
N 580 480 580 600 {lab=vss}
N 580 360 580 390 {lab=snsdb}
N 580 390 580 420 {lab=snsdb}
N 540 330 520 330 {lab=sd2}
N 520 330 520 450 {lab=sd2}
N 520 450 540 450 {lab=sd2}
N 580 330 580 300 {lab=vdd}
N 580 450 580 480 {lab=vss}
N 800 300 800 180 {lab=vdd}
N 800 480 800 600 {lab=vss}
N 800 360 800 390 {lab=snsd}
N 800 390 800 420 {lab=snsd}
N 760 330 740 330 {lab=snsdb}
N 740 330 740 450 {lab=snsdb}
N 740 450 760 450 {lab=snsdb}
N 800 330 800 300 {lab=vdd}
N 800 450 800 480 {lab=vss}
C {lab_pin.sym} 80 390 0 0 {name=l70 sig_type=std_logic lab=phi_sns}
N 140 390 300 390 {lab=snsb}
C {lab_wire.sym} 240 390 0 0 {name=l71 sig_type=std_logic lab=snsb}
N 360 390 520 390 {lab=sd2}
C {lab_wire.sym} 460 390 0 0 {name=l72 sig_type=std_logic lab=sd2}
N 580 390 740 390 {lab=snsdb}
C {lab_wire.sym} 680 390 0 0 {name=l73 sig_type=std_logic lab=snsdb}
N 800 390 880 390 {lab=snsd}
C {lab_pin.sym} 880 390 0 1 {name=l74 sig_type=std_logic lab=snsd}
N 640 390 640 290 {lab=snsdb}
N 640 290 680 290 {lab=snsdb}
C {lab_pin.sym} 680 290 0 1 {name=l75 sig_type=std_logic lab=snsdb}
T {slow pair delays the} 340 630 0 0 0.2 0.2 {}
T {sampling switches} 340 650 0 0 0.2 0.2 {}
T {auto-zero ends at the fall of phi_sns, before} 100 120 0 0 0.2 0.2 {}
T {the delayed sampling switches open} 100 140 0 0 0.2 0.2 {}
T {sense latch, x set in phi_sns and cleared in phi_fb} 1200 130 0 0 0.25 0.25 {}
N 1420 210 1420 180 {lab=vdd}
N 1420 270 1420 300 {lab=x1_m}
N 1420 290 1580 290 {lab=x1_m}
C {lab_pin.sym} 1580 230 0 0 {name=l76 sig_type=std_logic lab=vss}
N 1420 360 1420 390 {lab=x}
N 1420 390 1420 420 {lab=x}
N 1420 390 1640 390 {lab=x}
N 1640 390 1640 420 {lab=x}
N 1420 480 1420 600 {lab=vss}
N 1640 480 1640 600 {lab=vss}
N 1460 330 1700 330 {lab=xb}
N 1700 330 1700 450 {lab=xb}
N 1700 450 1680 450 {lab=xb}
C {lab_pin.sym} 1380 240 0 0 {name=l77 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 1380 450 0 0 {name=l78 sig_type=std_logic lab=phi_fb}
N 1420 240 1420 210 {lab=vdd}
N 1420 450 1420 480 {lab=vss}
N 1640 450 1640 480 {lab=vss}
N 1420 330 1360 330 {lab=vdd}
C {lab_pin.sym} 1360 330 0 0 {name=l79 sig_type=std_logic lab=vdd}
N 2140 210 2140 180 {lab=vdd}
N 2140 270 2140 300 {lab=x2_m}
N 2140 290 1980 290 {lab=x2_m}
C {lab_pin.sym} 1980 230 0 1 {name=l80 sig_type=std_logic lab=vss}
N 2140 360 2140 390 {lab=xb}
N 2140 390 2140 420 {lab=xb}
N 2140 390 1920 390 {lab=xb}
N 1920 390 1920 420 {lab=xb}
N 2140 480 2140 600 {lab=vss}
N 1920 480 1920 600 {lab=vss}
N 2100 330 1860 330 {lab=x}
N 1860 330 1860 450 {lab=x}
N 1860 450 1880 450 {lab=x}
C {lab_pin.sym} 2180 240 0 1 {name=l81 sig_type=std_logic lab=phi_sns}
C {lab_pin.sym} 2180 450 0 1 {name=l82 sig_type=std_logic lab=phi_sns}
N 2140 240 2140 210 {lab=vdd}
N 2140 450 2140 480 {lab=vss}
N 1920 450 1920 480 {lab=vss}
N 2140 330 2200 330 {lab=vdd}
C {lab_pin.sym} 2200 330 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1640 390 1860 390 {lab=x}
N 2060 390 2060 360 {lab=xb}
N 2060 360 1700 360 {lab=xb}
N 1420 390 1140 390 {lab=x}
N 1140 390 1100 390 {lab=x}
C {lab_pin.sym} 1100 390 0 0 {name=l84 sig_type=std_logic lab=x}
C {lab_pin.sym} 1140 450 3 0 {name=l85 sig_type=std_logic lab=vss}
N 2140 390 2360 390 {lab=xb}
N 2360 390 2400 390 {lab=xb}
C {lab_pin.sym} 2400 390 0 1 {name=l86 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2360 450 3 0 {name=l87 sig_type=std_logic lab=vss}
T {latch loads slow the flip, which the loop transient} 1200 640 0 0 0.2 0.2 {}
T {Newton steps could not follow} 1200 660 0 0 0.2 0.2 {}
T {the caps on the nodes between series devices hold them, as such a node alone} 1200 690 0 0 0.2 0.2 {}
T {jumps rail to rail in a few ps} 1200 710 0 0 0.2 0.2 {}
T {auto-zero gate, az = not (x and snsb or tr), so tr alone fixes a static transfer state} 2660 130 0 0 0.25 0.25 {}
N 2780 210 2780 180 {lab=vdd}
N 2980 210 2980 180 {lab=vdd}
N 2780 270 2780 290 {lab=az_m}
N 2780 290 2980 290 {lab=az_m}
N 2980 270 2980 320 {lab=az_m}
N 2980 380 2980 430 {lab=az}
N 2980 490 2980 520 {lab=az_n}
N 2980 580 2980 600 {lab=vss}
N 2980 400 3340 400 {lab=az}
N 3340 400 3340 430 {lab=az}
N 3340 490 3340 600 {lab=vss}
N 3340 400 3440 400 {lab=az}
C {lab_pin.sym} 3440 400 0 1 {name=l88 sig_type=std_logic lab=az}
C {lab_pin.sym} 2740 240 0 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 2940 240 0 0 {name=l90 sig_type=std_logic lab=snsb}
C {lab_pin.sym} 2940 350 0 0 {name=l91 sig_type=std_logic lab=tr}
C {lab_pin.sym} 2940 460 0 0 {name=l92 sig_type=std_logic lab=x}
C {lab_pin.sym} 2940 550 0 0 {name=l93 sig_type=std_logic lab=snsb}
C {lab_pin.sym} 3380 460 0 1 {name=l94 sig_type=std_logic lab=tr}
N 2780 240 2780 210 {lab=vdd}
N 2980 240 2980 210 {lab=vdd}
N 2980 550 2980 580 {lab=vss}
N 3340 460 3340 490 {lab=vss}
N 2980 350 3020 350 {lab=vdd}
C {lab_pin.sym} 3020 350 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 2980 460 3020 460 {lab=vss}
C {lab_pin.sym} 3020 460 0 1 {name=l96 sig_type=std_logic lab=vss}
N 2980 290 3140 290 {lab=az_m}
C {lab_pin.sym} 3140 350 3 0 {name=l97 sig_type=std_logic lab=vss}
N 2980 500 3140 500 {lab=az_n}
C {lab_pin.sym} 3140 560 3 0 {name=l98 sig_type=std_logic lab=vss}
N -40 800 2200 800 {lab=vdd}
N -40 1220 2200 1220 {lab=vss}
C {lab_pin.sym} -40 800 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1220 0 0 {name=l100 sig_type=std_logic lab=vss}
T {transfer latch, set by phi_tr and cleared by phi_fb} 560 750 0 0 0.25 0.25 {}
N 780 830 780 800 {lab=vdd}
N 780 890 780 920 {lab=t1_m}
N 780 910 940 910 {lab=t1_m}
C {lab_pin.sym} 940 850 0 0 {name=l101 sig_type=std_logic lab=vss}
N 780 980 780 1010 {lab=tr}
N 780 1010 780 1040 {lab=tr}
N 780 1010 1000 1010 {lab=tr}
N 1000 1010 1000 1040 {lab=tr}
N 780 1100 780 1220 {lab=vss}
N 1000 1100 1000 1220 {lab=vss}
N 820 950 1060 950 {lab=trb}
N 1060 950 1060 1070 {lab=trb}
N 1060 1070 1040 1070 {lab=trb}
C {lab_pin.sym} 740 860 0 0 {name=l102 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 740 1070 0 0 {name=l103 sig_type=std_logic lab=phi_fb}
N 780 860 780 830 {lab=vdd}
N 780 1070 780 1100 {lab=vss}
N 1000 1070 1000 1100 {lab=vss}
N 780 950 720 950 {lab=vdd}
C {lab_pin.sym} 720 950 0 0 {name=l104 sig_type=std_logic lab=vdd}
N 1500 830 1500 800 {lab=vdd}
N 1500 890 1500 920 {lab=t2_m}
N 1500 910 1340 910 {lab=t2_m}
C {lab_pin.sym} 1340 850 0 1 {name=l105 sig_type=std_logic lab=vss}
N 1500 980 1500 1010 {lab=trb}
N 1500 1010 1500 1040 {lab=trb}
N 1500 1010 1280 1010 {lab=trb}
N 1280 1010 1280 1040 {lab=trb}
N 1500 1100 1500 1220 {lab=vss}
N 1280 1100 1280 1220 {lab=vss}
N 1460 950 1220 950 {lab=tr}
N 1220 950 1220 1070 {lab=tr}
N 1220 1070 1240 1070 {lab=tr}
C {lab_pin.sym} 1540 860 0 1 {name=l106 sig_type=std_logic lab=phi_tr}
C {lab_pin.sym} 1540 1070 0 1 {name=l107 sig_type=std_logic lab=phi_tr}
N 1500 860 1500 830 {lab=vdd}
N 1500 1070 1500 1100 {lab=vss}
N 1280 1070 1280 1100 {lab=vss}
N 1500 950 1560 950 {lab=vdd}
C {lab_pin.sym} 1560 950 0 1 {name=l108 sig_type=std_logic lab=vdd}
N 1000 1010 1220 1010 {lab=tr}
N 1420 1010 1420 980 {lab=trb}
N 1420 980 1060 980 {lab=trb}
N 780 1010 500 1010 {lab=tr}
N 500 1010 460 1010 {lab=tr}
C {lab_pin.sym} 460 1010 0 0 {name=l109 sig_type=std_logic lab=tr}
C {lab_pin.sym} 500 1070 3 0 {name=l110 sig_type=std_logic lab=vss}
N 1500 1010 1720 1010 {lab=trb}
N 1720 1010 1760 1010 {lab=trb}
C {lab_pin.sym} 1760 1010 0 1 {name=l111 sig_type=std_logic lab=trb}
C {lab_pin.sym} 1720 1070 3 0 {name=l112 sig_type=std_logic lab=vss}
T {wider than the sense latch, as tr and trb} 560 1260 0 0 0.2 0.2 {}
T {drive every transfer and reset switch} 560 1280 0 0 0.2 0.2 {}
T {MD1 and MD4 at minimum length, P twice N} 100 680 0 0 0.2 0.2 {}
T {series PMOS four times the NMOS,} 1200 740 0 0 0.2 0.2 {}
T {two in series at half the mobility} 1200 760 0 0 0.2 0.2 {}
T {stacked devices 1.2 um,} 3200 620 0 0 0.2 0.2 {}
T {twice the single MAZNC} 3200 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 890 0 0 {name=lnode2 lab=t2_m}
C {lab_pin.sym} 1420 270 0 1 {name=lnode6 lab=x1_m}
C {lab_pin.sym} 2140 270 0 0 {name=lnode7 lab=x2_m}
C {lab_pin.sym} 2780 270 0 1 {name=lnode8 lab=az_m}
C {lab_pin.sym} 2980 490 0 1 {name=lnode9 lab=az_n}
C {lab_pin.sym} 780 890 0 1 {name=lnode10 lab=t1_m}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 950 0 0 {name=MTMP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1050 0 0 {name=MTMN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 950 0 0 {name=MTMP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1050 0 0 {name=MTMN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1650 0 0 {name=MTSP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1750 0 0 {name=MTSN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1650 0 0 {name=MTSP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1750 0 0 {name=MTSN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1280 0 0 {name=MTW1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1380 0 0 {name=MTW2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1280 0 0 {name=MTW3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1380 0 0 {name=MTW4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1980 0 0 {name=MTW5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 2080 0 0 {name=MTW6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1980 0 0 {name=MTW7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 2080 0 0 {name=MTW8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2460 1200 0 0 {name=CLM model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2840 1200 0 0 {name=CLMB model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2460 1900 0 0 {name=CLQ model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2840 1900 0 0 {name=CLQB model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2520 1360 0 0 {name=CTW1 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 1360 0 0 {name=CTW2 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 2060 0 0 {name=CTW3 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2520 2060 0 0 {name=CTW4 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
T {lead capacitor toggle} 2000 770 0 0 0.3 0.3 {}
T {master written in phi_fb, slave in phi_rst} 2000 810 0 0 0.2 0.2 {}
T {master} 2100 890 0 0 0.25 0.25 {}
N 2180 950 2160 950 {}
N 2160 950 2160 1000 {}
N 2160 1000 2160 1050 {}
N 2160 1050 2180 1050 {}
N 2220 980 2220 1000 {}
N 2220 1000 2220 1020 {}
N 2220 920 2220 900 {}
C {lab_pin.sym} 2220 900 0 1 {name=l223 sig_type=std_logic lab=vdd}
N 2220 1080 2220 1100 {}
C {lab_pin.sym} 2220 1100 0 1 {name=l224 sig_type=std_logic lab=vss}
N 2220 950 2220 920 {}
N 2220 1050 2220 1080 {}
N 2480 950 2460 950 {}
N 2460 950 2460 1000 {}
N 2460 1000 2460 1050 {}
N 2460 1050 2480 1050 {}
N 2520 980 2520 1000 {}
N 2520 1000 2520 1020 {}
N 2520 920 2520 900 {}
C {lab_pin.sym} 2520 900 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 2520 1080 2520 1100 {}
C {lab_pin.sym} 2520 1100 0 1 {name=l226 sig_type=std_logic lab=vss}
N 2520 950 2520 920 {}
N 2520 1050 2520 1080 {}
N 2220 1000 2400 1000 {}
N 2400 1000 2460 1000 {}
N 2520 1000 2640 1000 {}
N 2640 1000 2780 1000 {}
N 2640 1000 2640 850 {}
N 2640 850 2100 850 {}
N 2100 850 2100 1000 {}
N 2100 1000 2160 1000 {}
N 2400 1000 2400 1170 {}
N 2400 1170 2400 1250 {}
N 2400 1310 2400 1330 {}
N 2400 1330 2400 1350 {}
N 2400 1330 2520 1330 {}
N 2520 1390 2520 1410 {}
C {lab_pin.sym} 2520 1410 0 1 {name=l227 sig_type=std_logic lab=vss}
N 2400 1170 2460 1170 {}
N 2460 1230 2460 1250 {}
C {lab_pin.sym} 2460 1250 0 1 {name=l228 sig_type=std_logic lab=vss}
N 2360 1280 2340 1280 {}
C {lab_pin.sym} 2340 1280 0 0 {name=l229 sig_type=std_logic lab=phi_fb}
N 2360 1380 2340 1380 {}
C {lab_pin.sym} 2340 1380 0 0 {name=l230 sig_type=std_logic lab=q}
N 2400 1410 2400 1430 {}
C {lab_pin.sym} 2400 1430 0 1 {name=l231 sig_type=std_logic lab=vss}
N 2400 1280 2460 1280 {}
C {lab_pin.sym} 2460 1280 0 1 {name=l232 sig_type=std_logic lab=vss}
N 2400 1380 2400 1410 {}
N 2780 1000 2780 1170 {}
N 2780 1170 2780 1250 {}
N 2780 1310 2780 1330 {}
N 2780 1330 2780 1350 {}
N 2780 1330 2900 1330 {}
N 2900 1390 2900 1410 {}
C {lab_pin.sym} 2900 1410 0 1 {name=l233 sig_type=std_logic lab=vss}
N 2780 1170 2840 1170 {}
N 2840 1230 2840 1250 {}
C {lab_pin.sym} 2840 1250 0 1 {name=l234 sig_type=std_logic lab=vss}
N 2740 1280 2720 1280 {}
C {lab_pin.sym} 2720 1280 0 0 {name=l235 sig_type=std_logic lab=phi_fb}
N 2740 1380 2720 1380 {}
C {lab_pin.sym} 2720 1380 0 0 {name=l236 sig_type=std_logic lab=qb}
N 2780 1410 2780 1430 {}
C {lab_pin.sym} 2780 1430 0 1 {name=l237 sig_type=std_logic lab=vss}
N 2780 1280 2840 1280 {}
C {lab_pin.sym} 2840 1280 0 1 {name=l238 sig_type=std_logic lab=vss}
N 2780 1380 2780 1410 {}
N 2780 1000 2840 1000 {}
C {lab_pin.sym} 2840 1000 0 1 {name=l239 sig_type=std_logic lab=mb}
N 2400 1000 2400 930 {}
C {lab_pin.sym} 2400 930 0 1 {name=l240 sig_type=std_logic lab=m}
T {slave} 2100 1590 0 0 0.25 0.25 {}
N 2180 1650 2160 1650 {}
N 2160 1650 2160 1700 {}
N 2160 1700 2160 1750 {}
N 2160 1750 2180 1750 {}
N 2220 1680 2220 1700 {}
N 2220 1700 2220 1720 {}
N 2220 1620 2220 1600 {}
C {lab_pin.sym} 2220 1600 0 1 {name=l241 sig_type=std_logic lab=vdd}
N 2220 1780 2220 1800 {}
C {lab_pin.sym} 2220 1800 0 1 {name=l242 sig_type=std_logic lab=vss}
N 2220 1650 2220 1620 {}
N 2220 1750 2220 1780 {}
N 2480 1650 2460 1650 {}
N 2460 1650 2460 1700 {}
N 2460 1700 2460 1750 {}
N 2460 1750 2480 1750 {}
N 2520 1680 2520 1700 {}
N 2520 1700 2520 1720 {}
N 2520 1620 2520 1600 {}
C {lab_pin.sym} 2520 1600 0 1 {name=l243 sig_type=std_logic lab=vdd}
N 2520 1780 2520 1800 {}
C {lab_pin.sym} 2520 1800 0 1 {name=l244 sig_type=std_logic lab=vss}
N 2520 1650 2520 1620 {}
N 2520 1750 2520 1780 {}
N 2220 1700 2400 1700 {}
N 2400 1700 2460 1700 {}
N 2520 1700 2640 1700 {}
N 2640 1700 2780 1700 {}
N 2640 1700 2640 1550 {}
N 2640 1550 2100 1550 {}
N 2100 1550 2100 1700 {}
N 2100 1700 2160 1700 {}
N 2400 1700 2400 1870 {}
N 2400 1870 2400 1950 {}
N 2400 2010 2400 2030 {}
N 2400 2030 2400 2050 {}
N 2400 2030 2520 2030 {}
N 2520 2090 2520 2110 {}
C {lab_pin.sym} 2520 2110 0 1 {name=l245 sig_type=std_logic lab=vss}
N 2400 1870 2460 1870 {}
N 2460 1930 2460 1950 {}
C {lab_pin.sym} 2460 1950 0 1 {name=l246 sig_type=std_logic lab=vss}
N 2360 1980 2340 1980 {}
C {lab_pin.sym} 2340 1980 0 0 {name=l247 sig_type=std_logic lab=phi_rst}
N 2360 2080 2340 2080 {}
C {lab_pin.sym} 2340 2080 0 0 {name=l248 sig_type=std_logic lab=mb}
N 2400 2110 2400 2130 {}
C {lab_pin.sym} 2400 2130 0 1 {name=l249 sig_type=std_logic lab=vss}
N 2400 1980 2460 1980 {}
C {lab_pin.sym} 2460 1980 0 1 {name=l250 sig_type=std_logic lab=vss}
N 2400 2080 2400 2110 {}
N 2780 1700 2780 1870 {}
N 2780 1870 2780 1950 {}
N 2780 2010 2780 2030 {}
N 2780 2030 2780 2050 {}
N 2780 2030 2900 2030 {}
N 2900 2090 2900 2110 {}
C {lab_pin.sym} 2900 2110 0 1 {name=l251 sig_type=std_logic lab=vss}
N 2780 1870 2840 1870 {}
N 2840 1930 2840 1950 {}
C {lab_pin.sym} 2840 1950 0 1 {name=l252 sig_type=std_logic lab=vss}
N 2740 1980 2720 1980 {}
C {lab_pin.sym} 2720 1980 0 0 {name=l253 sig_type=std_logic lab=phi_rst}
N 2740 2080 2720 2080 {}
C {lab_pin.sym} 2720 2080 0 0 {name=l254 sig_type=std_logic lab=m}
N 2780 2110 2780 2130 {}
C {lab_pin.sym} 2780 2130 0 1 {name=l255 sig_type=std_logic lab=vss}
N 2780 1980 2840 1980 {}
C {lab_pin.sym} 2840 1980 0 1 {name=l256 sig_type=std_logic lab=vss}
N 2780 2080 2780 2110 {}
N 2780 1700 2840 1700 {}
C {lab_pin.sym} 2840 1700 0 1 {name=l257 sig_type=std_logic lab=qb}
N 2400 1700 2400 1630 {}
C {lab_pin.sym} 2400 1630 0 1 {name=l258 sig_type=std_logic lab=q}
T {MTMP1, MTMP2, MTSP1, MTSP2: weak keepers,} 3000 940 0 0 0.2 0.2 {}
T {the write stacks override them} 3000 965 0 0 0.2 0.2 {}
T {CLM, CLMB: slow the flip to about 1 ns} 3000 1180 0 0 0.2 0.2 {}
T {CTW1, CTW2: hold the nodes between the series devices} 3000 1340 0 0 0.2 0.2 {}
T {CLQ, CLQB: slow the flip to about 1 ns} 3000 1880 0 0 0.2 0.2 {}
T {CTW3, CTW4: hold the nodes between the series devices} 3000 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1310 0 1 {name=lnode39 lab=tw1}
C {lab_pin.sym} 2780 1310 0 1 {name=lnode40 lab=tw2}
C {lab_pin.sym} 2400 2010 0 1 {name=lnode41 lab=tw4}
C {lab_pin.sym} 2780 2010 0 1 {name=lnode42 lab=tw3}
C {opin.sym} 3800 760 0 0 {name=p7 lab=snsd}
N 3740 760 3800 760 {}
C {lab_pin.sym} 3740 760 0 0 {name=l2 sig_type=std_logic lab=snsd}
C {opin.sym} 3800 800 0 0 {name=p8 lab=snsdb}
N 3740 800 3800 800 {}
C {lab_pin.sym} 3740 800 0 0 {name=l3 sig_type=std_logic lab=snsdb}
C {opin.sym} 3800 840 0 0 {name=p9 lab=az}
N 3740 840 3800 840 {}
C {lab_pin.sym} 3740 840 0 0 {name=l4 sig_type=std_logic lab=az}
C {opin.sym} 3800 880 0 0 {name=p10 lab=tr}
N 3740 880 3800 880 {}
C {lab_pin.sym} 3740 880 0 0 {name=l5 sig_type=std_logic lab=tr}
C {opin.sym} 3800 920 0 0 {name=p11 lab=trb}
N 3740 920 3800 920 {}
C {lab_pin.sym} 3740 920 0 0 {name=l6 sig_type=std_logic lab=trb}
C {opin.sym} 3800 960 0 0 {name=p12 lab=q}
N 3740 960 3800 960 {}
C {lab_pin.sym} 3740 960 0 0 {name=l7 sig_type=std_logic lab=q}
C {opin.sym} 3800 1000 0 0 {name=p13 lab=qb}
N 3740 1000 3800 1000 {}
C {lab_pin.sym} 3740 1000 0 0 {name=l8 sig_type=std_logic lab=qb}
