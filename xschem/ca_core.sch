v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1760 -240 0 1 {name=p1 lab=sump}
C {iopin.sym} -1760 20 0 1 {name=p2 lab=sumn}
C {opin.sym} 1100 -220 0 0 {name=p3 lab=outp}
C {opin.sym} 1100 -190 0 0 {name=p4 lab=outn}
C {ipin.sym} -1760 160 0 0 {name=p5 lab=tapp}
C {ipin.sym} -1760 190 0 0 {name=p6 lab=tapn}
C {ipin.sym} -1760 220 0 0 {name=p7 lab=vcm}
C {iopin.sym} -1760 250 0 1 {name=p8 lab=ib}
C {ipin.sym} -1760 280 0 0 {name=p9 lab=phi_fb}
C {ipin.sym} -1760 310 0 0 {name=p10 lab=phi_rst}
C {iopin.sym} -1760 340 0 1 {name=p11 lab=vdd}
C {iopin.sym} -1760 370 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -160 0 0 {name=M1 l=0.8u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -160 0 1 {name=M2 l=0.8u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -40 0 0 {name=M0 l=2u w=72u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -400 0 0 {name=M3 l=2u w=104u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -400 0 1 {name=M4 l=2u w=104u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -280 0 0 {name=M5 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -280 0 1 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -160 0 0 {name=M7 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -160 0 1 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -40 0 0 {name=M9 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -40 0 1 {name=M10 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1280 260 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 260 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 420 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1360 260 0 1 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1360 420 0 1 {name=MB5 l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 420 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 260 0 1 {name=MB7 l=2.2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -330 0 0 {name=MR1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -330 2 1 {name=MR2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -70 0 0 {name=MR3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -70 2 1 {name=MR4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -320 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -420 0 0 {name=MI2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1320 -330 0 0 {name=C1 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1320 -70 0 0 {name=C2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -320 200 0 0 {name=C3 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 1 {name=C4 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 390 0 0 {name=C5 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 390 0 1 {name=C6 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 510 2 1 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 510 2 1 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 290 0 1 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 290 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 510 2 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 510 2 0 {name=MS6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 290 0 0 {name=MS7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 290 0 1 {name=MS8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ca_core} -1760 -680 0 0 0.5 0.5 {}
T {Core of the charge amplifier: a fully differential folded-cascode OTA with correlated double sampling at the inputs and switched-capacitor common-mode feedback.} -1760 -620 0 0 0.25 0.25 {}
T {folded-cascode OTA} -420 -540 0 0 0.3 0.3 {}
T {folding source, 13 units} -490 -408 0 1 0.25 0.25 {}
T {short L for
the folding pole} -490 -296 0 1 0.25 0.25 {}
T {cascode,
1 um for gain} -490 -176 0 1 0.25 0.25 {}
T {CMFB sink, 4 units} -490 -48 0 1 0.25 0.25 {}
T {as M3} 490 -408 0 0 0.25 0.25 {}
T {as M5} 490 -288 0 0 0.25 0.25 {}
T {as M7} 490 -168 0 0 0.25 0.25 {}
T {as M9} 490 -48 0 0 0.25 0.25 {}
T {input pair, wide
for gm and flicker} -100 -300 0 0 0.25 0.25 {}
T {as M1} 100 -300 0 1 0.25 0.25 {}
T {tail, 18 units} 110 -56 0 0 0.25 0.25 {}
T {input coupling and reset} -1760 -540 0 0 0.3 0.3 {}
T {CDS 2 pF,
top plate on the gate} -1340 -460 0 0 0.25 0.25 {}
T {reset switch, small
for low injection} -1120 -460 0 0 0.25 0.25 {}
T {twice MR1,
opposite injection} -900 -460 0 0 0.25 0.25 {}
T {as C1} -1340 -170 0 0 0.25 0.25 {}
T {as MR1} -1120 -170 0 0 0.25 0.25 {}
T {as MR2} -900 -170 0 0 0.25 0.25 {}
T {reset phase inverter} 760 -540 0 0 0.3 0.3 {}
T {2x for equal edges} 960 -436 0 0 0.25 0.25 {}
T {minimum: drives the
MR2 and MR4 gates} 960 -326 0 0 0.25 0.25 {}
T {bias} -1520 80 0 0 0.3 0.3 {}
T {half unit, 5 uA} -1490 252 0 1 0.25 0.25 {}
T {long L puts vbnc 0.5 V
above the sink gate} -1490 404 0 1 0.25 0.25 {}
T {ib diode,
one unit} -1290 322 0 0 0.25 0.25 {}
T {one unit, 10 uA} -1070 292 0 0 0.25 0.25 {}
T {one unit,
CMFB reference too} -1070 456 0 0 0.25 0.25 {}
T {long L leaves 0.5 V
across M3, M4} -770 244 0 0 0.25 0.25 {}
T {half unit, 5 uA} -830 456 0 0 0.25 0.25 {}
T {switched-capacitor CMFB} -700 80 0 0 0.3 0.3 {}
T {MS1 to MS8: minimum size, they only load 0.2 pF} -700 110 0 0 0.25 0.25 {}
T {CMFB sense 0.2 pF} -330 174 0 1 0.25 0.25 {}
T {refresh, equal to Cc:
half the error a cycle} -460 304 0 1 0.25 0.25 {}
T {as C3} 930 174 0 0 0.25 0.25 {}
T {as C5} 1060 304 0 0 0.25 0.25 {}
N -420 -460 420 -460 {lab=vdd}
N -420 40 420 40 {lab=vss}
N -360 -400 -350 -400 {lab=vdd}
N -350 -430 -350 -400 {lab=vdd}
N -360 -430 -350 -430 {lab=vdd}
N -360 -280 -350 -280 {lab=vdd}
N -350 -280 -350 -240 {lab=vdd}
N -360 -160 -350 -160 {lab=vss}
N -350 -160 -350 -120 {lab=vss}
N -360 -40 -350 -40 {lab=vss}
N -350 -40 -350 -10 {lab=vss}
N -360 -10 -350 -10 {lab=vss}
N -360 -460 -360 -430 {lab=vdd}
N -360 -370 -360 -340 {lab=foldn}
N -360 -340 -360 -310 {lab=foldn}
N -360 -250 -360 -220 {lab=outn}
N -360 -220 -360 -190 {lab=outn}
N -360 -130 -360 -100 {lab=botn}
N -360 -100 -360 -70 {lab=botn}
N -360 -10 -360 40 {lab=vss}
N -420 -400 -400 -400 {lab=ib}
N -420 -280 -400 -280 {lab=vbpc}
N -420 -160 -400 -160 {lab=vbnc}
N -420 -40 -400 -40 {lab=vcmfb}
N -120 -160 -110 -160 {lab=vss}
N -110 -200 -110 -160 {lab=vss}
N -120 -340 -120 -190 {lab=foldn}
N -240 -340 -120 -340 {lab=foldn}
N -360 -340 -240 -340 {lab=foldn}
N -120 -130 -120 -100 {lab=tail}
N -120 -100 -60 -100 {lab=tail}
N -60 -100 0 -100 {lab=tail}
N -180 -160 -160 -160 {lab=inp}
N 350 -400 360 -400 {lab=vdd}
N 350 -430 350 -400 {lab=vdd}
N 350 -430 360 -430 {lab=vdd}
N 350 -280 360 -280 {lab=vdd}
N 350 -280 350 -240 {lab=vdd}
N 350 -160 360 -160 {lab=vss}
N 350 -160 350 -120 {lab=vss}
N 350 -40 360 -40 {lab=vss}
N 350 -40 350 -10 {lab=vss}
N 350 -10 360 -10 {lab=vss}
N 360 -460 360 -430 {lab=vdd}
N 360 -370 360 -340 {lab=foldp}
N 360 -340 360 -310 {lab=foldp}
N 360 -250 360 -220 {lab=outp}
N 360 -220 360 -190 {lab=outp}
N 360 -130 360 -100 {lab=botp}
N 360 -100 360 -70 {lab=botp}
N 360 -10 360 40 {lab=vss}
N 400 -400 420 -400 {lab=ib}
N 400 -280 420 -280 {lab=vbpc}
N 400 -160 420 -160 {lab=vbnc}
N 400 -40 420 -40 {lab=vcmfb}
N 110 -160 120 -160 {lab=vss}
N 110 -200 110 -160 {lab=vss}
N 120 -340 120 -190 {lab=foldp}
N 120 -340 240 -340 {lab=foldp}
N 240 -340 360 -340 {lab=foldp}
N 120 -130 120 -100 {lab=tail}
N 60 -100 120 -100 {lab=tail}
N 0 -100 60 -100 {lab=tail}
N 160 -160 180 -160 {lab=inm}
N 0 -40 10 -40 {lab=vss}
N 10 -40 10 -10 {lab=vss}
N 0 -10 10 -10 {lab=vss}
N 0 -100 0 -70 {lab=tail}
N 0 -10 0 40 {lab=vss}
N -60 -40 -40 -40 {lab=vbn}
N -1760 -240 -1320 -240 {lab=sump}
N -1320 -300 -1320 -240 {lab=sump}
N -1080 -330 -1070 -330 {lab=vss}
N -1070 -330 -1070 -290 {lab=vss}
N -860 -330 -850 -330 {lab=vdd}
N -850 -330 -850 -290 {lab=vdd}
N -1320 -400 -1320 -360 {lab=inm}
N -1320 -400 -1080 -400 {lab=inm}
N -1080 -400 -860 -400 {lab=inm}
N -860 -400 -780 -400 {lab=inm}
N -1080 -400 -1080 -360 {lab=inm}
N -860 -400 -860 -360 {lab=inm}
N -1080 -300 -1080 -260 {lab=tapp}
N -1080 -260 -860 -260 {lab=tapp}
N -860 -300 -860 -260 {lab=tapp}
N -1140 -330 -1120 -330 {lab=phi_rst}
N -920 -330 -900 -330 {lab=rstb}
N -1760 20 -1320 20 {lab=sumn}
N -1320 -40 -1320 20 {lab=sumn}
N -1080 -70 -1070 -70 {lab=vss}
N -1070 -70 -1070 -30 {lab=vss}
N -860 -70 -850 -70 {lab=vdd}
N -850 -70 -850 -30 {lab=vdd}
N -1320 -140 -1320 -100 {lab=inp}
N -1320 -140 -1080 -140 {lab=inp}
N -1080 -140 -860 -140 {lab=inp}
N -860 -140 -780 -140 {lab=inp}
N -1080 -140 -1080 -100 {lab=inp}
N -860 -140 -860 -100 {lab=inp}
N -1080 -40 -1080 0 {lab=tapn}
N -1080 0 -860 0 {lab=tapn}
N -860 -40 -860 0 {lab=tapn}
N -1140 -70 -1120 -70 {lab=phi_rst}
N -920 -70 -900 -70 {lab=rstb}
N 860 -420 870 -420 {lab=vdd}
N 870 -450 870 -420 {lab=vdd}
N 860 -450 870 -450 {lab=vdd}
N 860 -320 870 -320 {lab=vss}
N 870 -320 870 -290 {lab=vss}
N 860 -290 870 -290 {lab=vss}
N 860 -480 860 -450 {lab=vdd}
N 860 -290 860 -260 {lab=vss}
N 820 -420 820 -320 {lab=phi_rst}
N 860 -390 860 -370 {lab=rstb}
N 860 -370 860 -350 {lab=rstb}
N 800 -370 820 -370 {lab=phi_rst}
N 860 -370 960 -370 {lab=rstb}
N -1480 200 -840 200 {lab=vdd}
N -1480 500 -840 500 {lab=vss}
N -1390 260 -1380 260 {lab=vdd}
N -1390 230 -1390 260 {lab=vdd}
N -1390 230 -1380 230 {lab=vdd}
N -1390 420 -1380 420 {lab=vss}
N -1390 420 -1390 450 {lab=vss}
N -1390 450 -1380 450 {lab=vss}
N -1260 260 -1250 260 {lab=vdd}
N -1250 230 -1250 260 {lab=vdd}
N -1260 230 -1250 230 {lab=vdd}
N -1080 260 -1070 260 {lab=vdd}
N -1070 230 -1070 260 {lab=vdd}
N -1080 230 -1070 230 {lab=vdd}
N -1080 420 -1070 420 {lab=vss}
N -1070 420 -1070 450 {lab=vss}
N -1080 450 -1070 450 {lab=vss}
N -850 260 -840 260 {lab=vdd}
N -850 230 -850 260 {lab=vdd}
N -850 230 -840 230 {lab=vdd}
N -840 420 -830 420 {lab=vss}
N -830 420 -830 450 {lab=vss}
N -840 450 -830 450 {lab=vss}
N -1380 200 -1380 230 {lab=vdd}
N -1260 200 -1260 230 {lab=vdd}
N -1080 200 -1080 230 {lab=vdd}
N -840 200 -840 230 {lab=vdd}
N -1380 450 -1380 500 {lab=vss}
N -1080 450 -1080 500 {lab=vss}
N -840 450 -840 500 {lab=vss}
N -1340 260 -1300 260 {lab=ib}
N -1300 260 -1300 310 {lab=ib}
N -1300 310 -1260 310 {lab=ib}
N -1260 290 -1260 310 {lab=ib}
N -1260 310 -1180 310 {lab=ib}
N -1180 310 -1120 310 {lab=ib}
N -1120 260 -1120 310 {lab=ib}
N -1380 290 -1380 340 {lab=vbnc}
N -1380 340 -1380 390 {lab=vbnc}
N -1340 340 -1340 420 {lab=vbnc}
N -1380 340 -1340 340 {lab=vbnc}
N -1080 290 -1080 340 {lab=vbn}
N -1080 340 -1080 380 {lab=vbn}
N -1080 380 -1080 390 {lab=vbn}
N -1120 380 -1120 420 {lab=vbn}
N -1120 380 -1080 380 {lab=vbn}
N -1080 340 -980 340 {lab=vbn}
N -980 340 -880 340 {lab=vbn}
N -880 340 -880 420 {lab=vbn}
N -840 290 -840 310 {lab=vbpc}
N -840 310 -840 340 {lab=vbpc}
N -840 340 -840 390 {lab=vbpc}
N -800 260 -800 310 {lab=vbpc}
N -840 310 -800 310 {lab=vbpc}
N 100 260 180 260 {lab=vcmfb}
N 180 260 300 260 {lab=vcmfb}
N 300 260 500 260 {lab=vcmfb}
N -320 150 -320 170 {lab=vcmfb}
N -320 150 300 150 {lab=vcmfb}
N 300 150 300 260 {lab=vcmfb}
N -320 230 -320 250 {lab=tapp}
N 90 290 100 290 {lab=vss}
N 90 290 90 330 {lab=vss}
N -140 290 -130 290 {lab=vss}
N -130 290 -130 330 {lab=vss}
N -140 240 -140 260 {lab=vbn}
N 100 320 100 360 {lab=csbp}
N -20 360 100 360 {lab=csbp}
N -140 360 -20 360 {lab=csbp}
N -300 360 -140 360 {lab=csbp}
N -140 320 -140 360 {lab=csbp}
N 100 510 110 510 {lab=vss}
N 110 470 110 510 {lab=vss}
N -140 510 -130 510 {lab=vss}
N -130 470 -130 510 {lab=vss}
N 100 420 100 480 {lab=csap}
N -20 420 100 420 {lab=csap}
N -140 420 -20 420 {lab=csap}
N -300 420 -140 420 {lab=csap}
N -140 420 -140 480 {lab=csap}
N 100 540 100 560 {lab=tapp}
N -140 540 -140 560 {lab=vcm}
N 140 290 160 290 {lab=phi_rst}
N -200 290 -180 290 {lab=phi_fb}
N 40 510 60 510 {lab=phi_rst}
N -200 510 -180 510 {lab=phi_fb}
N 920 150 920 170 {lab=vcmfb}
N 300 150 920 150 {lab=vcmfb}
N 300 150 300 260 {lab=vcmfb}
N 920 230 920 250 {lab=tapn}
N 500 290 510 290 {lab=vss}
N 510 290 510 330 {lab=vss}
N 730 290 740 290 {lab=vss}
N 730 290 730 330 {lab=vss}
N 740 240 740 260 {lab=vbn}
N 500 320 500 360 {lab=csbn}
N 500 360 620 360 {lab=csbn}
N 620 360 740 360 {lab=csbn}
N 740 360 900 360 {lab=csbn}
N 740 320 740 360 {lab=csbn}
N 490 510 500 510 {lab=vss}
N 490 470 490 510 {lab=vss}
N 730 510 740 510 {lab=vss}
N 730 470 730 510 {lab=vss}
N 500 420 500 480 {lab=csan}
N 500 420 620 420 {lab=csan}
N 620 420 740 420 {lab=csan}
N 740 420 900 420 {lab=csan}
N 740 420 740 480 {lab=csan}
N 500 540 500 560 {lab=tapn}
N 740 540 740 560 {lab=vcm}
N 440 290 460 290 {lab=phi_rst}
N 780 290 800 290 {lab=phi_fb}
N 540 510 560 510 {lab=phi_rst}
N 780 510 800 510 {lab=phi_fb}
C {lab_pin.sym} -420 -460 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 40 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -350 -240 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -350 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -400 0 0 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} -420 -280 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -420 -160 0 0 {name=l7 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -420 -40 0 0 {name=l8 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -360 -100 0 0 {name=l9 sig_type=std_logic lab=botn}
C {lab_pin.sym} -110 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} -240 -340 0 0 {name=l11 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -180 -160 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 350 -240 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 -120 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -280 0 1 {name=l16 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 -160 0 1 {name=l17 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 -40 0 1 {name=l18 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 360 -100 0 1 {name=l19 sig_type=std_logic lab=botp}
C {lab_pin.sym} 110 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 -340 0 1 {name=l21 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 180 -160 0 1 {name=l22 sig_type=std_logic lab=inm}
C {lab_pin.sym} -360 -220 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 -220 0 1 {name=l24 sig_type=std_logic lab=outp}
C {lab_wire.sym} 60 -100 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -60 -40 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1070 -290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -850 -290 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -400 0 1 {name=l29 sig_type=std_logic lab=inm}
C {lab_pin.sym} -860 -260 0 1 {name=l30 sig_type=std_logic lab=tapp}
C {lab_pin.sym} -1140 -330 0 0 {name=l31 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} -920 -330 0 0 {name=l32 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -1070 -30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -850 -30 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -140 0 1 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} -860 0 0 1 {name=l36 sig_type=std_logic lab=tapn}
C {lab_pin.sym} -1140 -70 0 0 {name=l37 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} -920 -70 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 -480 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -370 0 0 {name=l41 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 960 -370 0 1 {name=l42 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -1480 200 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1480 500 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1180 310 0 0 {name=l45 sig_type=std_logic lab=ib}
C {lab_pin.sym} -1380 340 0 0 {name=l46 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} -980 340 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -840 340 0 1 {name=l48 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 180 260 0 0 {name=l49 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -320 250 0 0 {name=l50 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 90 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 330 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 240 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 110 470 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 470 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 560 0 0 {name=l56 sig_type=std_logic lab=tapp}
C {lab_pin.sym} -140 560 0 0 {name=l57 sig_type=std_logic lab=vcm}
C {lab_wire.sym} -20 360 0 0 {name=l58 sig_type=std_logic lab=csbp}
C {lab_wire.sym} -20 420 0 0 {name=l59 sig_type=std_logic lab=csap}
C {lab_pin.sym} 160 290 0 1 {name=l60 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} -200 290 0 0 {name=l61 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 40 510 0 0 {name=l62 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} -200 510 0 0 {name=l63 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 920 250 0 1 {name=l64 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 510 330 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 330 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 240 0 1 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 490 470 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 470 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 560 0 1 {name=l70 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 740 560 0 1 {name=l71 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 620 360 0 1 {name=l72 sig_type=std_logic lab=csbn}
C {lab_wire.sym} 620 420 0 1 {name=l73 sig_type=std_logic lab=csan}
C {lab_pin.sym} 440 290 0 0 {name=l74 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 800 290 0 1 {name=l75 sig_type=std_logic lab=phi_fb}
C {lab_pin.sym} 560 510 0 1 {name=l76 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 800 510 0 1 {name=l77 sig_type=std_logic lab=phi_fb}
