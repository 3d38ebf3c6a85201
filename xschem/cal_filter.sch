v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* cal_filter.sch
* RC filter between core outputs and comparator
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {cal_filter} 40 -500 0 0 0.6 0.6 {}
T {res_high_po 0.69/28: 13.7 kOhm at tt. With the core's 3 kOhm,
the MIM and the comparator input, tau is 14.4 ns at tt
and 17.0 ns at ss_cold} 300 -420 0 0 0.25 0.25 {}
T {MIM 17 x 17 um: 0.58 pF, which also takes up
the comparator's kickback charge} 300 -200 0 0 0.25 0.25 {}
T {wire estimate} 660 -130 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -440 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} 60 -410 0 0 {name=p2 lab=OUTN}
C {devices/opin.sym} 180 -440 0 0 {name=p3 lab=FP}
C {devices/opin.sym} 180 -410 0 0 {name=p4 lab=FN}
C {devices/iopin.sym} 60 -380 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -300 0 0 {name=R1
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l2 lab=FP}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 -300 0 0 {name=R2
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l4 lab=OUTN}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l5 lab=FN}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -160 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 0 {name=l7 lab=FP}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -160 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l9 lab=FN}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l10 lab=VSS}
C {devices/capa.sym} 680 -200 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l11 lab=FP}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l12 lab=VSS}
C {devices/capa.sym} 760 -200 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 760 -230 0 0 {name=l13 lab=FN}
C {devices/lab_pin.sym} 760 -170 0 0 {name=l14 lab=VSS}
