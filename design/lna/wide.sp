lna wide bench: four 50 ohm ports from 0.5 to 20 GHz, with an ideal supply and through a 1 nH lead

Xdut inp inn outp outn VDDL VSS lna
Vdd VDD 0 dc {vdd}
Vss VSS 0 0

* the supply lead, outside lna; rshort bridges it for the ideal-supply run
.param rshort=1e-6
Llead VDD VDDL 1n
Rshort VDD VDDL {rshort}

* the extracted core's wiring and the floorplan's spiral couplings, for the benches only
.include $ROOT/build/lna/core_wiring.spice
.include $ROOT/design/lna/couplings.spice

V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 inn 0 dc 0 ac 1 portnum 2 z0 50
V3 outp 0 dc 0 ac 1 portnum 3 z0 50
V4 outn 0 dc 0 ac 1 portnum 4 z0 50

* 25 MHz steps, so that a narrow dip near a spiral's self-resonance is not stepped over
.control
set num_threads=1
sp lin 781 0.5e9 20e9
wrdata wide_ideal.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alterparam rshort=1e12
reset
sp lin 781 0.5e9 20e9
wrdata wide_lead.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
