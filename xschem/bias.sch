v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -170 0 0 {name=p1 lab=iref}
C {iopin.sym} 3000 300 0 0 {name=p2 lab=ib_ca}
C {iopin.sym} 3000 330 0 0 {name=p3 lab=ib_p}
C {iopin.sym} 3000 360 0 0 {name=p4 lab=ib_i}
C {opin.sym} 3000 560 0 0 {name=p5 lab=vcm}
C {opin.sym} 3000 -130 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -500 240 0 0 {name=p7 lab=vrail}
C {iopin.sym} -300 -280 0 1 {name=p8 lab=vdd}
C {iopin.sym} -300 -250 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M3 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -100 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -100 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -100 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 200 300 0 1 {name=R1 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 380 0 1 {name=R2 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 460 0 1 {name=R3 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 540 0 1 {name=R4 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 620 0 1 {name=R5 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 700 0 1 {name=R6 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 780 0 1 {name=R7 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 860 0 1 {name=R8 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 940 0 1 {name=R9 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 1020 0 1 {name=R10 w=1u l=8.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=C1 model=cap_cmim w=50u l=50u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 600 0 0 {name=C2 model=cap_cmim w=50u l=50u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 920 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1050 920 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 920 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1430 920 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1620 920 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2380 920 0 0 {name=C8 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2570 920 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M9 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -260 0 0 {name=M11 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -260 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -200 0 0 {name=M13 l=2u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -130 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -130 0 1 {name=M15 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 0 0 1 {name=M16 l=8u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M17 l=8u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -60 0 0 {name=M18 l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2180 -30 0 1 {name=C10 model=cap_cmim w=50u l=50u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 690 0 1 {name=C11 model=cap_cmim w=50u l=50u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1810 920 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 920 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2190 920 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
T {bias} -500 -560 0 0 0.5 0.5 {}
T {Cascoded NMOS mirrors copy iref to the OTA bias currents. A resistor ladder on vrail sets vcm, and a trimmed PMOS follower drives vcmi.} -500 -500 0 0 0.25 0.25 {}
T {cascoded mirrors} -300 -420 0 0 0.3 0.3 {}
T {cascode diode:
iref sits near 2 Vgs} -60 -130 0 1 0.25 0.25 {}
T {long mirror devices for
matching and low offset
in the OTA tails} -60 -30 0 1 0.25 0.25 {}
T {10 uA to the
charge amplifier} 290 36 0 0 0.25 0.25 {}
T {cascode holds
the current
from 1.2 V up} 400 -124 0 0 0.25 0.25 {}
T {10 uA to the
P stage} 570 36 0 0 0.25 0.25 {}
T {as M4} 680 -124 0 0 0.25 0.25 {}
T {10 uA to the
integrator} 850 36 0 0 0.25 0.25 {}
T {as M4} 960 -124 0 0 0.25 0.25 {}
T {10 uA for the
buffer PMOS bias} 1130 36 0 0 0.25 0.25 {}
T {as M4} 1240 -124 0 0 0.25 0.25 {}
T {PMOS diode, unit of
the buffer currents} 1240 -290 0 0 0.25 0.25 {}
T {vcmi buffer} 1480 -460 0 0 0.3 0.3 {}
T {A PMOS follower drives vcmi, and a slow amplifier trims its gate until vcmi equals the unloaded tap half. The follower takes the reset kick by itself
and the amplifier only corrects its Vgs across corners, so the loop has one dominant pole at the gate.} 1480 -420 0 0 0.25 0.25 {}
T {5 uA tail: slews the 15 pF gate node at 0.33 V/us,
so one reset kick moves the follower gate only a few mV} 1880 -300 0 0 0.25 0.25 {}
T {long input pair: low gm keeps
the trim loop near 120 kHz,
far below the follower pole} 1580 -150 0 1 0.25 0.25 {}
T {as M14} 2040 -160 0 0 0.25 0.25 {}
T {long mirror load: about 45 dB of
loop gain keeps the systematic
offset near 1 mV, and the output
still reaches the 0.44 V that the
follower gate needs at slow_cold} 1580 -36 0 1 0.25 0.25 {}
T {as M16} 2060 30 0 0 0.25 0.25 {}
T {15 pF sets the trim loop crossover and
holds the follower gate through the kick} 2200 10 0 0 0.25 0.25 {}
T {150 uA into vcmi, which the
follower passes on with the
7.5 uA of reset charge} 2720 -250 0 0 0.25 0.25 {}
T {follower sinks the reset charge: about
2 mS at 150 uA near weak inversion, and
a kick turns it on harder. Own well at
vcmi against body effect.} 2720 -90 0 0 0.25 0.25 {}
T {reference ladder} -500 160 0 0 0.3 0.3 {}
T {ten equal units of 12.5 kOhm:
20 uA from vrail, ratios by count} 220 250 0 0 0.25 0.25 {}
T {one unit from vcm = 0.6 vrail to half =
0.5 vrail, which only a gate loads} 220 596 0 0 0.25 0.25 {}
T {15 pF: with the 31 kOhm tap it filters
the CMFB kicks that vcm passes down
the ladder} 340 730 0 0 0.25 0.25 {}
T {decoupling} 800 460 0 0 0.3 0.3 {}
T {30 pF against the
CMFB charge kicks} 1270 540 0 0 0.25 0.25 {}
T {30 pF on the buffer output: the
15 pC reset kick lifts vcmi about
0.2 V, which the follower takes
back within phi_rst} 1690 540 0 0 0.25 0.25 {}
T {estimated wire loads} 800 800 0 0 0.3 0.3 {}
T {C5 to C7 are the routes to the OTAs.} 800 830 0 0 0.25 0.25 {}
N -120 80 1140 80 {lab=vss}
N 0 -100 10 -100 {lab=vss}
N 10 -140 10 -100 {lab=vss}
N 0 0 10 0 {lab=vss}
N 10 0 10 30 {lab=vss}
N 0 30 10 30 {lab=vss}
N 0 -70 0 -50 {lab=nb}
N 0 -50 0 -30 {lab=nb}
N -40 -50 -40 0 {lab=nb}
N -40 -50 0 -50 {lab=nb}
N 0 30 0 80 {lab=vss}
N 0 -170 0 -130 {lab=iref}
N -40 -170 -40 -100 {lab=iref}
N 280 0 290 0 {lab=vss}
N 290 0 290 30 {lab=vss}
N 280 30 290 30 {lab=vss}
N 280 -100 290 -100 {lab=vss}
N 290 -140 290 -100 {lab=vss}
N 280 -70 280 -30 {lab=#net1}
N 240 -50 240 0 {lab=nb}
N 240 -170 240 -100 {lab=iref}
N 280 30 280 80 {lab=vss}
N 280 -220 280 -130 {lab=ib_ca}
N 560 0 570 0 {lab=vss}
N 570 0 570 30 {lab=vss}
N 560 30 570 30 {lab=vss}
N 560 -100 570 -100 {lab=vss}
N 570 -140 570 -100 {lab=vss}
N 560 -70 560 -30 {lab=#net2}
N 520 -50 520 0 {lab=nb}
N 520 -170 520 -100 {lab=iref}
N 560 30 560 80 {lab=vss}
N 560 -220 560 -130 {lab=ib_p}
N 840 0 850 0 {lab=vss}
N 850 0 850 30 {lab=vss}
N 840 30 850 30 {lab=vss}
N 840 -100 850 -100 {lab=vss}
N 850 -140 850 -100 {lab=vss}
N 840 -70 840 -30 {lab=#net3}
N 800 -50 800 0 {lab=nb}
N 800 -170 800 -100 {lab=iref}
N 840 30 840 80 {lab=vss}
N 840 -220 840 -130 {lab=ib_i}
N 1120 0 1130 0 {lab=vss}
N 1130 0 1130 30 {lab=vss}
N 1120 30 1130 30 {lab=vss}
N 1120 -100 1130 -100 {lab=vss}
N 1130 -140 1130 -100 {lab=vss}
N 1120 -70 1120 -30 {lab=#net4}
N 1080 -50 1080 0 {lab=nb}
N 1080 -170 1080 -100 {lab=iref}
N 1120 30 1120 80 {lab=vss}
N 0 -50 240 -50 {lab=nb}
N 240 -50 520 -50 {lab=nb}
N 520 -50 800 -50 {lab=nb}
N 800 -50 1080 -50 {lab=nb}
N -300 -170 -40 -170 {lab=iref}
N -40 -170 0 -170 {lab=iref}
N 0 -170 240 -170 {lab=iref}
N 240 -170 520 -170 {lab=iref}
N 520 -170 800 -170 {lab=iref}
N 800 -170 1080 -170 {lab=iref}
N 1120 -260 1130 -260 {lab=vdd}
N 1130 -290 1130 -260 {lab=vdd}
N 1120 -290 1130 -290 {lab=vdd}
N 1120 -340 1120 -290 {lab=vdd}
N 1120 -230 1120 -210 {lab=pb}
N 1120 -210 1120 -130 {lab=pb}
N 1080 -260 1080 -210 {lab=pb}
N 1080 -210 1120 -210 {lab=pb}
N 1060 -340 2620 -340 {lab=vdd}
N 1540 80 2620 80 {lab=vss}
N 1820 -260 1830 -260 {lab=vdd}
N 1830 -290 1830 -260 {lab=vdd}
N 1820 -290 1830 -290 {lab=vdd}
N 2600 -200 2610 -200 {lab=vdd}
N 2610 -230 2610 -200 {lab=vdd}
N 2600 -230 2610 -230 {lab=vdd}
N 1820 -340 1820 -290 {lab=vdd}
N 2600 -340 2600 -230 {lab=vdd}
N 1120 -210 1300 -210 {lab=pb}
N 1300 -210 1780 -210 {lab=pb}
N 1780 -210 2560 -210 {lab=pb}
N 1780 -260 1780 -210 {lab=pb}
N 2560 -210 2560 -200 {lab=pb}
N 1700 -130 1710 -130 {lab=tail}
N 1710 -160 1710 -130 {lab=tail}
N 1700 -160 1710 -160 {lab=tail}
N 1930 -130 1940 -130 {lab=tail}
N 1930 -160 1930 -130 {lab=tail}
N 1930 -160 1940 -160 {lab=tail}
N 1820 -230 1820 -190 {lab=tail}
N 1700 -190 1700 -160 {lab=tail}
N 1700 -190 1820 -190 {lab=tail}
N 1820 -190 1880 -190 {lab=tail}
N 1880 -190 1940 -190 {lab=tail}
N 1940 -190 1940 -160 {lab=tail}
N 1640 -130 1660 -130 {lab=half}
N 1690 0 1700 0 {lab=vss}
N 1690 0 1690 30 {lab=vss}
N 1690 30 1700 30 {lab=vss}
N 1940 0 1950 0 {lab=vss}
N 1950 0 1950 30 {lab=vss}
N 1940 30 1950 30 {lab=vss}
N 1700 -100 1700 -60 {lab=da}
N 1700 -60 1700 -30 {lab=da}
N 1700 -60 1760 -60 {lab=da}
N 1760 -60 1760 0 {lab=da}
N 1740 0 1760 0 {lab=da}
N 1760 0 1900 0 {lab=da}
N 1940 -100 1940 -60 {lab=#net5}
N 1940 -60 1940 -30 {lab=#net5}
N 1700 30 1700 80 {lab=vss}
N 1940 30 1940 80 {lab=vss}
N 2600 -60 2610 -60 {lab=vcmi}
N 2610 -90 2610 -60 {lab=vcmi}
N 2600 -90 2610 -90 {lab=vcmi}
N 1940 -60 2180 -60 {lab=#net5}
N 2180 -60 2560 -60 {lab=#net5}
N 2180 0 2180 80 {lab=vss}
N 2600 -170 2600 -130 {lab=vcmi}
N 2600 -130 2600 -90 {lab=vcmi}
N 2600 -30 2600 80 {lab=vss}
N 1980 -130 2600 -130 {lab=vcmi}
N 2600 -130 3000 -130 {lab=vcmi}
N -500 240 200 240 {lab=vrail}
N 200 240 200 270 {lab=vrail}
N 200 330 200 340 {lab=upper3}
N 200 340 200 350 {lab=upper3}
N 200 410 200 420 {lab=upper2}
N 200 420 200 430 {lab=upper2}
N 200 490 200 500 {lab=upper1}
N 200 500 200 510 {lab=upper1}
N 200 570 200 580 {lab=vcm}
N 200 580 300 580 {lab=vcm}
N 200 580 200 590 {lab=vcm}
N 200 650 200 660 {lab=half}
N 200 660 320 660 {lab=half}
N 320 660 420 660 {lab=half}
N 200 660 200 670 {lab=half}
N 200 730 200 740 {lab=lower4}
N 200 740 200 750 {lab=lower4}
N 200 810 200 820 {lab=lower3}
N 200 820 200 830 {lab=lower3}
N 200 890 200 900 {lab=lower2}
N 200 900 200 910 {lab=lower2}
N 200 970 200 980 {lab=lower1}
N 200 980 200 990 {lab=lower1}
N 200 1050 200 1080 {lab=vss}
N 200 1080 320 1080 {lab=vss}
N 320 720 320 1080 {lab=vss}
N 1140 540 1140 570 {lab=vcm}
N 1140 630 1140 660 {lab=vss}
N 1560 540 1560 570 {lab=vcmi}
N 1560 630 1560 660 {lab=vss}
N 860 870 860 890 {lab=nb}
N 860 950 860 970 {lab=vss}
N 1050 870 1050 890 {lab=iref}
N 1050 950 1050 970 {lab=vss}
N 1240 870 1240 890 {lab=ib_ca}
N 1240 950 1240 970 {lab=vss}
N 1430 870 1430 890 {lab=ib_p}
N 1430 950 1430 970 {lab=vss}
N 1620 870 1620 890 {lab=ib_i}
N 1620 950 1620 970 {lab=vss}
N 1810 870 1810 890 {lab=pb}
N 1810 950 1810 970 {lab=vss}
N 2000 870 2000 890 {lab=tail}
N 2000 950 2000 970 {lab=vss}
N 2190 870 2190 890 {lab=da}
N 2190 950 2190 970 {lab=vss}
N 2380 870 2380 890 {lab=vcm}
N 2380 950 2380 970 {lab=vss}
N 2570 870 2570 890 {lab=vcmi}
N 2570 950 2570 970 {lab=vss}
C {lab_pin.sym} -120 80 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10 -140 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 -140 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -220 0 1 {name=l4 sig_type=std_logic lab=ib_ca}
C {lab_pin.sym} 570 -140 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -220 0 1 {name=l6 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 850 -140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -220 0 1 {name=l8 sig_type=std_logic lab=ib_i}
C {lab_pin.sym} 1130 -140 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 -50 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 -340 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 -210 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1880 -190 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1640 -130 0 0 {name=l15 sig_type=std_logic lab=half}
C {lab_pin.sym} 1700 -60 0 0 {name=l16 sig_type=std_logic lab=da}
C {lab_pin.sym} 200 340 0 1 {name=l17 sig_type=std_logic lab=upper3}
C {lab_pin.sym} 200 420 0 1 {name=l18 sig_type=std_logic lab=upper2}
C {lab_pin.sym} 200 500 0 1 {name=l19 sig_type=std_logic lab=upper1}
C {lab_pin.sym} 300 580 0 1 {name=l20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 660 0 1 {name=l21 sig_type=std_logic lab=half}
C {lab_pin.sym} 200 740 0 1 {name=l22 sig_type=std_logic lab=lower4}
C {lab_pin.sym} 200 820 0 1 {name=l23 sig_type=std_logic lab=lower3}
C {lab_pin.sym} 200 900 0 1 {name=l24 sig_type=std_logic lab=lower2}
C {lab_pin.sym} 200 980 0 1 {name=l25 sig_type=std_logic lab=lower1}
C {lab_pin.sym} 320 1080 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 540 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1140 660 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 540 0 1 {name=l29 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1560 660 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 870 0 1 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 970 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 870 0 1 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1050 970 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 870 0 1 {name=l35 sig_type=std_logic lab=ib_ca}
C {lab_pin.sym} 1240 970 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 870 0 1 {name=l37 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 1430 970 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 870 0 1 {name=l39 sig_type=std_logic lab=ib_i}
C {lab_pin.sym} 1620 970 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 870 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1810 970 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 870 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2000 970 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2190 870 0 1 {name=l45 sig_type=std_logic lab=da}
C {lab_pin.sym} 2190 970 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 870 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2380 970 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2570 870 0 1 {name=l49 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2570 970 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -30 0 1 {name=lnode1 lab=s_ca}
C {lab_pin.sym} 560 -30 0 1 {name=lnode2 lab=s_p}
C {lab_pin.sym} 840 -30 0 1 {name=lnode3 lab=s_i}
C {lab_pin.sym} 1120 -30 0 1 {name=lnode4 lab=s_b}
C {lab_pin.sym} 1940 -100 0 0 {name=lnode5 lab=g}
