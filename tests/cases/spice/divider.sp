runner test: a divider
R1 a 0 1k
R2 b a 1k
V1 b 0 dc 1
.control
op
let va_v = v(a)
print va_v
.endc
.end
