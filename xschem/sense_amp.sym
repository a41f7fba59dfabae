v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RBL dir=inout}
T {RBL} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREF dir=in}
T {VREF} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PRE_N dir=in}
T {PRE_N} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PAE dir=in}
T {PAE} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SAE dir=in}
T {SAE} -55 14 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=SDATA dir=out}
T {SDATA} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
T {VDD} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VDDP dir=inout}
T {VDDP} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
T {VSS} 55 -6 0 1 0.2 0.2 {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -80 {}
T {@symname} -50 45 0 0 0.25 0.25 {}
T {@name} -50 -100 0 0 0.25 0.25 {}
