v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drivers on vrail and vss. The latches pm_on and cref_on are refreshed every cycle by the phases.} 300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bit 1: ep pull-up enable} 340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l2 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 280 100 0 0 {name=l3 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 100 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 130 0 1 {name=l6 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 600 100 0 0 {name=l7 sig_type=std_logic lab=bit}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l9 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=sp_ep}
C {lab_pin.sym} 960 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=l13 sig_type=std_logic lab=sp_ep}
C {lab_pin.sym} 1240 100 0 0 {name=l14 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 100 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bit 0: en pull-up enable} 1620 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 130 0 1 {name=l18 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 1560 100 0 0 {name=l19 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 1600 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 130 0 1 {name=l22 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 1880 100 0 0 {name=l23 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1920 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 100 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 70 0 1 {name=l25 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 2200 100 0 0 {name=l26 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 2240 130 0 1 {name=l27 sig_type=std_logic lab=sp_en}
C {lab_pin.sym} 2240 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 100 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 70 0 1 {name=l29 sig_type=std_logic lab=sp_en}
C {lab_pin.sym} 2520 100 0 0 {name=l30 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 2560 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 340 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bit 1: en pull-down} 340 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 310 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 370 0 1 {name=l34 sig_type=std_logic lab=gn_en}
C {lab_pin.sym} 280 340 0 0 {name=l35 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 320 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 340 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l37 sig_type=std_logic lab=gn_en}
C {lab_pin.sym} 600 340 0 0 {name=l38 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 640 370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 340 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bit 0: ep pull-down} 980 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 310 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 370 0 1 {name=l42 sig_type=std_logic lab=gn_ep}
C {lab_pin.sym} 920 340 0 0 {name=l43 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 960 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 340 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l45 sig_type=std_logic lab=gn_ep}
C {lab_pin.sym} 1240 340 0 0 {name=l46 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 1280 370 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 340 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 340 0 0 {name=M13 l=0.45u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 pF through the pad in under 10 ns, while pm falls against it} 1620 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 310 0 1 {name=l49 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 1600 370 0 1 {name=l50 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1560 340 0 0 {name=l51 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 1600 340 0 1 {name=l52 sig_type=std_logic lab=vrail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 340 0 0 {name=M14 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {full vdd gate drive} 1940 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 310 0 1 {name=l53 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1880 340 0 0 {name=l54 sig_type=std_logic lab=gn_ep}
C {lab_pin.sym} 1920 370 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 340 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 340 0 0 {name=M15 l=0.45u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as ep} 2260 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 310 0 1 {name=l57 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 2240 370 0 1 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 2200 340 0 0 {name=l59 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 2240 340 0 1 {name=l60 sig_type=std_logic lab=vrail}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 340 0 0 {name=M16 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as ep} 2580 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 310 0 1 {name=l61 sig_type=std_logic lab=en}
C {lab_pin.sym} 2520 340 0 0 {name=l62 sig_type=std_logic lab=gn_en}
C {lab_pin.sym} 2560 370 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 340 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 580 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pm latch} 340 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 550 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 610 0 1 {name=l66 sig_type=std_logic lab=sl_pm1}
C {lab_pin.sym} 280 580 0 0 {name=l67 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 320 580 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 580 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l69 sig_type=std_logic lab=sl_pm1}
C {lab_pin.sym} 640 610 0 1 {name=l70 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 600 580 0 0 {name=l71 sig_type=std_logic lab=pm_off}
C {lab_pin.sym} 640 580 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 550 0 1 {name=l73 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 920 580 0 0 {name=l74 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 960 610 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 580 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 580 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l77 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 1240 580 0 0 {name=l78 sig_type=std_logic lab=pm_off}
C {lab_pin.sym} 1280 610 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 580 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 580 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 550 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 610 0 1 {name=l82 sig_type=std_logic lab=sl_pm2}
C {lab_pin.sym} 1560 580 0 0 {name=l83 sig_type=std_logic lab=phi_sns}
C {lab_pin.sym} 1600 580 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 580 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 550 0 1 {name=l85 sig_type=std_logic lab=sl_pm2}
C {lab_pin.sym} 1920 610 0 1 {name=l86 sig_type=std_logic lab=pm_off}
C {lab_pin.sym} 1880 580 0 0 {name=l87 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 1920 580 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 580 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 550 0 1 {name=l89 sig_type=std_logic lab=pm_off}
C {lab_pin.sym} 2200 580 0 0 {name=l90 sig_type=std_logic lab=phi_sns}
C {lab_pin.sym} 2240 610 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 580 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 580 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 550 0 1 {name=l93 sig_type=std_logic lab=pm_off}
C {lab_pin.sym} 2520 580 0 0 {name=l94 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 2560 610 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 580 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 820 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up only once the pull-down gate is low} 340 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 790 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 850 0 1 {name=l98 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 280 820 0 0 {name=l99 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 320 820 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 820 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 790 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 850 0 1 {name=l102 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 600 820 0 0 {name=l103 sig_type=std_logic lab=pm_n_off}
C {lab_pin.sym} 640 820 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 820 0 0 {name=M27 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 790 0 1 {name=l105 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 920 820 0 0 {name=l106 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 960 850 0 1 {name=l107 sig_type=std_logic lab=sp_pm}
C {lab_pin.sym} 960 820 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 820 0 0 {name=M28 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 790 0 1 {name=l109 sig_type=std_logic lab=sp_pm}
C {lab_pin.sym} 1240 820 0 0 {name=l110 sig_type=std_logic lab=pm_n_off}
C {lab_pin.sym} 1280 850 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 820 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 820 0 0 {name=M29 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-down only once the pull-up gate is high} 1620 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 790 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 850 0 1 {name=l114 sig_type=std_logic lab=sn_pm}
C {lab_pin.sym} 1560 820 0 0 {name=l115 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 1600 820 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 820 0 0 {name=M30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 790 0 1 {name=l117 sig_type=std_logic lab=sn_pm}
C {lab_pin.sym} 1920 850 0 1 {name=l118 sig_type=std_logic lab=gn_pm}
C {lab_pin.sym} 1880 820 0 0 {name=l119 sig_type=std_logic lab=pm_p_off}
C {lab_pin.sym} 1920 820 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 820 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 790 0 1 {name=l121 sig_type=std_logic lab=gn_pm}
C {lab_pin.sym} 2200 820 0 0 {name=l122 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 2240 850 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 820 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 820 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 790 0 1 {name=l125 sig_type=std_logic lab=gn_pm}
C {lab_pin.sym} 2520 820 0 0 {name=l126 sig_type=std_logic lab=pm_p_off}
C {lab_pin.sym} 2560 850 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 820 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1060 0 0 {name=M33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low threshold: senses the NMOS gate near its own threshold} 340 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1030 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1090 0 1 {name=l130 sig_type=std_logic lab=pm_n_off}
C {lab_pin.sym} 280 1060 0 0 {name=l131 sig_type=std_logic lab=gn_pm}
C {lab_pin.sym} 320 1060 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1060 0 0 {name=M34 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 1 {name=l133 sig_type=std_logic lab=pm_n_off}
C {lab_pin.sym} 600 1060 0 0 {name=l134 sig_type=std_logic lab=gn_pm}
C {lab_pin.sym} 640 1090 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1060 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1060 0 0 {name=M35 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {high threshold: senses the PMOS gate near vrail - Vth} 980 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 1030 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1090 0 1 {name=l138 sig_type=std_logic lab=pm_p_off}
C {lab_pin.sym} 920 1060 0 0 {name=l139 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 960 1060 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1060 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=l141 sig_type=std_logic lab=pm_p_off}
C {lab_pin.sym} 1240 1060 0 0 {name=l142 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 1280 1090 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1060 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 1060 0 0 {name=M37 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {7 pF in under 10 ns} 1620 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1030 0 1 {name=l145 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 1600 1090 0 1 {name=l146 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1560 1060 0 0 {name=l147 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 1600 1060 0 1 {name=l148 sig_type=std_logic lab=vrail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1060 0 0 {name=M38 l=0.45u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {7 pF in under 10 ns} 1940 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1030 0 1 {name=l149 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1880 1060 0 0 {name=l150 sig_type=std_logic lab=gn_pm}
C {lab_pin.sym} 1920 1090 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1060 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 1060 0 0 {name=M39 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cref latch} 2260 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 1030 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 1090 0 1 {name=l154 sig_type=std_logic lab=sl_cr1}
C {lab_pin.sym} 2200 1060 0 0 {name=l155 sig_type=std_logic lab=phi_sns}
C {lab_pin.sym} 2240 1060 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 1060 0 0 {name=M40 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 1030 0 1 {name=l157 sig_type=std_logic lab=sl_cr1}
C {lab_pin.sym} 2560 1090 0 1 {name=l158 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 2520 1060 0 0 {name=l159 sig_type=std_logic lab=cref_off}
C {lab_pin.sym} 2560 1060 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l161 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 280 1300 0 0 {name=l162 sig_type=std_logic lab=phi_sns}
C {lab_pin.sym} 320 1330 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1300 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l165 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 600 1300 0 0 {name=l166 sig_type=std_logic lab=cref_off}
C {lab_pin.sym} 640 1330 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1300 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1300 0 0 {name=M43 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1270 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1330 0 1 {name=l170 sig_type=std_logic lab=sl_cr2}
C {lab_pin.sym} 920 1300 0 0 {name=l171 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 960 1300 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1300 0 0 {name=M44 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l173 sig_type=std_logic lab=sl_cr2}
C {lab_pin.sym} 1280 1330 0 1 {name=l174 sig_type=std_logic lab=cref_off}
C {lab_pin.sym} 1240 1300 0 0 {name=l175 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 1280 1300 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 1300 0 0 {name=M45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 1 {name=l177 sig_type=std_logic lab=cref_off}
C {lab_pin.sym} 1560 1300 0 0 {name=l178 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 1600 1330 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1300 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1300 0 0 {name=M46 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 1 {name=l181 sig_type=std_logic lab=cref_off}
C {lab_pin.sym} 1880 1300 0 0 {name=l182 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 1920 1330 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1300 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 1300 0 0 {name=M47 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {break-before-make as pm} 2260 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 1270 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 1330 0 1 {name=l186 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 2200 1300 0 0 {name=l187 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 2240 1300 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 1300 0 0 {name=M48 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 1270 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 1330 0 1 {name=l190 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 2520 1300 0 0 {name=l191 sig_type=std_logic lab=cref_n_off}
C {lab_pin.sym} 2560 1300 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1540 0 0 {name=M49 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l193 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 280 1540 0 0 {name=l194 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 320 1570 0 1 {name=l195 sig_type=std_logic lab=sp_cr}
C {lab_pin.sym} 320 1540 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1540 0 0 {name=M50 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1510 0 1 {name=l197 sig_type=std_logic lab=sp_cr}
C {lab_pin.sym} 600 1540 0 0 {name=l198 sig_type=std_logic lab=cref_n_off}
C {lab_pin.sym} 640 1570 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1540 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1540 0 0 {name=M51 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1510 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1570 0 1 {name=l202 sig_type=std_logic lab=sn_cr}
C {lab_pin.sym} 920 1540 0 0 {name=l203 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 960 1540 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1540 0 0 {name=M52 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l205 sig_type=std_logic lab=sn_cr}
C {lab_pin.sym} 1280 1570 0 1 {name=l206 sig_type=std_logic lab=gn_cr}
C {lab_pin.sym} 1240 1540 0 0 {name=l207 sig_type=std_logic lab=cref_p_off}
C {lab_pin.sym} 1280 1540 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 1540 0 0 {name=M53 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1510 0 1 {name=l209 sig_type=std_logic lab=gn_cr}
C {lab_pin.sym} 1560 1540 0 0 {name=l210 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 1600 1570 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1540 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1540 0 0 {name=M54 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1510 0 1 {name=l213 sig_type=std_logic lab=gn_cr}
C {lab_pin.sym} 1880 1540 0 0 {name=l214 sig_type=std_logic lab=cref_p_off}
C {lab_pin.sym} 1920 1570 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1540 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 1540 0 0 {name=M55 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low threshold} 2260 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 1510 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 1570 0 1 {name=l218 sig_type=std_logic lab=cref_n_off}
C {lab_pin.sym} 2200 1540 0 0 {name=l219 sig_type=std_logic lab=gn_cr}
C {lab_pin.sym} 2240 1540 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 1540 0 0 {name=M56 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 1510 0 1 {name=l221 sig_type=std_logic lab=cref_n_off}
C {lab_pin.sym} 2520 1540 0 0 {name=l222 sig_type=std_logic lab=gn_cr}
C {lab_pin.sym} 2560 1570 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 1540 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1780 0 0 {name=M57 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {high threshold} 340 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1750 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1810 0 1 {name=l226 sig_type=std_logic lab=cref_p_off}
C {lab_pin.sym} 280 1780 0 0 {name=l227 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 320 1780 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1780 0 0 {name=M58 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1750 0 1 {name=l229 sig_type=std_logic lab=cref_p_off}
C {lab_pin.sym} 600 1780 0 0 {name=l230 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 640 1810 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1780 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1780 0 0 {name=M59 l=0.45u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 pF of Cref bottom plates} 980 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 1750 0 1 {name=l233 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 960 1810 0 1 {name=l234 sig_type=std_logic lab=cref}
C {lab_pin.sym} 920 1780 0 0 {name=l235 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 960 1780 0 1 {name=l236 sig_type=std_logic lab=vrail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1780 0 0 {name=M60 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6 pF of Cref bottom plates} 1300 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1750 0 1 {name=l237 sig_type=std_logic lab=cref}
C {lab_pin.sym} 1240 1780 0 0 {name=l238 sig_type=std_logic lab=gn_cr}
C {lab_pin.sym} 1280 1810 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1780 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1780 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
T {estimated wire loads: the pad routes} 1620 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1750 0 1 {name=l241 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1580 1810 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 1780 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1900 1750 0 1 {name=l243 sig_type=std_logic lab=en}
C {lab_pin.sym} 1900 1810 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 1780 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2220 1750 0 1 {name=l245 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2220 1810 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2540 1780 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2540 1750 0 1 {name=l247 sig_type=std_logic lab=cref}
C {lab_pin.sym} 2540 1810 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2020 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1990 0 1 {name=l249 sig_type=std_logic lab=gp_ep}
C {lab_pin.sym} 300 2050 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 2020 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 1990 0 1 {name=l251 sig_type=std_logic lab=gp_en}
C {lab_pin.sym} 620 2050 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 2020 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 1990 0 1 {name=l253 sig_type=std_logic lab=gn_ep}
C {lab_pin.sym} 940 2050 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2020 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1990 0 1 {name=l255 sig_type=std_logic lab=gn_en}
C {lab_pin.sym} 1260 2050 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 2020 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1580 1990 0 1 {name=l257 sig_type=std_logic lab=gp_pm}
C {lab_pin.sym} 1580 2050 0 1 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 2020 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1900 1990 0 1 {name=l259 sig_type=std_logic lab=gn_pm}
C {lab_pin.sym} 1900 2050 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 2020 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2220 1990 0 1 {name=l261 sig_type=std_logic lab=gp_cr}
C {lab_pin.sym} 2220 2050 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2540 2020 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2540 1990 0 1 {name=l263 sig_type=std_logic lab=gn_cr}
C {lab_pin.sym} 2540 2050 0 1 {name=l264 sig_type=std_logic lab=vss}
T {latch loads: 20 fF MIM on each latch output slows its flip to about a nanosecond, and 10 fF on each node between two series devices keeps it from jumping rail to rail in a few ps; the loop transient's Newton steps could not follow either} 300 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2280 0 0 {name=C13 model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2250 0 1 {name=l265 sig_type=std_logic lab=pm_on}
C {lab_pin.sym} 300 2310 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 2280 0 0 {name=C14 model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 2250 0 1 {name=l267 sig_type=std_logic lab=pm_off}
C {lab_pin.sym} 620 2310 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 2280 0 0 {name=C15 model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 2250 0 1 {name=l269 sig_type=std_logic lab=cref_on}
C {lab_pin.sym} 940 2310 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 2280 0 0 {name=C16 model=cap_cmim w=3.599e-6 l=3.599e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2250 0 1 {name=l271 sig_type=std_logic lab=cref_off}
C {lab_pin.sym} 1260 2310 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 2280 0 0 {name=C17 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 2250 0 1 {name=l273 sig_type=std_logic lab=sl_pm1}
C {lab_pin.sym} 1580 2310 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 2280 0 0 {name=C18 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 2250 0 1 {name=l275 sig_type=std_logic lab=sl_pm2}
C {lab_pin.sym} 1900 2310 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2220 2280 0 0 {name=C19 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2220 2250 0 1 {name=l277 sig_type=std_logic lab=sn_pm}
C {lab_pin.sym} 2220 2310 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2540 2280 0 0 {name=C20 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2540 2250 0 1 {name=l279 sig_type=std_logic lab=sp_pm}
C {lab_pin.sym} 2540 2310 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2520 0 0 {name=C21 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2490 0 1 {name=l281 sig_type=std_logic lab=sl_cr1}
C {lab_pin.sym} 300 2550 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 2520 0 0 {name=C22 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 2490 0 1 {name=l283 sig_type=std_logic lab=sl_cr2}
C {lab_pin.sym} 620 2550 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 2520 0 0 {name=C23 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 2490 0 1 {name=l285 sig_type=std_logic lab=sn_cr}
C {lab_pin.sym} 940 2550 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 2520 0 0 {name=C24 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2490 0 1 {name=l287 sig_type=std_logic lab=sp_cr}
C {lab_pin.sym} 1260 2550 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 2520 0 0 {name=C25 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 2490 0 1 {name=l289 sig_type=std_logic lab=sp_ep}
C {lab_pin.sym} 1580 2550 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 2520 0 0 {name=C26 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 2490 0 1 {name=l291 sig_type=std_logic lab=sp_en}
C {lab_pin.sym} 1900 2550 0 1 {name=l292 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=bit}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=bitb}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=ep}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=en}
C {opin.sym} -200 -320 0 0 {name=p5 lab=pm}
C {opin.sym} -200 -300 0 0 {name=p6 lab=cref}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=phi_fb}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=phi_rst}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=phi_sns}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=vrail}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p12 lab=vss}
