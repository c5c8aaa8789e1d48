Known bitstream for the density measurement tests
* bs follows the comparator's timing: a bit is decided near 1945 ns of each 2 us cycle
* and held until the next decision. The test writes both sources, 32 cycles long, into sources.inc.
.include sources.inc
rload bs 0 100k
rx x 0 100k
.control
tran 5n 66u 0 5n
write bits.raw v(bs) v(x)
.endc
.end
