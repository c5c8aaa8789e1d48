v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=bit dir=in}
L 7 -120 0 -100 0 {}
T {bit} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=bitb dir=in}
L 7 -120 20 -100 20 {}
T {bitb} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ep dir=inout}
L 7 120 0 100 0 {}
T {ep} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=en dir=inout}
L 7 120 20 100 20 {}
T {en} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=pm dir=out}
L 7 120 40 100 40 {}
T {pm} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=cref dir=out}
L 7 120 60 100 60 {}
T {cref} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=phi_fb dir=in}
L 7 -120 40 -100 40 {}
T {phi_fb} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=phi_rst dir=in}
L 7 -120 60 -100 60 {}
T {phi_rst} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=phi_sns dir=in}
L 7 -120 80 -100 80 {}
T {phi_sns} -95 74 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vrail dir=inout}
L 7 120 80 100 80 {}
T {vrail} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vdd dir=inout}
L 7 120 100 100 100 {}
T {vdd} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vss dir=inout}
L 7 120 120 100 120 {}
T {vss} 95 114 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
