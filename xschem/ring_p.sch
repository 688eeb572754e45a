v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ring_p.sch  two-stage P-type CMOS-thyristor ring
============================================================} -600 -1400 0 0 0.5 0.5 {}
C {iopin.sym} -560 -1250 0 0 {name=p1 lab=ISINK}
C {opin.sym} -560 -1210 0 0 {name=p2 lab=OUT}
C {iopin.sym} -560 -1170 0 0 {name=p3 lab=VDD}
C {iopin.sym} -560 -1130 0 0 {name=p4 lab=VSS}
T {==================== stage 1 ====================} -500 -1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -1030 0 1 {name=l5 lab=T1}
C {lab_pin.sym} -400 -970 0 1 {name=l6 lab=VDD}
T {C0, 22 x 22 um, 0.98 pF
bottom plate on VDD, so T
starts reset at power-up} -460 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -1000 0 0 {name=MT1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -1030 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -120 -970 0 1 {name=l8 lab=P1}
C {lab_pin.sym} -160 -1000 0 0 {name=l9 lab=T1}
C {lab_pin.sym} -120 -1000 0 1 {name=l10 lab=VDD}
T {trip device, 20 um2 for
offset, L = 20 for a
linear tempco} -200 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -1000 0 0 {name=MG1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -1030 0 1 {name=l11 lab=T1}
C {lab_pin.sym} 140 -970 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 100 -1000 0 0 {name=l13 lab=P1}
C {lab_pin.sym} 140 -1000 0 1 {name=l14 lab=VSS}
T {regeneration, sharp fire
with 1 pA off at 70 C} 60 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -1000 0 0 {name=MRB1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -1030 0 1 {name=l15 lab=R1}
C {lab_pin.sym} 400 -970 0 1 {name=l16 lab=T1}
C {lab_pin.sym} 360 -1000 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 400 -1000 0 1 {name=l18 lab=VDD}
T {reset next to T, least
area for least charge
injected at release} 320 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -1000 0 0 {name=MRA1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -1030 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 660 -970 0 1 {name=l20 lab=R1}
C {lab_pin.sym} 620 -1000 0 0 {name=l21 lab=QBD}
C {lab_pin.sym} 660 -1000 0 1 {name=l22 lab=VDD}
T {reset on the late gate,
long L blocks leakage} 580 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MSA1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1030 0 1 {name=l23 lab=T1}
C {lab_pin.sym} 920 -970 0 1 {name=l24 lab=S1}
C {lab_pin.sym} 880 -1000 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 920 -1000 0 1 {name=l26 lab=VSS}
T {sink switch on the early
gate, opens first at fire} 840 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -1000 0 0 {name=MSB1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -1030 0 1 {name=l27 lab=S1}
C {lab_pin.sym} 1180 -970 0 1 {name=l28 lab=ISINK}
C {lab_pin.sym} 1140 -1000 0 0 {name=l29 lab=QBD}
C {lab_pin.sym} 1180 -1000 0 1 {name=l30 lab=VSS}
T {sink switch on the late
gate, closes last at rearm} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -1000 0 0 {name=MDN1 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -1030 0 1 {name=l31 lab=F1B}
C {lab_pin.sym} 1440 -970 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1400 -1000 0 0 {name=l33 lab=P1}
C {lab_pin.sym} 1440 -1000 0 1 {name=l34 lab=VSS}
T {fire detector, strong
NMOS for a threshold
referred to VSS} 1360 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -1000 0 0 {name=MDP1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -1030 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1700 -970 0 1 {name=l36 lab=F1B}
C {lab_pin.sym} 1660 -1000 0 0 {name=l37 lab=T1}
C {lab_pin.sym} 1700 -1000 0 1 {name=l38 lab=VDD}
T {detector load on T,
follows the trip device} 1620 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -1000 0 0 {name=MFP1 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -1030 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1960 -970 0 1 {name=l40 lab=F1}
C {lab_pin.sym} 1920 -1000 0 0 {name=l41 lab=F1B}
C {lab_pin.sym} 1960 -1000 0 1 {name=l42 lab=VDD}
T {fire inverter, strong PMOS
and L = 4 NMOS, so it trips
a fixed step below VDD} 1880 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1000 0 0 {name=MFN1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -1030 0 1 {name=l43 lab=F1}
C {lab_pin.sym} 2220 -970 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2180 -1000 0 0 {name=l45 lab=F1B}
C {lab_pin.sym} 2220 -1000 0 1 {name=l46 lab=VSS}
T {==================== stage 2 ====================} -500 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -680 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -710 0 1 {name=l47 lab=T2}
C {lab_pin.sym} -400 -650 0 1 {name=l48 lab=VDD}
T {C0, 22 x 22 um, 0.98 pF
bottom plate on VDD, so T
starts reset at power-up} -460 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -680 0 0 {name=MT2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -710 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -120 -650 0 1 {name=l50 lab=P2}
C {lab_pin.sym} -160 -680 0 0 {name=l51 lab=T2}
C {lab_pin.sym} -120 -680 0 1 {name=l52 lab=VDD}
T {trip device, 20 um2 for
offset, L = 20 for a
linear tempco} -200 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -680 0 0 {name=MG2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -710 0 1 {name=l53 lab=T2}
C {lab_pin.sym} 140 -650 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 100 -680 0 0 {name=l55 lab=P2}
C {lab_pin.sym} 140 -680 0 1 {name=l56 lab=VSS}
T {regeneration, sharp fire
with 1 pA off at 70 C} 60 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -680 0 0 {name=MRB2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -710 0 1 {name=l57 lab=R2}
C {lab_pin.sym} 400 -650 0 1 {name=l58 lab=T2}
C {lab_pin.sym} 360 -680 0 0 {name=l59 lab=Q}
C {lab_pin.sym} 400 -680 0 1 {name=l60 lab=VDD}
T {reset next to T, least
area for least charge
injected at release} 320 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -680 0 0 {name=MRA2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -710 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 660 -650 0 1 {name=l62 lab=R2}
C {lab_pin.sym} 620 -680 0 0 {name=l63 lab=OUT}
C {lab_pin.sym} 660 -680 0 1 {name=l64 lab=VDD}
T {reset on the late gate,
long L blocks leakage} 580 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -680 0 0 {name=MSA2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -710 0 1 {name=l65 lab=T2}
C {lab_pin.sym} 920 -650 0 1 {name=l66 lab=S2}
C {lab_pin.sym} 880 -680 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 920 -680 0 1 {name=l68 lab=VSS}
T {sink switch on the early
gate, opens first at fire} 840 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -680 0 0 {name=MSB2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -710 0 1 {name=l69 lab=S2}
C {lab_pin.sym} 1180 -650 0 1 {name=l70 lab=ISINK}
C {lab_pin.sym} 1140 -680 0 0 {name=l71 lab=OUT}
C {lab_pin.sym} 1180 -680 0 1 {name=l72 lab=VSS}
T {sink switch on the late
gate, closes last at rearm} 1100 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -680 0 0 {name=MDN2 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -710 0 1 {name=l73 lab=F2B}
C {lab_pin.sym} 1440 -650 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1400 -680 0 0 {name=l75 lab=P2}
C {lab_pin.sym} 1440 -680 0 1 {name=l76 lab=VSS}
T {fire detector, strong
NMOS for a threshold
referred to VSS} 1360 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -680 0 0 {name=MDP2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -710 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1700 -650 0 1 {name=l78 lab=F2B}
C {lab_pin.sym} 1660 -680 0 0 {name=l79 lab=T2}
C {lab_pin.sym} 1700 -680 0 1 {name=l80 lab=VDD}
T {detector load on T,
follows the trip device} 1620 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -680 0 0 {name=MFP2 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -710 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1960 -650 0 1 {name=l82 lab=F2}
C {lab_pin.sym} 1920 -680 0 0 {name=l83 lab=F2B}
C {lab_pin.sym} 1960 -680 0 1 {name=l84 lab=VDD}
T {fire inverter, strong PMOS
and L = 4 NMOS, so it trips
a fixed step below VDD} 1880 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -680 0 0 {name=MFN2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -710 0 1 {name=l85 lab=F2}
C {lab_pin.sym} 2220 -650 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2180 -680 0 0 {name=l87 lab=F2B}
C {lab_pin.sym} 2220 -680 0 1 {name=l88 lab=VSS}
T {==================== set-reset latch and delay chains ====================} -500 -410 0 0 0.3 0.3 {}
T {NOR latch, series PMOS twice as wide.
A fire of stage 1 drops QB, then raises Q.} -500 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MLPA1 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -380 -270 0 1 {name=l90 lab=U1}
C {lab_pin.sym} -420 -300 0 0 {name=l91 lab=F1}
C {lab_pin.sym} -380 -300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -140 -300 0 0 {name=MLPB1 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -330 0 1 {name=l93 lab=U1}
C {lab_pin.sym} -120 -270 0 1 {name=l94 lab=QB}
C {lab_pin.sym} -160 -300 0 0 {name=l95 lab=Q}
C {lab_pin.sym} -120 -300 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -300 0 0 {name=MLNA1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -330 0 1 {name=l97 lab=QB}
C {lab_pin.sym} 140 -270 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 100 -300 0 0 {name=l99 lab=F1}
C {lab_pin.sym} 140 -300 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=MLNB1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l101 lab=QB}
C {lab_pin.sym} 400 -270 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 360 -300 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 400 -300 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MLPA2 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 660 -270 0 1 {name=l106 lab=U2}
C {lab_pin.sym} 620 -300 0 0 {name=l107 lab=F2}
C {lab_pin.sym} 660 -300 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MLPB2 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l109 lab=U2}
C {lab_pin.sym} 920 -270 0 1 {name=l110 lab=Q}
C {lab_pin.sym} 880 -300 0 0 {name=l111 lab=QB}
C {lab_pin.sym} 920 -300 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -300 0 0 {name=MLNA2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 1 {name=l113 lab=Q}
C {lab_pin.sym} 1180 -270 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1140 -300 0 0 {name=l115 lab=F2}
C {lab_pin.sym} 1180 -300 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -300 0 0 {name=MLNB2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -330 0 1 {name=l117 lab=Q}
C {lab_pin.sym} 1440 -270 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1400 -300 0 0 {name=l119 lab=QB}
C {lab_pin.sym} 1440 -300 0 1 {name=l120 lab=VSS}
T {two inverters give each latch output a late copy,
so switch and reset pairs never conduct together} 1580 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=MCP1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1700 -270 0 1 {name=l122 lab=QBI}
C {lab_pin.sym} 1660 -300 0 0 {name=l123 lab=QB}
C {lab_pin.sym} 1700 -300 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -300 0 0 {name=MCN1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -330 0 1 {name=l125 lab=QBI}
C {lab_pin.sym} 1960 -270 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1920 -300 0 0 {name=l127 lab=QB}
C {lab_pin.sym} 1960 -300 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MCP2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2220 -270 0 1 {name=l130 lab=QBD}
C {lab_pin.sym} 2180 -300 0 0 {name=l131 lab=QBI}
C {lab_pin.sym} 2220 -300 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -300 0 0 {name=MCN2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -330 0 1 {name=l133 lab=QBD}
C {lab_pin.sym} 2480 -270 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2440 -300 0 0 {name=l135 lab=QBI}
C {lab_pin.sym} 2480 -300 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -300 0 0 {name=MCP3 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -330 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2740 -270 0 1 {name=l138 lab=QI}
C {lab_pin.sym} 2700 -300 0 0 {name=l139 lab=Q}
C {lab_pin.sym} 2740 -300 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -300 0 0 {name=MCN3 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 1 {name=l141 lab=QI}
C {lab_pin.sym} 3000 -270 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2960 -300 0 0 {name=l143 lab=Q}
C {lab_pin.sym} 3000 -300 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -300 0 0 {name=MCP4 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -330 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 3260 -270 0 1 {name=l146 lab=OUT}
C {lab_pin.sym} 3220 -300 0 0 {name=l147 lab=QI}
C {lab_pin.sym} 3260 -300 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -300 0 0 {name=MCN4 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -330 0 1 {name=l149 lab=OUT}
C {lab_pin.sym} 3520 -270 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 3480 -300 0 0 {name=l151 lab=QI}
C {lab_pin.sym} 3520 -300 0 1 {name=l152 lab=VSS}
T {==================== raw-node reset ====================} -500 -50 0 0 0.3 0.3 {}
T {A raw node is cleared only while its own stage is reset
and the other stage times, so the set input holds until
the latch has settled. MO1C clears stage 1 when both
stages read as fired, a state that normal operation
never reaches.} -500 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 60 0 0 {name=MO1A L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l153 lab=O1}
C {lab_pin.sym} -380 90 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} -420 60 0 0 {name=l155 lab=QBI}
C {lab_pin.sym} -380 60 0 1 {name=l156 lab=VSS}
T {short, beats the trip
device with little charge} -460 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 60 0 0 {name=MO1B L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 30 0 1 {name=l157 lab=P1}
C {lab_pin.sym} -120 90 0 1 {name=l158 lab=O1}
C {lab_pin.sym} -160 60 0 0 {name=l159 lab=OUT}
C {lab_pin.sym} -120 60 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=MO1C L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l161 lab=P1}
C {lab_pin.sym} 140 90 0 1 {name=l162 lab=O1}
C {lab_pin.sym} 100 60 0 0 {name=l163 lab=F2}
C {lab_pin.sym} 140 60 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=MO2A L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 30 0 1 {name=l165 lab=O2}
C {lab_pin.sym} 400 90 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 360 60 0 0 {name=l167 lab=QI}
C {lab_pin.sym} 400 60 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=MO2B L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l169 lab=P2}
C {lab_pin.sym} 660 90 0 1 {name=l170 lab=O2}
C {lab_pin.sym} 620 60 0 0 {name=l171 lab=QBD}
C {lab_pin.sym} 660 60 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -1000 0 0 {name=MDR1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -1030 0 1 {name=l900 lab=VDD}
C {lab_pin.sym} 2480 -970 0 1 {name=l901 lab=F1B}
C {lab_pin.sym} 2440 -1000 0 0 {name=l902 lab=QBD}
C {lab_pin.sym} 2480 -1000 0 1 {name=l903 lab=VDD}
T {detector preset while
the stage is reset} 2400 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -680 0 0 {name=MDR2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -710 0 1 {name=l904 lab=VDD}
C {lab_pin.sym} 2480 -650 0 1 {name=l905 lab=F2B}
C {lab_pin.sym} 2440 -680 0 0 {name=l906 lab=OUT}
C {lab_pin.sym} 2480 -680 0 1 {name=l907 lab=VDD}
T {detector preset while
the stage is reset} 2400 -635 0 0 0.2 0.2 {}
