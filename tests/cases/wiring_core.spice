* lna_core as an extraction writes it, two fingers and five wiring capacitors
.subckt lna_core ga gb da db sa sb VSS
X0 da ga sa VSS sg13_lv_nmos ad=0.532p pd=3.18u as=0.532p ps=3.18u w=2.8u l=0.13u pre_layout=0
X1 db gb sb VSS sg13_lv_nmos ad=0.532p pd=3.18u as=0.532p ps=3.18u
+ w=2.8u l=0.13u pre_layout=0
Cw0 VSS ga 7.5e-15
Cw1 da ga 3.25e-15
Cw2 db
+ ga 2.5f
Cw3 ga gb 4e-15
Cw4 sa sb 1.5e-15
.ends lna_core
