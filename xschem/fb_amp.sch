v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* fb_amp.sch    SRC follower, feedback pair and regulated tail
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {fb_amp} -700 -1180 0 0 0.6 0.6 {}
T {Common-mode feedback amplifier with a supply-tracking tail} -700 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -640 -1020 0 0 {name=p1 lab=VDD}
C {iopin.sym} -640 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -640 -940 0 0 {name=p3 lab=SRC}
C {ipin.sym} -640 -900 0 0 {name=p4 lab=RP}
C {opin.sym} -640 -860 0 0 {name=p5 lab=FBO}
C {ipin.sym} -640 -820 0 0 {name=p6 lab=VREFH}
C {ipin.sym} -640 -780 0 0 {name=p7 lab=VREFL}
C {ipin.sym} -640 -740 0 0 {name=p8 lab=VBP}
C {ipin.sym} -640 -700 0 0 {name=p9 lab=VBN}
C {ipin.sym} -640 -660 0 0 {name=p10 lab=CAL_DONE}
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
C {lab_pin.sym} -40 -860 0 0 {name=l3 sig_type=std_logic lab=VBPF}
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
T {VBP filter} -40 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -20 -520 0 0 {name=R8A
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -550 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 -490 0 1 {name=l10 sig_type=std_logic lab=VBPM1}
C {lab_pin.sym} -40 -520 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {18 units of 0.35 x 118 um over an n-well on VDD: 2.1 MOhm, no DC current} 40 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -520 0 0 {name=R8B
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -550 0 1 {name=l12 sig_type=std_logic lab=VBPM1}
C {lab_pin.sym} 100 -490 0 1 {name=l13 sig_type=std_logic lab=VBPM2}
C {lab_pin.sym} 80 -520 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -520 0 0 {name=R8C
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 -550 0 1 {name=l15 sig_type=std_logic lab=VBPM2}
C {lab_pin.sym} 220 -490 0 1 {name=l16 sig_type=std_logic lab=VBPM3}
C {lab_pin.sym} 200 -520 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -520 0 0 {name=R8D
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 340 -550 0 1 {name=l18 sig_type=std_logic lab=VBPM3}
C {lab_pin.sym} 340 -490 0 1 {name=l19 sig_type=std_logic lab=VBPM4}
C {lab_pin.sym} 320 -520 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 -520 0 0 {name=R8E
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 -550 0 1 {name=l21 sig_type=std_logic lab=VBPM4}
C {lab_pin.sym} 460 -490 0 1 {name=l22 sig_type=std_logic lab=VBPM5}
C {lab_pin.sym} 440 -520 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -520 0 0 {name=R8F
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 -550 0 1 {name=l24 sig_type=std_logic lab=VBPM5}
C {lab_pin.sym} 580 -490 0 1 {name=l25 sig_type=std_logic lab=VBPM6}
C {lab_pin.sym} 560 -520 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -520 0 0 {name=R8G
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -550 0 1 {name=l27 sig_type=std_logic lab=VBPM6}
C {lab_pin.sym} 700 -490 0 1 {name=l28 sig_type=std_logic lab=VBPM7}
C {lab_pin.sym} 680 -520 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -520 0 0 {name=R8H
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -550 0 1 {name=l30 sig_type=std_logic lab=VBPM7}
C {lab_pin.sym} 820 -490 0 1 {name=l31 sig_type=std_logic lab=VBPM8}
C {lab_pin.sym} 800 -520 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -520 0 0 {name=R8I
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 -550 0 1 {name=l33 sig_type=std_logic lab=VBPM8}
C {lab_pin.sym} 940 -490 0 1 {name=l34 sig_type=std_logic lab=VBPM9}
C {lab_pin.sym} 920 -520 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} -20 -420 0 0 {name=R8J
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -450 0 1 {name=l36 sig_type=std_logic lab=VBPM9}
C {lab_pin.sym} -20 -390 0 1 {name=l37 sig_type=std_logic lab=VBPM10}
C {lab_pin.sym} -40 -420 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -420 0 0 {name=R8K
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -450 0 1 {name=l39 sig_type=std_logic lab=VBPM10}
C {lab_pin.sym} 100 -390 0 1 {name=l40 sig_type=std_logic lab=VBPM11}
C {lab_pin.sym} 80 -420 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -420 0 0 {name=R8L
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 -450 0 1 {name=l42 sig_type=std_logic lab=VBPM11}
C {lab_pin.sym} 220 -390 0 1 {name=l43 sig_type=std_logic lab=VBPM12}
C {lab_pin.sym} 200 -420 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -420 0 0 {name=R8M
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 340 -450 0 1 {name=l45 sig_type=std_logic lab=VBPM12}
C {lab_pin.sym} 340 -390 0 1 {name=l46 sig_type=std_logic lab=VBPM13}
C {lab_pin.sym} 320 -420 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 -420 0 0 {name=R8N
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 -450 0 1 {name=l48 sig_type=std_logic lab=VBPM13}
C {lab_pin.sym} 460 -390 0 1 {name=l49 sig_type=std_logic lab=VBPM14}
C {lab_pin.sym} 440 -420 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -420 0 0 {name=R8O
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 -450 0 1 {name=l51 sig_type=std_logic lab=VBPM14}
C {lab_pin.sym} 580 -390 0 1 {name=l52 sig_type=std_logic lab=VBPM15}
C {lab_pin.sym} 560 -420 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -420 0 0 {name=R8P
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -450 0 1 {name=l54 sig_type=std_logic lab=VBPM15}
C {lab_pin.sym} 700 -390 0 1 {name=l55 sig_type=std_logic lab=VBPM16}
C {lab_pin.sym} 680 -420 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -420 0 0 {name=R8Q
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -450 0 1 {name=l57 sig_type=std_logic lab=VBPM16}
C {lab_pin.sym} 820 -390 0 1 {name=l58 sig_type=std_logic lab=VBPM17}
C {lab_pin.sym} 800 -420 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -420 0 0 {name=R8R
L=118
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 -450 0 1 {name=l60 sig_type=std_logic lab=VBPM17}
C {lab_pin.sym} 940 -390 0 1 {name=l61 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 920 -420 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 -160 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -20 -190 0 1 {name=l63 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} -20 -130 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {2 pF to VDD, 38 kHz with R8. A MIM, because an n-well under a MOS capacitor adds capacitance to VSS and VBPF must follow VDD} 20 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -160 0 0 {name=M7
W=1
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
C {lab_pin.sym} 340 -190 0 1 {name=l65 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 340 -130 0 1 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 300 -160 0 0 {name=l67 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 340 -160 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {bypass until CAL_DONE: 40 ns with C2. A 5 pF C2 slowed VBP at power-up to 0.9 us at ff_hot} 410 -180 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 640 -160 0 0 {name=x1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 -160 0 0 {name=l69 sig_type=std_logic lab=CAL_DONE}
C {lab_pin.sym} 680 -160 0 1 {name=l70 sig_type=std_logic lab=DONE_N}
T {The capacitor returns to VDD, so M1 keeps its VSG when the supply moves. The switch bypasses} -40 -50 0 0 0.22 0.22 {}
T {a filter of a settled bias, so it opens on CAL_DONE at once.} -40 -35 0 0 0.22 0.22 {}
T {Its charge moves VBPF by well under 1 mV on 2 pF.} -40 -20 0 0 0.22 0.22 {}
T {Feedback pair} 780 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -860 0 0 {name=R1A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -890 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -830 0 1 {name=l72 sig_type=std_logic lab=FBOM}
C {lab_pin.sym} 780 -860 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {2 units of 1.41 x 16.12 um, heads included: 8.0 kOhm, A = gm RF/2 = 6} 860 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 -860 0 0 {name=R1B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 -890 0 1 {name=l74 sig_type=std_logic lab=FBOM}
C {lab_pin.sym} 920 -830 0 1 {name=l75 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 900 -860 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -860 0 0 {name=R2A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -890 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -830 0 1 {name=l78 sig_type=std_logic lab=FBBM}
C {lab_pin.sym} 1480 -860 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {matches R1} 1560 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1620 -860 0 0 {name=R2B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 -890 0 1 {name=l80 sig_type=std_logic lab=FBBM}
C {lab_pin.sym} 1620 -830 0 1 {name=l81 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1600 -860 0 0 {name=l82 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 800 -730 0 1 {name=l83 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 800 -670 0 1 {name=l84 sig_type=std_logic lab=FT}
C {lab_pin.sym} 760 -700 0 0 {name=l85 sig_type=std_logic lab=FS}
C {lab_pin.sym} 800 -700 0 1 {name=l86 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 1500 -730 0 1 {name=l87 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1500 -670 0 1 {name=l88 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1460 -700 0 0 {name=l89 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1500 -700 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {matches M3} 1570 -720 0 0 0.25 0.25 {}
T {Tail} 1080 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -460 0 0 {name=M5A
W=24
L=2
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
C {lab_pin.sym} 980 -490 0 1 {name=l91 sig_type=std_logic lab=FT}
C {lab_pin.sym} 980 -430 0 1 {name=l92 sig_type=std_logic lab=S5A}
C {lab_pin.sym} 940 -460 0 0 {name=l93 sig_type=std_logic lab=G}
C {lab_pin.sym} 980 -460 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {copy of MR: the tail is 2 (VDD - X) / RF} 1050 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -460 0 0 {name=M5B
W=24
L=2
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
C {lab_pin.sym} 1320 -490 0 1 {name=l95 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1320 -430 0 1 {name=l96 sig_type=std_logic lab=S5B}
C {lab_pin.sym} 1280 -460 0 0 {name=l97 sig_type=std_logic lab=G}
C {lab_pin.sym} 1320 -460 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {copy of MR} 1390 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 -330 0 0 {name=R5A
L=7.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 -360 0 1 {name=l99 sig_type=std_logic lab=S5A}
C {lab_pin.sym} 980 -300 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -330 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {2.0 kOhm, 0.15 V: the flicker of M5A falls by 1 + gm Rs} 1040 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 -330 0 0 {name=R5B
L=7.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 -360 0 1 {name=l102 sig_type=std_logic lab=S5B}
C {lab_pin.sym} 1320 -300 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -330 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {matches R5A} 1380 -390 0 0 0.25 0.25 {}
T {Tail reference} 2080 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -860 0 0 {name=R6A
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -890 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -830 0 1 {name=l106 sig_type=std_logic lab=REFM}
C {lab_pin.sym} 2080 -860 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {one copy of RF from VDD to X: the reference carries half the tail} 2160 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2220 -860 0 0 {name=R6B
L=16.12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2220 -890 0 1 {name=l108 sig_type=std_logic lab=REFM}
C {lab_pin.sym} 2220 -830 0 1 {name=l109 sig_type=std_logic lab=X}
C {lab_pin.sym} 2200 -860 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -700 0 0 {name=MR
W=24
L=2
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
C {lab_pin.sym} 2100 -730 0 1 {name=l111 sig_type=std_logic lab=X}
C {lab_pin.sym} 2100 -670 0 1 {name=l112 sig_type=std_logic lab=SR}
C {lab_pin.sym} 2060 -700 0 0 {name=l113 sig_type=std_logic lab=G}
C {lab_pin.sym} 2100 -700 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {24/2 at about 75 uA, L 2 for its flicker, which the tail copies twice} 2170 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -570 0 0 {name=R7
L=7.54
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -600 0 1 {name=l115 sig_type=std_logic lab=SR}
C {lab_pin.sym} 2100 -540 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -570 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {matches R5A} 2160 -630 0 0 0.25 0.25 {}
T {X is held at the midpoint of VREFH and VREFL, so FBO = VDD - RF Itail / 2 = X} 2080 -480 0 0 0.22 0.22 {}
T {at the null of the feedback pair and no supply term reaches FBO.} 2080 -455 0 0 0.22 0.22 {}
T {X regulation} 2780 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -860 0 0 {name=MFX
W=10
L=2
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
C {lab_pin.sym} 2800 -890 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 -830 0 1 {name=l119 sig_type=std_logic lab=XS}
C {lab_pin.sym} 2760 -860 0 0 {name=l120 sig_type=std_logic lab=X}
C {lab_pin.sym} 2800 -860 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {level shift by one VGS, so a PMOS pair can sense X at 1.71 V} 2870 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -860 0 0 {name=MFH
W=5
L=2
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
C {lab_pin.sym} 3200 -890 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 -830 0 1 {name=l123 sig_type=std_logic lab=XR}
C {lab_pin.sym} 3160 -860 0 0 {name=l124 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 3200 -860 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {half of MFX: XR sits one VGS below the reference midpoint} 3270 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -860 0 0 {name=MFL
W=5
L=2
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
C {lab_pin.sym} 3540 -890 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3540 -830 0 1 {name=l127 sig_type=std_logic lab=XR}
C {lab_pin.sym} 3500 -860 0 0 {name=l128 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 3540 -860 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {half of MFX} 3610 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -720 0 0 {name=MSX
W=20
L=1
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
C {lab_pin.sym} 2800 -750 0 1 {name=l130 sig_type=std_logic lab=XS}
C {lab_pin.sym} 2800 -690 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 -720 0 0 {name=l132 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2800 -720 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {about 10 uA from VBN} 2870 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -720 0 0 {name=MSR
W=20
L=1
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
C {lab_pin.sym} 3200 -750 0 1 {name=l134 sig_type=std_logic lab=XR}
C {lab_pin.sym} 3200 -690 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 -720 0 0 {name=l136 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3200 -720 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {matches MSX} 3270 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -580 0 0 {name=MPT1
W=20
L=0.5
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
C {lab_pin.sym} 3000 -610 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 -550 0 1 {name=l139 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2960 -580 0 0 {name=l140 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3000 -580 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {2 VBP units: 20 uA} 3070 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -580 0 0 {name=MPT2
W=20
L=0.5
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
C {lab_pin.sym} 3340 -610 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 -550 0 1 {name=l143 sig_type=std_logic lab=PT}
C {lab_pin.sym} 3300 -580 0 0 {name=l144 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3340 -580 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {VBP unit} 3410 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -440 0 0 {name=MPA
W=30
L=0.5
nf=2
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
C {lab_pin.sym} 2800 -470 0 1 {name=l146 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2800 -410 0 1 {name=l147 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2760 -440 0 0 {name=l148 sig_type=std_logic lab=XS}
C {lab_pin.sym} 2800 -440 0 1 {name=l149 sig_type=std_logic lab=PT}
T {own n-well on PT} 2870 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -440 0 0 {name=MPB
W=30
L=0.5
nf=2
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
C {lab_pin.sym} 3200 -470 0 1 {name=l150 sig_type=std_logic lab=PT}
C {lab_pin.sym} 3200 -410 0 1 {name=l151 sig_type=std_logic lab=G}
C {lab_pin.sym} 3160 -440 0 0 {name=l152 sig_type=std_logic lab=XR}
C {lab_pin.sym} 3200 -440 0 1 {name=l153 sig_type=std_logic lab=PT}
T {matches MPA} 3270 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -300 0 0 {name=MNA
W=3
L=3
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
C {lab_pin.sym} 2800 -330 0 1 {name=l154 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2800 -270 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 -300 0 0 {name=l156 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2800 -300 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {3/3: low gm, so the mirror adds little noise} 2870 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -300 0 0 {name=MNB
W=3
L=3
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
C {lab_pin.sym} 3200 -330 0 1 {name=l158 sig_type=std_logic lab=G}
C {lab_pin.sym} 3200 -270 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 -300 0 0 {name=l160 sig_type=std_logic lab=DA}
C {lab_pin.sym} 3200 -300 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {matches MNA} 3270 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -440 0 0 {name=CG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -470 0 1 {name=l162 sig_type=std_logic lab=G}
C {lab_pin.sym} 3600 -410 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {0.8 pF to VDD: G follows a supply step before the loop acts} 3640 -460 0 0 0.25 0.25 {}
T {Loop over MR and RREF: 29 to 33 dB at 1 MHz, 64 to 72 deg of phase margin.} 2780 -200 0 0 0.22 0.22 {}
T {Hold-off} 3900 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -860 0 0 {name=MKP1
W=0.42
L=4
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
C {lab_pin.sym} 3920 -890 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 -830 0 1 {name=l165 sig_type=std_logic lab=KP}
C {lab_pin.sym} 3880 -860 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 -860 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA while VBN is up} 3990 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -720 0 0 {name=MKP2
W=0.42
L=4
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
C {lab_pin.sym} 3920 -750 0 1 {name=l168 sig_type=std_logic lab=KP}
C {lab_pin.sym} 3920 -690 0 1 {name=l169 sig_type=std_logic lab=K}
C {lab_pin.sym} 3880 -720 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 -720 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {second half of the pull-up} 3990 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -580 0 0 {name=MK
W=5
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
C {lab_pin.sym} 3920 -610 0 1 {name=l172 sig_type=std_logic lab=K}
C {lab_pin.sym} 3920 -550 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 -580 0 0 {name=l174 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3920 -580 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {pulls K low once IBIAS flows} 3990 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -440 0 0 {name=MD
W=1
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
C {lab_pin.sym} 3920 -470 0 1 {name=l176 sig_type=std_logic lab=G}
C {lab_pin.sym} 3920 -410 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 -440 0 0 {name=l178 sig_type=std_logic lab=K}
C {lab_pin.sym} 3920 -440 0 1 {name=l179 sig_type=std_logic lab=VSS}
T {holds G at VSS without IBIAS: no tail current} 3990 -460 0 0 0.25 0.25 {}
