v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {write device: thick oxide for a boosted WWL, minimum size for low leakage and WWL load} -140 -90 0 0 0.2 0.2 {}
T {read stack: 20 uA or more at SN 0.8 V, ss, 0 and 70 C} 360 -120 0 0 0.2 0.2 {}
T {storage device kept small because its thin gate tunnels} 360 60 0 0 0.2 0.2 {}
T {about 14 fF of MIM on SN, which does not tunnel} 190 250 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=WBL}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MW l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=WBL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WWL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=SN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 lab=RBL}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=RWL}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l7 lab=MID}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=MID}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=SN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 200 0 0 {name=CS model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 170 0 0 {name=l13 lab=SN}
C {devices/lab_pin.sym} 150 230 0 0 {name=l14 lab=VSS}
