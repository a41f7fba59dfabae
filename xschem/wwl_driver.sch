v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input inverter for the shifter's second leg} -160 -130 0 0 0.2 0.2 {}
T {pull-downs sized to flip at sf, 0 C, VDD 1.03 V, VDDH 2.75 V with over 2x margin} 220 110 0 0 0.2 0.2 {}
T {long narrow pull-ups lose the fight at every corner} 220 -230 0 0 0.2 0.2 {}
T {output stage: WWL to 90% within 2 ns into 16 write gates and the wire} 760 -130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=WWLEN}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=WWL}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=WWLEN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=WWLEN_N}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=WWLEN_N}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=WWLEN}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -160 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l10 lab=SHIFT}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l11 lab=SHIFT_N}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l12 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -160 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l13 lab=VDDH}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l14 lab=SHIFT_N}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l15 lab=SHIFT}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l16 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=MN1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 10 0 0 {name=l17 lab=SHIFT_N}
C {devices/lab_pin.sym} 280 40 0 0 {name=l18 lab=WWLEN}
C {devices/lab_pin.sym} 320 70 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 40 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=MN2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 0 {name=l21 lab=SHIFT}
C {devices/lab_pin.sym} 480 40 0 0 {name=l22 lab=WWLEN_N}
C {devices/lab_pin.sym} 520 70 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 40 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=MPO l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l25 lab=VDDH}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l26 lab=SHIFT_N}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l27 lab=WWL}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l28 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 60 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l29 lab=WWL}
C {devices/lab_pin.sym} 780 60 0 0 {name=l30 lab=SHIFT_N}
C {devices/lab_pin.sym} 820 90 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 60 0 0 {name=l32 lab=VSS}
