* matched 6.02 dB T pad on each side, 100 ohm differential: series 50/3, shunt 200/3 ohm; VDD unused
.subckt lna inp inn outp outn VDD VSS
R1 inp m1 16.6667
R2 m1 outp 16.6667
R3 m1 VSS 66.6667
R4 inn m2 16.6667
R5 m2 outn 16.6667
R6 m2 VSS 66.6667
.ends lna
