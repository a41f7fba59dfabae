v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier enable} -40 -120 0 0 0.3 0.3 {}
T {release delay} 560 -120 0 0 0.3 0.3 {}
T {release gate and drivers} -40 380 0 0 0.3 0.3 {}
T {replica bitline} -40 880 0 0 0.3 0.3 {}
T {sense latch, cleared by RD low} -40 1380 0 0 0.3 0.3 {}
T {restore margin} -40 1880 0 0 0.3 0.3 {}
T {small, drives one inverter, series pair of the AOI widened} 40 -60 0 0 0.2 0.2 {}
T {16 preamplifier tails and wire, about 110 fF} 360 -60 0 0 0.2 0.2 {}
T {long channel, PAE leads the release by about 3.2 ns at tt} 600 260 0 0 0.2 0.2 {}
T {three in series, widened} 40 900 0 0 0.2 0.2 {}
T {about 110 fF each, PRE_N and WLE} 560 720 0 0 0.2 0.2 {}
T {fast replica restore} 40 960 0 0 0.2 0.2 {}
T {same size as the cell's MR and MS} 40 1300 0 0 0.2 0.2 {}
T {about 200 fF, 2.5 C_RBL} 220 1200 0 0 0.2 0.2 {}
T {trips near VDD/2, light load} 440 1200 0 0 0.2 0.2 {}
T {series pair widened} 40 1440 0 0 0.2 0.2 {}
T {reset pull-up and pull-downs, 1 um, drive the SAE driver gate} 220 1800 0 0 0.2 0.2 {}
T {parallel pull-ups, one suffices} 380 440 0 0 0.2 0.2 {}
T {keeper inverter, minimum} 440 1700 0 0 0.2 0.2 {}
T {16 latch clocks and wire, about 110 fF} 640 1700 0 0 0.2 0.2 {}
T {about 1.6 ns at ss_cold, covers the latch decision} 0 2260 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=RD}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=PAE}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=PRE_N}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=WLE}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=SAE}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=pa1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=pa1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=RD}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=paen}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 100 0 0 {name=MPA3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 1 {name=l501 lab=pa1}
C {devices/lab_pin.sym} 140 100 0 0 {name=l502 lab=pae_hold}
C {devices/lab_pin.sym} 180 130 0 1 {name=l503 lab=paen}
C {devices/lab_pin.sym} 180 100 0 1 {name=l504 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=paen}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=RD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=na1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l505 lab=na1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l506 lab=pae_hold}
C {devices/lab_pin.sym} 20 330 0 1 {name=l507 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l508 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 1 {name=l13 lab=paen}
C {devices/lab_pin.sym} 140 200 0 0 {name=l14 lab=PRE_N}
C {devices/lab_pin.sym} 180 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPAO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 300 0 0 0 {name=l18 lab=paen}
C {devices/lab_pin.sym} 340 30 0 1 {name=l19 lab=PAE}
C {devices/lab_pin.sym} 340 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNAO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l21 lab=PAE}
C {devices/lab_pin.sym} 300 200 0 0 {name=l22 lab=paen}
C {devices/lab_pin.sym} 340 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 340 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD1 l=1.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=RD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=rd1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MND1 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 lab=rd1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=RD}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MPD2 l=1.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l34 lab=rd1}
C {devices/lab_pin.sym} 780 30 0 1 {name=l35 lab=rd2}
C {devices/lab_pin.sym} 780 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MND2 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 1 {name=l37 lab=rd2}
C {devices/lab_pin.sym} 740 200 0 0 {name=l38 lab=rd1}
C {devices/lab_pin.sym} 780 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 780 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MPD3 l=1.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 900 0 0 0 {name=l42 lab=rd2}
C {devices/lab_pin.sym} 940 30 0 1 {name=l43 lab=rd3}
C {devices/lab_pin.sym} 940 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MND3 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 1 {name=l45 lab=rd3}
C {devices/lab_pin.sym} 900 200 0 0 {name=l46 lab=rd2}
C {devices/lab_pin.sym} 940 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 940 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPD4 l=1.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l50 lab=rd3}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l51 lab=rdd}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MND4 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l53 lab=rdd}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l54 lab=rd3}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 lab=RD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l59 lab=rel_n}
C {devices/lab_pin.sym} 20 500 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 500 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 470 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 140 500 0 0 {name=l62 lab=rdd}
C {devices/lab_pin.sym} 180 530 0 1 {name=l63 lab=rel_n}
C {devices/lab_pin.sym} 180 500 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 500 0 0 {name=MPR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 470 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 300 500 0 0 {name=l66 lab=hold_n}
C {devices/lab_pin.sym} 340 530 0 1 {name=l67 lab=rel_n}
C {devices/lab_pin.sym} 340 500 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNR1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l69 lab=rel_n}
C {devices/lab_pin.sym} -20 650 0 0 {name=l70 lab=RD}
C {devices/lab_pin.sym} 20 680 0 1 {name=l71 lab=r1}
C {devices/lab_pin.sym} 20 650 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNR2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 lab=r1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 lab=rdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 lab=r2}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MNR3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l77 lab=r2}
C {devices/lab_pin.sym} -20 850 0 0 {name=l78 lab=hold_n}
C {devices/lab_pin.sym} 20 880 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 20 850 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 580 500 0 0 {name=l82 lab=rel_n}
C {devices/lab_pin.sym} 620 530 0 1 {name=l83 lab=PRE_N}
C {devices/lab_pin.sym} 620 500 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 1 {name=l85 lab=PRE_N}
C {devices/lab_pin.sym} 580 650 0 0 {name=l86 lab=rel_n}
C {devices/lab_pin.sym} 620 680 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 650 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 780 500 0 0 {name=l90 lab=rel_n}
C {devices/lab_pin.sym} 820 530 0 1 {name=l91 lab=WLE}
C {devices/lab_pin.sym} 820 500 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MNW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 1 {name=l93 lab=WLE}
C {devices/lab_pin.sym} 780 650 0 0 {name=l94 lab=rel_n}
C {devices/lab_pin.sym} 820 680 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 820 650 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=PRE_N}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l99 lab=rblr}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MRR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l101 lab=rblr}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l102 lab=WLE}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l103 lab=rmid}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MSR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l105 lab=rmid}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1150 0 0 {name=CRB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1120 0 1 {name=l109 lab=rblr}
C {devices/lab_pin.sym} 200 1180 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l112 lab=rblr}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l113 lab=set}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1150 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l115 lab=set}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l116 lab=rblr}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l120 lab=set}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l121 lab=l1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPL2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l123 lab=l1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l124 lab=done}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l125 lab=done_n}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1500 0 0 {name=MPL3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1470 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 140 1500 0 0 {name=l128 lab=RD}
C {devices/lab_pin.sym} 180 1530 0 1 {name=l129 lab=done_n}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MNL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l131 lab=done_n}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l132 lab=set}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l133 lab=l2}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1750 0 0 {name=MNL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1720 0 1 {name=l135 lab=done_n}
C {devices/lab_pin.sym} 140 1750 0 0 {name=l136 lab=done}
C {devices/lab_pin.sym} 180 1780 0 1 {name=l137 lab=l2}
C {devices/lab_pin.sym} 180 1750 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MNL3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l139 lab=l2}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l140 lab=RD}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPL4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l144 lab=done_n}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l145 lab=done}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=MNL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1620 0 1 {name=l147 lab=done}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l148 lab=done_n}
C {devices/lab_pin.sym} 420 1680 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l152 lab=done_n}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l153 lab=SAE}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1650 0 0 {name=MNE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l155 lab=SAE}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l156 lab=done_n}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPM1 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l160 lab=done}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l161 lab=m1}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNM1 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l163 lab=m1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l164 lab=done}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2000 0 0 {name=MPM2 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1970 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 140 2000 0 0 {name=l168 lab=m1}
C {devices/lab_pin.sym} 180 2030 0 1 {name=l169 lab=m2}
C {devices/lab_pin.sym} 180 2000 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2200 0 0 {name=MNM2 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 2170 0 1 {name=l171 lab=m2}
C {devices/lab_pin.sym} 140 2200 0 0 {name=l172 lab=m1}
C {devices/lab_pin.sym} 180 2230 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 180 2200 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2000 0 0 {name=MPM3 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1970 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l176 lab=m2}
C {devices/lab_pin.sym} 340 2030 0 1 {name=l177 lab=m3}
C {devices/lab_pin.sym} 340 2000 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2200 0 0 {name=MNM3 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2170 0 1 {name=l179 lab=m3}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l180 lab=m2}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2000 0 0 {name=MPM4 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1970 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l184 lab=m3}
C {devices/lab_pin.sym} 500 2030 0 1 {name=l185 lab=m4}
C {devices/lab_pin.sym} 500 2000 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2200 0 0 {name=MNM4 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 2170 0 1 {name=l187 lab=m4}
C {devices/lab_pin.sym} 460 2200 0 0 {name=l188 lab=m3}
C {devices/lab_pin.sym} 500 2230 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 500 2200 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2000 0 0 {name=MPM5 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1970 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l192 lab=m4}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l193 lab=hold_n}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2200 0 0 {name=MNM5 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2170 0 1 {name=l195 lab=hold_n}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l196 lab=m4}
C {devices/lab_pin.sym} 660 2230 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 660 2200 0 1 {name=l198 lab=VSS}
T {preamplifier hold} -40 2380 0 0 0.3 0.3 {}
T {long channel, PAE stays about 2 ns past the restore so RBL and the preamplifier settle} 0 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2450 0 0 {name=MPH1 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l600 lab=VDD}
C {devices/lab_pin.sym} -20 2450 0 1 {name=l601 lab=hold_n}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l602 lab=ph1}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l603 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNH1 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l604 lab=ph1}
C {devices/lab_pin.sym} -20 2600 0 1 {name=l605 lab=hold_n}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l606 lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l607 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2450 0 0 {name=MPH2 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 2420 0 1 {name=l608 lab=VDD}
C {devices/lab_pin.sym} 140 2450 0 1 {name=l609 lab=ph1}
C {devices/lab_pin.sym} 180 2480 0 1 {name=l610 lab=ph2}
C {devices/lab_pin.sym} 180 2450 0 1 {name=l611 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2600 0 0 {name=MNH2 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 2570 0 1 {name=l612 lab=ph2}
C {devices/lab_pin.sym} 140 2600 0 1 {name=l613 lab=ph1}
C {devices/lab_pin.sym} 180 2630 0 1 {name=l614 lab=VSS}
C {devices/lab_pin.sym} 180 2600 0 1 {name=l615 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2450 0 0 {name=MPH3 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2420 0 1 {name=l616 lab=VDD}
C {devices/lab_pin.sym} 300 2450 0 1 {name=l617 lab=ph2}
C {devices/lab_pin.sym} 340 2480 0 1 {name=l618 lab=ph3}
C {devices/lab_pin.sym} 340 2450 0 1 {name=l619 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=MNH3 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2570 0 1 {name=l620 lab=ph3}
C {devices/lab_pin.sym} 300 2600 0 1 {name=l621 lab=ph2}
C {devices/lab_pin.sym} 340 2630 0 1 {name=l622 lab=VSS}
C {devices/lab_pin.sym} 340 2600 0 1 {name=l623 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2450 0 0 {name=MPH4 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 2420 0 1 {name=l624 lab=VDD}
C {devices/lab_pin.sym} 460 2450 0 1 {name=l625 lab=ph3}
C {devices/lab_pin.sym} 500 2480 0 1 {name=l626 lab=pae_hold}
C {devices/lab_pin.sym} 500 2450 0 1 {name=l627 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2600 0 0 {name=MNH4 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 2570 0 1 {name=l628 lab=pae_hold}
C {devices/lab_pin.sym} 460 2600 0 1 {name=l629 lab=ph3}
C {devices/lab_pin.sym} 500 2630 0 1 {name=l630 lab=VSS}
C {devices/lab_pin.sym} 500 2600 0 1 {name=l631 lab=VSS}
