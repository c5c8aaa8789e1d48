v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 780 300 0 0 {name=p1 lab=inp}
C {ipin.sym} 780 340 0 0 {name=p2 lab=inn}
C {opin.sym} 1800 270 0 0 {name=p3 lab=outp}
C {opin.sym} 1800 300 0 0 {name=p4 lab=outn}
C {iopin.sym} 3340 640 0 0 {name=p5 lab=cms}
C {iopin.sym} 3340 680 0 0 {name=p6 lab=cmg}
C {ipin.sym} 1840 720 0 0 {name=p7 lab=vcm}
C {iopin.sym} 700 770 0 1 {name=p8 lab=ib}
C {ipin.sym} 1840 640 0 0 {name=p9 lab=phi_fb}
C {ipin.sym} 1840 680 0 0 {name=p10 lab=phi_rst}
C {iopin.sym} 800 20 0 1 {name=p11 lab=vdd}
C {iopin.sym} 800 520 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 720 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 720 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 900 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 720 0 1 {name=MB3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 1 {name=MB4 l=4u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=MB5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 720 0 0 {name=MB6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 910 0 0 {name=CB0 model=cap_cmim w=11.494e-6 l=11.494e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 420 0 0 {name=MT l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 300 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 1 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 100 0 1 {name=MP1 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MP2 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 220 0 1 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 220 0 0 {name=MC2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 340 0 1 {name=MN1 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 340 0 0 {name=MN2 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 440 0 1 {name=MS1 l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 440 0 0 {name=MS2 l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 700 0 0 {name=CC1 model=cap_cmim w=8.112e-6 l=8.112e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2760 700 0 1 {name=CC2 model=cap_cmim w=8.112e-6 l=8.112e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 820 0 0 {name=CS1 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 820 0 1 {name=CS2 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 680 2 1 {name=MW1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 980 0 0 {name=MW2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 790 0 0 {name=MW3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 960 0 0 {name=MW4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 680 2 0 {name=MW5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 980 0 1 {name=MW6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 790 0 1 {name=MW7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 960 0 1 {name=MW8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2520 200 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2640 200 0 0 {name=CP3 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2760 200 0 0 {name=CP4 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2600 1100 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
T {ota_fc, folded-cascode OTA with switched-capacitor common-mode feedback} 760 -120 0 0 0.4 0.4 {}
T {input pair} 780 380 0 0 0.25 0.25 {}
T {folded cascode, both halves mirrored about the bias lines} 1100 -40 0 0 0.25 0.25 {}
T {moderate inversion for gm,} 720 200 0 0 0.2 0.2 {}
T {short for small gate load} 720 220 0 0 0.2 0.2 {}
T {M2 as M1} 1130 380 0 0 0.2 0.2 {}
T {40 uA tail} 1010 470 0 0 0.2 0.2 {}
N 900 330 900 350 {lab=tail}
N 900 350 1080 350 {lab=tail}
N 1080 350 1080 330 {lab=tail}
N 990 350 990 390 {lab=tail}
C {lab_wire.sym} 1040 350 0 0 {name=l1 sig_type=std_logic lab=tail}
N 990 450 990 520 {lab=vss}
N 990 420 990 450 {lab=vss}
N 900 300 1080 300 {lab=vss}
C {lab_wire.sym} 990 300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 420 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 300 0 1 {name=l4 sig_type=std_logic lab=inn}
N 780 300 860 300 {lab=inp}
N 780 340 820 340 {lab=inn}
C {lab_pin.sym} 820 340 0 1 {name=l5 sig_type=std_logic lab=inn}
N 1300 100 1480 100 {lab=ib}
C {lab_wire.sym} 1390 100 0 0 {name=l6 sig_type=std_logic lab=ib}
N 1300 220 1480 220 {lab=vbpc}
C {lab_wire.sym} 1390 220 0 0 {name=l7 sig_type=std_logic lab=vbpc}
N 1300 340 1480 340 {lab=vbnc}
C {lab_wire.sym} 1390 340 0 0 {name=l8 sig_type=std_logic lab=vbnc}
N 1300 440 1480 440 {lab=cmg}
C {lab_wire.sym} 1390 440 0 0 {name=l9 sig_type=std_logic lab=cmg}
N 1260 70 1260 20 {lab=vdd}
N 1260 130 1260 190 {lab=foldn}
N 1260 250 1260 310 {lab=outn}
N 1260 370 1260 410 {lab=sinkn}
N 1260 470 1260 520 {lab=vss}
N 1260 100 1260 70 {lab=vdd}
N 1260 440 1260 470 {lab=vss}
N 1260 220 1200 220 {lab=vdd}
C {lab_pin.sym} 1200 220 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 1260 340 1200 340 {lab=vss}
C {lab_pin.sym} 1200 340 0 0 {name=l11 sig_type=std_logic lab=vss}
N 1520 70 1520 20 {lab=vdd}
N 1520 130 1520 190 {lab=foldp}
N 1520 250 1520 310 {lab=outp}
N 1520 370 1520 410 {lab=sinkp}
N 1520 470 1520 520 {lab=vss}
N 1520 100 1520 70 {lab=vdd}
N 1520 440 1520 470 {lab=vss}
N 1520 220 1580 220 {lab=vdd}
C {lab_pin.sym} 1580 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 1520 340 1580 340 {lab=vss}
C {lab_pin.sym} 1580 340 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1260 390 0 0 {name=l14 sig_type=std_logic lab=sinkn}
C {lab_wire.sym} 1520 390 0 1 {name=l15 sig_type=std_logic lab=sinkp}
N 900 270 900 150 {lab=foldn}
N 900 150 1260 150 {lab=foldn}
C {lab_wire.sym} 1180 150 0 0 {name=l16 sig_type=std_logic lab=foldn}
N 1080 270 1080 170 {lab=foldp}
N 1080 170 1520 170 {lab=foldp}
C {lab_wire.sym} 1460 170 0 0 {name=l17 sig_type=std_logic lab=foldp}
N 1520 270 1800 270 {lab=outp}
N 1260 270 1200 270 {lab=outn}
C {lab_pin.sym} 1200 270 0 0 {name=l18 sig_type=std_logic lab=outn}
N 1760 300 1800 300 {lab=outn}
C {lab_pin.sym} 1760 300 0 0 {name=l19 sig_type=std_logic lab=outn}
T {35 uA each, 20 for the pair} 1610 70 0 0 0.2 0.2 {}
T {and 15 for the branch (MP2 as MP1)} 1610 90 0 0 0.2 0.2 {}
T {short cascodes keep} 1610 190 0 0 0.2 0.2 {}
T {the fold pole high} 1610 210 0 0 0.2 0.2 {}
T {cascodes lift the sink} 1610 330 0 0 0.2 0.2 {}
T {output resistance} 1610 350 0 0 0.2 0.2 {}
T {CMFB acts on} 1610 430 0 0 0.2 0.2 {}
T {the 15 uA sinks} 1610 450 0 0 0.2 0.2 {}
N 800 20 1540 20 {lab=vdd}
N 800 520 1540 520 {lab=vss}
T {wire load estimates} 2380 60 0 0 0.25 0.25 {}
C {lab_pin.sym} 2400 170 1 0 {name=l20 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2400 230 3 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 170 1 0 {name=l22 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2520 230 3 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 170 1 0 {name=l24 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2640 230 3 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 170 1 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2760 230 3 0 {name=l27 sig_type=std_logic lab=vss}
T {bias} 760 590 0 0 0.25 0.25 {}
N 1120 720 1120 690 {lab=vdd}
N 1120 690 1120 640 {lab=vdd}
N 1300 720 1300 690 {lab=vdd}
N 1300 690 1300 640 {lab=vdd}
N 1300 900 1300 930 {lab=vss}
N 1300 930 1300 1000 {lab=vss}
N 880 720 880 690 {lab=vdd}
N 880 690 880 640 {lab=vdd}
N 880 900 880 930 {lab=vss}
N 880 930 880 1000 {lab=vss}
N 1520 900 1520 930 {lab=vss}
N 1520 930 1520 1000 {lab=vss}
N 1520 720 1520 690 {lab=vdd}
N 1520 690 1520 640 {lab=vdd}
N 920 720 1080 720 {lab=ib}
C {lab_wire.sym} 990 720 0 0 {name=l28 sig_type=std_logic lab=ib}
N 1060 720 1060 770 {lab=ib}
N 1060 770 1120 770 {lab=ib}
N 1120 750 1120 770 {lab=ib}
N 1120 770 1240 770 {lab=ib}
N 1240 770 1240 720 {lab=ib}
N 1240 720 1260 720 {lab=ib}
N 1300 750 1300 870 {lab=vbn}
N 1300 850 1240 850 {lab=vbn}
N 1240 850 1240 900 {lab=vbn}
N 1240 900 1260 900 {lab=vbn}
N 1240 850 1060 850 {lab=vbn}
N 1060 850 1060 880 {lab=vbn}
N 1300 850 1460 850 {lab=vbn}
N 1460 850 1460 900 {lab=vbn}
N 1460 900 1480 900 {lab=vbn}
C {lab_wire.sym} 1390 850 0 0 {name=l29 sig_type=std_logic lab=vbn}
N 1060 940 1060 1000 {lab=vss}
N 880 750 880 870 {lab=vbnc}
N 880 830 940 830 {lab=vbnc}
N 940 830 940 900 {lab=vbnc}
N 940 900 920 900 {lab=vbnc}
N 880 810 820 810 {lab=vbnc}
C {lab_pin.sym} 820 810 0 0 {name=l30 sig_type=std_logic lab=vbnc}
N 1520 750 1520 870 {lab=vbpc}
N 1520 790 1460 790 {lab=vbpc}
N 1460 790 1460 720 {lab=vbpc}
N 1460 720 1480 720 {lab=vbpc}
N 1520 810 1580 810 {lab=vbpc}
C {lab_pin.sym} 1580 810 0 1 {name=l31 sig_type=std_logic lab=vbpc}
N 800 640 1540 640 {lab=vdd}
C {lab_pin.sym} 800 640 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 800 1000 1540 1000 {lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l33 sig_type=std_logic lab=vss}
N 700 770 760 770 {lab=ib}
C {lab_pin.sym} 760 770 0 1 {name=l34 sig_type=std_logic lab=ib}
T {diode for the} 1090 790 0 0 0.2 0.2 {}
T {10 uA from the pin} 1090 810 0 0 0.2 0.2 {}
T {5 uA into the} 1310 770 0 0 0.2 0.2 {}
T {NMOS reference} 1310 790 0 0 0.2 0.2 {}
T {reference for} 1310 940 0 0 0.2 0.2 {}
T {tail and sinks} 1310 960 0 0 0.2 0.2 {}
T {holds vbn against} 1000 950 0 0 0.2 0.2 {}
T {CMFB switch kicks} 1000 970 0 0 0.2 0.2 {}
T {as MB1} 940 670 0 0 0.2 0.2 {}
T {weak diode sets the} 770 940 0 0 0.2 0.2 {}
T {NMOS cascode gate} 770 960 0 0 0.2 0.2 {}
T {weak diode sets the} 1590 710 0 0 0.2 0.2 {}
T {PMOS cascode gate} 1590 730 0 0 0.2 0.2 {}
T {copies vbn into} 1590 890 0 0 0.2 0.2 {}
T {the PMOS diode} 1590 910 0 0 0.2 0.2 {}
T {switched-capacitor CMFB} 2000 560 0 0 0.25 0.25 {}
N 2060 620 2300 620 {lab=outp}
N 2300 620 2440 620 {lab=outp}
C {lab_pin.sym} 2060 620 0 0 {name=l35 sig_type=std_logic lab=outp}
N 2300 650 2300 620 {lab=outp}
N 2300 710 2300 790 {lab=csp}
N 2140 760 2140 750 {lab=csp}
N 2140 750 2300 750 {lab=csp}
N 2300 850 2300 930 {lab=csb1}
N 2140 930 2300 930 {lab=csb1}
N 2300 930 2440 930 {lab=csb1}
N 2440 930 2440 950 {lab=csb1}
N 2440 1010 2440 1040 {lab=cms}
N 2440 1040 2600 1040 {lab=cms}
N 2440 670 2440 620 {lab=outp}
N 2440 730 2440 760 {lab=cms}
N 2440 760 2600 760 {lab=cms}
C {lab_pin.sym} 2260 680 0 0 {name=l36 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 2100 790 0 0 {name=l37 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 2100 960 0 0 {name=l38 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 2400 980 0 0 {name=l39 sig_type=std_logic lab=phi_fb}
N 2140 820 2140 850 {lab=vcm}
N 2140 850 2060 850 {lab=vcm}
C {lab_pin.sym} 2060 850 0 0 {name=l40 sig_type=std_logic lab=vcm}
N 2140 990 2140 1020 {lab=vbn}
N 2140 1020 2060 1020 {lab=vbn}
C {lab_pin.sym} 2060 1020 0 0 {name=l41 sig_type=std_logic lab=vbn}
N 2300 680 2360 680 {lab=vss}
C {lab_pin.sym} 2360 680 0 1 {name=l42 sig_type=std_logic lab=vss}
N 2140 790 2200 790 {lab=vss}
C {lab_pin.sym} 2200 790 0 1 {name=l43 sig_type=std_logic lab=vss}
N 2140 960 2200 960 {lab=vss}
C {lab_pin.sym} 2200 960 0 1 {name=l44 sig_type=std_logic lab=vss}
N 2440 980 2500 980 {lab=vss}
C {lab_pin.sym} 2500 980 0 1 {name=l45 sig_type=std_logic lab=vss}
N 3140 620 2900 620 {lab=outn}
N 2900 620 2760 620 {lab=outn}
C {lab_pin.sym} 3140 620 0 1 {name=l46 sig_type=std_logic lab=outn}
N 2900 650 2900 620 {lab=outn}
N 2900 710 2900 790 {lab=csn}
N 3060 760 3060 750 {lab=csn}
N 3060 750 2900 750 {lab=csn}
N 2900 850 2900 930 {lab=csb2}
N 3060 930 2900 930 {lab=csb2}
N 2900 930 2760 930 {lab=csb2}
N 2760 930 2760 950 {lab=csb2}
N 2760 1010 2760 1040 {lab=cms}
N 2760 1040 2600 1040 {lab=cms}
N 2760 670 2760 620 {lab=outn}
N 2760 730 2760 760 {lab=cms}
N 2760 760 2600 760 {lab=cms}
C {lab_pin.sym} 2940 680 0 1 {name=l47 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 3100 790 0 1 {name=l48 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 3100 960 0 1 {name=l49 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 2800 980 0 1 {name=l50 sig_type=std_logic lab=phi_fb}
N 3060 820 3060 850 {lab=vcm}
N 3060 850 3140 850 {lab=vcm}
C {lab_pin.sym} 3140 850 0 1 {name=l51 sig_type=std_logic lab=vcm}
N 3060 990 3060 1020 {lab=vbn}
N 3060 1020 3140 1020 {lab=vbn}
C {lab_pin.sym} 3140 1020 0 1 {name=l52 sig_type=std_logic lab=vbn}
N 2900 680 2840 680 {lab=vss}
C {lab_pin.sym} 2840 680 0 0 {name=l53 sig_type=std_logic lab=vss}
N 3060 790 3000 790 {lab=vss}
C {lab_pin.sym} 3000 790 0 0 {name=l54 sig_type=std_logic lab=vss}
N 3060 960 3000 960 {lab=vss}
C {lab_pin.sym} 3000 960 0 0 {name=l55 sig_type=std_logic lab=vss}
N 2760 980 2700 980 {lab=vss}
C {lab_pin.sym} 2700 980 0 0 {name=l56 sig_type=std_logic lab=vss}
N 2600 760 2600 1070 {lab=cms}
C {lab_wire.sym} 2600 860 3 0 {name=l57 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2600 1130 3 0 {name=l58 sig_type=std_logic lab=vss}
T {sense caps, several times the sink gates (CC2 as CC1)} 2360 580 0 0 0.2 0.2 {}
T {refresh caps, charged to vcm minus} 2040 1090 0 0 0.2 0.2 {}
T {vbn in phi_rst (CS2 as CS1)} 2040 1110 0 0 0.2 0.2 {}
T {outputs sit near vcm in phi_fb, so NMOS} 2660 1130 0 0 0.2 0.2 {}
T {alone suffices (MW2 to MW8 as MW1)} 2660 1150 0 0 0.2 0.2 {}
N 1840 640 1900 640 {lab=phi_fb}
C {lab_pin.sym} 1900 640 0 1 {name=l59 sig_type=std_logic lab=phi_fb}
N 1840 680 1900 680 {lab=phi_rst}
C {lab_pin.sym} 1900 680 0 1 {name=l60 sig_type=std_logic lab=phi_rst}
N 1840 720 1900 720 {lab=vcm}
C {lab_pin.sym} 1900 720 0 1 {name=l61 sig_type=std_logic lab=vcm}
N 3280 640 3340 640 {lab=cms}
C {lab_pin.sym} 3280 640 0 0 {name=l62 sig_type=std_logic lab=cms}
N 3280 680 3340 680 {lab=cmg}
C {lab_pin.sym} 3280 680 0 0 {name=l63 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 2300 710 0 1 {name=lnode1 lab=csp}
C {lab_pin.sym} 2300 850 0 0 {name=lnode2 lab=csb1}
C {lab_pin.sym} 2900 710 0 0 {name=lnode3 lab=csn}
C {lab_pin.sym} 2900 850 0 0 {name=lnode4 lab=csb2}
