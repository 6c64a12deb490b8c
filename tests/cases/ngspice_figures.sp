two figures from a divider
V1 a 0 dc 1.2
R1 a b 1k
R2 b 0 3k
.control
op
let gain = v(b) / v(a)
let current = -i(v1)
print gain
print current
.endc
.end
