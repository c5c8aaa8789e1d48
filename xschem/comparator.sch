v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -960 -520 0 0 {name=p1 lab=pp}
C {ipin.sym} -960 -490 0 0 {name=p2 lab=pn}
C {ipin.sym} -860 -140 0 0 {name=p3 lab=ip}
C {ipin.sym} -960 -460 0 0 {name=p4 lab=in}
C {opin.sym} 1680 510 0 0 {name=p5 lab=bit}
C {opin.sym} 1680 540 0 0 {name=p6 lab=bitb}
C {opin.sym} 1680 310 0 0 {name=p7 lab=bs}
C {ipin.sym} -960 -430 0 0 {name=p8 lab=phi_cmp}
C {iopin.sym} -960 -400 0 1 {name=p9 lab=vdd}
C {iopin.sym} -960 -370 0 1 {name=p10 lab=vddd}
C {iopin.sym} -960 -340 0 1 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=M1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -140 0 0 {name=M2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -140 0 1 {name=M3 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -140 0 0 {name=M4 l=0.45u w=1.82u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -140 0 1 {name=M5 l=0.45u w=1.82u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -260 0 1 {name=M6 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -260 0 0 {name=M7 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -380 0 1 {name=M8 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -380 0 0 {name=M9 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 -380 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -380 0 1 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -260 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -260 0 1 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 260 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 360 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 700 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 800 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 260 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 360 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 700 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 800 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 260 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 260 0 1 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 360 0 1 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 460 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 260 0 1 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 360 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 460 0 1 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=M30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 360 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -380 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 -380 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -220 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 -220 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 80 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 80 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 80 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 340 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1170 -380 0 0 {name=C9 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 -380 0 0 {name=C10 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1170 -220 0 0 {name=C11 model=cap_cmim w=4.419e-6 l=4.419e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 -220 0 0 {name=C12 model=cap_cmim w=4.419e-6 l=4.419e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -60 0 0 {name=C13 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 -60 0 0 {name=C14 model=cap_cmim w=2.529e-6 l=2.529e-6 m=1 spiceprefix=X}
T {comparator} -980 -680 0 0 0.5 0.5 {}
T {Same-cycle decision on the P and I outputs. bit is the set side of the NAND latch: bit = 1 when (pp - pn) + (ip - in)/4 > 0.} -980 -620 0 0 0.25 0.25 {}
T {decision latch} -760 -520 0 0 0.3 0.3 {}
T {PMOS regeneration pair:
restores the high node
to vdd against 50 fF} -190 -436 0 0 0.25 0.25 {}
T {NMOS regeneration pair:
about 0.1 ns with the
50 fF latch loads} -190 -300 0 0 0.25 0.25 {}
T {P pair, four 2 um
fingers: weight 1} -190 -226 0 0 0.25 0.25 {}
T {precharge, small
to keep the latch
load low} -450 -312 0 0 0.25 0.25 {}
T {precharge of the pair
drains against memory} -670 -356 0 0 0.25 0.25 {}
T {I pair, one 1.82 um
finger: weight 1/4 as
the stages drive it} -470 -250 0 0 0.25 0.25 {}
T {as M8} 190 -436 0 1 0.25 0.25 {}
T {as M6} 190 -300 0 1 0.25 0.25 {}
T {as M2} 190 -226 0 1 0.25 0.25 {}
T {as M10} 450 -312 0 1 0.25 0.25 {}
T {as M12} 670 -356 0 1 0.25 0.25 {}
T {as M4} 470 -250 0 1 0.25 0.25 {}
T {tail: strong enough for
1 mV in 5 ns at slow_cold} 110 -30 0 0 0.25 0.25 {}
T {output latch and buffers} -560 130 0 0 0.3 0.3 {}
T {M14 to M21: equal buffers, so the latch loads each side alike whatever the held bit} -560 160 0 0 0.25 0.25 {}
T {NAND latch, set side:
unit 1 um PMOS} -130 330 0 0 0.25 0.25 {}
T {as M22} 210 244 0 0 0.25 0.25 {}
T {series pair at twice
the unit width} 210 344 0 0 0.25 0.25 {}
T {as M24} 110 430 0 1 0.25 0.25 {}
T {NAND latch, reset side:
as M22} 790 244 0 0 0.25 0.25 {}
T {as M23} 390 244 0 1 0.25 0.25 {}
T {as M24} 580 344 0 0 0.25 0.25 {}
T {as M24} 490 430 0 0 0.25 0.25 {}
T {bitstream driver on vddd} 1360 170 0 0 0.3 0.3 {}
T {wide: only 1.2 V of
gate drive on vddd} 1550 220 0 0 0.25 0.25 {}
T {minimum: full 3.3 V
of gate drive} 1380 390 0 1 0.25 0.25 {}
T {route to the
feedback switches} 1555 380 0 0 0.25 0.25 {}
T {node loads} 900 -520 0 0 0.3 0.3 {}
T {C9 to C14 are regeneration loads. 50 fF MIM
on each latch node and 30 fF on each drain
node slow the regeneration to about 0.1 ns,
so that the Newton steps of the loop
transient follow it, which the 5 ns resolve
time allows. 10 fF on each node between two
series devices keeps it from jumping rail
to rail in a few ps.

C1 to C8 are estimated wire loads. bit, bitb
and bs route to the feedback switches.} 1000 170 0 0 0.25 0.25 {}
N -760 -440 760 -440 {lab=vdd}
N -250 -380 -240 -380 {lab=vdd}
N -250 -410 -250 -380 {lab=vdd}
N -250 -410 -240 -410 {lab=vdd}
N -250 -260 -240 -260 {lab=vss}
N -250 -260 -250 -220 {lab=vss}
N -240 -440 -240 -410 {lab=vdd}
N -240 -350 -240 -290 {lab=set_n}
N -200 -380 -200 -260 {lab=reset_n}
N -460 -380 -450 -380 {lab=vdd}
N -450 -410 -450 -380 {lab=vdd}
N -460 -410 -450 -410 {lab=vdd}
N -460 -440 -460 -410 {lab=vdd}
N -460 -350 -460 -320 {lab=set_n}
N -460 -320 -240 -320 {lab=set_n}
N -520 -380 -500 -380 {lab=phi_cmp}
N -680 -260 -670 -260 {lab=vdd}
N -670 -290 -670 -260 {lab=vdd}
N -680 -290 -670 -290 {lab=vdd}
N -680 -440 -680 -290 {lab=vdd}
N -680 -230 -680 -190 {lab=drain_p}
N -680 -190 -240 -190 {lab=drain_p}
N -740 -260 -720 -260 {lab=phi_cmp}
N -240 -140 -230 -140 {lab=vss}
N -230 -140 -230 -100 {lab=vss}
N -240 -230 -240 -170 {lab=drain_p}
N -300 -140 -280 -140 {lab=pp}
N -240 -110 -240 -60 {lab=tail}
N -480 -140 -470 -140 {lab=vss}
N -470 -140 -470 -100 {lab=vss}
N -480 -190 -480 -170 {lab=drain_p}
N -480 -110 -480 -60 {lab=tail}
N -860 -140 -520 -140 {lab=ip}
N 240 -380 250 -380 {lab=vdd}
N 250 -410 250 -380 {lab=vdd}
N 240 -410 250 -410 {lab=vdd}
N 240 -260 250 -260 {lab=vss}
N 250 -260 250 -220 {lab=vss}
N 240 -440 240 -410 {lab=vdd}
N 240 -350 240 -290 {lab=reset_n}
N 200 -380 200 -260 {lab=set_n}
N 450 -380 460 -380 {lab=vdd}
N 450 -410 450 -380 {lab=vdd}
N 450 -410 460 -410 {lab=vdd}
N 460 -440 460 -410 {lab=vdd}
N 460 -350 460 -320 {lab=reset_n}
N 240 -320 460 -320 {lab=reset_n}
N 500 -380 520 -380 {lab=phi_cmp}
N 670 -260 680 -260 {lab=vdd}
N 670 -290 670 -260 {lab=vdd}
N 670 -290 680 -290 {lab=vdd}
N 680 -440 680 -290 {lab=vdd}
N 680 -230 680 -190 {lab=drain_n}
N 240 -190 680 -190 {lab=drain_n}
N 720 -260 740 -260 {lab=phi_cmp}
N 230 -140 240 -140 {lab=vss}
N 230 -140 230 -100 {lab=vss}
N 240 -230 240 -170 {lab=drain_n}
N 280 -140 300 -140 {lab=pn}
N 240 -110 240 -60 {lab=tail}
N 470 -140 480 -140 {lab=vss}
N 470 -140 470 -100 {lab=vss}
N 480 -190 480 -170 {lab=drain_n}
N 480 -110 480 -60 {lab=tail}
N 520 -140 540 -140 {lab=in}
N -200 -330 240 -330 {lab=reset_n}
N -240 -310 200 -310 {lab=set_n}
N -480 -60 -240 -60 {lab=tail}
N -240 -60 0 -60 {lab=tail}
N 0 -60 240 -60 {lab=tail}
N 240 -60 480 -60 {lab=tail}
N 0 0 10 0 {lab=vss}
N 10 0 10 30 {lab=vss}
N 0 30 10 30 {lab=vss}
N 0 -60 0 -30 {lab=tail}
N 0 30 0 80 {lab=vss}
N -60 0 -40 0 {lab=phi_cmp}
N -100 80 100 80 {lab=vss}
N -540 200 760 200 {lab=vdd}
N -540 520 740 520 {lab=vss}
N -440 260 -430 260 {lab=vdd}
N -430 230 -430 260 {lab=vdd}
N -440 230 -430 230 {lab=vdd}
N -440 360 -430 360 {lab=vss}
N -430 360 -430 390 {lab=vss}
N -440 390 -430 390 {lab=vss}
N -480 260 -480 360 {lab=set_n}
N -440 290 -440 330 {lab=set}
N -440 310 -300 310 {lab=set}
N -440 200 -440 230 {lab=vdd}
N -440 390 -440 520 {lab=vss}
N -260 260 -250 260 {lab=vdd}
N -250 230 -250 260 {lab=vdd}
N -260 230 -250 230 {lab=vdd}
N -260 360 -250 360 {lab=vss}
N -250 360 -250 390 {lab=vss}
N -260 390 -250 390 {lab=vss}
N -300 260 -300 360 {lab=set}
N -260 290 -260 330 {lab=set_b}
N -260 310 -180 310 {lab=set_b}
N -260 200 -260 230 {lab=vdd}
N -260 390 -260 520 {lab=vss}
N -500 310 -480 310 {lab=set_n}
N -140 260 -130 260 {lab=vdd}
N -130 230 -130 260 {lab=vdd}
N -140 230 -130 230 {lab=vdd}
N 150 260 160 260 {lab=vdd}
N 150 230 150 260 {lab=vdd}
N 150 230 160 230 {lab=vdd}
N 150 360 160 360 {lab=vss}
N 150 360 150 400 {lab=vss}
N 160 460 170 460 {lab=vss}
N 170 460 170 490 {lab=vss}
N 160 490 170 490 {lab=vss}
N 730 260 740 260 {lab=vdd}
N 730 230 730 260 {lab=vdd}
N 730 230 740 230 {lab=vdd}
N 440 260 450 260 {lab=vdd}
N 450 230 450 260 {lab=vdd}
N 440 230 450 230 {lab=vdd}
N 440 360 450 360 {lab=vss}
N 450 360 450 400 {lab=vss}
N 430 460 440 460 {lab=vss}
N 430 460 430 490 {lab=vss}
N 430 490 440 490 {lab=vss}
N -140 200 -140 230 {lab=vdd}
N 160 200 160 230 {lab=vdd}
N 740 200 740 230 {lab=vdd}
N 440 200 440 230 {lab=vdd}
N 160 490 160 520 {lab=vss}
N 440 490 440 520 {lab=vss}
N -140 290 -140 310 {lab=bit}
N -140 310 40 310 {lab=bit}
N 40 310 160 310 {lab=bit}
N 740 290 740 310 {lab=bitb}
N 560 310 740 310 {lab=bitb}
N 440 310 560 310 {lab=bitb}
N 160 290 160 330 {lab=bit}
N 160 390 160 410 {lab=stack_p}
N 160 410 160 430 {lab=stack_p}
N 440 290 440 330 {lab=bitb}
N 440 390 440 410 {lab=stack_n}
N 440 410 440 430 {lab=stack_n}
N -180 260 -180 460 {lab=set_b}
N -180 460 120 460 {lab=set_b}
N 200 260 200 360 {lab=bitb}
N 400 260 400 360 {lab=bit}
N 200 300 440 300 {lab=bitb}
N 160 320 400 320 {lab=bit}
N 780 260 780 600 {lab=reset_b}
N 480 460 780 460 {lab=reset_b}
N -540 640 -200 640 {lab=vdd}
N -540 860 -200 860 {lab=vss}
N -440 700 -430 700 {lab=vdd}
N -430 670 -430 700 {lab=vdd}
N -440 670 -430 670 {lab=vdd}
N -440 800 -430 800 {lab=vss}
N -430 800 -430 830 {lab=vss}
N -440 830 -430 830 {lab=vss}
N -480 700 -480 800 {lab=reset_n}
N -440 730 -440 770 {lab=reset}
N -440 750 -300 750 {lab=reset}
N -440 640 -440 670 {lab=vdd}
N -440 830 -440 860 {lab=vss}
N -260 700 -250 700 {lab=vdd}
N -250 670 -250 700 {lab=vdd}
N -260 670 -250 670 {lab=vdd}
N -260 800 -250 800 {lab=vss}
N -250 800 -250 830 {lab=vss}
N -260 830 -250 830 {lab=vss}
N -300 700 -300 800 {lab=reset}
N -260 730 -260 770 {lab=reset_b}
N -260 750 -160 750 {lab=reset_b}
N -260 640 -260 670 {lab=vdd}
N -260 830 -260 860 {lab=vss}
N -500 750 -480 750 {lab=reset_n}
N -160 600 -160 750 {lab=reset_b}
N -160 600 780 600 {lab=reset_b}
N 1420 260 1430 260 {lab=vddd}
N 1430 230 1430 260 {lab=vddd}
N 1420 230 1430 230 {lab=vddd}
N 1420 360 1430 360 {lab=vss}
N 1430 360 1430 390 {lab=vss}
N 1420 390 1430 390 {lab=vss}
N 1380 260 1380 360 {lab=bitb}
N 1420 290 1420 330 {lab=bs}
N 1360 310 1380 310 {lab=bitb}
N 1420 200 1420 230 {lab=vddd}
N 1420 390 1420 440 {lab=vss}
N 1420 440 1540 440 {lab=vss}
N 1420 310 1540 310 {lab=bs}
N 1540 310 1680 310 {lab=bs}
N 1540 370 1540 440 {lab=vss}
N 1000 -430 1000 -410 {lab=set_n}
N 1000 -350 1000 -330 {lab=vss}
N 1170 -430 1170 -410 {lab=set_n}
N 1000 -430 1170 -430 {lab=set_n}
N 1170 -350 1170 -330 {lab=vss}
N 1000 -330 1170 -330 {lab=vss}
N 1400 -430 1400 -410 {lab=reset_n}
N 1400 -350 1400 -330 {lab=vss}
N 1570 -430 1570 -410 {lab=reset_n}
N 1400 -430 1570 -430 {lab=reset_n}
N 1570 -350 1570 -330 {lab=vss}
N 1400 -330 1570 -330 {lab=vss}
N 1000 -270 1000 -250 {lab=drain_p}
N 1000 -190 1000 -170 {lab=vss}
N 1170 -270 1170 -250 {lab=drain_p}
N 1000 -270 1170 -270 {lab=drain_p}
N 1170 -190 1170 -170 {lab=vss}
N 1000 -170 1170 -170 {lab=vss}
N 1400 -270 1400 -250 {lab=drain_n}
N 1400 -190 1400 -170 {lab=vss}
N 1570 -270 1570 -250 {lab=drain_n}
N 1400 -270 1570 -270 {lab=drain_n}
N 1570 -190 1570 -170 {lab=vss}
N 1400 -170 1570 -170 {lab=vss}
N 1000 -110 1000 -90 {lab=stack_p}
N 1000 -30 1000 -10 {lab=vss}
N 1400 -110 1400 -90 {lab=stack_n}
N 1400 -30 1400 -10 {lab=vss}
N 1000 30 1000 50 {lab=tail}
N 1000 110 1000 130 {lab=vss}
N 1200 30 1200 50 {lab=bit}
N 1200 110 1200 130 {lab=vss}
N 1400 30 1400 50 {lab=bitb}
N 1400 110 1400 130 {lab=vss}
C {lab_pin.sym} -760 -440 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -250 -220 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -380 0 0 {name=l3 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} -460 -320 0 0 {name=l4 sig_type=std_logic lab=set_n}
C {lab_pin.sym} -740 -260 0 0 {name=l5 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} -680 -190 0 0 {name=l6 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -230 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -140 0 0 {name=l8 sig_type=std_logic lab=pp}
C {lab_pin.sym} -470 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 -220 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -380 0 1 {name=l11 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} 460 -320 0 1 {name=l12 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 740 -260 0 1 {name=l13 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} 680 -190 0 1 {name=l14 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 230 -100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -140 0 1 {name=l16 sig_type=std_logic lab=pn}
C {lab_pin.sym} 470 -100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -140 0 1 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} -60 0 0 0 {name=l19 sig_type=std_logic lab=phi_cmp}
C {lab_pin.sym} -100 80 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 -60 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -540 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 520 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} -340 310 0 0 {name=l24 sig_type=std_logic lab=set}
C {lab_wire.sym} -220 310 0 0 {name=l25 sig_type=std_logic lab=set_b}
C {lab_pin.sym} -500 310 0 0 {name=l26 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 150 400 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 40 310 0 0 {name=l29 sig_type=std_logic lab=bit}
C {lab_wire.sym} 560 310 0 1 {name=l30 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 160 410 0 1 {name=l31 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 440 410 0 0 {name=l32 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} -540 640 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 860 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} -340 750 0 0 {name=l35 sig_type=std_logic lab=reset}
C {lab_wire.sym} -190 750 0 0 {name=l36 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -500 750 0 0 {name=l37 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1360 310 0 0 {name=l38 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1420 200 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 440 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -430 0 0 {name=l41 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1000 -330 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -430 0 0 {name=l43 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1400 -330 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -270 0 0 {name=l45 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1000 -170 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -270 0 0 {name=l47 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1400 -170 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -110 0 0 {name=l49 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1000 -10 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -110 0 0 {name=l51 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1400 -10 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 30 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 130 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 30 0 0 {name=l55 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1200 130 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 30 0 0 {name=l57 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1400 130 0 0 {name=l58 sig_type=std_logic lab=vss}
