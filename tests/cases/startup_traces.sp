start-up bench traces as ngspice writes them
vdd_src vdd 0 pwl(0 0 1u 0 6u 3.3)
vrail_src vrail 0 2.5
vddd_src vddd 0 1.2
rdd vdd 0 3.3k
rrail vrail 0 25k
rddd vddd 0 12k

.subckt refs vrail
r1 vrail vcmi 1k
r2 vcmi 0 1k
r3 vrail vcm 1k
r4 vcm 0 3k
.ends
xdut vrail refs

.control
tran 10n 8u
* one probe alone keeps its type, so ngspice writes these as i(tail_p) and i(tail_i)
let tail_ca = abs(i(vdd_src)) + abs(i(vrail_src))
let tail_p = abs(i(vrail_src))
let tail_i = abs(i(vddd_src))
write traces.raw v(vdd) v(vrail) v(xdut.vcmi) v(xdut.vcm) i(vdd_src) i(vrail_src) i(vddd_src) tail_ca tail_p tail_i
.endc
.end
