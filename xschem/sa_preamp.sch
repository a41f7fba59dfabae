v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {diode loads, l=0.26u: a lower output common mode gives the latch pair more drive, and their offset share falls to 1.1 mV} -400 -260 0 0 0.2 0.2 {}
T {cross-coupled quarter of the load: positive feedback holds the gain at 2.1 to 3 with the lower tail current} 200 -300 0 0 0.2 0.2 {}
T {w=0.8u: the gain is 2.15 at fs_hot and 2.87 at ss_cold with the l=0.26u loads} 200 -280 0 0 0.2 0.2 {}
T {ng=2: loads and cross-coupled pair drawn interleaved, ML1 MX1 MX2 ML2 ML2 MX2 MX1 ML1} 200 -260 0 0 0.2 0.2 {}
T {input pair 30 um a side, 2 mV sigma each: half the gate of a 60 um pair on RBL, which halves the restore and the settling} -400 40 0 0 0.2 0.2 {}
T {l=0.13u for the highest threshold: the pair must stay saturated at fs_hot} -400 60 0 0 0.2 0.2 {}
T {four instances a side, drawn AABBBBAA across the cell, one finger each} -400 80 0 0 0.2 0.2 {}
T {MD1, MD2: the drawn edge dummies, between TAIL and VSS with their gates on VSS} -400 100 0 0 0.2 0.2 {}
T {tail switch long and narrow, about a quarter more current than at l=2u} -100 300 0 0 0.2 0.2 {}
T {l=1.6u: at l=2u the extracted outputs had not settled by SAE, a gain of 3.23 at ss_cold} -100 320 0 0 0.2 0.2 {}
T {output resets, minimum: hold both outputs at VDD while PAE is low. Left floating, an idle output is pumped} 600 -260 0 0 0.2 0.2 {}
T {above VDD by the bitline's swings and its decay couples onto RBL through the input pair's overlap} 600 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=PAE}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -180 0 0 {name=ML1 l=0.26u w=3.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -210 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -180 0 0 {name=l2 lab=OUTN}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l3 lab=OUTN}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -180 0 0 {name=ML2 l=0.26u w=3.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MX1 l=0.26u w=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l11 lab=OUTN}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MX2 l=0.26u w=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MA1 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} -420 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} -380 30 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} -380 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MA2 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} -320 0 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} -280 30 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} -280 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MA3 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} -220 0 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} -180 30 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} -180 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MA4 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} -120 0 0 0 {name=l30 lab=INP}
C {devices/lab_pin.sym} -80 30 0 0 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} -80 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MB2 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 80 0 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 120 30 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 120 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB3 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l42 lab=INN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB4 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l46 lab=INN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MT l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} -20 240 0 0 {name=l50 lab=PAE}
C {devices/lab_pin.sym} 20 270 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=MRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l54 lab=PAE}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l55 lab=OUTP}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l58 lab=PAE}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l59 lab=OUTN}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD1 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MD2 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} 480 0 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 520 30 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l68 lab=VSS}
