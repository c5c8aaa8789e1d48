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
C {ipin.sym} -200 -480 0 0 {name=p7 lab=kp1}
C {ipin.sym} -200 -460 0 0 {name=p8 lab=kp0}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=vcm}
C {ipin.sym} -200 -420 0 0 {name=p10 lab=phi_fb}
C {ipin.sym} -200 -400 0 0 {name=p11 lab=phi_rst}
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
T {lead cap toggle: master written in phi_fb, slave in phi_rst} 480 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1040 0 0 {name=MTMP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1070 0 1 {name=l121 lab=m}
C {lab_pin.sym} 840 1040 0 0 {name=l122 lab=mb}
C {lab_pin.sym} 880 1010 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 880 1040 0 1 {name=l124 lab=vdd}
T {weak keeper, the write stack overrides it} 900 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1040 0 0 {name=MTMN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 1 {name=l125 lab=m}
C {lab_pin.sym} 1160 1040 0 0 {name=l126 lab=mb}
C {lab_pin.sym} 1200 1070 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1200 1040 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1040 0 0 {name=MTMP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l129 lab=mb}
C {lab_pin.sym} 1480 1040 0 0 {name=l130 lab=m}
C {lab_pin.sym} 1520 1010 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1520 1040 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1040 0 0 {name=MTMN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 1 {name=l133 lab=mb}
C {lab_pin.sym} 1800 1040 0 0 {name=l134 lab=m}
C {lab_pin.sym} 1840 1070 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1840 1040 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 1040 0 0 {name=MTSP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 1070 0 1 {name=l137 lab=q}
C {lab_pin.sym} 2120 1040 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 2160 1010 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2160 1040 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 1040 0 0 {name=MTSN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1010 0 1 {name=l141 lab=q}
C {lab_pin.sym} 2440 1040 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 2480 1070 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2480 1040 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1300 0 0 {name=MTSP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1330 0 1 {name=l145 lab=qb}
C {lab_pin.sym} 200 1300 0 0 {name=l146 lab=q}
C {lab_pin.sym} 240 1270 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 240 1300 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1300 0 0 {name=MTSN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1270 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 520 1300 0 0 {name=l150 lab=q}
C {lab_pin.sym} 560 1330 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 560 1300 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1300 0 0 {name=MTW1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1270 0 1 {name=l153 lab=m}
C {lab_pin.sym} 840 1300 0 0 {name=l154 lab=phi_fb}
C {lab_pin.sym} 880 1330 0 1 {name=l155 lab=tw1}
C {lab_pin.sym} 880 1300 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1300 0 0 {name=MTW2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l157 lab=tw1}
C {lab_pin.sym} 1160 1300 0 0 {name=l158 lab=q}
C {lab_pin.sym} 1200 1330 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1200 1300 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MTW3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l161 lab=mb}
C {lab_pin.sym} 1480 1300 0 0 {name=l162 lab=phi_fb}
C {lab_pin.sym} 1520 1330 0 1 {name=l163 lab=tw2}
C {lab_pin.sym} 1520 1300 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1300 0 0 {name=MTW4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1270 0 1 {name=l165 lab=tw2}
C {lab_pin.sym} 1800 1300 0 0 {name=l166 lab=qb}
C {lab_pin.sym} 1840 1330 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1840 1300 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1300 0 0 {name=MTW5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1270 0 1 {name=l169 lab=qb}
C {lab_pin.sym} 2120 1300 0 0 {name=l170 lab=phi_rst}
C {lab_pin.sym} 2160 1330 0 1 {name=l171 lab=tw3}
C {lab_pin.sym} 2160 1300 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 1300 0 0 {name=MTW6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1270 0 1 {name=l173 lab=tw3}
C {lab_pin.sym} 2440 1300 0 0 {name=l174 lab=m}
C {lab_pin.sym} 2480 1330 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2480 1300 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1560 0 0 {name=MTW7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1530 0 1 {name=l177 lab=q}
C {lab_pin.sym} 200 1560 0 0 {name=l178 lab=phi_rst}
C {lab_pin.sym} 240 1590 0 1 {name=l179 lab=tw4}
C {lab_pin.sym} 240 1560 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1560 0 0 {name=MTW8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1530 0 1 {name=l181 lab=tw4}
C {lab_pin.sym} 520 1560 0 0 {name=l182 lab=mb}
C {lab_pin.sym} 560 1590 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 560 1560 0 1 {name=l184 lab=vss}
T {gain code: sections of 1, 1, 2 and 4 units} 800 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 1560 0 0 {name=ME1PA l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1590 0 1 {name=l185 lab=e1_m}
C {lab_pin.sym} 1160 1560 0 0 {name=l186 lab=kp1}
C {lab_pin.sym} 1200 1530 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1200 1560 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1560 0 0 {name=ME1PB l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1590 0 1 {name=l189 lab=e1b}
C {lab_pin.sym} 1480 1560 0 0 {name=l190 lab=kp0}
C {lab_pin.sym} 1520 1530 0 1 {name=l191 lab=e1_m}
C {lab_pin.sym} 1520 1560 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1560 0 0 {name=ME1NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1530 0 1 {name=l193 lab=e1b}
C {lab_pin.sym} 1800 1560 0 0 {name=l194 lab=kp1}
C {lab_pin.sym} 1840 1590 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1840 1560 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1560 0 0 {name=ME1NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1530 0 1 {name=l197 lab=e1b}
C {lab_pin.sym} 2120 1560 0 0 {name=l198 lab=kp0}
C {lab_pin.sym} 2160 1590 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2160 1560 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 1560 0 0 {name=ME1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1590 0 1 {name=l201 lab=e1}
C {lab_pin.sym} 2440 1560 0 0 {name=l202 lab=e1b}
C {lab_pin.sym} 2480 1530 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2480 1560 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1820 0 0 {name=ME1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1790 0 1 {name=l205 lab=e1}
C {lab_pin.sym} 200 1820 0 0 {name=l206 lab=e1b}
C {lab_pin.sym} 240 1850 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 240 1820 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1820 0 0 {name=ME3PA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1850 0 1 {name=l209 lab=e3b}
C {lab_pin.sym} 520 1820 0 0 {name=l210 lab=kp1}
C {lab_pin.sym} 560 1790 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 560 1820 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1820 0 0 {name=ME3PB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1850 0 1 {name=l213 lab=e3b}
C {lab_pin.sym} 840 1820 0 0 {name=l214 lab=kp0}
C {lab_pin.sym} 880 1790 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 880 1820 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1820 0 0 {name=ME3NA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 1 {name=l217 lab=e3b}
C {lab_pin.sym} 1160 1820 0 0 {name=l218 lab=kp1}
C {lab_pin.sym} 1200 1850 0 1 {name=l219 lab=e3_m}
C {lab_pin.sym} 1200 1820 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1820 0 0 {name=ME3NB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 1 {name=l221 lab=e3_m}
C {lab_pin.sym} 1480 1820 0 0 {name=l222 lab=kp0}
C {lab_pin.sym} 1520 1850 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1520 1820 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1820 0 0 {name=ME3P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1850 0 1 {name=l225 lab=e3}
C {lab_pin.sym} 1800 1820 0 0 {name=l226 lab=e3b}
C {lab_pin.sym} 1840 1790 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1840 1820 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1820 0 0 {name=ME3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1790 0 1 {name=l229 lab=e3}
C {lab_pin.sym} 2120 1820 0 0 {name=l230 lab=e3b}
C {lab_pin.sym} 2160 1850 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2160 1820 0 1 {name=l232 lab=vss}
T {P side: sampling cap 2 C1, lead caps A and B of C1 each, C2} 2400 1820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2080 0 0 {name=MSMPN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2050 0 1 {name=l233 lab=inp}
C {lab_pin.sym} 200 2080 0 0 {name=l234 lab=snsd}
C {lab_pin.sym} 240 2110 0 1 {name=l235 lab=amp}
C {lab_pin.sym} 240 2080 0 1 {name=l236 lab=vss}
T {tracks the charge amplifier in phi_sns} 260 2005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 2080 0 0 {name=MSMPP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 2110 0 1 {name=l237 lab=amp}
C {lab_pin.sym} 520 2080 0 0 {name=l238 lab=snsdb}
C {lab_pin.sym} 560 2050 0 1 {name=l239 lab=inp}
C {lab_pin.sym} 560 2080 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 2080 0 0 {name=MRMP l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2050 0 1 {name=l241 lab=amp}
C {lab_pin.sym} 840 2080 0 0 {name=l242 lab=tr}
C {lab_pin.sym} 880 2110 0 1 {name=l243 lab=vcm}
C {lab_pin.sym} 880 2080 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 2080 0 0 {name=MSLPN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2050 0 1 {name=l245 lab=inn}
C {lab_pin.sym} 1160 2080 0 0 {name=l246 lab=snsd}
C {lab_pin.sym} 1200 2110 0 1 {name=l247 lab=alp}
C {lab_pin.sym} 1200 2080 0 1 {name=l248 lab=vss}
T {lead caps sample the other input, which inverts their sign} 1220 2005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2080 0 0 {name=MSLPP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2110 0 1 {name=l249 lab=alp}
C {lab_pin.sym} 1480 2080 0 0 {name=l250 lab=snsdb}
C {lab_pin.sym} 1520 2050 0 1 {name=l251 lab=inn}
C {lab_pin.sym} 1520 2080 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2080 0 0 {name=MSAPN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2050 0 1 {name=l253 lab=alp}
C {lab_pin.sym} 1800 2080 0 0 {name=l254 lab=qb}
C {lab_pin.sym} 1840 2110 0 1 {name=l255 lab=aap}
C {lab_pin.sym} 1840 2080 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 2080 0 0 {name=MSAPP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 2110 0 1 {name=l257 lab=aap}
C {lab_pin.sym} 2120 2080 0 0 {name=l258 lab=q}
C {lab_pin.sym} 2160 2050 0 1 {name=l259 lab=alp}
C {lab_pin.sym} 2160 2080 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 2080 0 0 {name=MSBPN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2050 0 1 {name=l261 lab=alp}
C {lab_pin.sym} 2440 2080 0 0 {name=l262 lab=q}
C {lab_pin.sym} 2480 2110 0 1 {name=l263 lab=abp}
C {lab_pin.sym} 2480 2080 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2340 0 0 {name=MSBPP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2370 0 1 {name=l265 lab=abp}
C {lab_pin.sym} 200 2340 0 0 {name=l266 lab=qb}
C {lab_pin.sym} 240 2310 0 1 {name=l267 lab=alp}
C {lab_pin.sym} 240 2340 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 2340 0 0 {name=MRAP1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2310 0 1 {name=l269 lab=vcm}
C {lab_pin.sym} 520 2340 0 0 {name=l270 lab=tr}
C {lab_pin.sym} 560 2370 0 1 {name=l271 lab=rap}
C {lab_pin.sym} 560 2340 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 2340 0 0 {name=MRAP2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2310 0 1 {name=l273 lab=rap}
C {lab_pin.sym} 840 2340 0 0 {name=l274 lab=q}
C {lab_pin.sym} 880 2370 0 1 {name=l275 lab=aap}
C {lab_pin.sym} 880 2340 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 2340 0 0 {name=MRBP1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 1 {name=l277 lab=vcm}
C {lab_pin.sym} 1160 2340 0 0 {name=l278 lab=tr}
C {lab_pin.sym} 1200 2370 0 1 {name=l279 lab=rbp}
C {lab_pin.sym} 1200 2340 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2340 0 0 {name=MRBP2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 1 {name=l281 lab=rbp}
C {lab_pin.sym} 1480 2340 0 0 {name=l282 lab=qb}
C {lab_pin.sym} 1520 2370 0 1 {name=l283 lab=abp}
C {lab_pin.sym} 1520 2340 0 1 {name=l284 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 2340 0 0 {name=CMP0 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 0 {name=l285 lab=sump}
C {lab_pin.sym} 1820 2370 0 0 {name=l286 lab=amp}
T {C1 unit is C2/2, so Kp = 0.5 with one unit} 1840 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 2340 0 0 {name=CMP1 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 2310 0 0 {name=l287 lab=tm1p}
C {lab_pin.sym} 2140 2370 0 0 {name=l288 lab=amp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 2340 0 0 {name=MEMP1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2310 0 1 {name=l289 lab=tm1p}
C {lab_pin.sym} 2440 2340 0 0 {name=l290 lab=e1}
C {lab_pin.sym} 2480 2370 0 1 {name=l291 lab=sump}
C {lab_pin.sym} 2480 2340 0 1 {name=l292 lab=vss}
T {static enable on the summing node, which stays near vcm} 2500 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 2600 0 0 {name=CMP2 model=cap_cmim w=18.204e-6 l=18.204e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l293 lab=tm2p}
C {lab_pin.sym} 220 2630 0 0 {name=l294 lab=amp}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 2600 0 0 {name=MEMP2 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2570 0 1 {name=l295 lab=tm2p}
C {lab_pin.sym} 520 2600 0 0 {name=l296 lab=kp1}
C {lab_pin.sym} 560 2630 0 1 {name=l297 lab=sump}
C {lab_pin.sym} 560 2600 0 1 {name=l298 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 2600 0 0 {name=CMP3 model=cap_cmim w=25.767e-6 l=25.767e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2570 0 0 {name=l299 lab=tm3p}
C {lab_pin.sym} 860 2630 0 0 {name=l300 lab=amp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 2600 0 0 {name=MEMP3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 1 {name=l301 lab=tm3p}
C {lab_pin.sym} 1160 2600 0 0 {name=l302 lab=e3}
C {lab_pin.sym} 1200 2630 0 1 {name=l303 lab=sump}
C {lab_pin.sym} 1200 2600 0 1 {name=l304 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2600 0 0 {name=CAP0 model=cap_cmim w=9.076e-6 l=9.076e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l305 lab=sump}
C {lab_pin.sym} 1500 2630 0 0 {name=l306 lab=aap}
C {sg13g2_pr/cap_cmim.sym} 1820 2600 0 0 {name=CAP1 model=cap_cmim w=9.076e-6 l=9.076e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l307 lab=ta1p}
C {lab_pin.sym} 1820 2630 0 0 {name=l308 lab=aap}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 2600 0 0 {name=MEAP1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 2570 0 1 {name=l309 lab=ta1p}
C {lab_pin.sym} 2120 2600 0 0 {name=l310 lab=e1}
C {lab_pin.sym} 2160 2630 0 1 {name=l311 lab=sump}
C {lab_pin.sym} 2160 2600 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2460 2600 0 0 {name=CAP2 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2460 2570 0 0 {name=l313 lab=ta2p}
C {lab_pin.sym} 2460 2630 0 0 {name=l314 lab=aap}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2860 0 0 {name=MEAP2 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2830 0 1 {name=l315 lab=ta2p}
C {lab_pin.sym} 200 2860 0 0 {name=l316 lab=kp1}
C {lab_pin.sym} 240 2890 0 1 {name=l317 lab=sump}
C {lab_pin.sym} 240 2860 0 1 {name=l318 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 2860 0 0 {name=CAP3 model=cap_cmim w=18.204e-6 l=18.204e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 2830 0 0 {name=l319 lab=ta3p}
C {lab_pin.sym} 540 2890 0 0 {name=l320 lab=aap}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 2860 0 0 {name=MEAP3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2830 0 1 {name=l321 lab=ta3p}
C {lab_pin.sym} 840 2860 0 0 {name=l322 lab=e3}
C {lab_pin.sym} 880 2890 0 1 {name=l323 lab=sump}
C {lab_pin.sym} 880 2860 0 1 {name=l324 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 2860 0 0 {name=CBP0 model=cap_cmim w=9.076e-6 l=9.076e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 2830 0 0 {name=l325 lab=sump}
C {lab_pin.sym} 1180 2890 0 0 {name=l326 lab=abp}
C {sg13g2_pr/cap_cmim.sym} 1500 2860 0 0 {name=CBP1 model=cap_cmim w=9.076e-6 l=9.076e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2830 0 0 {name=l327 lab=tb1p}
C {lab_pin.sym} 1500 2890 0 0 {name=l328 lab=abp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2860 0 0 {name=MEBP1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2830 0 1 {name=l329 lab=tb1p}
C {lab_pin.sym} 1800 2860 0 0 {name=l330 lab=e1}
C {lab_pin.sym} 1840 2890 0 1 {name=l331 lab=sump}
C {lab_pin.sym} 1840 2860 0 1 {name=l332 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2140 2860 0 0 {name=CBP2 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 2830 0 0 {name=l333 lab=tb2p}
C {lab_pin.sym} 2140 2890 0 0 {name=l334 lab=abp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 2860 0 0 {name=MEBP2 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2830 0 1 {name=l335 lab=tb2p}
C {lab_pin.sym} 2440 2860 0 0 {name=l336 lab=kp1}
C {lab_pin.sym} 2480 2890 0 1 {name=l337 lab=sump}
C {lab_pin.sym} 2480 2860 0 1 {name=l338 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 3120 0 0 {name=CBP3 model=cap_cmim w=18.204e-6 l=18.204e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l339 lab=tb3p}
C {lab_pin.sym} 220 3150 0 0 {name=l340 lab=abp}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 3120 0 0 {name=MEBP3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 3090 0 1 {name=l341 lab=tb3p}
C {lab_pin.sym} 520 3120 0 0 {name=l342 lab=e3}
C {lab_pin.sym} 560 3150 0 1 {name=l343 lab=sump}
C {lab_pin.sym} 560 3120 0 1 {name=l344 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 3120 0 0 {name=C2P model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 3090 0 0 {name=l345 lab=sump}
C {lab_pin.sym} 860 3150 0 0 {name=l346 lab=bp}
T {C2 holds the OTA offset in auto-zero} 880 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 3120 0 0 {name=MZBP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 3090 0 1 {name=l347 lab=bp}
C {lab_pin.sym} 1160 3120 0 0 {name=l348 lab=az}
C {lab_pin.sym} 1200 3150 0 1 {name=l349 lab=vcm}
C {lab_pin.sym} 1200 3120 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3120 0 0 {name=MTBPN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3090 0 1 {name=l351 lab=bp}
C {lab_pin.sym} 1480 3120 0 0 {name=l352 lab=tr}
C {lab_pin.sym} 1520 3150 0 1 {name=l353 lab=outp}
C {lab_pin.sym} 1520 3120 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 3120 0 0 {name=MTBPP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3150 0 1 {name=l355 lab=outp}
C {lab_pin.sym} 1800 3120 0 0 {name=l356 lab=trb}
C {lab_pin.sym} 1840 3090 0 1 {name=l357 lab=bp}
C {lab_pin.sym} 1840 3120 0 1 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 3120 0 0 {name=MZUP l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 3090 0 1 {name=l359 lab=sump}
C {lab_pin.sym} 2120 3120 0 0 {name=l360 lab=az}
C {lab_pin.sym} 2160 3150 0 1 {name=l361 lab=outp}
C {lab_pin.sym} 2160 3120 0 1 {name=l362 lab=vss}
T {wide, so the switch pole stays above the unity-gain crossover} 2180 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2460 3120 0 0 {name=CWP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2460 3090 0 0 {name=l363 lab=sump}
C {lab_pin.sym} 2460 3150 0 0 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 3380 0 0 {name=CWP2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 220 3350 0 0 {name=l365 lab=amp}
C {lab_pin.sym} 220 3410 0 0 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 3380 0 0 {name=CWP3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 540 3350 0 0 {name=l367 lab=aap}
C {lab_pin.sym} 540 3410 0 0 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 3380 0 0 {name=CWP4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 860 3350 0 0 {name=l369 lab=abp}
C {lab_pin.sym} 860 3410 0 0 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 3380 0 0 {name=CWP5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1180 3350 0 0 {name=l371 lab=outp}
C {lab_pin.sym} 1180 3410 0 0 {name=l372 lab=vss}
T {N side: sampling cap 2 C1, lead caps A and B of C1 each, C2} 1440 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 3380 0 0 {name=MSMNN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3350 0 1 {name=l373 lab=inn}
C {lab_pin.sym} 1800 3380 0 0 {name=l374 lab=snsd}
C {lab_pin.sym} 1840 3410 0 1 {name=l375 lab=amn}
C {lab_pin.sym} 1840 3380 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 3380 0 0 {name=MSMNP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 3410 0 1 {name=l377 lab=amn}
C {lab_pin.sym} 2120 3380 0 0 {name=l378 lab=snsdb}
C {lab_pin.sym} 2160 3350 0 1 {name=l379 lab=inn}
C {lab_pin.sym} 2160 3380 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 3380 0 0 {name=MRMN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 3350 0 1 {name=l381 lab=amn}
C {lab_pin.sym} 2440 3380 0 0 {name=l382 lab=tr}
C {lab_pin.sym} 2480 3410 0 1 {name=l383 lab=vcm}
C {lab_pin.sym} 2480 3380 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 3640 0 0 {name=MSLNN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3610 0 1 {name=l385 lab=inp}
C {lab_pin.sym} 200 3640 0 0 {name=l386 lab=snsd}
C {lab_pin.sym} 240 3670 0 1 {name=l387 lab=aln}
C {lab_pin.sym} 240 3640 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 3640 0 0 {name=MSLNP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 3670 0 1 {name=l389 lab=aln}
C {lab_pin.sym} 520 3640 0 0 {name=l390 lab=snsdb}
C {lab_pin.sym} 560 3610 0 1 {name=l391 lab=inp}
C {lab_pin.sym} 560 3640 0 1 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 3640 0 0 {name=MSANN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3610 0 1 {name=l393 lab=aln}
C {lab_pin.sym} 840 3640 0 0 {name=l394 lab=qb}
C {lab_pin.sym} 880 3670 0 1 {name=l395 lab=aan}
C {lab_pin.sym} 880 3640 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 3640 0 0 {name=MSANP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 3670 0 1 {name=l397 lab=aan}
C {lab_pin.sym} 1160 3640 0 0 {name=l398 lab=q}
C {lab_pin.sym} 1200 3610 0 1 {name=l399 lab=aln}
C {lab_pin.sym} 1200 3640 0 1 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3640 0 0 {name=MSBNN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3610 0 1 {name=l401 lab=aln}
C {lab_pin.sym} 1480 3640 0 0 {name=l402 lab=q}
C {lab_pin.sym} 1520 3670 0 1 {name=l403 lab=abn}
C {lab_pin.sym} 1520 3640 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 3640 0 0 {name=MSBNP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3670 0 1 {name=l405 lab=abn}
C {lab_pin.sym} 1800 3640 0 0 {name=l406 lab=qb}
C {lab_pin.sym} 1840 3610 0 1 {name=l407 lab=aln}
C {lab_pin.sym} 1840 3640 0 1 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 3640 0 0 {name=MRAN1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 3610 0 1 {name=l409 lab=vcm}
C {lab_pin.sym} 2120 3640 0 0 {name=l410 lab=tr}
C {lab_pin.sym} 2160 3670 0 1 {name=l411 lab=ran}
C {lab_pin.sym} 2160 3640 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 3640 0 0 {name=MRAN2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 3610 0 1 {name=l413 lab=ran}
C {lab_pin.sym} 2440 3640 0 0 {name=l414 lab=q}
C {lab_pin.sym} 2480 3670 0 1 {name=l415 lab=aan}
C {lab_pin.sym} 2480 3640 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 3900 0 0 {name=MRBN1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3870 0 1 {name=l417 lab=vcm}
C {lab_pin.sym} 200 3900 0 0 {name=l418 lab=tr}
C {lab_pin.sym} 240 3930 0 1 {name=l419 lab=rbn}
C {lab_pin.sym} 240 3900 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 3900 0 0 {name=MRBN2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 3870 0 1 {name=l421 lab=rbn}
C {lab_pin.sym} 520 3900 0 0 {name=l422 lab=qb}
C {lab_pin.sym} 560 3930 0 1 {name=l423 lab=abn}
C {lab_pin.sym} 560 3900 0 1 {name=l424 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 3900 0 0 {name=CMN0 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 3870 0 0 {name=l425 lab=sumn}
C {lab_pin.sym} 860 3930 0 0 {name=l426 lab=amn}
C {sg13g2_pr/cap_cmim.sym} 1180 3900 0 0 {name=CMN1 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 3870 0 0 {name=l427 lab=tm1n}
C {lab_pin.sym} 1180 3930 0 0 {name=l428 lab=amn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3900 0 0 {name=MEMN1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3870 0 1 {name=l429 lab=tm1n}
C {lab_pin.sym} 1480 3900 0 0 {name=l430 lab=e1}
C {lab_pin.sym} 1520 3930 0 1 {name=l431 lab=sumn}
C {lab_pin.sym} 1520 3900 0 1 {name=l432 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 3900 0 0 {name=CMN2 model=cap_cmim w=18.204e-6 l=18.204e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 3870 0 0 {name=l433 lab=tm2n}
C {lab_pin.sym} 1820 3930 0 0 {name=l434 lab=amn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 3900 0 0 {name=MEMN2 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 3870 0 1 {name=l435 lab=tm2n}
C {lab_pin.sym} 2120 3900 0 0 {name=l436 lab=kp1}
C {lab_pin.sym} 2160 3930 0 1 {name=l437 lab=sumn}
C {lab_pin.sym} 2160 3900 0 1 {name=l438 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2460 3900 0 0 {name=CMN3 model=cap_cmim w=25.767e-6 l=25.767e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2460 3870 0 0 {name=l439 lab=tm3n}
C {lab_pin.sym} 2460 3930 0 0 {name=l440 lab=amn}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 4160 0 0 {name=MEMN3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4130 0 1 {name=l441 lab=tm3n}
C {lab_pin.sym} 200 4160 0 0 {name=l442 lab=e3}
C {lab_pin.sym} 240 4190 0 1 {name=l443 lab=sumn}
C {lab_pin.sym} 240 4160 0 1 {name=l444 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 4160 0 0 {name=CAN0 model=cap_cmim w=9.076e-6 l=9.076e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 4130 0 0 {name=l445 lab=sumn}
C {lab_pin.sym} 540 4190 0 0 {name=l446 lab=aan}
C {sg13g2_pr/cap_cmim.sym} 860 4160 0 0 {name=CAN1 model=cap_cmim w=9.076e-6 l=9.076e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 4130 0 0 {name=l447 lab=ta1n}
C {lab_pin.sym} 860 4190 0 0 {name=l448 lab=aan}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 4160 0 0 {name=MEAN1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 4130 0 1 {name=l449 lab=ta1n}
C {lab_pin.sym} 1160 4160 0 0 {name=l450 lab=e1}
C {lab_pin.sym} 1200 4190 0 1 {name=l451 lab=sumn}
C {lab_pin.sym} 1200 4160 0 1 {name=l452 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 4160 0 0 {name=CAN2 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 4130 0 0 {name=l453 lab=ta2n}
C {lab_pin.sym} 1500 4190 0 0 {name=l454 lab=aan}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 4160 0 0 {name=MEAN2 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 4130 0 1 {name=l455 lab=ta2n}
C {lab_pin.sym} 1800 4160 0 0 {name=l456 lab=kp1}
C {lab_pin.sym} 1840 4190 0 1 {name=l457 lab=sumn}
C {lab_pin.sym} 1840 4160 0 1 {name=l458 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2140 4160 0 0 {name=CAN3 model=cap_cmim w=18.204e-6 l=18.204e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 4130 0 0 {name=l459 lab=ta3n}
C {lab_pin.sym} 2140 4190 0 0 {name=l460 lab=aan}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 4160 0 0 {name=MEAN3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 4130 0 1 {name=l461 lab=ta3n}
C {lab_pin.sym} 2440 4160 0 0 {name=l462 lab=e3}
C {lab_pin.sym} 2480 4190 0 1 {name=l463 lab=sumn}
C {lab_pin.sym} 2480 4160 0 1 {name=l464 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 4420 0 0 {name=CBN0 model=cap_cmim w=9.076e-6 l=9.076e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 4390 0 0 {name=l465 lab=sumn}
C {lab_pin.sym} 220 4450 0 0 {name=l466 lab=abn}
C {sg13g2_pr/cap_cmim.sym} 540 4420 0 0 {name=CBN1 model=cap_cmim w=9.076e-6 l=9.076e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 4390 0 0 {name=l467 lab=tb1n}
C {lab_pin.sym} 540 4450 0 0 {name=l468 lab=abn}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 4420 0 0 {name=MEBN1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 4390 0 1 {name=l469 lab=tb1n}
C {lab_pin.sym} 840 4420 0 0 {name=l470 lab=e1}
C {lab_pin.sym} 880 4450 0 1 {name=l471 lab=sumn}
C {lab_pin.sym} 880 4420 0 1 {name=l472 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 4420 0 0 {name=CBN2 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 4390 0 0 {name=l473 lab=tb2n}
C {lab_pin.sym} 1180 4450 0 0 {name=l474 lab=abn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4420 0 0 {name=MEBN2 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4390 0 1 {name=l475 lab=tb2n}
C {lab_pin.sym} 1480 4420 0 0 {name=l476 lab=kp1}
C {lab_pin.sym} 1520 4450 0 1 {name=l477 lab=sumn}
C {lab_pin.sym} 1520 4420 0 1 {name=l478 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 4420 0 0 {name=CBN3 model=cap_cmim w=18.204e-6 l=18.204e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 4390 0 0 {name=l479 lab=tb3n}
C {lab_pin.sym} 1820 4450 0 0 {name=l480 lab=abn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 4420 0 0 {name=MEBN3 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 4390 0 1 {name=l481 lab=tb3n}
C {lab_pin.sym} 2120 4420 0 0 {name=l482 lab=e3}
C {lab_pin.sym} 2160 4450 0 1 {name=l483 lab=sumn}
C {lab_pin.sym} 2160 4420 0 1 {name=l484 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2460 4420 0 0 {name=C2N model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2460 4390 0 0 {name=l485 lab=sumn}
C {lab_pin.sym} 2460 4450 0 0 {name=l486 lab=bn}
T {C2 holds the OTA offset in auto-zero} 2480 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 4680 0 0 {name=MZBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4650 0 1 {name=l487 lab=bn}
C {lab_pin.sym} 200 4680 0 0 {name=l488 lab=az}
C {lab_pin.sym} 240 4710 0 1 {name=l489 lab=vcm}
C {lab_pin.sym} 240 4680 0 1 {name=l490 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 4680 0 0 {name=MTBNN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 4650 0 1 {name=l491 lab=bn}
C {lab_pin.sym} 520 4680 0 0 {name=l492 lab=tr}
C {lab_pin.sym} 560 4710 0 1 {name=l493 lab=outn}
C {lab_pin.sym} 560 4680 0 1 {name=l494 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 4680 0 0 {name=MTBNP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 4710 0 1 {name=l495 lab=outn}
C {lab_pin.sym} 840 4680 0 0 {name=l496 lab=trb}
C {lab_pin.sym} 880 4650 0 1 {name=l497 lab=bn}
C {lab_pin.sym} 880 4680 0 1 {name=l498 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 4680 0 0 {name=MZUN l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 4650 0 1 {name=l499 lab=sumn}
C {lab_pin.sym} 1160 4680 0 0 {name=l500 lab=az}
C {lab_pin.sym} 1200 4710 0 1 {name=l501 lab=outn}
C {lab_pin.sym} 1200 4680 0 1 {name=l502 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 4680 0 0 {name=CWN1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 4650 0 0 {name=l503 lab=sumn}
C {lab_pin.sym} 1500 4710 0 0 {name=l504 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 4680 0 0 {name=CWN2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1820 4650 0 0 {name=l505 lab=amn}
C {lab_pin.sym} 1820 4710 0 0 {name=l506 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 4680 0 0 {name=CWN3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2140 4650 0 0 {name=l507 lab=aan}
C {lab_pin.sym} 2140 4710 0 0 {name=l508 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 4680 0 0 {name=CWN4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2460 4650 0 0 {name=l509 lab=abn}
C {lab_pin.sym} 2460 4710 0 0 {name=l510 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 4940 0 0 {name=CWN5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 220 4910 0 0 {name=l511 lab=outn}
C {lab_pin.sym} 220 4970 0 0 {name=l512 lab=vss}
