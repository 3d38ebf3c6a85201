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
W=72
L=1.78
nf=8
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
T {72/1.78, 8 fingers of 9 um: 128 um2, eight times M2, for flicker noise. W/L of 40 keeps VGS at M2's, so SRC and FS stay put} 70 -540 0 0 0.25 0.25 {}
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
T {32/0.5, kept small because FBI is driven through RF} 770 -540 0 0 0.25 0.25 {}
T {Fingers of 8 um and more share the 7 um model bin with the} -20 -440 0 0 0.22 0.22 {}
T {24/1.78 replica follower in fb_replica, which copies M1.} -20 -415 0 0 0.22 0.22 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l_C1_t sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1000 -270 0 1 {name=l_C1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -300 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l_C2_t sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1120 -270 0 1 {name=l_C2_b sig_type=std_logic lab=VSS}
T {2 x 1.25 pF on SRC, bottom plate on VSS} 1180 -340 0 0 0.25 0.25 {}
T {M1's gate-source capacitance exceeds M2's by 0.5 pF and feeds} 1180 -310 0 0 0.22 0.22 {}
T {IN into SRC as a common-mode output current, which turns the} 1180 -285 0 0 0.22 0.22 {}
T {50 MHz phase by +6 deg. SRC moves with the input by about} 1180 -260 0 0 0.22 0.22 {}
T {1/(1+T), so 2.5 pF to VSS draws an opposite current.} 1180 -235 0 0 0.22 0.22 {}
