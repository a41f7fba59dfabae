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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PRE_N dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=RBL dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {PRE_N} -55 -26 0 0 0.2 0.2 {}
T {RBL} 30 -26 0 0 0.2 0.2 {}
T {VDD} 30 14 0 0 0.2 0.2 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
T {@symname} -50 45 0 0 0.25 0.25 {}
T {@name} -50 -60 0 0 0.25 0.25 {}
