v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* bias_mirror.sch  cascode bias from the bench current
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -760 0 0 {name=p2 lab=VSS}
C {iopin.sym} -360 -720 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -360 -680 0 0 {name=p4 lab=VBN}
C {opin.sym} -360 -640 0 0 {name=p5 lab=VBC}
C {opin.sym} -360 -600 0 0 {name=p6 lab=VBP}
T {reference} 0 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNREFC
L=0.5
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l7 lab=IBIAS}
C {lab_pin.sym} 20 -370 0 1 {name=l8 lab=REF_MID}
C {lab_pin.sym} -20 -400 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} 20 -400 0 1 {name=l10 lab=VSS}
T {2 units, gate at VBC} 110 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MNREF
L=0.5
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=REF_MID}
C {lab_pin.sym} 20 -210 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -20 -240 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 20 -240 0 1 {name=l14 lab=VSS}
T {2 units at the 20 uA bench current,
drain at the cascode level of the copies} 110 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=RVBN
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -110 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 0 -50 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} -20 -80 0 0 {name=l17 lab=VSS}
T {2.4 kOhm with no DC current, so
IBIAS and VBN stay separate pins} 110 -100 0 0 0.25 0.25 {}
T {start-up leg} 600 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 620 -760 0 0 {name=RSTART1
W=0.69
L=13.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -790 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 620 -730 0 0 {name=l19 lab=START_R1}
C {lab_pin.sym} 600 -760 0 0 {name=l20 lab=VSS}
T {4 x W/L 0.69/13.7: 28 kOhm, about 0.3 V
at 11 uA sets the VBP reference VSD} 730 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 620 -680 0 0 {name=RSTART2
W=0.69
L=13.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -710 0 0 {name=l21 lab=START_R1}
C {lab_pin.sym} 620 -650 0 0 {name=l22 lab=START_R2}
C {lab_pin.sym} 600 -680 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 -600 0 0 {name=RSTART3
W=0.69
L=13.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -630 0 0 {name=l24 lab=START_R2}
C {lab_pin.sym} 620 -570 0 0 {name=l25 lab=START_R3}
C {lab_pin.sym} 600 -600 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 -520 0 0 {name=RSTART4
W=0.69
L=13.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -550 0 0 {name=l27 lab=START_R3}
C {lab_pin.sym} 620 -490 0 0 {name=l28 lab=START_SRC}
C {lab_pin.sym} 600 -520 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 0 {name=MPSTART
L=0.5
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -390 0 1 {name=l30 lab=START_SRC}
C {lab_pin.sym} 620 -330 0 1 {name=l31 lab=PGATE}
C {lab_pin.sym} 580 -360 0 0 {name=l32 lab=PGATE}
C {lab_pin.sym} 620 -360 0 1 {name=l33 lab=VDD}
T {1 unit} 710 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNSTART
L=0.5
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l34 lab=PGATE}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 580 -200 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 620 -200 0 1 {name=l37 lab=VSS}
T {1 unit, not cascoded, so the leg
conducts whenever IBIAS flows} 710 -220 0 0 0.25 0.25 {}
T {VBC leg} 1200 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -760 0 0 {name=RCAS1
W=0.69
L=13.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -790 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1220 -730 0 0 {name=l39 lab=CAS_R1}
C {lab_pin.sym} 1200 -760 0 0 {name=l40 lab=VSS}
T {same as RSTART, so MPCAS copies
the start-up current 1:1} 1330 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -680 0 0 {name=RCAS2
W=0.69
L=13.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -710 0 0 {name=l41 lab=CAS_R1}
C {lab_pin.sym} 1220 -650 0 0 {name=l42 lab=CAS_R2}
C {lab_pin.sym} 1200 -680 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 -600 0 0 {name=RCAS3
W=0.69
L=13.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -630 0 0 {name=l44 lab=CAS_R2}
C {lab_pin.sym} 1220 -570 0 0 {name=l45 lab=CAS_R3}
C {lab_pin.sym} 1200 -600 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 -520 0 0 {name=RCAS4
W=0.69
L=13.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -550 0 0 {name=l47 lab=CAS_R3}
C {lab_pin.sym} 1220 -490 0 0 {name=l48 lab=CAS_SRC}
C {lab_pin.sym} 1200 -520 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -360 0 0 {name=MPCAS
L=0.5
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -390 0 1 {name=l50 lab=CAS_SRC}
C {lab_pin.sym} 1220 -330 0 1 {name=l51 lab=VBC}
C {lab_pin.sym} 1180 -360 0 0 {name=l52 lab=PGATE}
C {lab_pin.sym} 1220 -360 0 1 {name=l53 lab=VDD}
T {1 unit} 1310 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MNCAS
L=0.5
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l54 lab=VBC}
C {lab_pin.sym} 1220 -170 0 1 {name=l55 lab=CAS_LOW}
C {lab_pin.sym} 1180 -200 0 0 {name=l56 lab=VBC}
C {lab_pin.sym} 1220 -200 0 1 {name=l57 lab=VSS}
T {1 unit, replica of the cascode unit} 1310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -60 0 0 {name=RSHIFT1
W=0.69
L=11.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -90 0 0 {name=l58 lab=CAS_LOW}
C {lab_pin.sym} 1220 -30 0 0 {name=l59 lab=CAS_MID}
C {lab_pin.sym} 1200 -60 0 0 {name=l60 lab=VSS}
T {2 x W/L 0.69/11.6: 12 kOhm, 0.13 V at 11 uA
sets the lower unit VDS} 1330 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1220 20 0 0 {name=RSHIFT2
W=0.69
L=11.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -10 0 0 {name=l61 lab=CAS_MID}
C {lab_pin.sym} 1220 50 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1200 20 0 0 {name=l63 lab=VSS}
T {VBP leg} 1800 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -560 0 0 {name=MPVBP
L=0.5
W=40
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -590 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1820 -530 0 1 {name=l65 lab=VBP_TOP}
C {lab_pin.sym} 1780 -560 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 1820 -560 0 1 {name=l67 lab=VDD}
T {2 units, VSD near 0.3 V like the
follower sources it is copied to} 1910 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -430 0 0 {name=MPVBPC
L=0.5
W=40
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -460 0 1 {name=l68 lab=VBP_TOP}
C {lab_pin.sym} 1820 -400 0 1 {name=l69 lab=VBP}
C {lab_pin.sym} 1780 -430 0 0 {name=l70 lab=PGATE}
C {lab_pin.sym} 1820 -430 0 1 {name=l71 lab=VDD}
T {2 units at the MPSTART density,
so VBP_TOP sits RSTART x I below VDD} 1910 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MNVBPC
L=0.5
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -330 0 1 {name=l72 lab=VBP}
C {lab_pin.sym} 1820 -270 0 1 {name=l73 lab=VBP_MID}
C {lab_pin.sym} 1780 -300 0 0 {name=l74 lab=VBC}
C {lab_pin.sym} 1820 -300 0 1 {name=l75 lab=VSS}
T {2 units, gate at VBC} 1910 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -170 0 0 {name=MNVBP
L=0.5
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -200 0 1 {name=l76 lab=VBP_MID}
C {lab_pin.sym} 1820 -140 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1780 -170 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 1820 -170 0 1 {name=l79 lab=VSS}
T {2 units, 20 uA} 1910 -190 0 0 0.25 0.25 {}
T {wire estimate} 2400 -820 0 0 0.4 0.4 {}
C {capa.sym} 2400 -700 0 0 {name=CW0
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2400 -730 0 0 {name=l80 lab=IBIAS}
C {lab_pin.sym} 2400 -670 0 0 {name=l81 lab=VSS}
C {capa.sym} 2500 -700 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2500 -730 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 2500 -670 0 0 {name=l83 lab=VSS}
C {capa.sym} 2600 -700 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2600 -730 0 0 {name=l84 lab=VBC}
C {lab_pin.sym} 2600 -670 0 0 {name=l85 lab=VSS}
C {capa.sym} 2700 -700 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2700 -730 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 2700 -670 0 0 {name=l87 lab=VSS}
C {capa.sym} 2400 -580 0 0 {name=CW4
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2400 -610 0 0 {name=l88 lab=PGATE}
C {lab_pin.sym} 2400 -550 0 0 {name=l89 lab=VSS}
C {capa.sym} 2500 -580 0 0 {name=CW5
m=1
value=1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2500 -610 0 0 {name=l90 lab=REF_MID}
C {lab_pin.sym} 2500 -550 0 0 {name=l91 lab=VSS}
C {capa.sym} 2600 -580 0 0 {name=CW6
m=1
value=1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2600 -610 0 0 {name=l92 lab=CAS_LOW}
C {lab_pin.sym} 2600 -550 0 0 {name=l93 lab=VSS}
C {capa.sym} 2700 -580 0 0 {name=CW7
m=1
value=1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2700 -610 0 0 {name=l94 lab=VBP_MID}
C {lab_pin.sym} 2700 -550 0 0 {name=l95 lab=VSS}
C {capa.sym} 2400 -460 0 0 {name=CW8
m=1
value=1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2400 -490 0 0 {name=l96 lab=VBP_TOP}
C {lab_pin.sym} 2400 -430 0 0 {name=l97 lab=VSS}
C {capa.sym} 2500 -460 0 0 {name=CW9
m=1
value=1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2500 -490 0 0 {name=l98 lab=START_SRC}
C {lab_pin.sym} 2500 -430 0 0 {name=l99 lab=VSS}
C {capa.sym} 2600 -460 0 0 {name=CW10
m=1
value=1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2600 -490 0 0 {name=l100 lab=CAS_SRC}
C {lab_pin.sym} 2600 -430 0 0 {name=l101 lab=VSS}
