garbled
R1 a
.control
op
print v(a)
.endc
.end
