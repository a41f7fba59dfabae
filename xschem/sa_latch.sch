v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock inverter for the first stage's tail and resets} -700 -340 0 0 0.2 0.2 {}
T {MPI ng=2: drawn as two halves around SAE_N, on the axis between MP4 and MP1} -700 -320 0 0 0.2 0.2 {}
T {first stage: PMOS pair at VDD less a load's VGS, mirrors the preamp loads, two instances a side for ABBA} -400 -340 0 0 0.2 0.2 {}
T {0.36 um^2 a side, l=0.3u for the extracted DP and DN wiring: about 3.7 mV sigma scaled by area, 1.5 mV at the input. Kept small because} -400 -320 0 0 0.2 0.2 {}
T {its channel charge and overlap kick OUTN, and RBL with it, when TAILP and DN step at SAE} -400 -300 0 0 0.2 0.2 {}
T {drawn D A B D D B A D along y. MD1 to MD4: those dummies, each between its drain and VDD with its gate on VDD} -400 -500 0 0 0.2 0.2 {}
T {resets hold DP and DN low while SAE is low, minimum size to keep DP and DN light} -400 60 0 0 0.2 0.2 {}
T {second stage: cross-coupled inverters, DP and DN gate NMOS (l=0.2u for area) in series with the latch NMOS,} 300 -340 0 0 0.2 0.2 {}
T {so no input device fights the latch once DP and DN both reach VDD} 300 -320 0 0 0.2 0.2 {}
T {outputs precharged high while SAE is low, clocked NMOS tail} 300 -300 0 0 0.2 0.2 {}
T {set-reset latch of two NAND gates holds SDATA through the reset; SET_N low sets SDATA} 300 260 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -900 -260 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -900 -220 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -900 -180 0 0 {name=p4 lab=SDATA}
C {devices/iopin.sym} -900 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=MPI l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} -680 -170 0 0 {name=l3 lab=SAE_N}
C {devices/lab_pin.sym} -680 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -100 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -130 0 0 {name=l5 lab=SAE_N}
C {devices/lab_pin.sym} -720 -100 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} -680 -70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -680 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -240 0 0 {name=MT1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l10 lab=SAE_N}
C {devices/lab_pin.sym} -280 -210 0 0 {name=l11 lab=TAILP}
C {devices/lab_pin.sym} -280 -240 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -140 0 0 {name=MA1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l13 lab=TAILP}
C {devices/lab_pin.sym} -420 -140 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} -380 -110 0 0 {name=l15 lab=DP}
C {devices/lab_pin.sym} -380 -140 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -140 0 0 {name=MA2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l17 lab=TAILP}
C {devices/lab_pin.sym} -320 -140 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} -280 -110 0 0 {name=l19 lab=DP}
C {devices/lab_pin.sym} -280 -140 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -140 0 0 {name=MB1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l21 lab=TAILP}
C {devices/lab_pin.sym} -220 -140 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} -180 -110 0 0 {name=l23 lab=DN}
C {devices/lab_pin.sym} -180 -140 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -140 0 0 {name=MB2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l25 lab=TAILP}
C {devices/lab_pin.sym} -120 -140 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l27 lab=DN}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l29 lab=DP}
C {devices/lab_pin.sym} -320 0 0 0 {name=l30 lab=SAE_N}
C {devices/lab_pin.sym} -280 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -280 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l33 lab=DN}
C {devices/lab_pin.sym} -120 0 0 0 {name=l34 lab=SAE_N}
C {devices/lab_pin.sym} -80 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l38 lab=SAE}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l39 lab=SET_N}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l42 lab=RESET_N}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l43 lab=SET_N}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l46 lab=SET_N}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l47 lab=RESET_N}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l50 lab=SAE}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l51 lab=RESET_N}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l53 lab=SET_N}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l54 lab=RESET_N}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l55 lab=XS}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l57 lab=RESET_N}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l58 lab=SET_N}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l59 lab=XR}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l61 lab=XS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l62 lab=DP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l63 lab=TAILN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l65 lab=XR}
C {devices/lab_pin.sym} 480 0 0 0 {name=l66 lab=DN}
C {devices/lab_pin.sym} 520 30 0 0 {name=l67 lab=TAILN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 120 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 90 0 0 {name=l69 lab=TAILN}
C {devices/lab_pin.sym} 430 120 0 0 {name=l70 lab=SAE}
C {devices/lab_pin.sym} 470 150 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 470 120 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=MQ1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 280 340 0 0 {name=l74 lab=SET_N}
C {devices/lab_pin.sym} 320 370 0 0 {name=l75 lab=SDATA}
C {devices/lab_pin.sym} 320 340 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=MQ2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 310 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 380 340 0 0 {name=l78 lab=SDATA_N}
C {devices/lab_pin.sym} 420 370 0 0 {name=l79 lab=SDATA}
C {devices/lab_pin.sym} 420 340 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 440 0 0 {name=MQ3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 410 0 0 {name=l81 lab=SDATA}
C {devices/lab_pin.sym} 330 440 0 0 {name=l82 lab=SET_N}
C {devices/lab_pin.sym} 370 470 0 0 {name=l83 lab=XQS}
C {devices/lab_pin.sym} 370 440 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 540 0 0 {name=MQ4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 510 0 0 {name=l85 lab=XQS}
C {devices/lab_pin.sym} 330 540 0 0 {name=l86 lab=SDATA_N}
C {devices/lab_pin.sym} 370 570 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 370 540 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=MQ5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 310 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 580 340 0 0 {name=l90 lab=RESET_N}
C {devices/lab_pin.sym} 620 370 0 0 {name=l91 lab=SDATA_N}
C {devices/lab_pin.sym} 620 340 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 340 0 0 {name=MQ6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 310 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 680 340 0 0 {name=l94 lab=SDATA}
C {devices/lab_pin.sym} 720 370 0 0 {name=l95 lab=SDATA_N}
C {devices/lab_pin.sym} 720 340 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 440 0 0 {name=MQ7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 410 0 0 {name=l97 lab=SDATA_N}
C {devices/lab_pin.sym} 630 440 0 0 {name=l98 lab=RESET_N}
C {devices/lab_pin.sym} 670 470 0 0 {name=l99 lab=XQR}
C {devices/lab_pin.sym} 670 440 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 540 0 0 {name=MQ8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 510 0 0 {name=l101 lab=XQR}
C {devices/lab_pin.sym} 630 540 0 0 {name=l102 lab=SDATA}
C {devices/lab_pin.sym} 670 570 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 670 540 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -440 0 0 {name=MD1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -470 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -420 -440 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -380 -410 0 0 {name=l107 lab=DP}
C {devices/lab_pin.sym} -380 -440 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -440 0 0 {name=MD2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} -320 -440 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} -280 -410 0 0 {name=l111 lab=DP}
C {devices/lab_pin.sym} -280 -440 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -440 0 0 {name=MD3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -220 -440 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} -180 -410 0 0 {name=l115 lab=DN}
C {devices/lab_pin.sym} -180 -440 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -440 0 0 {name=MD4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} -120 -440 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} -80 -410 0 0 {name=l119 lab=DN}
C {devices/lab_pin.sym} -80 -440 0 0 {name=l120 lab=VDD}
