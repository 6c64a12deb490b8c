a loop that cannot finish within a second
V1 a 0 dc 1
R1 a 0 1k
.control
let count = 0
while count < 1e12
  let count = count + 1
end
.endc
.end
