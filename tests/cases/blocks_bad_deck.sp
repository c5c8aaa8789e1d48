Block run with an instance of a subcircuit that does not exist
v1 a 0 1
x1 a 0 nocell
.control
tran 1n 10n
.endc
.end
