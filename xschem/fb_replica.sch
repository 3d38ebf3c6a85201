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
T {NMOS and PMOS followers that copy the SRC level shift, and the RP filter} -700 -720 0 0 0.3 0.3 {}
C {iopin.sym} -640 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -540 0 0 {name=p3 lab=VDAC}
C {opin.sym} -640 -500 0 0 {name=p4 lab=RP}
C {ipin.sym} -640 -460 0 0 {name=p5 lab=VBP}
C {ipin.sym} -640 -420 0 0 {name=p6 lab=VBN}
C {ipin.sym} -640 -380 0 0 {name=p7 lab=VBC}
C {ipin.sym} -640 -340 0 0 {name=p8 lab=CAL_DONE}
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
W=24
L=1.78
nf=2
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
C {lab_pin.sym} 0 -270 0 1 {name=l_M7_t sig_type=std_logic lab=RD}
C {lab_pin.sym} 0 -210 0 1 {name=l_M7_b sig_type=std_logic lab=RN}
C {lab_pin.sym} -40 -240 0 0 {name=l_M7_g sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 0 -240 0 1 {name=l_M7_w sig_type=std_logic lab=VSS}
T {24/1.78, 2 fingers of 12 um = main_pair M1 x 41.7/125: its density and length} 70 -260 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 0 -130 0 1 {name=l_M8_t sig_type=std_logic lab=RN}
C {lab_pin.sym} 0 -70 0 1 {name=l_M8_b sig_type=std_logic lab=RT}
C {lab_pin.sym} -40 -100 0 0 {name=l_M8_g sig_type=std_logic lab=VBC}
C {lab_pin.sym} 0 -100 0 1 {name=l_M8_w sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 0 10 0 1 {name=l_M9_t sig_type=std_logic lab=RT}
C {lab_pin.sym} 0 70 0 1 {name=l_M9_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 40 0 0 {name=l_M9_g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 40 0 1 {name=l_M9_w sig_type=std_logic lab=VSS}
T {4 units of 10.42 um: 41.7 uA, inside the main tail array} 70 20 0 0 0.25 0.25 {}
T {Kept as tail units: their current must track the main tail.} 70 45 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=M10
W=240
L=0.5
nf=12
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
C {lab_pin.sym} 800 -230 0 1 {name=l_M10_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -170 0 1 {name=l_M10_b sig_type=std_logic lab=FOLLOWER}
C {lab_pin.sym} 760 -200 0 0 {name=l_M10_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 -200 0 1 {name=l_M10_w sig_type=std_logic lab=VDD}
T {12 VBP units: 120 uA, so that FOLLOWER can charge the filter capacitor in a trial} 870 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -40 0 0 {name=M11
W=240
L=0.5
nf=12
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
C {lab_pin.sym} 800 -70 0 1 {name=l_M11_t sig_type=std_logic lab=FOLLOWER}
C {lab_pin.sym} 800 -10 0 1 {name=l_M11_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -40 0 0 {name=l_M11_g sig_type=std_logic lab=RN}
C {lab_pin.sym} 800 -40 0 1 {name=l_M11_w sig_type=std_logic lab=FOLLOWER}
T {three copies of fb_amp M2 at its density, own n-well on FOLLOWER} 870 -60 0 0 0.25 0.25 {}
T {RP filter} 1500 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 -400 0 0 {name=R4A
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 -430 0 1 {name=l_R4A_p sig_type=std_logic lab=FOLLOWER}
C {lab_pin.sym} 1520 -370 0 1 {name=l_R4A_m sig_type=std_logic lab=FILTER1}
C {lab_pin.sym} 1500 -400 0 0 {name=l_R4A_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -400 0 0 {name=R4B
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 -430 0 1 {name=l_R4B_p sig_type=std_logic lab=FILTER1}
C {lab_pin.sym} 1640 -370 0 1 {name=l_R4B_m sig_type=std_logic lab=FILTER2}
C {lab_pin.sym} 1620 -400 0 0 {name=l_R4B_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 -400 0 0 {name=R4C
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -430 0 1 {name=l_R4C_p sig_type=std_logic lab=FILTER2}
C {lab_pin.sym} 1760 -370 0 1 {name=l_R4C_m sig_type=std_logic lab=FILTER3}
C {lab_pin.sym} 1740 -400 0 0 {name=l_R4C_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 -400 0 0 {name=R4D
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 -430 0 1 {name=l_R4D_p sig_type=std_logic lab=FILTER3}
C {lab_pin.sym} 1880 -370 0 1 {name=l_R4D_m sig_type=std_logic lab=FILTER4}
C {lab_pin.sym} 1860 -400 0 0 {name=l_R4D_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -400 0 0 {name=R4E
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -430 0 1 {name=l_R4E_p sig_type=std_logic lab=FILTER4}
C {lab_pin.sym} 2000 -370 0 1 {name=l_R4E_m sig_type=std_logic lab=FILTER5}
C {lab_pin.sym} 1980 -400 0 0 {name=l_R4E_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 -400 0 0 {name=R4F
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2120 -430 0 1 {name=l_R4F_p sig_type=std_logic lab=FILTER5}
C {lab_pin.sym} 2120 -370 0 1 {name=l_R4F_m sig_type=std_logic lab=FILTER6}
C {lab_pin.sym} 2100 -400 0 0 {name=l_R4F_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 -400 0 0 {name=R4G
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 -430 0 1 {name=l_R4G_p sig_type=std_logic lab=FILTER6}
C {lab_pin.sym} 2240 -370 0 1 {name=l_R4G_m sig_type=std_logic lab=FILTER7}
C {lab_pin.sym} 2220 -400 0 0 {name=l_R4G_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 -400 0 0 {name=R4H
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2360 -430 0 1 {name=l_R4H_p sig_type=std_logic lab=FILTER7}
C {lab_pin.sym} 2360 -370 0 1 {name=l_R4H_m sig_type=std_logic lab=FILTER8}
C {lab_pin.sym} 2340 -400 0 0 {name=l_R4H_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2480 -400 0 0 {name=R4I
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2480 -430 0 1 {name=l_R4I_p sig_type=std_logic lab=FILTER8}
C {lab_pin.sym} 2480 -370 0 1 {name=l_R4I_m sig_type=std_logic lab=FILTER9}
C {lab_pin.sym} 2460 -400 0 0 {name=l_R4I_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -400 0 0 {name=R4J
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -430 0 1 {name=l_R4J_p sig_type=std_logic lab=FILTER9}
C {lab_pin.sym} 2600 -370 0 1 {name=l_R4J_m sig_type=std_logic lab=FILTER10}
C {lab_pin.sym} 2580 -400 0 0 {name=l_R4J_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2720 -400 0 0 {name=R4K
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2720 -430 0 1 {name=l_R4K_p sig_type=std_logic lab=FILTER10}
C {lab_pin.sym} 2720 -370 0 1 {name=l_R4K_m sig_type=std_logic lab=FILTER11}
C {lab_pin.sym} 2700 -400 0 0 {name=l_R4K_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2840 -400 0 0 {name=R4L
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2840 -430 0 1 {name=l_R4L_p sig_type=std_logic lab=FILTER11}
C {lab_pin.sym} 2840 -370 0 1 {name=l_R4L_m sig_type=std_logic lab=RP}
C {lab_pin.sym} 2820 -400 0 0 {name=l_R4L_b sig_type=std_logic lab=VSS}
T {12 units of 0.35 x 118 um, heads included: 1.42 MOhm. Its noise at RP is sqrt(4kT/R) / (2 pi f C),} 1520 -480 0 0 0.25 0.25 {}
T {1.8 nV/rtHz at 1 MHz with M16. The 0.35 um unit takes a tenth of the area of the 1.41 um one,} 1520 -455 0 0 0.22 0.22 {}
T {and nothing here has to match it. No DC current flows, so its value sets no level.} 1520 -430 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -200 0 0 {name=M16
W=120
L=10
nf=6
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
C {lab_pin.sym} 1600 -230 0 1 {name=l_M16_t sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -170 0 1 {name=l_M16_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 -200 0 0 {name=l_M16_g sig_type=std_logic lab=RP}
C {lab_pin.sym} 1600 -200 0 1 {name=l_M16_w sig_type=std_logic lab=VSS}
T {120/10 gate on RP, 9.3 pF in inversion: 13 us with R4, 12 kHz} 1670 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -200 0 0 {name=M12
W=32
L=0.15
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
C {lab_pin.sym} 2000 -230 0 1 {name=l_M12_t sig_type=std_logic lab=FOLLOWER}
C {lab_pin.sym} 2000 -170 0 1 {name=l_M12_b sig_type=std_logic lab=RP}
C {lab_pin.sym} 1960 -200 0 0 {name=l_M12_g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2000 -200 0 1 {name=l_M12_w sig_type=std_logic lab=VDD}
T {32/0.15 bypass, on while SWITCH is low: RP settles within a 100 ns trial at slow and hot} 2070 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -40 0 0 {name=M13
W=4.5
L=0.15
nf=1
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
C {lab_pin.sym} 2000 -70 0 1 {name=l_M13_t sig_type=std_logic lab=RP}
C {lab_pin.sym} 2000 -10 0 1 {name=l_M13_b sig_type=std_logic lab=RP}
C {lab_pin.sym} 1960 -40 0 0 {name=l_M13_g sig_type=std_logic lab=SWITCH_N}
C {lab_pin.sym} 2000 -40 0 1 {name=l_M13_w sig_type=std_logic lab=VDD}
T {4.5/0.15 dummy on RP: its turn-on takes back the charge that M12 leaves on M16} 2070 -60 0 0 0.25 0.25 {}
T {Switch delay} 1500 100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1560 200 0 0 {name=x1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1520 200 0 0 {name=l_x1_a sig_type=std_logic lab=CAL_DONE}
C {lab_pin.sym} 1600 200 0 1 {name=l_x1_y sig_type=std_logic lab=DONE_N}
C {sky130_fd_pr/pfet_01v8.sym} 1780 200 0 0 {name=M14
W=0.42
L=6
nf=1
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
C {lab_pin.sym} 1800 170 0 1 {name=l_M14_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 230 0 1 {name=l_M14_b sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1760 200 0 0 {name=l_M14_g sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 1800 200 0 1 {name=l_M14_w sig_type=std_logic lab=VDD}
T {0.42/6 pull-up, about 1 uA} 1870 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 360 0 0 {name=M15
W=0.42
L=0.15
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
C {lab_pin.sym} 1800 330 0 1 {name=l_M15_t sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1800 390 0 1 {name=l_M15_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 360 0 0 {name=l_M15_g sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 1800 360 0 1 {name=l_M15_w sig_type=std_logic lab=VSS}
T {resets SWITCH while CAL_DONE is low} 1870 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 200 0 0 {name=M17
W=10
L=10
nf=1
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
C {lab_pin.sym} 2200 170 0 1 {name=l_M17_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 230 0 1 {name=l_M17_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 200 0 0 {name=l_M17_g sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2200 200 0 1 {name=l_M17_w sig_type=std_logic lab=VDD}
T {10/10 gate on SWITCH, 0.3 to 0.5 pF} 2270 180 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 2200 360 0 0 {name=x2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 360 0 0 {name=l_x2_a sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 2240 360 0 1 {name=l_x2_y sig_type=std_logic lab=SWITCH_N}
T {sar_cal sets the final code on the edge that raises CAL_DONE, so M12 must stay on while RP} 1500 460 0 0 0.22 0.22 {}
T {follows it. M14 charges SWITCH slowly, and M12 opens 140 to 260 ns after CAL_DONE rises.} 1500 485 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l_C1_t sig_type=std_logic lab=RP}
C {lab_pin.sym} 1800 -170 0 0 {name=l_C1_b sig_type=std_logic lab=VDD}
T {0.2 pF to VDD, 1/46 of M16: RP then follows a supply step at 1 MHz by as much as FS does,} 1840 -230 0 0 0.22 0.22 {}
T {which the filter would otherwise take away from the replica.} 1840 -205 0 0 0.22 0.22 {}
