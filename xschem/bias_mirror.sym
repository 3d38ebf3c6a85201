v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* bias_mirror.sym  symbol of the cascode bias mirror
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VBC dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VBP dir=out}
T {@symname} -50 -95 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 35 0 0 0.2 0.2 {}
T {IBIAS} -75 -6 0 0 0.2 0.2 {}
T {VBN} 75 -26 0 1 0.2 0.2 {}
T {VBC} 75 -6 0 1 0.2 0.2 {}
T {VBP} 75 14 0 1 0.2 0.2 {}
