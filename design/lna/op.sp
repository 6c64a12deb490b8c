lna op bench: DC power from the supply, bias included

Xdut inp inn outp outn VDD VSS lna
Vdd VDD 0 dc {vdd}
Vss VSS 0 0

* 50 ohm terminations at every port, as in the sp bench
Rinp inp 0 50
Rinn inn 0 50
Routp outp 0 50
Routn outn 0 50

.control
set num_threads=1
op
let supply = -i(vdd)
let power_mw = 1e3 * supply * v(VDD)
let supply_ma = 1e3 * supply
echo "power_mw = $&power_mw"
echo "supply_ma = $&supply_ma"
.endc

.end
