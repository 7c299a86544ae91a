runner test: a divider whose run ends with exit code 3
R1 a 0 1k
R2 b a 1k
V1 b 0 dc 1
.control
op
let va_v = v(a)
print va_v
quit 3
.endc
.end
