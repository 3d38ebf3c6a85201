v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* fb_replica.sch    level-shift replica from VDAC to the feedback pair
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {fb_replica} -700 -780 0 0 0.6 0.6 {}
T {NMOS and PMOS followers that copy the SRC level shift} -700 -720 0 0 0.3 0.3 {}
C {iopin.sym} -640 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -540 0 0 {name=p3 lab=VDAC}
C {opin.sym} -640 -500 0 0 {name=p4 lab=RP}
C {ipin.sym} -640 -460 0 0 {name=p5 lab=VBP}
C {ipin.sym} -640 -420 0 0 {name=p6 lab=VBN}
C {ipin.sym} -640 -380 0 0 {name=p7 lab=VBC}
T {Replica chain} -40 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -400 0 0 {name=R3A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l_R3A_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -370 0 1 {name=l_R3A_m sig_type=std_logic lab=RDM}
C {lab_pin.sym} -20 -400 0 0 {name=l_R3A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 -400 0 0 {name=R3B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -430 0 1 {name=l_R3B_p sig_type=std_logic lab=RDM}
C {lab_pin.sym} 120 -370 0 1 {name=l_R3B_m sig_type=std_logic lab=RD}
C {lab_pin.sym} 100 -400 0 0 {name=l_R3B_b sig_type=std_logic lab=VSS}
T {RF units: 8.0 kOhm, 0.33 V at 41.7 uA, near the main-pair drain level} 180 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -240 0 0 {name=M7
W=10.67
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 0 -270 0 1 {name=l49 sig_type=std_logic lab=RD}
C {lab_pin.sym} 0 -210 0 1 {name=l50 sig_type=std_logic lab=RN}
C {lab_pin.sym} -40 -240 0 0 {name=l51 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 0 -240 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {10.67/0.5 = 32/0.5 x 41.7/125: main-pair current density} 70 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=M8
W=41.67
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 0 -130 0 1 {name=l53 sig_type=std_logic lab=RN}
C {lab_pin.sym} 0 -70 0 1 {name=l54 sig_type=std_logic lab=RT}
C {lab_pin.sym} -40 -100 0 0 {name=l55 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 0 -100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {4 cascode units of 10.42 um, inside the main tail array} 70 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=M9
W=41.67
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 0 10 0 1 {name=l57 sig_type=std_logic lab=RT}
C {lab_pin.sym} 0 70 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 40 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 40 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {4 units of 10.42 um: 41.7 uA, inside the main tail array} 70 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=M10
W=80
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -230 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -170 0 1 {name=l62 sig_type=std_logic lab=RP}
C {lab_pin.sym} 760 -200 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 -200 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {4 VBP units: 40 uA} 870 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -40 0 0 {name=M11
W=80
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -70 0 1 {name=l65 sig_type=std_logic lab=RP}
C {lab_pin.sym} 800 -10 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -40 0 0 {name=l67 sig_type=std_logic lab=RN}
C {lab_pin.sym} 800 -40 0 1 {name=l68 sig_type=std_logic lab=RP}
T {copy of M2, own n-well on RP} 870 -60 0 0 0.25 0.25 {}
