v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 260 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 265 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=in_main dir=in}
L 4 -120 0 -100 0 {}
T {in_main} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=in_lead dir=in}
L 4 -120 20 -100 20 {}
T {in_lead} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=kp1 dir=in}
L 4 -120 40 -100 40 {}
T {kp1} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=kp0 dir=in}
L 4 -120 60 -100 60 {}
T {kp0} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vcm dir=in}
L 4 -120 80 -100 80 {}
T {vcm} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=snsd dir=in}
L 4 -120 100 -100 100 {}
T {snsd} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=snsdb dir=in}
L 4 -120 120 -100 120 {}
T {snsdb} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=az dir=in}
L 4 -120 140 -100 140 {}
T {az} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=tr dir=in}
L 4 -120 160 -100 160 {}
T {tr} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=trb dir=in}
L 4 -120 180 -100 180 {}
T {trb} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=q dir=in}
L 4 -120 200 -100 200 {}
T {q} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=qb dir=in}
L 4 -120 220 -100 220 {}
T {qb} -95 214 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=sum dir=inout}
L 4 100 0 120 0 {}
T {sum} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=out dir=inout}
L 4 100 20 120 20 {}
T {out} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 100 40 120 40 {}
T {vdd} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 100 60 120 60 {}
T {vss} 95 54 0 1 0.15 0.15 {}
