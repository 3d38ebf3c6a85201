v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* fb_amp.sch    SRC follower, feedback pair and tail
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {fb_amp} -700 -1180 0 0 0.6 0.6 {}
T {Common-mode feedback amplifier} -700 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -640 -1020 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -940 0 0 {name=p3 lab=SRC}
C {ipin.sym} -640 -900 0 0 {name=p4 lab=RP}
C {opin.sym} -640 -860 0 0 {name=p5 lab=FBO}
C {ipin.sym} -640 -820 0 0 {name=p6 lab=VBP}
C {ipin.sym} -640 -780 0 0 {name=p7 lab=VBN}
C {ipin.sym} -640 -740 0 0 {name=p8 lab=VBC}
T {SRC follower} -40 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -860 0 0 {name=M1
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
C {lab_pin.sym} 0 -890 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -830 0 1 {name=l2 sig_type=std_logic lab=FS}
C {lab_pin.sym} -40 -860 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 -860 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {4 VBP units: 40 uA, 130 mV above VDSAT at ss_cold} 70 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -700 0 0 {name=M2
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
C {lab_pin.sym} 0 -730 0 1 {name=l5 sig_type=std_logic lab=FS}
C {lab_pin.sym} 0 -670 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -700 0 0 {name=l7 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 0 -700 0 1 {name=l8 sig_type=std_logic lab=FS}
T {80/0.5, own n-well on FS: weak inversion, VSG 1.15 V at ss_cold} 70 -720 0 0 0.25 0.25 {}
T {Feedback pair} 780 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -860 0 0 {name=R1A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -890 0 1 {name=l_R1A_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -830 0 1 {name=l_R1A_m sig_type=std_logic lab=FBOM}
C {lab_pin.sym} 780 -860 0 0 {name=l_R1A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 -860 0 0 {name=R1B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 -890 0 1 {name=l_R1B_p sig_type=std_logic lab=FBOM}
C {lab_pin.sym} 920 -830 0 1 {name=l_R1B_m sig_type=std_logic lab=FBO}
C {lab_pin.sym} 900 -860 0 0 {name=l_R1B_b sig_type=std_logic lab=VSS}
T {2 units of 1.41 x 16.12 um, heads included: 8.0 kOhm, A = gm RF/2 = 6} 980 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -860 0 0 {name=R2A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -890 0 1 {name=l_R2A_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -830 0 1 {name=l_R2A_m sig_type=std_logic lab=FBBM}
C {lab_pin.sym} 1480 -860 0 0 {name=l_R2A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1620 -860 0 0 {name=R2B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 -890 0 1 {name=l_R2B_p sig_type=std_logic lab=FBBM}
C {lab_pin.sym} 1620 -830 0 1 {name=l_R2B_m sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1600 -860 0 0 {name=l_R2B_b sig_type=std_logic lab=VSS}
T {matches R1} 1680 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -700 0 0 {name=M3
W=80
L=0.5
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
C {lab_pin.sym} 800 -730 0 1 {name=l15 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 800 -670 0 1 {name=l16 sig_type=std_logic lab=FT}
C {lab_pin.sym} 760 -700 0 0 {name=l17 sig_type=std_logic lab=FS}
C {lab_pin.sym} 800 -700 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {80/0.5: gm 1.5 mS at 73 uA} 870 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -700 0 0 {name=M4
W=80
L=0.5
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
C {lab_pin.sym} 1500 -730 0 1 {name=l19 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1500 -670 0 1 {name=l20 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1460 -700 0 0 {name=l21 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1500 -700 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {matches M3} 1570 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -520 0 0 {name=M5
W=150
L=0.5
nf=20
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
C {lab_pin.sym} 1150 -550 0 1 {name=l23 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1150 -490 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 -520 0 0 {name=l25 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1150 -520 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {20 fingers of 7.5 um, 5 x the reference: 145 uA at tt} 1220 -540 0 0 0.25 0.25 {}
T {Tail reference} 2080 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -860 0 0 {name=R4A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -890 0 1 {name=l_R4A_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -830 0 1 {name=l_R4A_m sig_type=std_logic lab=REFM4}
C {lab_pin.sym} 2080 -860 0 0 {name=l_R4A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2220 -860 0 0 {name=R4B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2220 -890 0 1 {name=l_R4B_p sig_type=std_logic lab=REFM4}
C {lab_pin.sym} 2220 -830 0 1 {name=l_R4B_m sig_type=std_logic lab=REF1}
C {lab_pin.sym} 2200 -860 0 0 {name=l_R4B_b sig_type=std_logic lab=VSS}
T {five copies of RF in series, same units} 2280 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -730 0 0 {name=R5A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -760 0 1 {name=l_R5A_p sig_type=std_logic lab=REF1}
C {lab_pin.sym} 2100 -700 0 1 {name=l_R5A_m sig_type=std_logic lab=REFM5}
C {lab_pin.sym} 2080 -730 0 0 {name=l_R5A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2220 -730 0 0 {name=R5B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2220 -760 0 1 {name=l_R5B_p sig_type=std_logic lab=REFM5}
C {lab_pin.sym} 2220 -700 0 1 {name=l_R5B_m sig_type=std_logic lab=REF2}
C {lab_pin.sym} 2200 -730 0 0 {name=l_R5B_b sig_type=std_logic lab=VSS}
T {copy of RF} 2280 -790 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -600 0 0 {name=R6A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -630 0 1 {name=l_R6A_p sig_type=std_logic lab=REF2}
C {lab_pin.sym} 2100 -570 0 1 {name=l_R6A_m sig_type=std_logic lab=REFM6}
C {lab_pin.sym} 2080 -600 0 0 {name=l_R6A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2220 -600 0 0 {name=R6B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2220 -630 0 1 {name=l_R6B_p sig_type=std_logic lab=REFM6}
C {lab_pin.sym} 2220 -570 0 1 {name=l_R6B_m sig_type=std_logic lab=REF3}
C {lab_pin.sym} 2200 -600 0 0 {name=l_R6B_b sig_type=std_logic lab=VSS}
T {copy of RF} 2280 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -470 0 0 {name=R7A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -500 0 1 {name=l_R7A_p sig_type=std_logic lab=REF3}
C {lab_pin.sym} 2100 -440 0 1 {name=l_R7A_m sig_type=std_logic lab=REFM7}
C {lab_pin.sym} 2080 -470 0 0 {name=l_R7A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2220 -470 0 0 {name=R7B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2220 -500 0 1 {name=l_R7B_p sig_type=std_logic lab=REFM7}
C {lab_pin.sym} 2220 -440 0 1 {name=l_R7B_m sig_type=std_logic lab=REF4}
C {lab_pin.sym} 2200 -470 0 0 {name=l_R7B_b sig_type=std_logic lab=VSS}
T {copy of RF} 2280 -530 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -340 0 0 {name=R8A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -370 0 1 {name=l_R8A_p sig_type=std_logic lab=REF4}
C {lab_pin.sym} 2100 -310 0 1 {name=l_R8A_m sig_type=std_logic lab=REFM8}
C {lab_pin.sym} 2080 -340 0 0 {name=l_R8A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2220 -340 0 0 {name=R8B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2220 -370 0 1 {name=l_R8B_p sig_type=std_logic lab=REFM8}
C {lab_pin.sym} 2220 -310 0 1 {name=l_R8B_m sig_type=std_logic lab=VBF}
C {lab_pin.sym} 2200 -340 0 0 {name=l_R8B_b sig_type=std_logic lab=VSS}
T {copy of RF} 2280 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -120 0 0 {name=M6
W=30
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
C {lab_pin.sym} 2100 -150 0 1 {name=l42 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 2100 -90 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -120 0 0 {name=l44 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 2100 -120 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {4 fingers of 7.5 um, diode, middle of the tail array: 29 uA at tt} 2170 -140 0 0 0.25 0.25 {}
T {Itail = (VDD - VBF) / RF, so RF Itail / 2 = (VDD - VBF) / 2.} 2080 -40 0 0 0.22 0.22 {}
T {The resistor corner cancels and half of a supply change reaches FBO.} 2080 -15 0 0 0.22 0.22 {}
