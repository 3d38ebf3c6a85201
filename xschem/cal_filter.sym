v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* cal_filter.sym
* RC filter between core outputs and comparator
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=OUTP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=OUTN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=FP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=FN dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -90 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {OUTP} -55 -27 0 0 0.2 0.2 {}
T {OUTN} -55 13 0 0 0.2 0.2 {}
T {FP} 55 -27 0 1 0.2 0.2 {}
T {FN} 55 13 0 1 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
