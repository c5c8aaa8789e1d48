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
T {i_network: integrator capacitor network and switches} 0 -120 0 0 0.4 0.4 {}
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
T {resets the C3 plates to} 300 340 0 0 0.2 0.2 {}
T {vcm in transfer, as MSPN} 300 360 0 0 0.2 0.2 {}
T {bank switches pass only} 990 40 0 0 0.2 0.2 {}
T {a few fF, so 0.5 um} 990 60 0 0 0.2 0.2 {}
T {widest switch, as it sits in the OTA} 2600 30 0 0 0.2 0.2 {}
T {unity-gain loop during auto-zero} 2600 50 0 0 0.2 0.2 {}
T {wire load estimates} 2860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 210 0 0 {name=lnode1 lab=t1p}
C {lab_pin.sym} 1200 210 0 0 {name=lnode3 lab=t2p}
C {lab_pin.sym} 980 770 0 0 {name=lnode4 lab=t1n}
C {lab_pin.sym} 1200 770 0 0 {name=lnode5 lab=t2n}
C {ipin.sym} -120 1180 0 0 {name=p7 lab=ki1}
N -120 1180 -40 1180 {}
C {lab_pin.sym} -40 1180 0 1 {name=lp1 sig_type=std_logic lab=ki1}
C {ipin.sym} -120 1220 0 0 {name=p8 lab=ki0}
N -120 1220 -40 1220 {}
C {lab_pin.sym} -40 1220 0 1 {name=lp2 sig_type=std_logic lab=ki0}
C {ipin.sym} -120 1260 0 0 {name=p9 lab=p_only}
N -120 1260 -40 1260 {}
C {lab_pin.sym} -40 1260 0 1 {name=lp3 sig_type=std_logic lab=p_only}
C {ipin.sym} -120 1300 0 0 {name=p10 lab=vcm}
N -120 1300 -40 1300 {}
C {lab_pin.sym} -40 1300 0 1 {name=lp4 sig_type=std_logic lab=vcm}
C {ipin.sym} -120 1340 0 0 {name=p11 lab=snsd}
N -120 1340 -40 1340 {}
C {lab_pin.sym} -40 1340 0 1 {name=lp5 sig_type=std_logic lab=snsd}
C {ipin.sym} -120 1380 0 0 {name=p12 lab=snsdb}
N -120 1380 -40 1380 {}
C {lab_pin.sym} -40 1380 0 1 {name=lp6 sig_type=std_logic lab=snsdb}
C {ipin.sym} -120 1420 0 0 {name=p13 lab=az}
N -120 1420 -40 1420 {}
C {lab_pin.sym} -40 1420 0 1 {name=lp7 sig_type=std_logic lab=az}
C {ipin.sym} -120 1460 0 0 {name=p14 lab=tr}
N -120 1460 -40 1460 {}
C {lab_pin.sym} -40 1460 0 1 {name=lp8 sig_type=std_logic lab=tr}
C {ipin.sym} -120 1500 0 0 {name=p15 lab=trb}
N -120 1500 -40 1500 {}
C {lab_pin.sym} -40 1500 0 1 {name=lp9 sig_type=std_logic lab=trb}
C {iopin.sym} -120 1540 0 1 {name=p16 lab=vdd}
N -120 1540 -40 1540 {}
C {lab_pin.sym} -40 1540 0 1 {name=lp10 sig_type=std_logic lab=vdd}
C {iopin.sym} -120 1580 0 1 {name=p17 lab=vss}
N -120 1580 -40 1580 {}
C {lab_pin.sym} -40 1580 0 1 {name=lp11 sig_type=std_logic lab=vss}
