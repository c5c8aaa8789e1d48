v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -580 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -560 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -540 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -520 0 0 {name=p5 lab=cms}
C {iopin.sym} -200 -500 0 0 {name=p6 lab=cmg}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=vcm}
C {iopin.sym} -200 -460 0 0 {name=p8 lab=ib}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=phi_fb}
C {ipin.sym} -200 -420 0 0 {name=p10 lab=phi_rst}
C {iopin.sym} -200 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 0 0 {name=MB0 l=2.0u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 200 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 240 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l4 lab=vdd}
T {diode for the 10 uA from the pin} 260 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 0 0 0 {name=MB1 l=2.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 30 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 560 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 560 0 0 1 {name=l8 lab=vdd}
T {5 uA into the NMOS reference} 580 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 0 0 0 {name=MB2 l=2.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 840 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 880 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 880 0 0 1 {name=l12 lab=vss}
T {reference for tail and sinks} 900 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 0 0 0 {name=MB3 l=2.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 30 0 1 {name=l13 lab=vbnc}
C {lab_pin.sym} 1160 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1200 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1200 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MB4 l=4.0u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=vbnc}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=vbnc}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
T {weak diode sets the NMOS cascode gate} 1540 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MB5 l=2.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l21 lab=vbpc}
C {lab_pin.sym} 1800 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1840 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 0 0 0 {name=MB6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 30 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 2120 0 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 2160 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2160 0 0 1 {name=l28 lab=vdd}
T {weak diode sets the PMOS cascode gate} 2180 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2460 0 0 0 {name=CB0 model=cap_cmim w=11.494e-6 l=11.494e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 2460 30 0 0 {name=l30 lab=vss}
T {holds vbn against CMFB switch kicks} 2480 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 260 0 0 {name=MT l=2.0u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 200 260 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 240 290 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 240 260 0 1 {name=l34 lab=vss}
T {40 uA tail} 260 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 260 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 230 0 1 {name=l35 lab=foldn}
C {lab_pin.sym} 520 260 0 0 {name=l36 lab=inp}
C {lab_pin.sym} 560 290 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 560 260 0 1 {name=l38 lab=vss}
T {moderate inversion for gm, short for small gate load} 580 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 260 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 230 0 1 {name=l39 lab=foldp}
C {lab_pin.sym} 840 260 0 0 {name=l40 lab=inn}
C {lab_pin.sym} 880 290 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 880 260 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 260 0 0 {name=MP1 l=2.0u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 290 0 1 {name=l43 lab=foldn}
C {lab_pin.sym} 1160 260 0 0 {name=l44 lab=ib}
C {lab_pin.sym} 1200 230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1200 260 0 1 {name=l46 lab=vdd}
T {35 uA: 20 for the pair, 15 for the branch} 1220 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 0 0 {name=MP2 l=2.0u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=foldp}
C {lab_pin.sym} 1480 260 0 0 {name=l48 lab=ib}
C {lab_pin.sym} 1520 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1520 260 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 260 0 0 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 290 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1800 260 0 0 {name=l52 lab=vbpc}
C {lab_pin.sym} 1840 230 0 1 {name=l53 lab=foldn}
C {lab_pin.sym} 1840 260 0 1 {name=l54 lab=vdd}
T {short cascode keeps the fold pole high} 1860 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 260 0 0 {name=MC2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 290 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 2120 260 0 0 {name=l56 lab=vbpc}
C {lab_pin.sym} 2160 230 0 1 {name=l57 lab=foldp}
C {lab_pin.sym} 2160 260 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 260 0 0 {name=MN1 l=1.0u w=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 230 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 2440 260 0 0 {name=l60 lab=vbnc}
C {lab_pin.sym} 2480 290 0 1 {name=l61 lab=sinkn}
C {lab_pin.sym} 2480 260 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 520 0 0 {name=MN2 l=1.0u w=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 200 520 0 0 {name=l64 lab=vbnc}
C {lab_pin.sym} 240 550 0 1 {name=l65 lab=sinkp}
C {lab_pin.sym} 240 520 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 520 0 0 {name=MS1 l=2.0u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 490 0 1 {name=l67 lab=sinkn}
C {lab_pin.sym} 520 520 0 0 {name=l68 lab=cmg}
C {lab_pin.sym} 560 550 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 560 520 0 1 {name=l70 lab=vss}
T {CMFB acts on the 15 uA sinks} 580 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 520 0 0 {name=MS2 l=2.0u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 490 0 1 {name=l71 lab=sinkp}
C {lab_pin.sym} 840 520 0 0 {name=l72 lab=cmg}
C {lab_pin.sym} 880 550 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 880 520 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 520 0 0 {name=CC1 model=cap_cmim w=8.112e-6 l=8.112e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 490 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 1180 550 0 0 {name=l76 lab=cms}
T {sense caps, several times the sink gates} 1200 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CC2 model=cap_cmim w=8.112e-6 l=8.112e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 1500 550 0 0 {name=l78 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1820 520 0 0 {name=CS1 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l79 lab=csp}
C {lab_pin.sym} 1820 550 0 0 {name=l80 lab=csb1}
T {refresh caps, charged to vcm minus vbn in phi_rst} 1840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 520 0 0 {name=CS2 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 490 0 0 {name=l81 lab=csn}
C {lab_pin.sym} 2140 550 0 0 {name=l82 lab=csb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 520 0 0 {name=MW1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 490 0 1 {name=l83 lab=csp}
C {lab_pin.sym} 2440 520 0 0 {name=l84 lab=phi_fb}
C {lab_pin.sym} 2480 550 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 2480 520 0 1 {name=l86 lab=vss}
T {outputs sit near vcm in phi_fb, so NMOS alone suffices} 2500 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 780 0 0 {name=MW2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l87 lab=csb1}
C {lab_pin.sym} 200 780 0 0 {name=l88 lab=phi_fb}
C {lab_pin.sym} 240 810 0 1 {name=l89 lab=cms}
C {lab_pin.sym} 240 780 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 780 0 0 {name=MW3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 750 0 1 {name=l91 lab=csp}
C {lab_pin.sym} 520 780 0 0 {name=l92 lab=phi_rst}
C {lab_pin.sym} 560 810 0 1 {name=l93 lab=vcm}
C {lab_pin.sym} 560 780 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 780 0 0 {name=MW4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 750 0 1 {name=l95 lab=csb1}
C {lab_pin.sym} 840 780 0 0 {name=l96 lab=phi_rst}
C {lab_pin.sym} 880 810 0 1 {name=l97 lab=vbn}
C {lab_pin.sym} 880 780 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 780 0 0 {name=MW5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l99 lab=csn}
C {lab_pin.sym} 1160 780 0 0 {name=l100 lab=phi_fb}
C {lab_pin.sym} 1200 810 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 1200 780 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MW6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l103 lab=csb2}
C {lab_pin.sym} 1480 780 0 0 {name=l104 lab=phi_fb}
C {lab_pin.sym} 1520 810 0 1 {name=l105 lab=cms}
C {lab_pin.sym} 1520 780 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 780 0 0 {name=MW7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 750 0 1 {name=l107 lab=csn}
C {lab_pin.sym} 1800 780 0 0 {name=l108 lab=phi_rst}
C {lab_pin.sym} 1840 810 0 1 {name=l109 lab=vcm}
C {lab_pin.sym} 1840 780 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 780 0 0 {name=MW8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 750 0 1 {name=l111 lab=csb2}
C {lab_pin.sym} 2120 780 0 0 {name=l112 lab=phi_rst}
C {lab_pin.sym} 2160 810 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 2160 780 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 780 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2460 750 0 0 {name=l115 lab=foldn}
C {lab_pin.sym} 2460 810 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 1040 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l117 lab=foldp}
C {lab_pin.sym} 220 1070 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1040 0 0 {name=CP3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 540 1070 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 1040 0 0 {name=CP4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 860 1070 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 1040 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 1010 0 0 {name=l123 lab=cms}
C {lab_pin.sym} 1180 1070 0 0 {name=l124 lab=vss}
