v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* main_pair.sym    symbol of the balun main pair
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
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
L 4 -120 -100 -100 -100 {}
T {VDD} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
T {VSS} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IN dir=in}
L 4 -120 -20 -100 -20 {}
T {IN} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=FBI dir=in}
L 4 -120 20 -100 20 {}
T {FBI} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTP dir=out}
L 4 100 -100 120 -100 {}
T {OUTP} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTN dir=out}
L 4 100 -60 120 -60 {}
T {OUTN} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=SRC dir=out}
L 4 100 -20 120 -20 {}
T {SRC} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBN dir=in}
L 4 -120 60 -100 60 {}
T {VBN} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VBC dir=in}
L 4 -120 100 -100 100 {}
T {VBC} -95 94 0 0 0.2 0.2 {}
T {@symname} -100 -150 0 0 0.3 0.3 {}
T {@name} 60 -150 0 0 0.2 0.2 {}
