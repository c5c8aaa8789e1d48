v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 -90 0 0 {name=p1 lab=bit}
C {ipin.sym} 130 -90 0 0 {name=p2 lab=bitb}
C {iopin.sym} 3740 250 0 0 {name=p3 lab=ep}
C {iopin.sym} 3740 910 0 0 {name=p4 lab=en}
C {opin.sym} 3740 1570 0 0 {name=p5 lab=pm}
C {opin.sym} 3740 2230 0 0 {name=p6 lab=cref}
C {ipin.sym} 380 -90 0 0 {name=p7 lab=phi_fb}
C {ipin.sym} 880 -90 0 0 {name=p8 lab=phi_rst}
C {ipin.sym} 630 -90 0 0 {name=p9 lab=phi_sns}
C {iopin.sym} 1130 -90 0 1 {name=p10 lab=vrail}
C {iopin.sym} 1380 -90 0 1 {name=p11 lab=vdd}
C {iopin.sym} 1630 -90 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 100 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 100 0 1 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 250 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 340 0 1 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 760 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 760 0 1 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 910 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 1 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 190 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 310 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 850 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 970 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 190 0 0 {name=M13 l=0.45u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 310 0 0 {name=M14 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 850 0 0 {name=M15 l=0.45u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 970 0 0 {name=M16 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1420 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1510 0 1 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1630 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1630 0 1 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1420 0 1 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1510 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1630 0 1 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1630 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1420 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1420 0 1 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1570 0 0 {name=M27 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1660 0 1 {name=M28 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1420 0 0 {name=M29 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 1510 0 1 {name=M30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1630 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 1630 0 1 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 1510 0 0 {name=M33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 1630 0 0 {name=M34 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 1510 0 0 {name=M35 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 1630 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 1510 0 0 {name=M37 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 1630 0 0 {name=M38 l=0.45u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2080 0 0 {name=M39 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2170 0 1 {name=M40 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2290 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2290 0 1 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 2080 0 1 {name=M43 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 2170 0 0 {name=M44 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 2290 0 1 {name=M45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2290 0 0 {name=M46 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2080 0 0 {name=M47 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 2080 0 1 {name=M48 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2230 0 0 {name=M49 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2320 0 1 {name=M50 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2080 0 0 {name=M51 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 2170 0 1 {name=M52 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2290 0 0 {name=M53 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 2290 0 1 {name=M54 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 2170 0 0 {name=M55 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 2290 0 0 {name=M56 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 2170 0 0 {name=M57 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 2290 0 0 {name=M58 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 2170 0 0 {name=M59 l=0.45u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 2290 0 0 {name=M60 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3640 280 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3640 940 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3640 1600 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3640 2260 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1460 160 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 160 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1940 160 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2180 160 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1460 400 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1940 400 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2180 400 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 1600 0 0 {name=C13 model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 1600 0 0 {name=C14 model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 2260 0 0 {name=C15 model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 2260 0 0 {name=C16 model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 1440 2 1 {name=C17 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 1440 2 0 {name=C18 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 1440 2 1 {name=C19 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2020 1640 0 0 {name=C20 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 2100 2 1 {name=C21 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 2100 2 0 {name=C22 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 2100 2 1 {name=C23 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2020 2300 0 0 {name=C24 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=C25 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 980 0 0 {name=C26 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
T {fb_switches, feedback electrode switches and their phase logic} -200 -230 0 0 0.4 0.4 {}
T {Drivers run on vrail and vss. The pm and cref latches are refreshed every cycle by the phases.} -200 -160 0 0 0.25 0.25 {}
T {bit 1 enables, ep pull-up and en pull-down} -200 -20 0 0 0.25 0.25 {}
N -120 40 920 40 {lab=vdd}
C {lab_pin.sym} -120 40 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -120 460 920 460 {lab=vss}
C {lab_pin.sym} -120 460 0 0 {name=l2 sig_type=std_logic lab=vss}
N 3380 40 3520 40 {lab=vrail}
C {lab_pin.sym} 3380 40 0 0 {name=l3 sig_type=std_logic lab=vrail}
N 3380 460 3520 460 {lab=vss}
C {lab_pin.sym} 3380 460 0 0 {name=l4 sig_type=std_logic lab=vss}
N 180 70 180 40 {lab=vdd}
N 400 70 400 40 {lab=vdd}
N 180 130 180 160 {lab=gp_ep}
N 180 160 400 160 {lab=gp_ep}
N 400 160 400 130 {lab=gp_ep}
N 180 160 180 220 {lab=gp_ep}
N 180 280 180 310 {lab=sp_ep}
N 180 370 180 460 {lab=vss}
N 180 290 420 290 {lab=sp_ep}
C {lab_pin.sym} 420 350 3 0 {name=l5 sig_type=std_logic lab=vss}
N 140 100 120 100 {lab=phi_fb}
N 120 100 120 250 {lab=phi_fb}
N 120 250 140 250 {lab=phi_fb}
N 120 180 80 180 {lab=phi_fb}
C {lab_pin.sym} 80 180 0 0 {name=l6 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 440 100 0 1 {name=l7 sig_type=std_logic lab=bit}
C {lab_pin.sym} 220 340 0 1 {name=l8 sig_type=std_logic lab=bit}
N 180 100 180 70 {lab=vdd}
N 400 100 400 70 {lab=vdd}
N 180 340 180 370 {lab=vss}
N 180 250 240 250 {lab=vss}
C {lab_pin.sym} 240 250 0 1 {name=l9 sig_type=std_logic lab=vss}
N 760 160 760 40 {lab=vdd}
N 760 340 760 460 {lab=vss}
N 760 220 760 250 {lab=gn_en}
N 760 250 760 280 {lab=gn_en}
N 720 190 700 190 {lab=gp_ep}
N 700 190 700 310 {lab=gp_ep}
N 700 310 720 310 {lab=gp_ep}
N 760 190 760 160 {lab=vdd}
N 760 310 760 340 {lab=vss}
N 400 160 660 160 {lab=gp_ep}
N 660 160 660 250 {lab=gp_ep}
N 660 250 700 250 {lab=gp_ep}
C {lab_wire.sym} 560 160 0 0 {name=l10 sig_type=std_logic lab=gp_ep}
N 760 250 840 250 {lab=gn_en}
C {lab_pin.sym} 840 250 0 1 {name=l11 sig_type=std_logic lab=gn_en}
N 3480 160 3480 40 {lab=vrail}
N 3480 340 3480 460 {lab=vss}
N 3480 220 3480 250 {lab=ep}
N 3480 250 3480 280 {lab=ep}
C {lab_pin.sym} 3440 190 0 0 {name=l12 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 3440 310 0 0 {name=l13 sig_type=std_logic lab=gn_ep}
N 3480 190 3480 160 {lab=vrail}
N 3480 310 3480 340 {lab=vss}
N 3480 250 3640 250 {lab=ep}
N 3640 250 3740 250 {lab=ep}
C {lab_pin.sym} 3640 310 3 0 {name=l14 sig_type=std_logic lab=vss}
T {series NMOS twice the PMOS} -60 500 0 0 0.2 0.2 {}
T {P twice N} 700 500 0 0 0.2 0.2 {}
T {4 pF through the pad in under} 3100 140 0 0 0.2 0.2 {}
T {10 ns, while pm falls against it} 3100 160 0 0 0.2 0.2 {}
T {full vdd gate drive} 3200 380 0 0 0.2 0.2 {}
T {bit 0 enables, en pull-up and ep pull-down (as bit 1)} -200 640 0 0 0.25 0.25 {}
N -120 700 920 700 {lab=vdd}
C {lab_pin.sym} -120 700 0 0 {name=l15 sig_type=std_logic lab=vdd}
N -120 1120 920 1120 {lab=vss}
C {lab_pin.sym} -120 1120 0 0 {name=l16 sig_type=std_logic lab=vss}
N 3380 700 3520 700 {lab=vrail}
C {lab_pin.sym} 3380 700 0 0 {name=l17 sig_type=std_logic lab=vrail}
N 3380 1120 3520 1120 {lab=vss}
C {lab_pin.sym} 3380 1120 0 0 {name=l18 sig_type=std_logic lab=vss}
N 180 730 180 700 {lab=vdd}
N 400 730 400 700 {lab=vdd}
N 180 790 180 820 {lab=gp_en}
N 180 820 400 820 {lab=gp_en}
N 400 820 400 790 {lab=gp_en}
N 180 820 180 880 {lab=gp_en}
N 180 940 180 970 {lab=sp_en}
N 180 1030 180 1120 {lab=vss}
N 180 950 420 950 {lab=sp_en}
C {lab_pin.sym} 420 1010 3 0 {name=l19 sig_type=std_logic lab=vss}
N 140 760 120 760 {lab=phi_fb}
N 120 760 120 910 {lab=phi_fb}
N 120 910 140 910 {lab=phi_fb}
N 120 840 80 840 {lab=phi_fb}
C {lab_pin.sym} 80 840 0 0 {name=l20 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 440 760 0 1 {name=l21 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 220 1000 0 1 {name=l22 sig_type=std_logic lab=bitb}
N 180 760 180 730 {lab=vdd}
N 400 760 400 730 {lab=vdd}
N 180 1000 180 1030 {lab=vss}
N 180 910 240 910 {lab=vss}
C {lab_pin.sym} 240 910 0 1 {name=l23 sig_type=std_logic lab=vss}
N 760 820 760 700 {lab=vdd}
N 760 1000 760 1120 {lab=vss}
N 760 880 760 910 {lab=gn_ep}
N 760 910 760 940 {lab=gn_ep}
N 720 850 700 850 {lab=gp_en}
N 700 850 700 970 {lab=gp_en}
N 700 970 720 970 {lab=gp_en}
N 760 850 760 820 {lab=vdd}
N 760 970 760 1000 {lab=vss}
N 400 820 660 820 {lab=gp_en}
N 660 820 660 910 {lab=gp_en}
N 660 910 700 910 {lab=gp_en}
C {lab_wire.sym} 560 820 0 0 {name=l24 sig_type=std_logic lab=gp_en}
N 760 910 840 910 {lab=gn_ep}
C {lab_pin.sym} 840 910 0 1 {name=l25 sig_type=std_logic lab=gn_ep}
N 3480 820 3480 700 {lab=vrail}
N 3480 1000 3480 1120 {lab=vss}
N 3480 880 3480 910 {lab=en}
N 3480 910 3480 940 {lab=en}
C {lab_pin.sym} 3440 850 0 0 {name=l26 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 3440 970 0 0 {name=l27 sig_type=std_logic lab=gn_en}
N 3480 850 3480 820 {lab=vrail}
N 3480 970 3480 1000 {lab=vss}
N 3480 910 3640 910 {lab=en}
N 3640 910 3740 910 {lab=en}
C {lab_pin.sym} 3640 970 3 0 {name=l28 sig_type=std_logic lab=vss}
T {as M1 to M4} -60 1160 0 0 0.2 0.2 {}
T {as M9, M10} 700 1160 0 0 0.2 0.2 {}
T {as M13} 3300 810 0 0 0.2 0.2 {}
T {as M14} 3300 1040 0 0 0.2 0.2 {}
T {pm latch, break-before-make gates and driver} -200 1300 0 0 0.25 0.25 {}
N -120 1360 3240 1360 {lab=vdd}
C {lab_pin.sym} -120 1360 0 0 {name=l29 sig_type=std_logic lab=vdd}
N -120 1780 3520 1780 {lab=vss}
C {lab_pin.sym} -120 1780 0 0 {name=l30 sig_type=std_logic lab=vss}
N 3380 1360 3520 1360 {lab=vrail}
C {lab_pin.sym} 3380 1360 0 0 {name=l31 sig_type=std_logic lab=vrail}
N 420 1390 420 1360 {lab=vdd}
N 420 1450 420 1480 {lab=sl_pm1}
N 420 1470 580 1470 {lab=sl_pm1}
C {lab_pin.sym} 580 1410 0 0 {name=l32 sig_type=std_logic lab=vss}
N 420 1540 420 1570 {lab=pm_on}
N 420 1570 420 1600 {lab=pm_on}
N 420 1570 640 1570 {lab=pm_on}
N 640 1570 640 1600 {lab=pm_on}
N 420 1660 420 1780 {lab=vss}
N 640 1660 640 1780 {lab=vss}
N 460 1510 700 1510 {lab=pm_off}
N 700 1510 700 1630 {lab=pm_off}
N 700 1630 680 1630 {lab=pm_off}
C {lab_pin.sym} 380 1420 0 0 {name=l33 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 380 1630 0 0 {name=l34 sig_type=std_logic lab=phi_fb}
N 420 1420 420 1390 {lab=vdd}
N 420 1630 420 1660 {lab=vss}
N 640 1630 640 1660 {lab=vss}
N 420 1510 360 1510 {lab=vdd}
C {lab_pin.sym} 360 1510 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 1140 1390 1140 1360 {lab=vdd}
N 1140 1450 1140 1480 {lab=sl_pm2}
N 1140 1470 980 1470 {lab=sl_pm2}
C {lab_pin.sym} 980 1410 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1140 1540 1140 1570 {lab=pm_off}
N 1140 1570 1140 1600 {lab=pm_off}
N 1140 1570 920 1570 {lab=pm_off}
N 920 1570 920 1600 {lab=pm_off}
N 1140 1660 1140 1780 {lab=vss}
N 920 1660 920 1780 {lab=vss}
N 1100 1510 860 1510 {lab=pm_on}
N 860 1510 860 1630 {lab=pm_on}
N 860 1630 880 1630 {lab=pm_on}
C {lab_pin.sym} 1180 1420 0 1 {name=l37 sig_type=std_logic lab=phi_sns}
C {lab_pin.sym} 1180 1630 0 1 {name=l38 sig_type=std_logic lab=phi_sns}
N 1140 1420 1140 1390 {lab=vdd}
N 1140 1630 1140 1660 {lab=vss}
N 920 1630 920 1660 {lab=vss}
N 1140 1510 1200 1510 {lab=vdd}
C {lab_pin.sym} 1200 1510 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 640 1570 860 1570 {lab=pm_on}
N 1060 1570 1060 1540 {lab=pm_off}
N 1060 1540 700 1540 {lab=pm_off}
N 420 1570 140 1570 {lab=pm_on}
N 140 1570 100 1570 {lab=pm_on}
C {lab_pin.sym} 100 1570 0 0 {name=l40 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 140 1630 3 0 {name=l41 sig_type=std_logic lab=vss}
N 1140 1570 1360 1570 {lab=pm_off}
C {lab_pin.sym} 1360 1630 3 0 {name=l42 sig_type=std_logic lab=vss}
N 1780 1390 1780 1360 {lab=vdd}
N 2000 1390 2000 1360 {lab=vdd}
N 1780 1450 1780 1480 {lab=gp_pm}
N 1780 1480 2000 1480 {lab=gp_pm}
N 2000 1480 2000 1450 {lab=gp_pm}
N 1780 1480 1780 1540 {lab=gp_pm}
N 1780 1600 1780 1630 {lab=sp_pm}
N 1780 1690 1780 1780 {lab=vss}
N 1780 1610 2020 1610 {lab=sp_pm}
C {lab_pin.sym} 2020 1670 3 0 {name=l43 sig_type=std_logic lab=vss}
N 1740 1420 1720 1420 {lab=pm_on}
N 1720 1420 1720 1570 {lab=pm_on}
N 1720 1570 1740 1570 {lab=pm_on}
N 1720 1500 1680 1500 {lab=pm_on}
C {lab_pin.sym} 1680 1500 0 0 {name=l44 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 2040 1420 0 1 {name=l45 sig_type=std_logic lab=pm_n_off}
C {lab_pin.sym} 1820 1660 0 1 {name=l46 sig_type=std_logic lab=pm_n_off}
N 1780 1420 1780 1390 {lab=vdd}
N 2000 1420 2000 1390 {lab=vdd}
N 1780 1660 1780 1690 {lab=vss}
N 1780 1570 1840 1570 {lab=vss}
C {lab_pin.sym} 1840 1570 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2340 1480 2340 1360 {lab=vdd}
N 2340 1660 2340 1780 {lab=vss}
N 2340 1540 2340 1570 {lab=pm_p_off}
N 2340 1570 2340 1600 {lab=pm_p_off}
N 2300 1510 2280 1510 {lab=gp_pm}
N 2280 1510 2280 1630 {lab=gp_pm}
N 2280 1630 2300 1630 {lab=gp_pm}
N 2340 1510 2340 1480 {lab=vdd}
N 2340 1630 2340 1660 {lab=vss}
N 2000 1480 2240 1480 {lab=gp_pm}
N 2240 1480 2240 1570 {lab=gp_pm}
N 2240 1570 2280 1570 {lab=gp_pm}
C {lab_wire.sym} 2140 1480 0 0 {name=l48 sig_type=std_logic lab=gp_pm}
N 2340 1570 2420 1570 {lab=pm_p_off}
C {lab_pin.sym} 2420 1570 0 1 {name=l49 sig_type=std_logic lab=pm_p_off}
N 2720 1390 2720 1360 {lab=vdd}
N 2720 1450 2720 1480 {lab=sn_pm}
N 2720 1470 2880 1470 {lab=sn_pm}
C {lab_pin.sym} 2880 1410 0 0 {name=l50 sig_type=std_logic lab=vss}
N 2720 1540 2720 1570 {lab=gn_pm}
N 2720 1570 2720 1600 {lab=gn_pm}
N 2720 1570 2940 1570 {lab=gn_pm}
N 2940 1570 2940 1600 {lab=gn_pm}
N 2720 1660 2720 1780 {lab=vss}
N 2940 1660 2940 1780 {lab=vss}
C {lab_pin.sym} 2760 1510 0 1 {name=l51 sig_type=std_logic lab=pm_p_off}
C {lab_pin.sym} 2980 1630 0 1 {name=l52 sig_type=std_logic lab=pm_p_off}
C {lab_pin.sym} 2680 1420 0 0 {name=l53 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 2680 1630 0 0 {name=l54 sig_type=std_logic lab=pm_on}
N 2720 1420 2720 1390 {lab=vdd}
N 2720 1630 2720 1660 {lab=vss}
N 2940 1630 2940 1660 {lab=vss}
N 2720 1510 2660 1510 {lab=vdd}
C {lab_pin.sym} 2660 1510 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 3180 1480 3180 1360 {lab=vdd}
N 3180 1660 3180 1780 {lab=vss}
N 3180 1540 3180 1570 {lab=pm_n_off}
N 3180 1570 3180 1600 {lab=pm_n_off}
N 3140 1510 3120 1510 {lab=gn_pm}
N 3120 1510 3120 1630 {lab=gn_pm}
N 3120 1630 3140 1630 {lab=gn_pm}
N 3180 1510 3180 1480 {lab=vdd}
N 3180 1630 3180 1660 {lab=vss}
N 2940 1570 3120 1570 {lab=gn_pm}
C {lab_wire.sym} 3080 1570 0 0 {name=l56 sig_type=std_logic lab=gn_pm}
N 3180 1570 3260 1570 {lab=pm_n_off}
C {lab_pin.sym} 3260 1570 0 1 {name=l57 sig_type=std_logic lab=pm_n_off}
N 3480 1480 3480 1360 {lab=vrail}
N 3480 1660 3480 1780 {lab=vss}
N 3480 1540 3480 1570 {lab=pm}
N 3480 1570 3480 1600 {lab=pm}
C {lab_pin.sym} 3440 1510 0 0 {name=l58 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 3440 1630 0 0 {name=l59 sig_type=std_logic lab=gn_pm}
N 3480 1510 3480 1480 {lab=vrail}
N 3480 1630 3480 1660 {lab=vss}
N 3480 1570 3640 1570 {lab=pm}
N 3640 1570 3740 1570 {lab=pm}
C {lab_pin.sym} 3640 1630 3 0 {name=l60 sig_type=std_logic lab=vss}
T {latch with P twice N, set in phi_sns and cleared in phi_fb} 200 1820 0 0 0.2 0.2 {}
T {pull-up only once the} 1700 1820 0 0 0.2 0.2 {}
T {pull-down gate is low} 1700 1840 0 0 0.2 0.2 {}
T {high threshold senses the PMOS} 2260 1820 0 0 0.2 0.2 {}
T {gate near vrail - Vth} 2260 1840 0 0 0.2 0.2 {}
T {pull-down only once the} 2600 1820 0 0 0.2 0.2 {}
T {pull-up gate is high} 2600 1840 0 0 0.2 0.2 {}
T {low threshold senses the NMOS} 3040 1820 0 0 0.2 0.2 {}
T {gate near its own threshold} 3040 1840 0 0 0.2 0.2 {}
T {7 pF in under 10 ns} 3240 1470 0 0 0.2 0.2 {}
T {7 pF in under 10 ns} 3240 1700 0 0 0.2 0.2 {}
T {cref latch, break-before-make gates and driver (as pm)} -200 1960 0 0 0.25 0.25 {}
N -120 2020 3240 2020 {lab=vdd}
C {lab_pin.sym} -120 2020 0 0 {name=l61 sig_type=std_logic lab=vdd}
N -120 2440 3520 2440 {lab=vss}
C {lab_pin.sym} -120 2440 0 0 {name=l62 sig_type=std_logic lab=vss}
N 3380 2020 3520 2020 {lab=vrail}
C {lab_pin.sym} 3380 2020 0 0 {name=l63 sig_type=std_logic lab=vrail}
N 420 2050 420 2020 {lab=vdd}
N 420 2110 420 2140 {lab=sl_cr1}
N 420 2130 580 2130 {lab=sl_cr1}
C {lab_pin.sym} 580 2070 0 0 {name=l64 sig_type=std_logic lab=vss}
N 420 2200 420 2230 {lab=cref_on}
N 420 2230 420 2260 {lab=cref_on}
N 420 2230 640 2230 {lab=cref_on}
N 640 2230 640 2260 {lab=cref_on}
N 420 2320 420 2440 {lab=vss}
N 640 2320 640 2440 {lab=vss}
N 460 2170 700 2170 {lab=cref_off}
N 700 2170 700 2290 {lab=cref_off}
N 700 2290 680 2290 {lab=cref_off}
C {lab_pin.sym} 380 2080 0 0 {name=l65 sig_type=std_logic lab=phi_sns}
C {lab_pin.sym} 380 2290 0 0 {name=l66 sig_type=std_logic lab=phi_sns}
N 420 2080 420 2050 {lab=vdd}
N 420 2290 420 2320 {lab=vss}
N 640 2290 640 2320 {lab=vss}
N 420 2170 360 2170 {lab=vdd}
C {lab_pin.sym} 360 2170 0 0 {name=l67 sig_type=std_logic lab=vdd}
N 1140 2050 1140 2020 {lab=vdd}
N 1140 2110 1140 2140 {lab=sl_cr2}
N 1140 2130 980 2130 {lab=sl_cr2}
C {lab_pin.sym} 980 2070 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1140 2200 1140 2230 {lab=cref_off}
N 1140 2230 1140 2260 {lab=cref_off}
N 1140 2230 920 2230 {lab=cref_off}
N 920 2230 920 2260 {lab=cref_off}
N 1140 2320 1140 2440 {lab=vss}
N 920 2320 920 2440 {lab=vss}
N 1100 2170 860 2170 {lab=cref_on}
N 860 2170 860 2290 {lab=cref_on}
N 860 2290 880 2290 {lab=cref_on}
C {lab_pin.sym} 1180 2080 0 1 {name=l69 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 1180 2290 0 1 {name=l70 sig_type=std_logic lab=phi_rst}
N 1140 2080 1140 2050 {lab=vdd}
N 1140 2290 1140 2320 {lab=vss}
N 920 2290 920 2320 {lab=vss}
N 1140 2170 1200 2170 {lab=vdd}
C {lab_pin.sym} 1200 2170 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 640 2230 860 2230 {lab=cref_on}
N 1060 2230 1060 2200 {lab=cref_off}
N 1060 2200 700 2200 {lab=cref_off}
N 420 2230 140 2230 {lab=cref_on}
N 140 2230 100 2230 {lab=cref_on}
C {lab_pin.sym} 100 2230 0 0 {name=l72 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 140 2290 3 0 {name=l73 sig_type=std_logic lab=vss}
N 1140 2230 1360 2230 {lab=cref_off}
C {lab_pin.sym} 1360 2290 3 0 {name=l74 sig_type=std_logic lab=vss}
N 1780 2050 1780 2020 {lab=vdd}
N 2000 2050 2000 2020 {lab=vdd}
N 1780 2110 1780 2140 {lab=gp_cr}
N 1780 2140 2000 2140 {lab=gp_cr}
N 2000 2140 2000 2110 {lab=gp_cr}
N 1780 2140 1780 2200 {lab=gp_cr}
N 1780 2260 1780 2290 {lab=sp_cr}
N 1780 2350 1780 2440 {lab=vss}
N 1780 2270 2020 2270 {lab=sp_cr}
C {lab_pin.sym} 2020 2330 3 0 {name=l75 sig_type=std_logic lab=vss}
N 1740 2080 1720 2080 {lab=cref_on}
N 1720 2080 1720 2230 {lab=cref_on}
N 1720 2230 1740 2230 {lab=cref_on}
N 1720 2160 1680 2160 {lab=cref_on}
C {lab_pin.sym} 1680 2160 0 0 {name=l76 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 2040 2080 0 1 {name=l77 sig_type=std_logic lab=cref_n_off}
C {lab_pin.sym} 1820 2320 0 1 {name=l78 sig_type=std_logic lab=cref_n_off}
N 1780 2080 1780 2050 {lab=vdd}
N 2000 2080 2000 2050 {lab=vdd}
N 1780 2320 1780 2350 {lab=vss}
N 1780 2230 1840 2230 {lab=vss}
C {lab_pin.sym} 1840 2230 0 1 {name=l79 sig_type=std_logic lab=vss}
N 2340 2140 2340 2020 {lab=vdd}
N 2340 2320 2340 2440 {lab=vss}
N 2340 2200 2340 2230 {lab=cref_p_off}
N 2340 2230 2340 2260 {lab=cref_p_off}
N 2300 2170 2280 2170 {lab=gp_cr}
N 2280 2170 2280 2290 {lab=gp_cr}
N 2280 2290 2300 2290 {lab=gp_cr}
N 2340 2170 2340 2140 {lab=vdd}
N 2340 2290 2340 2320 {lab=vss}
N 2000 2140 2240 2140 {lab=gp_cr}
N 2240 2140 2240 2230 {lab=gp_cr}
N 2240 2230 2280 2230 {lab=gp_cr}
C {lab_wire.sym} 2140 2140 0 0 {name=l80 sig_type=std_logic lab=gp_cr}
N 2340 2230 2420 2230 {lab=cref_p_off}
C {lab_pin.sym} 2420 2230 0 1 {name=l81 sig_type=std_logic lab=cref_p_off}
N 2720 2050 2720 2020 {lab=vdd}
N 2720 2110 2720 2140 {lab=sn_cr}
N 2720 2130 2880 2130 {lab=sn_cr}
C {lab_pin.sym} 2880 2070 0 0 {name=l82 sig_type=std_logic lab=vss}
N 2720 2200 2720 2230 {lab=gn_cr}
N 2720 2230 2720 2260 {lab=gn_cr}
N 2720 2230 2940 2230 {lab=gn_cr}
N 2940 2230 2940 2260 {lab=gn_cr}
N 2720 2320 2720 2440 {lab=vss}
N 2940 2320 2940 2440 {lab=vss}
C {lab_pin.sym} 2760 2170 0 1 {name=l83 sig_type=std_logic lab=cref_p_off}
C {lab_pin.sym} 2980 2290 0 1 {name=l84 sig_type=std_logic lab=cref_p_off}
C {lab_pin.sym} 2680 2080 0 0 {name=l85 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 2680 2290 0 0 {name=l86 sig_type=std_logic lab=cref_on}
N 2720 2080 2720 2050 {lab=vdd}
N 2720 2290 2720 2320 {lab=vss}
N 2940 2290 2940 2320 {lab=vss}
N 2720 2170 2660 2170 {lab=vdd}
C {lab_pin.sym} 2660 2170 0 0 {name=l87 sig_type=std_logic lab=vdd}
N 3180 2140 3180 2020 {lab=vdd}
N 3180 2320 3180 2440 {lab=vss}
N 3180 2200 3180 2230 {lab=cref_n_off}
N 3180 2230 3180 2260 {lab=cref_n_off}
N 3140 2170 3120 2170 {lab=gn_cr}
N 3120 2170 3120 2290 {lab=gn_cr}
N 3120 2290 3140 2290 {lab=gn_cr}
N 3180 2170 3180 2140 {lab=vdd}
N 3180 2290 3180 2320 {lab=vss}
N 2940 2230 3120 2230 {lab=gn_cr}
C {lab_wire.sym} 3080 2230 0 0 {name=l88 sig_type=std_logic lab=gn_cr}
N 3180 2230 3260 2230 {lab=cref_n_off}
C {lab_pin.sym} 3260 2230 0 1 {name=l89 sig_type=std_logic lab=cref_n_off}
N 3480 2140 3480 2020 {lab=vrail}
N 3480 2320 3480 2440 {lab=vss}
N 3480 2200 3480 2230 {lab=cref}
N 3480 2230 3480 2260 {lab=cref}
C {lab_pin.sym} 3440 2170 0 0 {name=l90 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 3440 2290 0 0 {name=l91 sig_type=std_logic lab=gn_cr}
N 3480 2170 3480 2140 {lab=vrail}
N 3480 2290 3480 2320 {lab=vss}
N 3480 2230 3640 2230 {lab=cref}
N 3640 2230 3740 2230 {lab=cref}
C {lab_pin.sym} 3640 2290 3 0 {name=l92 sig_type=std_logic lab=vss}
T {latch as pm, set in phi_rst and cleared in phi_sns} 200 2480 0 0 0.2 0.2 {}
T {as M25 to M28} 1700 2480 0 0 0.2 0.2 {}
T {high threshold} 2260 2480 0 0 0.2 0.2 {}
T {as M29 to M32} 2600 2480 0 0 0.2 0.2 {}
T {low threshold} 3040 2480 0 0 0.2 0.2 {}
T {6 pF of Cref} 3280 2110 0 0 0.2 0.2 {}
T {bottom plates} 3280 2130 0 0 0.2 0.2 {}
T {6 pF of Cref} 3280 2340 0 0 0.2 0.2 {}
T {bottom plates} 3280 2360 0 0 0.2 0.2 {}
T {estimated wire loads on the driver gates} 1400 0 0 0 0.25 0.25 {}
C {lab_pin.sym} 1460 130 1 0 {name=l93 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 1460 190 3 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 130 1 0 {name=l95 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 1700 190 3 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 130 1 0 {name=l97 sig_type=std_logic lab=gn_ep}
C {lab_pin.sym} 1940 190 3 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 130 1 0 {name=l99 sig_type=std_logic lab=gn_en}
C {lab_pin.sym} 2180 190 3 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 370 1 0 {name=l101 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 1460 430 3 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 370 1 0 {name=l103 sig_type=std_logic lab=gn_pm}
C {lab_pin.sym} 1700 430 3 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 370 1 0 {name=l105 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 1940 430 3 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 370 1 0 {name=l107 sig_type=std_logic lab=gn_cr}
C {lab_pin.sym} 2180 430 3 0 {name=l108 sig_type=std_logic lab=vss}
T {Latch loads. 20 fF MIM on each latch output slows its flip to about a nanosecond,} 1400 860 0 0 0.25 0.25 {}
T {and 10 fF on each node between two series devices keeps it from jumping rail} 1400 890 0 0 0.25 0.25 {}
T {to rail in a few ps. The loop transient Newton steps could not follow either edge.} 1400 920 0 0 0.25 0.25 {}
T {estimated wire loads of the pad routes} 3620 360 0 0 0.2 0.2 {}
T {electrode drivers} 3380 0 0 0 0.25 0.25 {}
N -120 -90 -60 -90 {lab=bit}
C {lab_pin.sym} -60 -90 0 1 {name=l109 sig_type=std_logic lab=bit}
N 130 -90 190 -90 {lab=bitb}
C {lab_pin.sym} 190 -90 0 1 {name=l110 sig_type=std_logic lab=bitb}
N 380 -90 440 -90 {lab=phi_fb}
C {lab_pin.sym} 440 -90 0 1 {name=l111 sig_type=std_logic lab=phi_fb}
N 630 -90 690 -90 {lab=phi_sns}
C {lab_pin.sym} 690 -90 0 1 {name=l112 sig_type=std_logic lab=phi_sns}
N 880 -90 940 -90 {lab=phi_rst}
C {lab_pin.sym} 940 -90 0 1 {name=l113 sig_type=std_logic lab=phi_rst}
N 1130 -90 1190 -90 {lab=vrail}
C {lab_pin.sym} 1190 -90 0 1 {name=l114 sig_type=std_logic lab=vrail}
N 1380 -90 1440 -90 {lab=vdd}
C {lab_pin.sym} 1440 -90 0 1 {name=l115 sig_type=std_logic lab=vdd}
N 1630 -90 1690 -90 {lab=vss}
C {lab_pin.sym} 1690 -90 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 280 0 1 {name=lnode1 lab=sp_ep}
C {lab_pin.sym} 1140 2110 0 0 {name=lnode2 lab=sl_cr2}
C {lab_pin.sym} 1780 2260 0 1 {name=lnode3 lab=sp_cr}
C {lab_pin.sym} 2720 2110 0 1 {name=lnode4 lab=sn_cr}
C {lab_pin.sym} 180 940 0 1 {name=lnode5 lab=sp_en}
C {lab_pin.sym} 420 1450 0 1 {name=lnode6 lab=sl_pm1}
C {lab_pin.sym} 460 1510 0 1 {name=lnode7 lab=pm_off}
C {lab_pin.sym} 1140 1450 0 0 {name=lnode8 lab=sl_pm2}
C {lab_pin.sym} 1780 1600 0 1 {name=lnode9 lab=sp_pm}
C {lab_pin.sym} 2720 1450 0 1 {name=lnode10 lab=sn_pm}
C {lab_pin.sym} 420 2110 0 1 {name=lnode11 lab=sl_cr1}
C {lab_pin.sym} 460 2170 0 1 {name=lnode12 lab=cref_off}
