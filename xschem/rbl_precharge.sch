v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {w=2u: on-resistance about 1.6 kohm at ss_cold, so 0.18 ns on 110 fF} 60 -20 0 0 0.2 0.2 {}
T {dummy on the inverted strobe: it takes back the charge that MP's overlap and channel push onto RBL at the release.} 60 120 0 0 0.2 0.2 {}
T {w=0.8u: 0.6u left RBL 3 to 6 mV high after the release at tt, ss_cold and fs_hot, since part of MP's channel} 60 140 0 0 0.2 0.2 {}
T {charge reaches RBL at the slow corners. 0.8u leaves +1.5 mV at ss_cold and -6.6 mV at ff_hot on an idle column} 60 160 0 0 0.2 0.2 {}
T {strobe inverter, minimum size} -260 120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -120 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=RBL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 160 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -220 160 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} -180 190 0 0 {name=l7 lab=PRE}
C {devices/lab_pin.sym} -180 160 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 230 0 0 {name=l9 lab=PRE}
C {devices/lab_pin.sym} -220 260 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} -180 290 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -180 260 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=RBL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=RBL}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VDD}
