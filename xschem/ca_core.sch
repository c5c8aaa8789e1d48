v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=sump}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=sumn}
C {opin.sym} -400 -560 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -540 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=tapp}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=tapn}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=ib}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=phi_fb}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=phi_rst}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.8u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=foldn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair, wide for gm and flicker} -20 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.8u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=foldp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inm}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {matched to M1} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M0 l=2u w=72u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {tail, 18 units} 580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M3 l=2u w=104u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=foldn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {folding source, 13 units} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M4 l=2u w=104u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=foldp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {folding source, 13 units} 1180 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M5 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=foldn}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {short L for the folding pole} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=foldp}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
T {short L for the folding pole} 1780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M7 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=botn}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
T {cascode, 1 um for gain} 2080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=botp}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
T {cascode} -20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=M9 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l37 lab=botn}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=vcmfb}
C {lab_pin.sym} 320 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l40 lab=vss}
T {CMFB sink, 4 units} 280 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=M10 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=botp}
C {lab_pin.sym} 580 260 0 0 {name=l42 lab=vcmfb}
C {lab_pin.sym} 620 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l44 lab=vss}
T {CMFB sink, 4 units} 580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l45 lab=ib}
C {lab_pin.sym} 880 260 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=l48 lab=vdd}
T {ib diode, one unit} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 1180 260 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=l52 lab=vdd}
T {one unit, 10 uA} 1180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 1480 260 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1520 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=l56 lab=vss}
T {one unit, CMFB reference too} 1480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l57 lab=vbnc}
C {lab_pin.sym} 1780 260 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 1820 230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 260 0 1 {name=l60 lab=vdd}
T {half unit, 5 uA} 1780 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MB5 l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l61 lab=vbnc}
C {lab_pin.sym} 2080 260 0 0 {name=l62 lab=vbnc}
C {lab_pin.sym} 2120 290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l64 lab=vss}
T {long L puts vbnc 0.5 V above the sink gate} 2080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=vbpc}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {half unit, 5 uA} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=MB7 l=2.2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l69 lab=vbpc}
C {lab_pin.sym} 280 520 0 0 {name=l70 lab=vbpc}
C {lab_pin.sym} 320 490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 320 520 0 1 {name=l72 lab=vdd}
T {long L leaves 0.5 V across M3, M4} 280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MR1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l73 lab=inm}
C {lab_pin.sym} 580 520 0 0 {name=l74 lab=phi_rst}
C {lab_pin.sym} 620 550 0 1 {name=l75 lab=tapp}
C {lab_pin.sym} 620 520 0 1 {name=l76 lab=vss}
T {reset switch, small for low injection} 580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=MR2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l77 lab=inm}
C {lab_pin.sym} 880 520 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 920 490 0 1 {name=l79 lab=tapp}
C {lab_pin.sym} 920 520 0 1 {name=l80 lab=vdd}
T {twice MR1, opposite injection} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MR3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l81 lab=inp}
C {lab_pin.sym} 1180 520 0 0 {name=l82 lab=phi_rst}
C {lab_pin.sym} 1220 550 0 1 {name=l83 lab=tapn}
C {lab_pin.sym} 1220 520 0 1 {name=l84 lab=vss}
T {as MR1} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=MR4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l85 lab=inp}
C {lab_pin.sym} 1480 520 0 0 {name=l86 lab=rstb}
C {lab_pin.sym} 1520 490 0 1 {name=l87 lab=tapn}
C {lab_pin.sym} 1520 520 0 1 {name=l88 lab=vdd}
T {as MR2} 1480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l89 lab=rstb}
C {lab_pin.sym} 1780 520 0 0 {name=l90 lab=phi_rst}
C {lab_pin.sym} 1820 550 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l92 lab=vss}
T {phi_rst inverter} 1780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MI2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l93 lab=rstb}
C {lab_pin.sym} 2080 520 0 0 {name=l94 lab=phi_rst}
C {lab_pin.sym} 2120 490 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 520 0 1 {name=l96 lab=vdd}
T {2x for equal edges} 2080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C1 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l97 lab=inm}
C {lab_pin.sym} 0 810 0 1 {name=l98 lab=sump}
T {CDS 2 pF, top plate on the gate} -20 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 1 {name=l99 lab=inp}
C {lab_pin.sym} 300 810 0 1 {name=l100 lab=sumn}
T {as C1} 280 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=C3 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 600 750 0 1 {name=l101 lab=vcmfb}
C {lab_pin.sym} 600 810 0 1 {name=l102 lab=tapp}
T {CMFB sense 0.2 pF} 580 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 780 0 0 {name=C4 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=l103 lab=vcmfb}
C {lab_pin.sym} 900 810 0 1 {name=l104 lab=tapn}
T {as C3} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=C5 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l105 lab=csbp}
C {lab_pin.sym} 1200 810 0 1 {name=l106 lab=csap}
T {refresh, equal to Cc: half the error a cycle} 1180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 780 0 0 {name=C6 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=l107 lab=csbn}
C {lab_pin.sym} 1500 810 0 1 {name=l108 lab=csan}
T {as C5} 1480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 780 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l109 lab=tapp}
C {lab_pin.sym} 1780 780 0 0 {name=l110 lab=phi_rst}
C {lab_pin.sym} 1820 810 0 1 {name=l111 lab=csap}
C {lab_pin.sym} 1820 780 0 1 {name=l112 lab=vss}
T {minimum, 0.2 pF loads} 1780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l113 lab=vcm}
C {lab_pin.sym} 2080 780 0 0 {name=l114 lab=phi_fb}
C {lab_pin.sym} 2120 810 0 1 {name=l115 lab=csap}
C {lab_pin.sym} 2120 780 0 1 {name=l116 lab=vss}
T {as MS1} 2080 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l117 lab=vcmfb}
C {lab_pin.sym} -20 1040 0 0 {name=l118 lab=phi_rst}
C {lab_pin.sym} 20 1070 0 1 {name=l119 lab=csbp}
C {lab_pin.sym} 20 1040 0 1 {name=l120 lab=vss}
T {as MS1} -20 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l121 lab=vbn}
C {lab_pin.sym} 280 1040 0 0 {name=l122 lab=phi_fb}
C {lab_pin.sym} 320 1070 0 1 {name=l123 lab=csbp}
C {lab_pin.sym} 320 1040 0 1 {name=l124 lab=vss}
T {as MS1} 280 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l125 lab=tapn}
C {lab_pin.sym} 580 1040 0 0 {name=l126 lab=phi_rst}
C {lab_pin.sym} 620 1070 0 1 {name=l127 lab=csan}
C {lab_pin.sym} 620 1040 0 1 {name=l128 lab=vss}
T {as MS1} 580 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=MS6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l129 lab=vcm}
C {lab_pin.sym} 880 1040 0 0 {name=l130 lab=phi_fb}
C {lab_pin.sym} 920 1070 0 1 {name=l131 lab=csan}
C {lab_pin.sym} 920 1040 0 1 {name=l132 lab=vss}
T {as MS1} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MS7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l133 lab=vcmfb}
C {lab_pin.sym} 1180 1040 0 0 {name=l134 lab=phi_rst}
C {lab_pin.sym} 1220 1070 0 1 {name=l135 lab=csbn}
C {lab_pin.sym} 1220 1040 0 1 {name=l136 lab=vss}
T {as MS1} 1180 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1040 0 0 {name=MS8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l137 lab=vbn}
C {lab_pin.sym} 1480 1040 0 0 {name=l138 lab=phi_fb}
C {lab_pin.sym} 1520 1070 0 1 {name=l139 lab=csbn}
C {lab_pin.sym} 1520 1040 0 1 {name=l140 lab=vss}
T {as MS1} 1480 970 0 0 0.2 0.2 {}
