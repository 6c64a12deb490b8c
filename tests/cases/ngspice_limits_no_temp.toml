# a corner without its temperature
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
