Block run whose .ic names a node that does not exist
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.ic v(b)=0.5 v(nowhere)=1
.control
tran 1n 10n
.endc
.end
