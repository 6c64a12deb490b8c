v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1 w=8e-6 s=3e-6 d=158e-6 nr_r=4 m=1 spiceprefix=X device=inductor}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=a1}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=b1}
C {lab_pin.sym} 30 30 0 0 {name=p3 lab=sub}
C {sg13g2_pr/inductor3.sym} 200 0 0 0 {name=L2 w=8e-6 s=3e-6 d=98e-6 nr_r=5 m=1 spiceprefix=X device=inductor3}
C {lab_pin.sym} 200 -30 0 0 {name=p4 lab=a2}
C {lab_pin.sym} 160 0 0 0 {name=p5 lab=c2}
C {lab_pin.sym} 200 30 0 0 {name=p6 lab=b2}
C {lab_pin.sym} 230 30 0 0 {name=p7 lab=sub}
