v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased reference, Iref = 20 nA at tt} -420 -560 0 0 0.45 0.45 {}
C {opin.sym} -300 -400 0 0 {name=p1 lab=NBIAS}
C {opin.sym} -300 -360 0 0 {name=p2 lab=PBIAS}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=VSS}
T {PMOS diode: 27 LP units, 2590 um2 for matching} -60 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPD L=20 W=4.8 nf=1 mult=27
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=PBIAS}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=PBIAS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {regulator 0.5/80, moderate inversion fixes Iref} -60 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MREG[1:4] L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=MREG_DRAIN,reg[1:3]}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=reg[1:3],NBIAS}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=REG}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VSS}
T {NMOS diode: 9 LN units, 1190 um2 for matching} -60 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 110 0 0 {name=MND L=11 W=12 nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 20 140 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 110 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} 20 110 0 1 {name=l12 lab=VSS}
T {MREGC 5/4 at REG runs 0.13 V under the Vgs} -60 -330 0 0 0.25 0.25 {}
T {of MREG[1], leaving about 0.13 V on each} -60 -313 0 0 0.25 0.25 {}
T {at ss, 0 C and 1.62 V} -60 -296 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -230 0 0 {name=MREGC L=4 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l65 lab=PBIAS}
C {lab_pin.sym} 20 -200 0 1 {name=l66 lab=MREG_DRAIN}
C {lab_pin.sym} -20 -230 0 0 {name=l67 lab=REG}
C {lab_pin.sym} 20 -230 0 1 {name=l68 lab=VSS}
T {reference branch at Iref/9, 2/10 pair keeps COPY fast} 460 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=MCD L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 540 -370 0 1 {name=l14 lab=COPY}
C {lab_pin.sym} 500 -400 0 0 {name=l15 lab=COPY}
C {lab_pin.sym} 540 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=MREF L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 800 -370 0 1 {name=l18 lab=MREF_DRAIN}
C {lab_pin.sym} 760 -400 0 0 {name=l19 lab=COPY}
C {lab_pin.sym} 800 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 0 {name=MCOPY L=11 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -90 0 1 {name=l21 lab=MCOPY_DRAIN}
C {lab_pin.sym} 540 -30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 500 -60 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} 540 -60 0 1 {name=l24 lab=VSS}
T {regulator copy 0.5/80} 840 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -60 0 0 {name=MRG[1:4] L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 1 {name=l25 lab=REG,ref[1:3]}
C {lab_pin.sym} 800 -30 0 1 {name=l26 lab=ref[1:3],REF}
C {lab_pin.sym} 760 -60 0 0 {name=l27 lab=REG}
C {lab_pin.sym} 800 -60 0 1 {name=l28 lab=VSS}
T {1.13/20 sets Iref = 20 nA at tt} 840 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 110 0 0 {name=MRD L=20 W=1.13 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 80 0 1 {name=l29 lab=REF}
C {lab_pin.sym} 800 140 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 760 110 0 0 {name=l31 lab=REF}
C {lab_pin.sym} 800 110 0 1 {name=l32 lab=VSS}
T {MCOPYC 0.5/20 at REG puts MCOPY_DRAIN} 460 -330 0 0 0.25 0.25 {}
T {50 mV above REF, leaving 0.13 V} 460 -313 0 0 0.25 0.25 {}
T {on MCOPYC at ss, 0 C and 1.62 V} 460 -296 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -230 0 0 {name=MCOPYC L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -260 0 1 {name=l57 lab=COPY}
C {lab_pin.sym} 540 -200 0 1 {name=l58 lab=MCOPY_DRAIN}
C {lab_pin.sym} 500 -230 0 0 {name=l59 lab=REG}
C {lab_pin.sym} 540 -230 0 1 {name=l60 lab=VSS}
T {MREFC 10/1 at COPY runs 0.13 V under} 840 -330 0 0 0.25 0.25 {}
T {the Vsg of MCD, so MREF_DRAIN stays} 840 -313 0 0 0.25 0.25 {}
T {0.13 V below VDD at any supply} 840 -296 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -230 0 0 {name=MREFC L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -260 0 1 {name=l61 lab=MREF_DRAIN}
C {lab_pin.sym} 800 -200 0 1 {name=l62 lab=REG}
C {lab_pin.sym} 760 -230 0 0 {name=l63 lab=COPY}
C {lab_pin.sym} 800 -230 0 1 {name=l64 lab=VDD}
T {start-up} 1240 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MSP L=20 W=9.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1320 -370 0 1 {name=l34 lab=START}
C {lab_pin.sym} 1280 -400 0 0 {name=l35 lab=PBIAS}
C {lab_pin.sym} 1320 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -230 0 0 {name=MSN L=11 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -260 0 1 {name=l37 lab=START}
C {lab_pin.sym} 1320 -200 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1280 -230 0 0 {name=l39 lab=NBIAS}
C {lab_pin.sym} 1320 -230 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -230 0 0 {name=CSTART model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -260 0 0 {name=l41 lab=START}
C {lab_pin.sym} 1560 -200 0 0 {name=l42 lab=VSS}
T {0.2 pF} 1580 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -230 0 0 {name=MKP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -260 0 1 {name=l43 lab=PBIAS}
C {lab_pin.sym} 1840 -200 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1800 -230 0 0 {name=l45 lab=START}
C {lab_pin.sym} 1840 -230 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -400 0 0 {name=MSK L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2100 -370 0 1 {name=l48 lab=KICK}
C {lab_pin.sym} 2060 -400 0 0 {name=l49 lab=COPY}
C {lab_pin.sym} 2100 -400 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 -230 0 0 {name=CKICK model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2140 -260 0 0 {name=l51 lab=KICK}
C {lab_pin.sym} 2140 -200 0 0 {name=l52 lab=VSS}
T {0.13 pF} 2160 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -400 0 0 {name=MKG L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -430 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2360 -370 0 1 {name=l54 lab=REG}
C {lab_pin.sym} 2320 -400 0 0 {name=l55 lab=KICK}
C {lab_pin.sym} 2360 -400 0 1 {name=l56 lab=VDD}
T {START and KICK sit at 0 V after the supply ramp.} 1240 -120 0 0 0.25 0.25 {}
T {MKP pulls PBIAS down until MSP (2/27 of the PMOS diode)} 1240 -95 0 0 0.25 0.25 {}
T {outweighs MSN (1/27 of the NMOS diode), then START rises.} 1240 -70 0 0 0.25 0.25 {}
T {MKG lifts REG until the reference branch charges KICK.} 1240 -45 0 0 0.25 0.25 {}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=RST_N}
T {re-arm on reset} 1240 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 120 0 0 {name=MARP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l_MARP_s lab=VDD}
C {lab_pin.sym} 1320 150 0 1 {name=l_MARP_d lab=ARM_DRIVE}
C {lab_pin.sym} 1280 120 0 0 {name=l_MARP_g lab=RST_N}
C {lab_pin.sym} 1320 120 0 1 {name=l_MARP_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MARN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l_MARN_d lab=ARM_DRIVE}
C {lab_pin.sym} 1320 290 0 1 {name=l_MARN_s lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l_MARN_g lab=RST_N}
C {lab_pin.sym} 1320 260 0 1 {name=l_MARN_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 190 0 0 {name=CARM model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 160 0 0 {name=l_carm_t lab=ARM}
C {lab_pin.sym} 1560 220 0 0 {name=l_carm_b lab=ARM_DRIVE}
C {sky130_fd_pr/nfet_01v8.sym} 1820 190 0 0 {name=MARD L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 160 0 1 {name=l_MARD_d lab=ARM}
C {lab_pin.sym} 1840 220 0 1 {name=l_MARD_s lab=VSS}
C {lab_pin.sym} 1800 190 0 0 {name=l_MARD_g lab=VDD}
C {lab_pin.sym} 1840 190 0 1 {name=l_MARD_b lab=VSS}
T {weak ARM discharge; W = 0.5, as the
W = 0.42, L = 20 bin fails at ss} 1760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 190 0 0 {name=MAS L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 160 0 1 {name=l_MAS_d lab=START}
C {lab_pin.sym} 2100 220 0 1 {name=l_MAS_s lab=VSS}
C {lab_pin.sym} 2060 190 0 0 {name=l_MAS_g lab=ARM}
C {lab_pin.sym} 2100 190 0 1 {name=l_MAS_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 190 0 0 {name=MAK L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 160 0 1 {name=l_MAK_d lab=KICK}
C {lab_pin.sym} 2360 220 0 1 {name=l_MAK_s lab=VSS}
C {lab_pin.sym} 2320 190 0 0 {name=l_MAK_g lab=ARM}
C {lab_pin.sym} 2360 190 0 1 {name=l_MAK_b lab=VSS}
T {A falling RST_N couples a pulse of about 0.2 us onto ARM through CARM} 1240 320 0 0 0.25 0.25 {}
T {(0.1 pF, discharged by MARD), which empties START and KICK, so a} 1240 345 0 0 0.25 0.25 {}
T {generator left at zero current by a supply dip starts again.} 1240 370 0 0 0.25 0.25 {}
