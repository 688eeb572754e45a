v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
buffer.sch  ring output buffer for one clock pin
============================================================} -600 -1400 0 0 0.5 0.5 {}
C {ipin.sym} -560 -1250 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -1210 0 0 {name=p2 lab=OUT}
C {iopin.sym} -560 -1170 0 0 {name=p3 lab=VDD}
C {iopin.sym} -560 -1130 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1000 0 0 {name=MP1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -1030 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -380 -970 0 1 {name=l6 lab=MID}
C {lab_pin.sym} -420 -1000 0 0 {name=l7 lab=IN}
C {lab_pin.sym} -380 -1000 0 1 {name=l8 lab=VDD}
T {input stage, small load
on the ring, W = 1 and
L = 0.35 for pA leakage} -460 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -1000 0 0 {name=MN1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -1030 0 1 {name=l9 lab=MID}
C {lab_pin.sym} -120 -970 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -160 -1000 0 0 {name=l11 lab=IN}
C {lab_pin.sym} -120 -1000 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 -1000 0 0 {name=MP2 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -1030 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 140 -970 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 100 -1000 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 140 -1000 0 1 {name=l16 lab=VDD}
T {output stage, sub-ns edge
into a flip-flop clock pin
and 5 fF of wire} 60 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -1000 0 0 {name=MN2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -1030 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 400 -970 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 360 -1000 0 0 {name=l19 lab=MID}
C {lab_pin.sym} 400 -1000 0 1 {name=l20 lab=VSS}
