v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {first stage a small load on the sequencer's buffer} -160 -130 0 0 0.2 0.2 {}
T {second stage: WBL rise within 1 ns into 16 write drains, the written cell and the wire} 260 -130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=WDATA}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=WBL}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=WDATA}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=WDATA_N}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=WDATA_N}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=WDATA}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 lab=WDATA_N}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 lab=WBL}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=WBL}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 lab=WDATA_N}
C {devices/lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
