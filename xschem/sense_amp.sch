v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {preamplifier on its own supply pin, so the read energy can be split by block} -200 200 0 0 0.2 0.2 {}
T {MDL1, MDL2: edge dummies of the preamplifier's loads, between VDDP and VDD with their gates on VDD} -200 240 0 0 0.2 0.2 {}
T {preamplifier outputs: OUTP follows RBL, so RBL below VREF drives the latch's INP low and sets SDATA} -200 160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -200 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -500 -120 0 0 {name=p3 lab=PRE_N}
C {devices/ipin.sym} -500 -80 0 0 {name=p4 lab=PAE}
C {devices/ipin.sym} -500 -40 0 0 {name=p5 lab=SAE}
C {devices/opin.sym} -500 0 0 0 {name=p6 lab=SDATA}
C {devices/iopin.sym} -500 40 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -500 80 0 0 {name=p9 lab=VDDP}
C {devices/iopin.sym} -500 120 0 0 {name=p8 lab=VSS}
C {rbl_precharge.sym} -200 -160 0 0 {name=xprecharge}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l1 lab=PRE_N}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l2 lab=RBL}
C {devices/lab_pin.sym} -120 -140 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -280 -140 0 0 {name=l17 lab=VSS}
C {sa_preamp.sym} -200 60 0 0 {name=xpreamp}
C {devices/lab_pin.sym} -280 0 0 0 {name=l4 lab=RBL}
C {devices/lab_pin.sym} -280 20 0 0 {name=l5 lab=VREF}
C {devices/lab_pin.sym} -280 40 0 0 {name=l6 lab=PAE}
C {devices/lab_pin.sym} -120 0 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} -120 20 0 0 {name=l8 lab=OUTN}
C {devices/lab_pin.sym} -120 40 0 0 {name=l9 lab=VDDP}
C {devices/lab_pin.sym} -120 60 0 0 {name=l10 lab=VSS}
C {sa_latch.sym} 200 60 0 0 {name=xlatch}
C {devices/lab_pin.sym} 120 0 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 120 20 0 0 {name=l12 lab=OUTN}
C {devices/lab_pin.sym} 120 40 0 0 {name=l13 lab=SAE}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=SDATA}
C {devices/lab_pin.sym} 280 20 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 280 40 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MDL1 l=0.26u w=1.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 220 330 0 0 {name=l23 lab=VDDP}
C {devices/lab_pin.sym} 220 300 0 0 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MDL2 l=0.26u w=1.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 lab=VDDP}
