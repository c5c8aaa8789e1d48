v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit is the set side of the NAND latch: bit = 1 when (pp - pn) + (ip - in)/4 > 0} 300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail: strong enough for 1 mV in 5 ns at slow_cold} 340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=M2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {P pair, four 2 um fingers: weight 1} 660 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=pp}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=M3 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {P pair, four 2 um fingers} 980 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 70 0 1 {name=l9 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=pn}
C {lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 960 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I pair, one 2 um finger: weight 1/4 at equal density} 1300 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 70 0 1 {name=l13 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1240 100 0 0 {name=l14 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 100 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I pair, one 2 um finger} 1620 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 70 0 1 {name=l17 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1560 100 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1600 130 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1600 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=M6 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS regeneration pair} 1940 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 70 0 1 {name=l21 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1880 100 0 0 {name=l22 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1920 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 100 0 0 {name=M7 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS regeneration pair} 2260 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 70 0 1 {name=l25 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2200 100 0 0 {name=l26 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2240 130 0 1 {name=l27 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 2240 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 100 0 0 {name=M8 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS regeneration pair} 2580 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 70 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 130 0 1 {name=l30 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2520 100 0 0 {name=l31 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2560 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 340 0 0 {name=M9 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS regeneration pair} 340 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 310 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 370 0 1 {name=l34 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 280 340 0 0 {name=l35 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 320 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 340 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharge: small to keep the output load low} 660 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 310 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 370 0 1 {name=l38 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 600 340 0 0 {name=l39 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} 640 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 340 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharge} 980 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 310 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 370 0 1 {name=l42 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 920 340 0 0 {name=l43 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} 960 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 340 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharge of the pair drains against memory} 1300 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 310 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 370 0 1 {name=l46 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1240 340 0 0 {name=l47 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} 1280 340 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 340 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharge of the pair drains} 1620 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 310 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 370 0 1 {name=l50 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1560 340 0 0 {name=l51 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} 1600 340 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 340 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer: the latch loads each side alike, whatever the held bit} 1940 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 310 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 370 0 1 {name=l54 sig_type=std_logic lab=set}
C {lab_pin.sym} 1880 340 0 0 {name=l55 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1920 340 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 340 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffer} 2260 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 310 0 1 {name=l57 sig_type=std_logic lab=set}
C {lab_pin.sym} 2200 340 0 0 {name=l58 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2240 370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 340 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 340 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer} 2580 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 310 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 370 0 1 {name=l62 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2520 340 0 0 {name=l63 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2560 340 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 580 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffer} 340 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 550 0 1 {name=l65 sig_type=std_logic lab=reset}
C {lab_pin.sym} 280 580 0 0 {name=l66 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 320 610 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 580 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 580 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer} 660 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 550 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 610 0 1 {name=l70 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 600 580 0 0 {name=l71 sig_type=std_logic lab=set}
C {lab_pin.sym} 640 580 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 580 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffer} 980 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 550 0 1 {name=l73 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 920 580 0 0 {name=l74 sig_type=std_logic lab=set}
C {lab_pin.sym} 960 610 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 580 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 580 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer} 1300 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 550 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 610 0 1 {name=l78 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1240 580 0 0 {name=l79 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1280 580 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 580 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffer} 1620 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 550 0 1 {name=l81 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1560 580 0 0 {name=l82 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1600 610 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 580 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 580 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NAND latch, set side} 1940 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 550 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 610 0 1 {name=l86 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1880 580 0 0 {name=l87 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1920 580 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 580 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NAND latch} 2260 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 550 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 610 0 1 {name=l90 sig_type=std_logic lab=bit}
C {lab_pin.sym} 2200 580 0 0 {name=l91 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 2240 580 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 580 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pair at twice the unit width} 2580 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 550 0 1 {name=l93 sig_type=std_logic lab=bit}
C {lab_pin.sym} 2520 580 0 0 {name=l94 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 2560 610 0 1 {name=l95 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 2560 580 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 820 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pair} 340 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 790 0 1 {name=l97 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 280 820 0 0 {name=l98 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 320 850 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 820 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 820 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NAND latch, reset side} 660 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 790 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 850 0 1 {name=l102 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 600 820 0 0 {name=l103 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 640 820 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 820 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NAND latch} 980 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 790 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 850 0 1 {name=l106 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 920 820 0 0 {name=l107 sig_type=std_logic lab=bit}
C {lab_pin.sym} 960 820 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 820 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pair} 1300 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 790 0 1 {name=l109 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1240 820 0 0 {name=l110 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1280 850 0 1 {name=l111 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1280 820 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 820 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pair} 1620 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 790 0 1 {name=l113 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1560 820 0 0 {name=l114 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1600 850 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 820 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 820 0 0 {name=M30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: only 1.2 V of gate drive on vddd} 1940 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 790 0 1 {name=l117 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1920 850 0 1 {name=l118 sig_type=std_logic lab=bs}
C {lab_pin.sym} 1880 820 0 0 {name=l119 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1920 820 0 1 {name=l120 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 820 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bitstream pull-down} 2260 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 790 0 1 {name=l121 sig_type=std_logic lab=bs}
C {lab_pin.sym} 2200 820 0 0 {name=l122 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 2240 850 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 820 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2540 820 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {estimated wire loads} 2580 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 790 0 1 {name=l125 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2540 850 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1060 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1030 0 1 {name=l127 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 300 1090 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1060 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l129 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 620 1090 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1060 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 1030 0 1 {name=l131 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 940 1090 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1060 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l133 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 1090 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1060 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
T {routes to the feedback switches} 1620 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1030 0 1 {name=l135 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1580 1090 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 1060 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 1030 0 1 {name=l137 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1900 1090 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 1060 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2220 1030 0 1 {name=l139 sig_type=std_logic lab=bs}
C {lab_pin.sym} 2220 1090 0 1 {name=l140 sig_type=std_logic lab=vss}
T {regeneration loads: 50 fF MIM on each latch node and 30 fF on each drain node slow the regeneration to about 0.1 ns so that the loop transient's Newton steps follow it, which the 5 ns resolve time allows; 10 fF on each node between two series devices keeps it from jumping rail to rail in a few ps} 300 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1330 0 0 {name=C9 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1300 0 1 {name=l141 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 300 1360 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 1330 0 0 {name=C10 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1300 0 1 {name=l143 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 620 1360 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 1330 0 0 {name=C11 model=cap_cmim w=4.419e-6 l=4.419e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 1300 0 1 {name=l145 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 940 1360 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 1330 0 0 {name=C12 model=cap_cmim w=4.419e-6 l=4.419e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1300 0 1 {name=l147 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1260 1360 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 1330 0 0 {name=C13 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1300 0 1 {name=l149 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1580 1360 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 1330 0 0 {name=C14 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1300 0 1 {name=l151 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1900 1360 0 1 {name=l152 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=pp}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=pn}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ip}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=in}
C {opin.sym} -200 -320 0 0 {name=p5 lab=bit}
C {opin.sym} -200 -300 0 0 {name=p6 lab=bitb}
C {opin.sym} -200 -280 0 0 {name=p7 lab=bs}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=phi_cmp}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=vddd}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=vss}
