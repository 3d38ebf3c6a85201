v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* rdac6.sym  symbol of the 6-bit R-string DAC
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
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VREFH dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VREFL dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D5 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D4 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D3 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=D2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=D0 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VDAC dir=out}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 95 0 0 0.2 0.2 {}
T {VREFH} -95 -106 0 0 0.2 0.2 {}
T {VREFL} -95 -86 0 0 0.2 0.2 {}
T {D5} -95 -46 0 0 0.2 0.2 {}
T {D4} -95 -26 0 0 0.2 0.2 {}
T {D3} -95 -6 0 0 0.2 0.2 {}
T {D2} -95 14 0 0 0.2 0.2 {}
T {D1} -95 34 0 0 0.2 0.2 {}
T {D0} -95 54 0 0 0.2 0.2 {}
T {VDAC} 95 -6 0 1 0.2 0.2 {}
