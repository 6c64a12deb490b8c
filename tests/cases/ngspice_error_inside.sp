a failing check inside a line, exit code 0
V1 a 0 dc 1
R1 a 0 1k
.control
op
echo "bias check: Error, M1 carries no current"
.endc
.end
