* Bench accelerometer with its state capacitors; x in nm, v in mm/s, acc in g
* Each electrode reaches its plate through 200 ohm of interconnect, which also damps the bond wire's
* 4 GHz ring; without it the loop transient spends most of its steps on that ring.
.subckt bench_sensor ep en pm acc x v
.model mems mems_sensor
rep ep ep_plate 200
ren en en_plate 200
nmems ep_plate en_plate pm acc x v mems
cx x 0 1
cv v 0 1
.ends bench_sensor
