v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long mirror devices for matching and low offset in the OTA tails} 340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode diode: iref sits near 2 Vgs} 660 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=M3 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA to the charge amplifier} 980 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 70 0 1 {name=l9 sig_type=std_logic lab=s_ca}
C {lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode holds the current from 1.2 V up} 1300 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 70 0 1 {name=l13 sig_type=std_logic lab=ib_ca}
C {lab_pin.sym} 1240 100 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=s_ca}
C {lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 100 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA to the P stage} 1620 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 70 0 1 {name=l17 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1560 100 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1600 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l21 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 1880 100 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1920 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 340 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA to the integrator} 340 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 310 0 1 {name=l25 sig_type=std_logic lab=s_i}
C {lab_pin.sym} 280 340 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 370 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 340 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l29 sig_type=std_logic lab=ib_i}
C {lab_pin.sym} 600 340 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 640 370 0 1 {name=l31 sig_type=std_logic lab=s_i}
C {lab_pin.sym} 640 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 940 340 0 0 {name=R1 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {ten equal units of 12.5 kOhm: 20 uA from vrail, ratios by count} 980 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 310 0 1 {name=l33 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 940 370 0 1 {name=l34 sig_type=std_logic lab=upper3}
C {sg13g2_pr/rhigh.sym} 1260 340 0 0 {name=R2 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 310 0 1 {name=l35 sig_type=std_logic lab=upper3}
C {lab_pin.sym} 1260 370 0 1 {name=l36 sig_type=std_logic lab=upper2}
C {sg13g2_pr/rhigh.sym} 1580 340 0 0 {name=R3 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 310 0 1 {name=l37 sig_type=std_logic lab=upper2}
C {lab_pin.sym} 1580 370 0 1 {name=l38 sig_type=std_logic lab=upper1}
C {sg13g2_pr/rhigh.sym} 1900 340 0 0 {name=R4 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 310 0 1 {name=l39 sig_type=std_logic lab=upper1}
C {lab_pin.sym} 1900 370 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rhigh.sym} 300 580 0 0 {name=R5 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {one unit from vcm = 0.6 vrail to half = 0.5 vrail, which only a gate loads} 340 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 550 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 610 0 1 {name=l42 sig_type=std_logic lab=half}
C {sg13g2_pr/rhigh.sym} 620 580 0 0 {name=R6 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 550 0 1 {name=l43 sig_type=std_logic lab=half}
C {lab_pin.sym} 620 610 0 1 {name=l44 sig_type=std_logic lab=lower4}
C {sg13g2_pr/rhigh.sym} 940 580 0 0 {name=R7 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 550 0 1 {name=l45 sig_type=std_logic lab=lower4}
C {lab_pin.sym} 940 610 0 1 {name=l46 sig_type=std_logic lab=lower3}
C {sg13g2_pr/rhigh.sym} 1260 580 0 0 {name=R8 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 550 0 1 {name=l47 sig_type=std_logic lab=lower3}
C {lab_pin.sym} 1260 610 0 1 {name=l48 sig_type=std_logic lab=lower2}
C {sg13g2_pr/rhigh.sym} 1580 580 0 0 {name=R9 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 550 0 1 {name=l49 sig_type=std_logic lab=lower2}
C {lab_pin.sym} 1580 610 0 1 {name=l50 sig_type=std_logic lab=lower1}
C {sg13g2_pr/rhigh.sym} 1900 580 0 0 {name=R10 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 550 0 1 {name=l51 sig_type=std_logic lab=lower1}
C {lab_pin.sym} 1900 610 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 820 0 0 {name=C1 model=cap_cmim w=50u l=50u m=8 spiceprefix=X}
T {30 pF on the buffer output: the 15 pC reset kick lifts vcmi about 0.2 V, which the follower takes back within phi_rst} 340 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 790 0 1 {name=l53 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 300 850 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 820 0 0 {name=C2 model=cap_cmim w=50u l=50u m=8 spiceprefix=X}
T {30 pF against the CMFB charge kicks} 660 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 790 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 850 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 820 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {estimated wire loads} 980 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 790 0 1 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 850 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 820 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 790 0 1 {name=l59 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1260 850 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 820 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
T {routes to the OTAs} 1620 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 790 0 1 {name=l61 sig_type=std_logic lab=ib_ca}
C {lab_pin.sym} 1580 850 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 820 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 790 0 1 {name=l63 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 1900 850 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1060 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1030 0 1 {name=l65 sig_type=std_logic lab=ib_i}
C {lab_pin.sym} 300 1090 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1060 0 0 {name=C8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l67 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 1090 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1060 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 940 1030 0 1 {name=l69 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 940 1090 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=M9 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA for the buffer's PMOS bias} 340 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1270 0 1 {name=l71 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 280 1300 0 0 {name=l72 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 1330 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1300 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l75 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 1300 0 0 {name=l76 sig_type=std_logic lab=iref}
C {lab_pin.sym} 640 1330 0 1 {name=l77 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 640 1300 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1300 0 0 {name=M11 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS diode, unit of the buffer currents} 980 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 1270 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1300 0 0 {name=l80 sig_type=std_logic lab=pb}
C {lab_pin.sym} 960 1330 0 1 {name=l81 sig_type=std_logic lab=pb}
C {lab_pin.sym} 960 1300 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1300 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA tail: slews the 15 pF gate node at 0.33 V/us, so one reset kick moves the follower gate only a few mV} 1300 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1270 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1300 0 0 {name=l84 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 1330 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 1300 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 1300 0 0 {name=M13 l=2u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {150 uA into vcmi, which the follower passes on with the 7.5 uA of reset charge} 1620 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1270 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1300 0 0 {name=l88 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1600 1330 0 1 {name=l89 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1600 1300 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1540 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long input pair: low gm keeps the trim loop near 120 kHz, far below the follower pole} 340 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1510 0 1 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 1540 0 0 {name=l92 sig_type=std_logic lab=half}
C {lab_pin.sym} 320 1570 0 1 {name=l93 sig_type=std_logic lab=da}
C {lab_pin.sym} 320 1540 0 1 {name=l94 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1540 0 0 {name=M15 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1510 0 1 {name=l95 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 1540 0 0 {name=l96 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 640 1570 0 1 {name=l97 sig_type=std_logic lab=g}
C {lab_pin.sym} 640 1540 0 1 {name=l98 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1540 0 0 {name=M16 l=8u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long mirror load for about 45 dB of loop gain, so the systematic offset stays near 1 mV; the output reaches down to the 0.44 V that the follower gate needs at slow_cold} 980 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 1510 0 1 {name=l99 sig_type=std_logic lab=da}
C {lab_pin.sym} 920 1540 0 0 {name=l100 sig_type=std_logic lab=da}
C {lab_pin.sym} 960 1570 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1540 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1540 0 0 {name=M17 l=8u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l103 sig_type=std_logic lab=g}
C {lab_pin.sym} 1240 1540 0 0 {name=l104 sig_type=std_logic lab=da}
C {lab_pin.sym} 1280 1570 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1540 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 1540 0 0 {name=M18 l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower sinks the reset charge: about 2 mS at 150 uA near weak inversion, and a kick turns it on harder; own well at vcmi against body effect} 1620 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1510 0 1 {name=l107 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1560 1540 0 0 {name=l108 sig_type=std_logic lab=g}
C {lab_pin.sym} 1600 1570 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1540 0 1 {name=l110 sig_type=std_logic lab=vcmi}
C {sg13g2_pr/cap_cmim.sym} 300 1780 0 0 {name=C10 model=cap_cmim w=50u l=50u m=4 spiceprefix=X}
T {15 pF sets the trim loop's crossover and holds the follower gate through the kick} 340 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1750 0 1 {name=l111 sig_type=std_logic lab=g}
C {lab_pin.sym} 300 1810 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 1780 0 0 {name=C11 model=cap_cmim w=50u l=50u m=4 spiceprefix=X}
T {15 pF: with the 31 kOhm tap it filters the CMFB kicks that vcm passes down the ladder} 660 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1750 0 1 {name=l113 sig_type=std_logic lab=half}
C {lab_pin.sym} 620 1810 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1780 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 1750 0 1 {name=l115 sig_type=std_logic lab=pb}
C {lab_pin.sym} 940 1810 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1780 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1750 0 1 {name=l117 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 1810 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1780 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1580 1750 0 1 {name=l119 sig_type=std_logic lab=da}
C {lab_pin.sym} 1580 1810 0 1 {name=l120 sig_type=std_logic lab=vss}
T {vcmi buffer: a PMOS follower whose gate a slow amplifier trims until vcmi equals the unloaded tap half. The follower takes the reset kick by itself, and the amplifier only corrects its Vgs across corners, so the loop has one dominant pole at the gate.} 300 1160 0 0 0.25 0.25 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=ib_ca}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=ib_p}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=ib_i}
C {opin.sym} -200 -320 0 0 {name=p5 lab=vcm}
C {opin.sym} -200 -300 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vrail}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=vss}
