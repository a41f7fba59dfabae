v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {w=2u: on-resistance about 1.6 kohm at ss_cold, so 0.18 ns on 110 fF} 60 -20 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -120 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=RBL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
