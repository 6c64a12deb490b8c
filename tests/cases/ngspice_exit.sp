a non-zero exit without a message
V1 a 0 dc 1
R1 a 0 1k
.control
op
quit 3
.endc
.end
