v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -860 200 0 1 {name=p1 lab=ep}
C {iopin.sym} -860 240 0 1 {name=p2 lab=en}
C {ipin.sym} -860 280 0 0 {name=p3 lab=cref}
C {iopin.sym} 900 200 0 0 {name=p9 lab=sump}
C {iopin.sym} 900 240 0 0 {name=p10 lab=sumn}
C {iopin.sym} 900 280 0 0 {name=p11 lab=outp}
C {iopin.sym} 900 320 0 0 {name=p12 lab=outn}
C {ipin.sym} -860 320 0 0 {name=p4 lab=vcmi}
C {ipin.sym} -860 360 0 0 {name=p5 lab=phi_rst}
C {ipin.sym} -860 400 0 0 {name=p6 lab=phi_sns}
C {iopin.sym} -860 440 0 1 {name=p7 lab=vdd}
C {iopin.sym} -860 480 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -300 0 1 {name=M1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -300 0 0 {name=M2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -150 0 0 {name=M3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -150 0 1 {name=M4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 550 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 550 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 330 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 430 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 540 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 440 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 -260 2 1 {name=C1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -260 2 0 {name=C2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 -150 0 0 {name=C3 model=cap_cmim w=44.67u l=44.67u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 1 {name=C4 model=cap_cmim w=44.67u l=44.67u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -420 -150 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 -150 0 1 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -480 -330 0 0 {name=C7 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 -330 0 1 {name=C8 model=cparasitic C=100f spiceprefix=X}
T {ca_network: sense, reset and Cref network of the charge amplifier} -960 -560 0 0 0.4 0.4 {}
T {sense switches} -70 -440 0 0 0.25 0.25 {}
N -140 -300 0 -300 {}
N 0 -300 140 -300 {}
N 0 -300 0 -380 {}
C {lab_pin.sym} 0 -380 0 1 {name=l1 sig_type=std_logic lab=con}
N -180 -300 -240 -300 {}
C {lab_pin.sym} -240 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
N 180 -300 240 -300 {}
C {lab_pin.sym} 240 -300 0 1 {name=l3 sig_type=std_logic lab=vss}
T {1 ns with 4 pF} -190 -245 0 1 0.2 0.2 {}
T {as M1} 190 -245 0 0 0.2 0.2 {}
N -180 -330 -180 -380 {}
N -180 -380 -260 -380 {}
C {lab_pin.sym} -260 -380 0 0 {name=l4 sig_type=std_logic lab=ep}
N -180 -270 -180 -180 {}
N -260 -150 -200 -150 {}
C {lab_pin.sym} -200 -150 0 1 {name=l5 sig_type=std_logic lab=vss}
N -180 -180 -260 -180 {}
N -260 -180 -420 -180 {}
N -420 -180 -600 -180 {}
N -600 -180 -680 -180 {}
N -600 -230 -600 -180 {}
C {lab_pin.sym} -680 -180 0 0 {name=l6 sig_type=std_logic lab=sump}
N -420 -120 -420 -100 {}
C {lab_pin.sym} -420 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
N -600 -290 -600 -360 {}
N -600 -360 -480 -360 {}
N -600 -360 -680 -360 {}
C {lab_pin.sym} -680 -360 0 0 {name=l8 sig_type=std_logic lab=outp}
N -480 -300 -480 -280 {}
C {lab_pin.sym} -480 -280 0 1 {name=l9 sig_type=std_logic lab=vss}
N 180 -330 180 -380 {}
N 180 -380 260 -380 {}
C {lab_pin.sym} 260 -380 0 1 {name=l10 sig_type=std_logic lab=en}
N 180 -270 180 -180 {}
N 260 -150 200 -150 {}
C {lab_pin.sym} 200 -150 0 0 {name=l11 sig_type=std_logic lab=vss}
N 180 -180 260 -180 {}
N 260 -180 420 -180 {}
N 420 -180 600 -180 {}
N 600 -180 680 -180 {}
N 600 -230 600 -180 {}
C {lab_pin.sym} 680 -180 0 1 {name=l12 sig_type=std_logic lab=sumn}
N 420 -120 420 -100 {}
C {lab_pin.sym} 420 -100 0 1 {name=l13 sig_type=std_logic lab=vss}
N 600 -290 600 -360 {}
N 600 -360 480 -360 {}
N 600 -360 680 -360 {}
C {lab_pin.sym} 680 -360 0 1 {name=l14 sig_type=std_logic lab=outn}
N 480 -300 480 -280 {}
C {lab_pin.sym} 480 -280 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Cint 1 pF} -585 -212 0 0 0.2 0.2 {}
T {as C1} 520 -212 0 0 0.2 0.2 {}
T {output wiring to the P and I stages} -540 -420 0 0 0.2 0.2 {}
T {as C7} 460 -420 0 0 0.2 0.2 {}
T {summing node wiring} -440 -215 0 0 0.2 0.2 {}
T {as C5} 400 -215 0 0 0.2 0.2 {}
T {Cref 3.0 pF, bottom plates on cref} -610 -115 0 1 0.2 0.2 {}
T {as C3} 610 -115 0 0 0.2 0.2 {}
T {reset to vcmi, 2 ns with 8 pF} -250 -100 0 0 0.2 0.2 {}
T {as M3} 130 -100 0 0 0.2 0.2 {}
N -600 -120 -600 60 {}
N -600 60 0 60 {}
N 0 60 600 60 {}
N 600 60 600 -120 {}
N 0 60 0 90 {}
C {lab_pin.sym} 0 90 0 1 {name=l16 sig_type=std_logic lab=cref}
N -260 -120 -260 -60 {}
N -260 -60 0 -60 {}
N 0 -60 260 -60 {}
N 260 -60 260 -120 {}
N 0 -60 0 -30 {}
C {lab_pin.sym} 0 -30 0 1 {name=l17 sig_type=std_logic lab=vcmi}
N -300 -150 -320 -150 {}
N -320 -150 -320 0 {}
N -320 0 0 0 {}
N 0 0 320 0 {}
N 320 0 320 -150 {}
N 320 -150 300 -150 {}
N 0 0 0 30 {}
C {lab_pin.sym} 0 30 0 1 {name=l18 sig_type=std_logic lab=phi_rst}
T {sense switch drive} -440 180 0 0 0.25 0.25 {}
T {con = phi_rst or phi_sns} -440 215 0 0 0.2 0.2 {}
N -280 360 -280 400 {}
N -280 460 -280 490 {}
N -280 490 -280 520 {}
N -160 520 -160 490 {}
N -160 490 -280 490 {}
N -440 330 -380 330 {}
N -380 330 -320 330 {}
N -380 330 -380 550 {}
N -380 550 -320 550 {}
C {lab_pin.sym} -440 330 0 0 {name=l19 sig_type=std_logic lab=phi_rst}
N -440 430 -410 430 {}
N -410 430 -320 430 {}
N -410 430 -410 640 {}
N -410 640 -220 640 {}
N -220 640 -220 550 {}
N -220 550 -200 550 {}
C {lab_pin.sym} -440 430 0 0 {name=l20 sig_type=std_logic lab=phi_sns}
N -280 300 -280 280 {}
C {lab_pin.sym} -280 280 0 1 {name=l21 sig_type=std_logic lab=vdd}
N -280 580 -280 600 {}
C {lab_pin.sym} -280 600 0 1 {name=l22 sig_type=std_logic lab=vss}
N -280 550 -280 580 {}
N -160 580 -160 600 {}
C {lab_pin.sym} -160 600 0 1 {name=l23 sig_type=std_logic lab=vss}
N -160 550 -160 580 {}
N -280 330 -280 300 {}
N -280 430 -220 430 {}
C {lab_pin.sym} -220 430 0 1 {name=l24 sig_type=std_logic lab=vdd}
N -160 490 -20 490 {}
N 0 440 -20 440 {}
N -20 440 -20 490 {}
N -20 490 -20 540 {}
N -20 540 0 540 {}
N 40 470 40 490 {}
N 40 490 40 510 {}
N 40 490 120 490 {}
C {lab_pin.sym} 120 490 0 1 {name=l25 sig_type=std_logic lab=con}
N 40 410 40 390 {}
C {lab_pin.sym} 40 390 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 40 570 40 590 {}
C {lab_pin.sym} 40 590 0 1 {name=l27 sig_type=std_logic lab=vss}
N 40 540 40 570 {}
N 40 440 40 410 {}
T {NOR pull-up, two in series} -200 305 0 0 0.2 0.2 {}
T {as M7} -140 405 0 0 0.2 0.2 {}
T {NOR pull-down} -330 595 0 1 0.2 0.2 {}
T {as M5} -90 520 0 0 0.2 0.2 {}
T {drives both sense gates} 120 415 0 0 0.2 0.2 {}
T {as M5} 120 570 0 0 0.2 0.2 {}
N -860 200 -800 200 {}
C {lab_pin.sym} -800 200 0 1 {name=l28 sig_type=std_logic lab=ep}
N -860 240 -800 240 {}
C {lab_pin.sym} -800 240 0 1 {name=l29 sig_type=std_logic lab=en}
N -860 280 -800 280 {}
C {lab_pin.sym} -800 280 0 1 {name=l30 sig_type=std_logic lab=cref}
N -860 320 -800 320 {}
C {lab_pin.sym} -800 320 0 1 {name=l31 sig_type=std_logic lab=vcmi}
N -860 360 -800 360 {}
C {lab_pin.sym} -800 360 0 1 {name=l32 sig_type=std_logic lab=phi_rst}
N -860 400 -800 400 {}
C {lab_pin.sym} -800 400 0 1 {name=l33 sig_type=std_logic lab=phi_sns}
N -860 440 -800 440 {}
C {lab_pin.sym} -800 440 0 1 {name=l34 sig_type=std_logic lab=vdd}
N -860 480 -800 480 {}
C {lab_pin.sym} -800 480 0 1 {name=l35 sig_type=std_logic lab=vss}
N 840 200 900 200 {}
C {lab_pin.sym} 840 200 0 0 {name=l36 sig_type=std_logic lab=sump}
N 840 240 900 240 {}
C {lab_pin.sym} 840 240 0 0 {name=l37 sig_type=std_logic lab=sumn}
N 840 280 900 280 {}
C {lab_pin.sym} 840 280 0 0 {name=l38 sig_type=std_logic lab=outp}
N 840 320 900 320 {}
C {lab_pin.sym} 840 320 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} -280 360 0 1 {name=lnode1 lab=mid}
C {lab_pin.sym} -280 460 0 1 {name=lnode2 lab=conb}
