v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -560 0 0 {name=p3 lab=sump}
C {iopin.sym} -200 -540 0 0 {name=p4 lab=sumn}
C {iopin.sym} -200 -520 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 -500 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=ki1}
C {ipin.sym} -200 -460 0 0 {name=p8 lab=ki0}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=p_only}
C {ipin.sym} -200 -420 0 0 {name=p10 lab=vcm}
C {ipin.sym} -200 -400 0 0 {name=p11 lab=phi_fb}
C {ipin.sym} -200 -380 0 0 {name=p12 lab=phi_sns}
C {ipin.sym} -200 -360 0 0 {name=p13 lab=phi_tr}
C {iopin.sym} -200 -340 0 0 {name=p14 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p15 lab=vss}
T {sense latch: x is set in phi_sns and cleared in phi_fb} 160 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 0 0 0 {name=MX1PA l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 30 0 1 {name=l1 lab=x1_m}
C {lab_pin.sym} 520 0 0 0 {name=l2 lab=phi_fb}
C {lab_pin.sym} 560 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 560 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 0 0 0 {name=MX1PB l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 840 0 0 0 {name=l6 lab=xb}
C {lab_pin.sym} 880 -30 0 1 {name=l7 lab=x1_m}
C {lab_pin.sym} 880 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=MX1NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 1160 0 0 0 {name=l10 lab=phi_fb}
C {lab_pin.sym} 1200 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MX1NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=xb}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MX2PA l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l17 lab=x2_m}
C {lab_pin.sym} 1800 0 0 0 {name=l18 lab=phi_sns}
C {lab_pin.sym} 1840 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 0 0 0 {name=MX2PB l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 30 0 1 {name=l21 lab=xb}
C {lab_pin.sym} 2120 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 2160 -30 0 1 {name=l23 lab=x2_m}
C {lab_pin.sym} 2160 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 0 0 0 {name=MX2NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -30 0 1 {name=l25 lab=xb}
C {lab_pin.sym} 2440 0 0 0 {name=l26 lab=phi_sns}
C {lab_pin.sym} 2480 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2480 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 260 0 0 {name=MX2NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l29 lab=xb}
C {lab_pin.sym} 200 260 0 0 {name=l30 lab=x}
C {lab_pin.sym} 240 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 240 260 0 1 {name=l32 lab=vss}
T {auto-zero ends at the fall of phi_sns, before the delayed sampling switches open} 480 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 260 0 0 {name=MD1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 290 0 1 {name=l33 lab=snsb}
C {lab_pin.sym} 840 260 0 0 {name=l34 lab=phi_sns}
C {lab_pin.sym} 880 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 880 260 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 260 0 0 {name=MD1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=l37 lab=snsb}
C {lab_pin.sym} 1160 260 0 0 {name=l38 lab=phi_sns}
C {lab_pin.sym} 1200 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1200 260 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 0 0 {name=MD2P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l41 lab=sd2}
C {lab_pin.sym} 1480 260 0 0 {name=l42 lab=snsb}
C {lab_pin.sym} 1520 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 260 0 1 {name=l44 lab=vdd}
T {slow pair delays the sampling switches} 1540 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 260 0 0 {name=MD2N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 1 {name=l45 lab=sd2}
C {lab_pin.sym} 1800 260 0 0 {name=l46 lab=snsb}
C {lab_pin.sym} 1840 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1840 260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 260 0 0 {name=MD3P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 290 0 1 {name=l49 lab=snsdb}
C {lab_pin.sym} 2120 260 0 0 {name=l50 lab=sd2}
C {lab_pin.sym} 2160 230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2160 260 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 260 0 0 {name=MD3N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 230 0 1 {name=l53 lab=snsdb}
C {lab_pin.sym} 2440 260 0 0 {name=l54 lab=sd2}
C {lab_pin.sym} 2480 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2480 260 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 520 0 0 {name=MD4P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 550 0 1 {name=l57 lab=snsd}
C {lab_pin.sym} 200 520 0 0 {name=l58 lab=snsdb}
C {lab_pin.sym} 240 490 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 240 520 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 520 0 0 {name=MD4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 490 0 1 {name=l61 lab=snsd}
C {lab_pin.sym} 520 520 0 0 {name=l62 lab=snsdb}
C {lab_pin.sym} 560 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 560 520 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 520 0 0 {name=MAZPA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 550 0 1 {name=l65 lab=az_m}
C {lab_pin.sym} 840 520 0 0 {name=l66 lab=x}
C {lab_pin.sym} 880 490 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 880 520 0 1 {name=l68 lab=vdd}
T {az = not (x and snsb or tr), so tr alone fixes a static transfer state} 900 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 520 0 0 {name=MAZPB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 550 0 1 {name=l69 lab=az_m}
C {lab_pin.sym} 1160 520 0 0 {name=l70 lab=snsb}
C {lab_pin.sym} 1200 490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1200 520 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=MAZPC l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l73 lab=az}
C {lab_pin.sym} 1480 520 0 0 {name=l74 lab=tr}
C {lab_pin.sym} 1520 490 0 1 {name=l75 lab=az_m}
C {lab_pin.sym} 1520 520 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 520 0 0 {name=MAZNA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 1 {name=l77 lab=az}
C {lab_pin.sym} 1800 520 0 0 {name=l78 lab=x}
C {lab_pin.sym} 1840 550 0 1 {name=l79 lab=az_n}
C {lab_pin.sym} 1840 520 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 520 0 0 {name=MAZNB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 490 0 1 {name=l81 lab=az_n}
C {lab_pin.sym} 2120 520 0 0 {name=l82 lab=snsb}
C {lab_pin.sym} 2160 550 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2160 520 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 520 0 0 {name=MAZNC l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 490 0 1 {name=l85 lab=az}
C {lab_pin.sym} 2440 520 0 0 {name=l86 lab=tr}
C {lab_pin.sym} 2480 550 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2480 520 0 1 {name=l88 lab=vss}
T {transfer latch: set by phi_tr, cleared by phi_fb} 160 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 780 0 0 {name=MT1PA l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 810 0 1 {name=l89 lab=t1_m}
C {lab_pin.sym} 520 780 0 0 {name=l90 lab=phi_fb}
C {lab_pin.sym} 560 750 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 560 780 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 780 0 0 {name=MT1PB l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 810 0 1 {name=l93 lab=tr}
C {lab_pin.sym} 840 780 0 0 {name=l94 lab=trb}
C {lab_pin.sym} 880 750 0 1 {name=l95 lab=t1_m}
C {lab_pin.sym} 880 780 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 780 0 0 {name=MT1NA l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l97 lab=tr}
C {lab_pin.sym} 1160 780 0 0 {name=l98 lab=phi_fb}
C {lab_pin.sym} 1200 810 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1200 780 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MT1NB l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l101 lab=tr}
C {lab_pin.sym} 1480 780 0 0 {name=l102 lab=trb}
C {lab_pin.sym} 1520 810 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1520 780 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 780 0 0 {name=MT2PA l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 810 0 1 {name=l105 lab=t2_m}
C {lab_pin.sym} 1800 780 0 0 {name=l106 lab=phi_tr}
C {lab_pin.sym} 1840 750 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1840 780 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 780 0 0 {name=MT2PB l=0.45u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 810 0 1 {name=l109 lab=trb}
C {lab_pin.sym} 2120 780 0 0 {name=l110 lab=tr}
C {lab_pin.sym} 2160 750 0 1 {name=l111 lab=t2_m}
C {lab_pin.sym} 2160 780 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 780 0 0 {name=MT2NA l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 750 0 1 {name=l113 lab=trb}
C {lab_pin.sym} 2440 780 0 0 {name=l114 lab=phi_tr}
C {lab_pin.sym} 2480 810 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2480 780 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1040 0 0 {name=MT2NB l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1010 0 1 {name=l117 lab=trb}
C {lab_pin.sym} 200 1040 0 0 {name=l118 lab=tr}
C {lab_pin.sym} 240 1070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 240 1040 0 1 {name=l120 lab=vss}
T {P side: C3 bank of 6, 6 and 12 fF, C4 of 4 pF} 480 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1040 0 0 {name=MSPN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1010 0 1 {name=l121 lab=inp}
C {lab_pin.sym} 840 1040 0 0 {name=l122 lab=snsd}
C {lab_pin.sym} 880 1070 0 1 {name=l123 lab=ap}
C {lab_pin.sym} 880 1040 0 1 {name=l124 lab=vss}
T {tracks the charge amplifier in phi_sns} 900 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 1040 0 0 {name=MSPP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l125 lab=ap}
C {lab_pin.sym} 1160 1040 0 0 {name=l126 lab=snsdb}
C {lab_pin.sym} 1200 1010 0 1 {name=l127 lab=inp}
C {lab_pin.sym} 1200 1040 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1040 0 0 {name=MRP l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l129 lab=ap}
C {lab_pin.sym} 1480 1040 0 0 {name=l130 lab=tr}
C {lab_pin.sym} 1520 1070 0 1 {name=l131 lab=vcm}
C {lab_pin.sym} 1520 1040 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 1040 0 0 {name=C3P0 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l133 lab=sump}
C {lab_pin.sym} 1820 1070 0 0 {name=l134 lab=ap}
T {6 fF is about a 2 um square, above the MIM minimum} 1840 965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 1040 0 0 {name=C3P1 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 1010 0 0 {name=l135 lab=t1p}
C {lab_pin.sym} 2140 1070 0 0 {name=l136 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 2460 1040 0 0 {name=C3P2 model=cap_cmim w=2.776e-6 l=2.776e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2460 1010 0 0 {name=l137 lab=t2p}
C {lab_pin.sym} 2460 1070 0 0 {name=l138 lab=ap}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1300 0 0 {name=MEP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l139 lab=t1p}
C {lab_pin.sym} 200 1300 0 0 {name=l140 lab=ki0}
C {lab_pin.sym} 240 1330 0 1 {name=l141 lab=sump}
C {lab_pin.sym} 240 1300 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1300 0 0 {name=MEP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1270 0 1 {name=l143 lab=t2p}
C {lab_pin.sym} 520 1300 0 0 {name=l144 lab=ki1}
C {lab_pin.sym} 560 1330 0 1 {name=l145 lab=sump}
C {lab_pin.sym} 560 1300 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 1300 0 0 {name=C4P model=cap_cmim w=51.586e-6 l=51.586e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l147 lab=sump}
C {lab_pin.sym} 860 1330 0 0 {name=l148 lab=bp}
T {floats in auto-zero and keeps the integral} 880 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1300 0 0 {name=MTPN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l149 lab=bp}
C {lab_pin.sym} 1160 1300 0 0 {name=l150 lab=tr}
C {lab_pin.sym} 1200 1330 0 1 {name=l151 lab=outp}
C {lab_pin.sym} 1200 1300 0 1 {name=l152 lab=vss}
T {small, to keep its leakage off the held C4 charge} 1220 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1300 0 0 {name=MTPP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l153 lab=outp}
C {lab_pin.sym} 1480 1300 0 0 {name=l154 lab=trb}
C {lab_pin.sym} 1520 1270 0 1 {name=l155 lab=bp}
C {lab_pin.sym} 1520 1300 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1300 0 0 {name=MUPN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1270 0 1 {name=l157 lab=bp}
C {lab_pin.sym} 1800 1300 0 0 {name=l158 lab=trb}
C {lab_pin.sym} 1840 1330 0 1 {name=l159 lab=bp}
C {lab_pin.sym} 1840 1300 0 1 {name=l160 lab=vss}
T {half-size dummies take back the channel charge that the switch leaves on C4} 1860 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 1300 0 0 {name=MUPP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 1330 0 1 {name=l161 lab=bp}
C {lab_pin.sym} 2120 1300 0 0 {name=l162 lab=tr}
C {lab_pin.sym} 2160 1270 0 1 {name=l163 lab=bp}
C {lab_pin.sym} 2160 1300 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 1300 0 0 {name=MZP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1270 0 1 {name=l165 lab=sump}
C {lab_pin.sym} 2440 1300 0 0 {name=l166 lab=az}
C {lab_pin.sym} 2480 1330 0 1 {name=l167 lab=outp}
C {lab_pin.sym} 2480 1300 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1560 0 0 {name=MCP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1530 0 1 {name=l169 lab=bp}
C {lab_pin.sym} 200 1560 0 0 {name=l170 lab=p_only}
C {lab_pin.sym} 240 1590 0 1 {name=l171 lab=sump}
C {lab_pin.sym} 240 1560 0 1 {name=l172 lab=vss}
T {P-only mode shorts C4} 260 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 540 1560 0 0 {name=CWP1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l173 lab=sump}
C {lab_pin.sym} 540 1590 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 1560 0 0 {name=CWP2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l175 lab=bp}
C {lab_pin.sym} 860 1590 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 1560 0 0 {name=CWP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1180 1530 0 0 {name=l177 lab=outp}
C {lab_pin.sym} 1180 1590 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1560 0 0 {name=CLP model=cap_cmim w=8.112e-6 l=8.112e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1530 0 0 {name=l179 lab=outp}
C {lab_pin.sym} 1500 1590 0 0 {name=l180 lab=vss}
T {load cap keeps the margin in the near unity-gain integrate phase} 1520 1485 0 0 0.2 0.2 {}
T {N side: C3 bank of 6, 6 and 12 fF, C4 of 4 pF} 1760 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1560 0 0 {name=MSNN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1530 0 1 {name=l181 lab=inn}
C {lab_pin.sym} 2120 1560 0 0 {name=l182 lab=snsd}
C {lab_pin.sym} 2160 1590 0 1 {name=l183 lab=an}
C {lab_pin.sym} 2160 1560 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 1560 0 0 {name=MSNP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1590 0 1 {name=l185 lab=an}
C {lab_pin.sym} 2440 1560 0 0 {name=l186 lab=snsdb}
C {lab_pin.sym} 2480 1530 0 1 {name=l187 lab=inn}
C {lab_pin.sym} 2480 1560 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1820 0 0 {name=MRN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1790 0 1 {name=l189 lab=an}
C {lab_pin.sym} 200 1820 0 0 {name=l190 lab=tr}
C {lab_pin.sym} 240 1850 0 1 {name=l191 lab=vcm}
C {lab_pin.sym} 240 1820 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 1820 0 0 {name=C3N0 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l193 lab=sumn}
C {lab_pin.sym} 540 1850 0 0 {name=l194 lab=an}
C {sg13g2_pr/cap_cmim.sym} 860 1820 0 0 {name=C3N1 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l195 lab=t1n}
C {lab_pin.sym} 860 1850 0 0 {name=l196 lab=an}
C {sg13g2_pr/cap_cmim.sym} 1180 1820 0 0 {name=C3N2 model=cap_cmim w=2.776e-6 l=2.776e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1790 0 0 {name=l197 lab=t2n}
C {lab_pin.sym} 1180 1850 0 0 {name=l198 lab=an}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1820 0 0 {name=MEN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 1 {name=l199 lab=t1n}
C {lab_pin.sym} 1480 1820 0 0 {name=l200 lab=ki0}
C {lab_pin.sym} 1520 1850 0 1 {name=l201 lab=sumn}
C {lab_pin.sym} 1520 1820 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1820 0 0 {name=MEN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1790 0 1 {name=l203 lab=t2n}
C {lab_pin.sym} 1800 1820 0 0 {name=l204 lab=ki1}
C {lab_pin.sym} 1840 1850 0 1 {name=l205 lab=sumn}
C {lab_pin.sym} 1840 1820 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2140 1820 0 0 {name=C4N model=cap_cmim w=51.586e-6 l=51.586e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 1790 0 0 {name=l207 lab=sumn}
C {lab_pin.sym} 2140 1850 0 0 {name=l208 lab=bn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 1820 0 0 {name=MTNN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1790 0 1 {name=l209 lab=bn}
C {lab_pin.sym} 2440 1820 0 0 {name=l210 lab=tr}
C {lab_pin.sym} 2480 1850 0 1 {name=l211 lab=outn}
C {lab_pin.sym} 2480 1820 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2080 0 0 {name=MTNP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2110 0 1 {name=l213 lab=outn}
C {lab_pin.sym} 200 2080 0 0 {name=l214 lab=trb}
C {lab_pin.sym} 240 2050 0 1 {name=l215 lab=bn}
C {lab_pin.sym} 240 2080 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 2080 0 0 {name=MUNN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2050 0 1 {name=l217 lab=bn}
C {lab_pin.sym} 520 2080 0 0 {name=l218 lab=trb}
C {lab_pin.sym} 560 2110 0 1 {name=l219 lab=bn}
C {lab_pin.sym} 560 2080 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 2080 0 0 {name=MUNP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2110 0 1 {name=l221 lab=bn}
C {lab_pin.sym} 840 2080 0 0 {name=l222 lab=tr}
C {lab_pin.sym} 880 2050 0 1 {name=l223 lab=bn}
C {lab_pin.sym} 880 2080 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 2080 0 0 {name=MZN l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2050 0 1 {name=l225 lab=sumn}
C {lab_pin.sym} 1160 2080 0 0 {name=l226 lab=az}
C {lab_pin.sym} 1200 2110 0 1 {name=l227 lab=outn}
C {lab_pin.sym} 1200 2080 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2080 0 0 {name=MCN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 1 {name=l229 lab=bn}
C {lab_pin.sym} 1480 2080 0 0 {name=l230 lab=p_only}
C {lab_pin.sym} 1520 2110 0 1 {name=l231 lab=sumn}
C {lab_pin.sym} 1520 2080 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 2080 0 0 {name=CWN1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 0 {name=l233 lab=sumn}
C {lab_pin.sym} 1820 2110 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 2080 0 0 {name=CWN2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2140 2050 0 0 {name=l235 lab=bn}
C {lab_pin.sym} 2140 2110 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 2080 0 0 {name=CWN3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2460 2050 0 0 {name=l237 lab=outn}
C {lab_pin.sym} 2460 2110 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 2340 0 0 {name=CLN model=cap_cmim w=8.112e-6 l=8.112e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l239 lab=outn}
C {lab_pin.sym} 220 2370 0 0 {name=l240 lab=vss}
T {output clamp near +-1 V differential} 480 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 2340 0 0 {name=MKP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2310 0 1 {name=l241 lab=outp}
C {lab_pin.sym} 840 2340 0 0 {name=l242 lab=outp}
C {lab_pin.sym} 880 2370 0 1 {name=l243 lab=outn}
C {lab_pin.sym} 880 2340 0 1 {name=l244 lab=vss}
T {diode pair clamps the differential output} 900 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 2340 0 0 {name=MKN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 1 {name=l245 lab=outn}
C {lab_pin.sym} 1160 2340 0 0 {name=l246 lab=outn}
C {lab_pin.sym} 1200 2370 0 1 {name=l247 lab=outp}
C {lab_pin.sym} 1200 2340 0 1 {name=l248 lab=vss}
