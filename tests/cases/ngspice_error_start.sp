a failing check at the start of a line, exit code 0
V1 a 0 dc 1
R1 a 0 1k
.control
op
echo "error: the bench refused its bias"
.endc
.end
