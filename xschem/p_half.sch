v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2900 -30 0 1 {name=MSMN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -2660 -30 0 0 {name=MSMP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2440 30 0 0 {name=MRM l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -3500 370 0 1 {name=MSLN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -3260 370 0 0 {name=MSLP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2900 470 0 1 {name=MSAN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -2660 470 0 0 {name=MSAP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2900 970 0 1 {name=MSBN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -2660 970 0 0 {name=MSBP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2440 370 0 0 {name=MRA1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2440 470 0 0 {name=MRA2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2440 870 0 0 {name=MRB1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2440 970 0 0 {name=MRB2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2100 60 2 0 {name=CM0 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1900 60 2 0 {name=CM1 model=cap_cmim w=12.857e-6 l=12.857e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1920 170 0 0 {name=MEM1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2100 560 2 0 {name=CA0 model=cap_cmim w=9.947e-6 l=9.947e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1900 560 2 0 {name=CA1 model=cap_cmim w=9.947e-6 l=9.947e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1920 670 0 0 {name=MEA1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2100 1060 2 0 {name=CB0 model=cap_cmim w=9.947e-6 l=9.947e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1900 1060 2 0 {name=CB1 model=cap_cmim w=9.947e-6 l=9.947e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1920 1170 0 0 {name=MEB1 l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1200 130 0 0 {name=C2A model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 370 0 0 {name=MZB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 370 0 1 {name=MTBN l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 370 0 0 {name=MTBP l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 130 0 0 {name=MZU l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1320 130 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -2300 30 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -2300 530 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -2300 1030 0 0 {name=CW4 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 430 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
T {p_half: one side of the proportional stage, instanced for the P and N outputs} -3500 -560 0 0 0.5 0.5 {}
N -2920 -60 -2640 -60 {}
N -2920 0 -2640 0 {}
N -2880 -30 -2860 -30 {}
C {lab_pin.sym} -2860 -30 0 1 {name=l1 sig_type=std_logic lab=snsd}
N -2680 -30 -2700 -30 {}
C {lab_pin.sym} -2700 -30 0 0 {name=l2 sig_type=std_logic lab=snsdb}
N -2920 -30 -2980 -30 {}
C {lab_pin.sym} -2980 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
N -2640 -30 -2580 -30 {}
C {lab_pin.sym} -2580 -30 0 1 {name=l4 sig_type=std_logic lab=vdd}
N -2780 -60 -2780 -100 {}
C {lab_pin.sym} -2780 -100 0 1 {name=l5 sig_type=std_logic lab=in_main}
N -2640 0 -2420 0 {}
N -2420 0 -2300 0 {}
N -2300 0 -2140 0 {}
N -2460 30 -2480 30 {}
C {lab_pin.sym} -2480 30 0 0 {name=l6 sig_type=std_logic lab=tr}
N -2420 30 -2360 30 {}
C {lab_pin.sym} -2360 30 0 1 {name=l7 sig_type=std_logic lab=vss}
N -2420 60 -2420 80 {}
C {lab_pin.sym} -2420 80 0 1 {name=l8 sig_type=std_logic lab=vcm}
N -2300 60 -2300 80 {}
C {lab_pin.sym} -2300 80 0 1 {name=l9 sig_type=std_logic lab=vss}
N -2140 0 -2100 0 {}
N -2100 0 -1900 0 {}
N -2100 0 -2100 30 {}
N -2100 90 -2100 240 {}
N -1900 0 -1900 30 {}
N -1900 90 -1900 140 {}
N -1900 200 -1900 240 {}
N -1940 170 -1960 170 {}
C {lab_pin.sym} -1960 170 0 0 {name=l10 sig_type=std_logic lab=kp0}
N -1900 170 -1840 170 {}
C {lab_pin.sym} -1840 170 0 1 {name=l11 sig_type=std_logic lab=vss}
N -2100 240 -1900 240 {}
N -1900 240 -1400 240 {}
N -3520 340 -3240 340 {}
N -3520 400 -3240 400 {}
N -3480 370 -3460 370 {}
C {lab_pin.sym} -3460 370 0 1 {name=l16 sig_type=std_logic lab=snsd}
N -3280 370 -3300 370 {}
C {lab_pin.sym} -3300 370 0 0 {name=l17 sig_type=std_logic lab=snsdb}
N -3520 370 -3580 370 {}
C {lab_pin.sym} -3580 370 0 0 {name=l18 sig_type=std_logic lab=vss}
N -3240 370 -3180 370 {}
C {lab_pin.sym} -3180 370 0 1 {name=l19 sig_type=std_logic lab=vdd}
N -3380 340 -3380 300 {}
C {lab_pin.sym} -3380 300 0 1 {name=l20 sig_type=std_logic lab=in_lead}
N -3240 400 -3100 400 {}
N -3100 400 -3100 440 {}
N -3100 440 -3100 940 {}
N -2920 440 -2640 440 {}
N -2920 500 -2640 500 {}
N -2880 470 -2860 470 {}
C {lab_pin.sym} -2860 470 0 1 {name=l21 sig_type=std_logic lab=qb}
N -2680 470 -2700 470 {}
C {lab_pin.sym} -2700 470 0 0 {name=l22 sig_type=std_logic lab=q}
N -2920 470 -2980 470 {}
C {lab_pin.sym} -2980 470 0 0 {name=l23 sig_type=std_logic lab=vss}
N -2640 470 -2580 470 {}
C {lab_pin.sym} -2580 470 0 1 {name=l24 sig_type=std_logic lab=vdd}
N -3100 440 -2920 440 {}
N -2640 500 -2420 500 {}
N -2420 500 -2300 500 {}
N -2300 500 -2140 500 {}
N -2420 400 -2420 440 {}
N -2420 340 -2420 310 {}
C {lab_pin.sym} -2420 310 0 1 {name=l25 sig_type=std_logic lab=vcm}
N -2460 370 -2480 370 {}
C {lab_pin.sym} -2480 370 0 0 {name=l26 sig_type=std_logic lab=tr}
N -2460 470 -2480 470 {}
C {lab_pin.sym} -2480 470 0 0 {name=l27 sig_type=std_logic lab=q}
N -2420 370 -2360 370 {}
C {lab_pin.sym} -2360 370 0 1 {name=l28 sig_type=std_logic lab=vss}
N -2420 470 -2360 470 {}
C {lab_pin.sym} -2360 470 0 1 {name=l29 sig_type=std_logic lab=vss}
N -2300 560 -2300 580 {}
C {lab_pin.sym} -2300 580 0 1 {name=l30 sig_type=std_logic lab=vss}
N -2140 500 -2100 500 {}
N -2100 500 -1900 500 {}
N -2100 500 -2100 530 {}
N -2100 590 -2100 740 {}
N -1900 500 -1900 530 {}
N -1900 590 -1900 640 {}
N -1900 700 -1900 740 {}
N -1940 670 -1960 670 {}
C {lab_pin.sym} -1960 670 0 0 {name=l31 sig_type=std_logic lab=kp0}
N -1900 670 -1840 670 {}
C {lab_pin.sym} -1840 670 0 1 {name=l32 sig_type=std_logic lab=vss}
N -2100 740 -1900 740 {}
N -1900 740 -1400 740 {}
N -2920 940 -2640 940 {}
N -2920 1000 -2640 1000 {}
N -2880 970 -2860 970 {}
C {lab_pin.sym} -2860 970 0 1 {name=l37 sig_type=std_logic lab=q}
N -2680 970 -2700 970 {}
C {lab_pin.sym} -2700 970 0 0 {name=l38 sig_type=std_logic lab=qb}
N -2920 970 -2980 970 {}
C {lab_pin.sym} -2980 970 0 0 {name=l39 sig_type=std_logic lab=vss}
N -2640 970 -2580 970 {}
C {lab_pin.sym} -2580 970 0 1 {name=l40 sig_type=std_logic lab=vdd}
N -3100 940 -2920 940 {}
N -2640 1000 -2420 1000 {}
N -2420 1000 -2300 1000 {}
N -2300 1000 -2140 1000 {}
N -2420 900 -2420 940 {}
N -2420 840 -2420 810 {}
C {lab_pin.sym} -2420 810 0 1 {name=l41 sig_type=std_logic lab=vcm}
N -2460 870 -2480 870 {}
C {lab_pin.sym} -2480 870 0 0 {name=l42 sig_type=std_logic lab=tr}
N -2460 970 -2480 970 {}
C {lab_pin.sym} -2480 970 0 0 {name=l43 sig_type=std_logic lab=qb}
N -2420 870 -2360 870 {}
C {lab_pin.sym} -2360 870 0 1 {name=l44 sig_type=std_logic lab=vss}
N -2420 970 -2360 970 {}
C {lab_pin.sym} -2360 970 0 1 {name=l45 sig_type=std_logic lab=vss}
N -2300 1060 -2300 1080 {}
C {lab_pin.sym} -2300 1080 0 1 {name=l46 sig_type=std_logic lab=vss}
N -2140 1000 -2100 1000 {}
N -2100 1000 -1900 1000 {}
N -2100 1000 -2100 1030 {}
N -2100 1090 -2100 1240 {}
N -1900 1000 -1900 1030 {}
N -1900 1090 -1900 1140 {}
N -1900 1200 -1900 1240 {}
N -1940 1170 -1960 1170 {}
C {lab_pin.sym} -1960 1170 0 0 {name=l47 sig_type=std_logic lab=kp0}
N -1900 1170 -1840 1170 {}
C {lab_pin.sym} -1840 1170 0 1 {name=l48 sig_type=std_logic lab=vss}
N -2100 1240 -1900 1240 {}
N -1900 1240 -1400 1240 {}
N -1400 1240 -1400 740 {}
N -1400 740 -1400 240 {}
N -1400 240 -1400 100 {}
N -1400 100 -1320 100 {}
N -1320 100 -1200 100 {}
N -1200 100 -1000 100 {}
N -1000 100 -380 100 {}
N -380 100 -200 100 {}
C {lab_pin.sym} -200 100 0 1 {name=l53 sig_type=std_logic lab=sum}
N -1320 160 -1320 180 {}
C {lab_pin.sym} -1320 180 0 1 {name=l54 sig_type=std_logic lab=vss}
N -1200 160 -1200 340 {}
N -1200 340 -1100 340 {}
N -1100 340 -1000 340 {}
N -1000 340 -820 340 {}
N -1140 370 -1160 370 {}
C {lab_pin.sym} -1160 370 0 0 {name=l55 sig_type=std_logic lab=az}
N -1100 370 -1040 370 {}
C {lab_pin.sym} -1040 370 0 1 {name=l56 sig_type=std_logic lab=vss}
N -1100 400 -1100 420 {}
C {lab_pin.sym} -1100 420 0 1 {name=l57 sig_type=std_logic lab=vcm}
N -820 340 -540 340 {}
N -820 400 -540 400 {}
N -780 370 -760 370 {}
C {lab_pin.sym} -760 370 0 1 {name=l58 sig_type=std_logic lab=tr}
N -580 370 -600 370 {}
C {lab_pin.sym} -600 370 0 0 {name=l59 sig_type=std_logic lab=trb}
N -820 370 -880 370 {}
C {lab_pin.sym} -880 370 0 0 {name=l60 sig_type=std_logic lab=vss}
N -540 370 -480 370 {}
C {lab_pin.sym} -480 370 0 1 {name=l61 sig_type=std_logic lab=vdd}
N -420 130 -440 130 {}
C {lab_pin.sym} -440 130 0 0 {name=l62 sig_type=std_logic lab=az}
N -380 130 -320 130 {}
C {lab_pin.sym} -320 130 0 1 {name=l63 sig_type=std_logic lab=vss}
N -540 400 -380 400 {}
N -380 400 -300 400 {}
N -300 400 -200 400 {}
C {lab_pin.sym} -200 400 0 1 {name=l64 sig_type=std_logic lab=out}
N -380 160 -380 400 {}
N -300 460 -300 480 {}
C {lab_pin.sym} -300 480 0 1 {name=l65 sig_type=std_logic lab=vss}
T {Kp = (CM - CA) / C2: kp0 doubles CM and CA, kp1 cuts C2 to a quarter, so Kp = 0.5, 1, 2 or 4} -3400 -400 0 0 0.3 0.3 {}
T {sampling switches track the charge amplifier in phi_sns} -3060 -230 0 0 0.2 0.2 {}
T {reset to vcm in transfer} -2480 140 0 0 0.2 0.2 {}
T {main sampling cap CM, 250 fF, kp0 adds a second unit} -2200 -60 0 0 0.2 0.2 {}
T {static enable on the summing node, which stays near vcm} -2120 300 0 0 0.2 0.2 {}
T {lead caps sample the other input, which inverts their sign} -3560 230 0 0 0.2 0.2 {}
T {q selects lead cap A or B, the other one is reset} -3060 380 0 0 0.2 0.2 {}
T {lead cap A} -2200 440 0 0 0.2 0.2 {}
T {lead ratio: CA0, CA1, CB0 and CB1 are 150 fF (9.947 um square), 3/5 of a main unit,} -1360 620 0 0 0.25 0.25 {}
T {so a = CA / (CM - CA) = 1.5 at every code, inside the lead band where the limit cycle's} -1360 650 0 0 0.25 0.25 {}
T {128-cycle window error is least (1.25 to 2 in the fitted model; about 0.07 is lost to leakage).} -1360 680 0 0 0.25 0.25 {}
T {lead cap B} -2200 940 0 0 0.2 0.2 {}
T {C2 holds the OTA offset in auto-zero} -1280 20 0 0 0.2 0.2 {}
T {C2A 50 fF, C2B 150 fF while kp1 is low: C2 = 200 fF sets Kp = (CM - CA) / C2 = 0.5} -1280 -10 0 0 0.2 0.2 {}
T {transfer to the output in phi_tr} -800 500 0 0 0.2 0.2 {}
T {wide, so the switch pole stays above} -460 20 0 0 0.2 0.2 {}
T {the unity-gain crossover} -460 40 0 0 0.2 0.2 {}
T {wiring} -280 510 0 0 0.2 0.2 {}
C {lab_pin.sym} -2920 0 0 0 {name=lnode1 lab=am}
C {lab_pin.sym} -2920 1000 0 0 {name=lnode3 lab=ab}
C {lab_pin.sym} -2420 940 0 1 {name=lnode4 lab=rb}
C {lab_pin.sym} -1900 1090 0 0 {name=lnode5 lab=tb}
C {lab_pin.sym} -1200 160 0 0 {name=lnode8 lab=b}
C {lab_pin.sym} -1900 90 0 0 {name=lnode12 lab=tm}
C {lab_pin.sym} -3520 400 0 0 {name=lnode43 lab=al}
C {lab_pin.sym} -2920 500 0 0 {name=lnode44 lab=aa}
C {lab_pin.sym} -2420 440 0 1 {name=lnode45 lab=ra}
C {lab_pin.sym} -1900 590 0 0 {name=lnode46 lab=ta}
C {ipin.sym} -3900 -320 0 0 {name=p1 lab=in_main}
N -3900 -320 -3820 -320 {}
C {lab_pin.sym} -3820 -320 0 1 {name=lp1 sig_type=std_logic lab=in_main}
C {ipin.sym} -3900 -280 0 0 {name=p2 lab=in_lead}
N -3900 -280 -3820 -280 {}
C {lab_pin.sym} -3820 -280 0 1 {name=lp2 sig_type=std_logic lab=in_lead}
C {ipin.sym} -3900 -240 0 0 {name=p3 lab=kp1}
N -3900 -240 -3820 -240 {}
C {lab_pin.sym} -3820 -240 0 1 {name=lp3 sig_type=std_logic lab=kp1}
C {ipin.sym} -3900 -200 0 0 {name=p4 lab=kp0}
N -3900 -200 -3820 -200 {}
C {lab_pin.sym} -3820 -200 0 1 {name=lp4 sig_type=std_logic lab=kp0}
C {ipin.sym} -3900 -160 0 0 {name=p5 lab=vcm}
N -3900 -160 -3820 -160 {}
C {lab_pin.sym} -3820 -160 0 1 {name=lp5 sig_type=std_logic lab=vcm}
C {ipin.sym} -3900 -120 0 0 {name=p6 lab=snsd}
N -3900 -120 -3820 -120 {}
C {lab_pin.sym} -3820 -120 0 1 {name=lp6 sig_type=std_logic lab=snsd}
C {ipin.sym} -3900 -80 0 0 {name=p7 lab=snsdb}
N -3900 -80 -3820 -80 {}
C {lab_pin.sym} -3820 -80 0 1 {name=lp7 sig_type=std_logic lab=snsdb}
C {ipin.sym} -3900 -40 0 0 {name=p8 lab=az}
N -3900 -40 -3820 -40 {}
C {lab_pin.sym} -3820 -40 0 1 {name=lp8 sig_type=std_logic lab=az}
C {ipin.sym} -3900 0 0 0 {name=p9 lab=tr}
N -3900 0 -3820 0 {}
C {lab_pin.sym} -3820 0 0 1 {name=lp9 sig_type=std_logic lab=tr}
C {ipin.sym} -3900 40 0 0 {name=p10 lab=trb}
N -3900 40 -3820 40 {}
C {lab_pin.sym} -3820 40 0 1 {name=lp10 sig_type=std_logic lab=trb}
C {ipin.sym} -3900 80 0 0 {name=p11 lab=q}
N -3900 80 -3820 80 {}
C {lab_pin.sym} -3820 80 0 1 {name=lp11 sig_type=std_logic lab=q}
C {ipin.sym} -3900 120 0 0 {name=p12 lab=qb}
N -3900 120 -3820 120 {}
C {lab_pin.sym} -3820 120 0 1 {name=lp12 sig_type=std_logic lab=qb}
C {iopin.sym} -3900 160 0 1 {name=p13 lab=vdd}
N -3900 160 -3820 160 {}
C {lab_pin.sym} -3820 160 0 1 {name=lp13 sig_type=std_logic lab=vdd}
C {iopin.sym} -3900 200 0 1 {name=p14 lab=vss}
N -3900 200 -3820 200 {}
C {lab_pin.sym} -3820 200 0 1 {name=lp14 sig_type=std_logic lab=vss}
C {iopin.sym} -100 -320 0 0 {name=p15 lab=sum}
N -160 -320 -100 -320 {}
C {lab_pin.sym} -160 -320 0 0 {name=lp15 sig_type=std_logic lab=sum}
C {iopin.sym} -100 -280 0 0 {name=p16 lab=out}
N -160 -280 -100 -280 {}
C {lab_pin.sym} -160 -280 0 0 {name=lp16 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 130 0 0 {name=MC2B l=0.45u w=4.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1040 130 -1060 130 {}
C {lab_pin.sym} -1060 130 0 0 {name=lc1 sig_type=std_logic lab=kp1}
N -1000 130 -940 130 {}
C {lab_pin.sym} -940 130 0 1 {name=lc2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -1000 250 0 0 {name=C2B model=cap_cmim w=9.947e-6 l=9.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 160 0 1 {name=lc3 lab=tc}
N -1000 160 -1000 220 {}
N -1000 280 -1000 340 {}
T {MC2B is a PMOS, so kp1 low closes it without an inverter} -1280 50 0 0 0.2 0.2 {}
