control block with a command that ngspice does not know

r1 a 0 1k
v1 a 0 1
.control
op
frobnicate
print v(a)
.endc
.end
