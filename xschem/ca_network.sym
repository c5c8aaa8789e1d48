v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ep dir=inout}
T {ep} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=en dir=inout}
T {en} 75 14 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=cref dir=in}
T {cref} -75 -6 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=sump dir=inout}
T {sump} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=sumn dir=inout}
T {sumn} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=outp dir=inout}
T {outp} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=outn dir=inout}
T {outn} 75 94 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcmi dir=in}
T {vcmi} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=phi_rst dir=in}
T {phi_rst} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=phi_sns dir=in}
T {phi_sns} -75 54 0 0 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
T {vdd} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
T {vss} 75 134 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 170 0 0 0.2 0.2 {}
