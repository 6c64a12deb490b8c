four ports, a 50 ohm series resistor on each side
V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 inn 0 dc 0 ac 1 portnum 2 z0 50
V3 outp 0 dc 0 ac 1 portnum 3 z0 50
V4 outn 0 dc 0 ac 1 portnum 4 z0 50
Rp inp outp 50
Rn inn outn 50
.control
sp lin 5 5.6e9 6.0e9
wrdata sp.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
