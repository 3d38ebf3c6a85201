v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* main_pair.sch    resistor-loaded NMOS main pair, cascoded tail
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {main_pair} -700 -980 0 0 0.6 0.6 {}
T {Resistor-loaded NMOS pair with a cascoded 250 uA tail} -700 -920 0 0 0.3 0.3 {}
C {iopin.sym} -640 -820 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -740 0 0 {name=p3 lab=IN}
C {ipin.sym} -640 -700 0 0 {name=p4 lab=FBI}
C {opin.sym} -640 -660 0 0 {name=p5 lab=OUTP}
C {opin.sym} -640 -620 0 0 {name=p6 lab=OUTN}
C {opin.sym} -640 -580 0 0 {name=p7 lab=SRC}
C {ipin.sym} -640 -540 0 0 {name=p8 lab=VBN}
C {ipin.sym} -640 -500 0 0 {name=p9 lab=VBC}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -700 0 0 {name=R1A
L=4.87
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -730 0 1 {name=l_R1A_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -670 0 1 {name=l_R1A_m sig_type=std_logic lab=OUTNM}
C {lab_pin.sym} -20 -700 0 0 {name=l_R1A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 -700 0 0 {name=R1B
L=4.87
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -730 0 1 {name=l_R1B_p sig_type=std_logic lab=OUTNM}
C {lab_pin.sym} 120 -670 0 1 {name=l_R1B_m sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 100 -700 0 0 {name=l_R1B_b sig_type=std_logic lab=VSS}
T {2 units of 1.41 x 4.87 um, heads included: 2.8 kOhm, 0.35 V at 125 uA} 180 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -700 0 0 {name=R2A
L=4.87
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -730 0 1 {name=l_R2A_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -670 0 1 {name=l_R2A_m sig_type=std_logic lab=OUTPM}
C {lab_pin.sym} 680 -700 0 0 {name=l_R2A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 -700 0 0 {name=R2B
L=4.87
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -730 0 1 {name=l_R2B_p sig_type=std_logic lab=OUTPM}
C {lab_pin.sym} 820 -670 0 1 {name=l_R2B_m sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 -700 0 0 {name=l_R2B_b sig_type=std_logic lab=VSS}
T {matches R1, units interleaved with it} 880 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -520 0 0 {name=M1
W=32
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
C {lab_pin.sym} 0 -550 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 -490 0 1 {name=l8 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -40 -520 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 -520 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {32/0.5, 4 fingers of 8 um for the ABBA array: gm 1.8 mS at 125 uA} 70 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -520 0 0 {name=M2
W=32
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
C {lab_pin.sym} 700 -550 0 1 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 -490 0 1 {name=l12 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 660 -520 0 0 {name=l13 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 700 -520 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {matches M1} 770 -540 0 0 0.25 0.25 {}
T {8 um fingers share the 7 um model bin} -20 -440 0 0 0.22 0.22 {}
T {with the 10.67 um replica follower in fb_amp.} -20 -415 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -300 0 0 {name=M3
W=250
L=0.5
nf=24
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
C {lab_pin.sym} 350 -330 0 1 {name=l15 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 350 -270 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 310 -300 0 0 {name=l17 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 350 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {24 cascode units of 10.42 um, even for the tail array} 420 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -160 0 0 {name=M4
W=250
L=0.5
nf=24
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
C {lab_pin.sym} 350 -190 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 350 -130 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 310 -160 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 350 -160 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {24 units of 10.42 um: 250 uA, VDSAT 60 to 93 mV} 420 -180 0 0 0.25 0.25 {}
