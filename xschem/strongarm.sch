v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* strongarm.sch
* StrongARM comparator with NAND hold latch
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {strongarm} 40 -900 0 0 0.6 0.6 {}
T {W/L 64/1, 8 fingers: 64 um2 a device,
pair offset 1.8 mV at 3 sigma} 460 -340 0 0 0.25 0.25 {}
T {W/L 4/0.5: latch offset is divided
by the pair's gain before the latch fires} 460 -500 0 0 0.25 0.25 {}
T {W/L 2/0.5: regeneration only} 460 -660 0 0 0.25 0.25 {}
T {W/L 1/0.15: reset of outputs
and inner nodes while CLK is low} 40 -740 0 0 0.25 0.25 {}
T {W/L 2/1: a weak tail keeps the pair near weak
inversion, which raises its gain over the latch} 620 -200 0 0 0.25 0.25 {}
T {W/L 1/0.15: holds TAIL at VDD while CLK is low.
Left floating, TAIL crept up through the pair in
subthreshold and fed charge that depends on the input
back into the filter until the next decision} 1080 -300 0 0 0.25 0.25 {}
T {local clock drive with sharp edges} 220 -130 0 0 0.25 0.25 {}
T {buf_1 on both outputs: each side sees the same
load whatever state the NAND latch holds} 1320 -700 0 0 0.25 0.25 {}
T {wire estimate} 880 -20 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -840 0 0 {name=p3 lab=FP}
C {devices/ipin.sym} 200 -810 0 0 {name=p4 lab=FN}
C {devices/ipin.sym} 280 -840 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} 1900 -580 0 0 {name=p6 lab=DECISION}
C {sky130_stdcells/clkbuf_4.sym} 300 -180 0 0 {name=xclk
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l2 lab=CLKI}
C {sky130_fd_pr/nfet_01v8.sym} 580 -180 0 0 {name=M11
W=2
L=1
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
C {devices/lab_pin.sym} 600 -210 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l4 lab=CLKI}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=M1
W=64
L=1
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
C {devices/lab_pin.sym} 420 -350 0 1 {name=l7 lab=P}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l8 lab=FP}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -320 0 1 {name=M2
W=64
L=1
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
C {devices/lab_pin.sym} 780 -350 0 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l12 lab=FN}
C {devices/lab_pin.sym} 780 -290 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=M3
W=4
L=0.5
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
C {devices/lab_pin.sym} 420 -510 0 1 {name=l15 lab=OUTA}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l16 lab=OUTB}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l17 lab=P}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 1 {name=M4
W=4
L=0.5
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
C {devices/lab_pin.sym} 780 -510 0 0 {name=l19 lab=OUTB}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l20 lab=OUTA}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=M5
W=2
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
C {devices/lab_pin.sym} 420 -670 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l24 lab=OUTB}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l25 lab=OUTA}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -640 0 1 {name=M6
W=2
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
C {devices/lab_pin.sym} 780 -670 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l28 lab=OUTA}
C {devices/lab_pin.sym} 780 -610 0 0 {name=l29 lab=OUTB}
C {devices/lab_pin.sym} 780 -640 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 -640 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -670 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 140 -640 0 0 {name=l32 lab=CLKI}
C {devices/lab_pin.sym} 180 -610 0 1 {name=l33 lab=OUTA}
C {devices/lab_pin.sym} 180 -640 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -640 0 1 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1060 -640 0 1 {name=l36 lab=CLKI}
C {devices/lab_pin.sym} 1020 -610 0 0 {name=l37 lab=OUTB}
C {devices/lab_pin.sym} 1020 -640 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 -420 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -450 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 140 -420 0 0 {name=l40 lab=CLKI}
C {devices/lab_pin.sym} 180 -390 0 1 {name=l41 lab=P}
C {devices/lab_pin.sym} 180 -420 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -420 0 1 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1060 -420 0 1 {name=l44 lab=CLKI}
C {devices/lab_pin.sym} 1020 -390 0 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -240 0 1 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l76 lab=CLKI}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l77 lab=TAIL}
C {devices/lab_pin.sym} 1020 -240 0 0 {name=l78 lab=VDD}
C {sky130_stdcells/buf_1.sym} 1400 -600 0 0 {name=xset
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l47 lab=OUTA}
C {devices/lab_pin.sym} 1440 -600 0 1 {name=l48 lab=SET_N}
C {sky130_stdcells/buf_1.sym} 1400 -400 0 0 {name=xreset
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l49 lab=OUTB}
C {devices/lab_pin.sym} 1440 -400 0 1 {name=l50 lab=RESET_N}
C {sky130_stdcells/nand2_1.sym} 1600 -580 0 0 {name=xhold1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l51 lab=SET_N}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l52 lab=LATCH_N}
C {devices/lab_pin.sym} 1660 -580 0 1 {name=l53 lab=LATCH}
C {sky130_stdcells/nand2_1.sym} 1600 -420 0 0 {name=xhold2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l54 lab=RESET_N}
C {devices/lab_pin.sym} 1540 -400 0 0 {name=l55 lab=LATCH}
C {devices/lab_pin.sym} 1660 -420 0 1 {name=l56 lab=LATCH_N}
C {sky130_stdcells/buf_1.sym} 1800 -580 0 0 {name=xout
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {devices/lab_pin.sym} 1760 -580 0 0 {name=l57 lab=LATCH}
C {devices/lab_pin.sym} 1840 -580 0 1 {name=l58 lab=DECISION}
C {devices/capa.sym} 700 -80 0 0 {name=CW1 m=1 value=2f}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l59 lab=OUTA}
C {devices/lab_pin.sym} 700 -50 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 780 -80 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} 780 -110 0 0 {name=l61 lab=OUTB}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 860 -80 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 860 -110 0 0 {name=l63 lab=P}
C {devices/lab_pin.sym} 860 -50 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 940 -80 0 0 {name=CW4 m=1 value=2f}
C {devices/lab_pin.sym} 940 -110 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 940 -50 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 1020 -80 0 0 {name=CW5 m=1 value=3f}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l67 lab=TAIL}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 1100 -80 0 0 {name=CW6 m=1 value=5f}
C {devices/lab_pin.sym} 1100 -110 0 0 {name=l69 lab=CLKI}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 1180 -80 0 0 {name=CW7 m=1 value=2f}
C {devices/lab_pin.sym} 1180 -110 0 0 {name=l71 lab=LATCH}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 1260 -80 0 0 {name=CW8 m=1 value=2f}
C {devices/lab_pin.sym} 1260 -110 0 0 {name=l73 lab=LATCH_N}
C {devices/lab_pin.sym} 1260 -50 0 0 {name=l74 lab=VSS}
