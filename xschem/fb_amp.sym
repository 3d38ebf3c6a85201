v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* fb_amp.sym    symbol of the balun feedback amplifier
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
L 4 -100 -180 100 -180 {}
L 4 -100 220 100 220 {}
L 4 -100 -180 -100 220 {}
L 4 100 -180 100 220 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VDD dir=inout}
L 4 -120 -160 -100 -160 {}
T {VDD} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VSS dir=inout}
L 4 -120 -120 -100 -120 {}
T {VSS} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=SRC dir=in}
L 4 -120 -80 -100 -80 {}
T {SRC} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RP dir=in}
L 4 -120 -40 -100 -40 {}
T {RP} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=FBO dir=out}
L 4 100 -160 120 -160 {}
T {FBO} 95 -166 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREFH dir=in}
L 4 -120 0 -100 0 {}
T {VREFH} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VREFL dir=in}
L 4 -120 40 -100 40 {}
T {VREFL} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBP dir=in}
L 4 -120 80 -100 80 {}
T {VBP} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VBN dir=in}
L 4 -120 120 -100 120 {}
T {VBN} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=CAL_DONE dir=in}
L 4 -120 160 -100 160 {}
T {CAL_DONE} -95 154 0 0 0.2 0.2 {}
T {@symname} -100 -210 0 0 0.3 0.3 {}
T {@name} 60 -210 0 0 0.2 0.2 {}
