v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ep}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=cref}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=sump}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=sumn}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=outp}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=vcmi}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=phi_rst}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=phi_sns}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ep}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=con}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sump}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sense switch, 1 ns with 4 pF} -20 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=en}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=con}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=sumn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {as M1} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=sump}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=phi_rst}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vcmi}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {reset to vcmi, 2 ns with 8 pF} 580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=sumn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=phi_rst}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vcmi}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {as M3} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=conb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=phi_rst}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {phi_rst or phi_sns} 1180 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=conb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=phi_sns}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {as M5} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=mid}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=phi_rst}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
T {NOR pull-up} 1780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=conb}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=phi_sns}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=mid}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdd}
T {as M7} 2080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=con}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=conb}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
T {as M5} -20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l37 lab=con}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=conb}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 260 0 1 {name=l40 lab=vdd}
T {drives both sense gates} 280 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=C1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 600 230 0 1 {name=l41 lab=sump}
C {lab_pin.sym} 600 290 0 1 {name=l42 lab=outp}
T {Cint 1 pF} 580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=C2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 1 {name=l43 lab=sumn}
C {lab_pin.sym} 900 290 0 1 {name=l44 lab=outn}
T {as C1} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=C3 model=cap_cmim w=44.67u l=44.67u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=l45 lab=sump}
C {lab_pin.sym} 1200 290 0 1 {name=l46 lab=cref}
T {Cref 3.0 pF, bottom plates on cref} 1180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=C4 model=cap_cmim w=44.67u l=44.67u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 1 {name=l47 lab=sumn}
C {lab_pin.sym} 1500 290 0 1 {name=l48 lab=cref}
T {as C3} 1480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 260 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1800 230 0 1 {name=l49 lab=sump}
C {lab_pin.sym} 1800 290 0 1 {name=l50 lab=vss}
T {summing node wiring} 1780 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l51 lab=sumn}
C {lab_pin.sym} 2100 290 0 1 {name=l52 lab=vss}
T {as C5} 2080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C7 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 0 550 0 1 {name=l54 lab=vss}
T {output wiring to the P and I stages} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=C8 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 300 490 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 300 550 0 1 {name=l56 lab=vss}
T {as C7} 280 450 0 0 0.2 0.2 {}
