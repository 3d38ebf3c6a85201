v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* strongarm.sym
* StrongARM comparator with NAND hold latch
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
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=FP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=FN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=DECISION dir=out}
T {@symname} -45 -110 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {FP} -55 -47 0 0 0.2 0.2 {}
T {FN} -55 -7 0 0 0.2 0.2 {}
T {CLK} -55 33 0 0 0.2 0.2 {}
T {DECISION} 55 -7 0 1 0.2 0.2 {}
