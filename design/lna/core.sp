lna_core testbench: replica capacitance over the Cgd of M1 at the LNA bias, 5.8 GHz

* Two copies of the core, one driven on da and one on db, so a single .ac run
* gives both sides and a stale plot from an earlier analysis can never be read.
Xdut ga gb da db sa sb VSS lna_core
Xdutb ga2 gb2 da2 db2 sa2 sb2 VSS lna_core

* Gate voltage for 1.9 mA per side at tt (the LNA's reference gives 1.888 mA there),
* held at every corner. With 10 replica fingers on 20 of M1 the ratio at 0.634 V is
* 1.005 finger by finger in the RF form and 0.996 to 1.035 in the plain forms, with
*   python3 design/lna/cn_study.py --fingers 10 10 --vg 0.5 0.634
.param vg = 0.634

* bias, gates at AC ground
Vvss VSS 0 0
Vga ga 0 dc {vg} ac 0
Vgb gb 0 dc {vg} ac 0
Vga2 ga2 0 dc {vg} ac 0
Vgb2 gb2 0 dc {vg} ac 0
Vsa sa 0 0
Vsb sb 0 0
Vsa2 sa2 0 0
Vsb2 sb2 0 0

* drains at the supply, signal on da of the first copy and on db of the second
Vda da 0 dc {vdd} ac 1
Vdb db 0 dc {vdd} ac 0
Vda2 da2 0 dc {vdd} ac 0
Vdb2 db2 0 dc {vdd} ac 1

.control
set num_threads=1
let id_a = 0
let id_b = 0
op
let id_a = -i(vda)
let id_b = -i(vdb)
if (id_a < 0.5e-3) | (id_b < 0.5e-3)
  echo "error: M1 carries under 0.5 mA, the core is not at its bias point"
  quit 1
end

ac lin 1 5.8e9 5.8e9
let omega = 0
let omega = 2*pi*real(frequency)
let cgd_a = 0
let cn_b = 0
let cgd_b = 0
let cn_a = 0
let cgd_a = real(imag(i(vga))/omega)
let cn_b = real(imag(i(vgb))/omega)
let cgd_b = real(imag(i(vgb2))/omega)
let cn_a = real(imag(i(vga2))/omega)

* A failed .ac leaves the zeros above, or the DC plot with no imaginary part,
* so any of these stops the run with an error.
if abs(omega/(2*pi*5.8e9) - 1) > 1e-6
  echo "error: the .ac analysis did not run at 5.8 GHz"
  quit 1
end
if (cgd_a <= 0) | (cn_b <= 0) | (cgd_b <= 0) | (cn_a <= 0)
  echo "error: a gate current has no capacitive part, the .ac analysis failed"
  quit 1
end

let ratio_a = cn_b/cgd_a
let ratio_b = cn_a/cgd_b
let id_ma = 1e3*id_a
let cgd_ff = 1e15*cgd_a
let cn_ff = 1e15*cn_b
echo "id_ma = $&id_ma"
echo "cgd_ff = $&cgd_ff"
echo "cn_ff = $&cn_ff"
echo "cn_ratio = $&ratio_a"
echo "cn_ratio = $&ratio_b"
.endc

.end
