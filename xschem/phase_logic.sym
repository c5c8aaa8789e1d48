v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 160 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 165 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=phi_fb dir=in}
L 4 -120 0 -100 0 {}
T {phi_fb} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=phi_rst dir=in}
L 4 -120 20 -100 20 {}
T {phi_rst} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=phi_sns dir=in}
L 4 -120 40 -100 40 {}
T {phi_sns} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=phi_tr dir=in}
L 4 -120 60 -100 60 {}
T {phi_tr} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=snsd dir=out}
L 4 100 0 120 0 {}
T {snsd} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=snsdb dir=out}
L 4 100 20 120 20 {}
T {snsdb} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=az dir=out}
L 4 100 40 120 40 {}
T {az} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=tr dir=out}
L 4 100 60 120 60 {}
T {tr} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=trb dir=out}
L 4 100 80 120 80 {}
T {trb} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=q dir=out}
L 4 100 100 120 100 {}
T {q} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=qb dir=out}
L 4 100 120 120 120 {}
T {qb} 95 114 0 1 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vdd dir=inout}
L 4 -120 100 -100 100 {}
T {vdd} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vss dir=inout}
L 4 -120 120 -100 120 {}
T {vss} -95 114 0 0 0.15 0.15 {}
