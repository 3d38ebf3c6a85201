v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* fb_replica.sym    symbol of the DAC level-shift replica
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VDD dir=inout}
L 4 -120 -120 -100 -120 {}
T {VDD} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
L 4 -120 -80 -100 -80 {}
T {VSS} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDAC dir=in}
L 4 -120 -40 -100 -40 {}
T {VDAC} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=RP dir=out}
L 4 100 -120 120 -120 {}
T {RP} 95 -126 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBP dir=in}
L 4 -120 0 -100 0 {}
T {VBP} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=in}
L 4 -120 40 -100 40 {}
T {VBN} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBC dir=in}
L 4 -120 80 -100 80 {}
T {VBC} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=CAL_DONE dir=in}
L 4 -120 120 -100 120 {}
T {CAL_DONE} -95 114 0 0 0.2 0.2 {}
T {@symname} -100 -170 0 0 0.3 0.3 {}
T {@name} 60 -170 0 0 0.2 0.2 {}
