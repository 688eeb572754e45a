v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror bank, trim and steering} -420 -760 0 0 0.45 0.45 {}
C {ipin.sym} -300 -640 0 0 {name=p1 lab=NBIAS}
C {ipin.sym} -300 -600 0 0 {name=p2 lab=PBIAS}
C {ipin.sym} -300 -560 0 0 {name=p3 lab=TRIM4}
C {ipin.sym} -300 -520 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -300 -480 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -300 -440 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -300 -400 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} -300 -360 0 0 {name=p8 lab=SWAP}
C {ipin.sym} -300 -320 0 0 {name=p9 lab=CHOP}
C {iopin.sym} -300 -280 0 0 {name=p10 lab=ISINK_P}
C {iopin.sym} -300 -240 0 0 {name=p11 lab=ISRC_N}
C {iopin.sym} -300 -200 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=VSS}
T {control complements, 1/1} -580 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 400 0 0 {name=MITRIM4P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 370 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -500 430 0 1 {name=l2 lab=TRIM4_B}
C {lab_pin.sym} -540 400 0 0 {name=l3 lab=TRIM4}
C {lab_pin.sym} -500 400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -520 480 0 0 {name=MITRIM4N L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 450 0 1 {name=l5 lab=TRIM4_B}
C {lab_pin.sym} -500 510 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -540 480 0 0 {name=l7 lab=TRIM4}
C {lab_pin.sym} -500 480 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -520 580 0 0 {name=MITRIM3P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 550 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -500 610 0 1 {name=l10 lab=TRIM3_B}
C {lab_pin.sym} -540 580 0 0 {name=l11 lab=TRIM3}
C {lab_pin.sym} -500 580 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -520 660 0 0 {name=MITRIM3N L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 630 0 1 {name=l13 lab=TRIM3_B}
C {lab_pin.sym} -500 690 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -540 660 0 0 {name=l15 lab=TRIM3}
C {lab_pin.sym} -500 660 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -520 760 0 0 {name=MITRIM2P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 730 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -500 790 0 1 {name=l18 lab=TRIM2_B}
C {lab_pin.sym} -540 760 0 0 {name=l19 lab=TRIM2}
C {lab_pin.sym} -500 760 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -520 840 0 0 {name=MITRIM2N L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 810 0 1 {name=l21 lab=TRIM2_B}
C {lab_pin.sym} -500 870 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -540 840 0 0 {name=l23 lab=TRIM2}
C {lab_pin.sym} -500 840 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -520 940 0 0 {name=MITRIM1P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 910 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -500 970 0 1 {name=l26 lab=TRIM1_B}
C {lab_pin.sym} -540 940 0 0 {name=l27 lab=TRIM1}
C {lab_pin.sym} -500 940 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -520 1020 0 0 {name=MITRIM1N L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 990 0 1 {name=l29 lab=TRIM1_B}
C {lab_pin.sym} -500 1050 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -540 1020 0 0 {name=l31 lab=TRIM1}
C {lab_pin.sym} -500 1020 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -520 1120 0 0 {name=MITRIM0P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 1090 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -500 1150 0 1 {name=l34 lab=TRIM0_B}
C {lab_pin.sym} -540 1120 0 0 {name=l35 lab=TRIM0}
C {lab_pin.sym} -500 1120 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -520 1200 0 0 {name=MITRIM0N L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 1170 0 1 {name=l37 lab=TRIM0_B}
C {lab_pin.sym} -500 1230 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -540 1200 0 0 {name=l39 lab=TRIM0}
C {lab_pin.sym} -500 1200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -520 1300 0 0 {name=MISWAPP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 1270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -500 1330 0 1 {name=l42 lab=SWAP_B}
C {lab_pin.sym} -540 1300 0 0 {name=l43 lab=SWAP}
C {lab_pin.sym} -500 1300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -520 1380 0 0 {name=MISWAPN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 1350 0 1 {name=l45 lab=SWAP_B}
C {lab_pin.sym} -500 1410 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -540 1380 0 0 {name=l47 lab=SWAP}
C {lab_pin.sym} -500 1380 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -520 1480 0 0 {name=MICHOPP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 1450 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -500 1510 0 1 {name=l50 lab=CHOP_B}
C {lab_pin.sym} -540 1480 0 0 {name=l51 lab=CHOP}
C {lab_pin.sym} -500 1480 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -520 1560 0 0 {name=MICHOPN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 1530 0 1 {name=l53 lab=CHOP_B}
C {lab_pin.sym} -500 1590 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -540 1560 0 0 {name=l55 lab=CHOP}
C {lab_pin.sym} -500 1560 0 1 {name=l56 lab=VSS}
T {LN leg: 9 units, equal to the NMOS diode} -60 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MLN[1:9] L=11 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l57 lab=LN_DRAIN}
C {lab_pin.sym} 20 -370 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l59 lab=NBIAS}
C {lab_pin.sym} 20 -400 0 1 {name=l60 lab=VSS}
T {LN cascode 9 x 2.2/8, long so LN_DRAIN moves under 3 mV} -60 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MLNC[1:9] L=8 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l61 lab=LN_CAS}
C {lab_pin.sym} 20 -530 0 1 {name=l62 lab=LN_DRAIN}
C {lab_pin.sym} -20 -560 0 0 {name=l63 lab=NCAS}
C {lab_pin.sym} 20 -560 0 1 {name=l64 lab=VSS}
T {replica at Iref/9 puts LN_DRAIN at NBIAS} 200 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -620 0 0 {name=MNCS[1:3] L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -650 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 280 -590 0 1 {name=l66 lab=NCAS}
C {lab_pin.sym} 240 -620 0 0 {name=l67 lab=PBIAS}
C {lab_pin.sym} 280 -620 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -500 0 0 {name=MNCR L=8 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -530 0 1 {name=l69 lab=NCAS}
C {lab_pin.sym} 280 -470 0 1 {name=l70 lab=NCAS_REF}
C {lab_pin.sym} 240 -500 0 0 {name=l71 lab=NCAS}
C {lab_pin.sym} 280 -500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -400 0 0 {name=MNCU L=11 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -430 0 1 {name=l73 lab=NCAS_REF}
C {lab_pin.sym} 280 -370 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 240 -400 0 0 {name=l75 lab=NCAS_REF}
C {lab_pin.sym} 280 -400 0 1 {name=l76 lab=VSS}
T {LP base: 26 units, 27 with weight 16} 720 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -620 0 0 {name=MLP[1:26] L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -650 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 800 -590 0 1 {name=l78 lab=LP_DRAIN}
C {lab_pin.sym} 760 -620 0 0 {name=l79 lab=PBIAS}
C {lab_pin.sym} 800 -620 0 1 {name=l80 lab=VDD}
T {LP cascode 4/2} 720 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -480 0 0 {name=MLPC L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -510 0 1 {name=l81 lab=LP_DRAIN}
C {lab_pin.sym} 800 -450 0 1 {name=l82 lab=LP_CAS}
C {lab_pin.sym} 760 -480 0 0 {name=l83 lab=PCAS}
C {lab_pin.sym} 800 -480 0 1 {name=l84 lab=VDD}
T {PCAS: two 20/2 diodes at Iref/9} 980 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=MPCS L=11 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l85 lab=PCAS}
C {lab_pin.sym} 1060 -370 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1020 -400 0 0 {name=l87 lab=NBIAS}
C {lab_pin.sym} 1060 -400 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -620 0 0 {name=MPCA L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -650 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1060 -590 0 1 {name=l90 lab=PCAS_MID}
C {lab_pin.sym} 1020 -620 0 0 {name=l91 lab=PCAS_MID}
C {lab_pin.sym} 1060 -620 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -520 0 0 {name=MPCB L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -550 0 1 {name=l93 lab=PCAS_MID}
C {lab_pin.sym} 1060 -490 0 1 {name=l94 lab=PCAS}
C {lab_pin.sym} 1020 -520 0 0 {name=l95 lab=PCAS}
C {lab_pin.sym} 1060 -520 0 1 {name=l96 lab=VDD}
T {trim: weight 16 is one unit, weights 8 to 1 split a second unit in sixteenths} 1500 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -620 0 0 {name=MW4 L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -650 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1580 -590 0 1 {name=l98 lab=WEIGHT4}
C {lab_pin.sym} 1540 -620 0 0 {name=l99 lab=PBIAS}
C {lab_pin.sym} 1580 -620 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -620 0 0 {name=MWS L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -650 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1840 -590 0 1 {name=l102 lab=SPLIT}
C {lab_pin.sym} 1800 -620 0 0 {name=l103 lab=PBIAS}
C {lab_pin.sym} 1840 -620 0 1 {name=l104 lab=VDD}
T {splitters 2/5 at PBIAS hold SPLIT 0.15 V below VDD} 1880 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -480 0 0 {name=MSP3[1:8] L=5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -510 0 1 {name=l105 lab=SPLIT}
C {lab_pin.sym} 1840 -450 0 1 {name=l106 lab=WEIGHT3}
C {lab_pin.sym} 1800 -480 0 0 {name=l107 lab=PBIAS}
C {lab_pin.sym} 1840 -480 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -480 0 0 {name=MSP2[1:4] L=5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -510 0 1 {name=l109 lab=SPLIT}
C {lab_pin.sym} 2100 -450 0 1 {name=l110 lab=WEIGHT2}
C {lab_pin.sym} 2060 -480 0 0 {name=l111 lab=PBIAS}
C {lab_pin.sym} 2100 -480 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -480 0 0 {name=MSP1[1:2] L=5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -510 0 1 {name=l113 lab=SPLIT}
C {lab_pin.sym} 2360 -450 0 1 {name=l114 lab=WEIGHT1}
C {lab_pin.sym} 2320 -480 0 0 {name=l115 lab=PBIAS}
C {lab_pin.sym} 2360 -480 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -480 0 0 {name=MSP0 L=5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -510 0 1 {name=l117 lab=SPLIT}
C {lab_pin.sym} 2620 -450 0 1 {name=l118 lab=WEIGHT0}
C {lab_pin.sym} 2580 -480 0 0 {name=l119 lab=PBIAS}
C {lab_pin.sym} 2620 -480 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -480 0 0 {name=MSPD L=5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -510 0 1 {name=l121 lab=SPLIT}
C {lab_pin.sym} 2880 -450 0 1 {name=l122 lab=DUMP}
C {lab_pin.sym} 2840 -480 0 0 {name=l123 lab=PBIAS}
C {lab_pin.sym} 2880 -480 0 1 {name=l124 lab=VDD}
T {each weight goes to LP_DRAIN or DUMP, 1.5/2 leaks far below the 46 pA step} 1500 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 0 {name=MON4 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l125 lab=WEIGHT4}
C {lab_pin.sym} 1580 -270 0 1 {name=l126 lab=LP_DRAIN}
C {lab_pin.sym} 1540 -300 0 0 {name=l127 lab=TRIM4_B}
C {lab_pin.sym} 1580 -300 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -160 0 0 {name=MDU4 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -190 0 1 {name=l129 lab=WEIGHT4}
C {lab_pin.sym} 1580 -130 0 1 {name=l130 lab=DUMP}
C {lab_pin.sym} 1540 -160 0 0 {name=l131 lab=TRIM4}
C {lab_pin.sym} 1580 -160 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -300 0 0 {name=MON3 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -330 0 1 {name=l133 lab=WEIGHT3}
C {lab_pin.sym} 1840 -270 0 1 {name=l134 lab=LP_DRAIN}
C {lab_pin.sym} 1800 -300 0 0 {name=l135 lab=TRIM3_B}
C {lab_pin.sym} 1840 -300 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -160 0 0 {name=MDU3 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -190 0 1 {name=l137 lab=WEIGHT3}
C {lab_pin.sym} 1840 -130 0 1 {name=l138 lab=DUMP}
C {lab_pin.sym} 1800 -160 0 0 {name=l139 lab=TRIM3}
C {lab_pin.sym} 1840 -160 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -300 0 0 {name=MON2 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l141 lab=WEIGHT2}
C {lab_pin.sym} 2100 -270 0 1 {name=l142 lab=LP_DRAIN}
C {lab_pin.sym} 2060 -300 0 0 {name=l143 lab=TRIM2_B}
C {lab_pin.sym} 2100 -300 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -160 0 0 {name=MDU2 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -190 0 1 {name=l145 lab=WEIGHT2}
C {lab_pin.sym} 2100 -130 0 1 {name=l146 lab=DUMP}
C {lab_pin.sym} 2060 -160 0 0 {name=l147 lab=TRIM2}
C {lab_pin.sym} 2100 -160 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -300 0 0 {name=MON1 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -330 0 1 {name=l149 lab=WEIGHT1}
C {lab_pin.sym} 2360 -270 0 1 {name=l150 lab=LP_DRAIN}
C {lab_pin.sym} 2320 -300 0 0 {name=l151 lab=TRIM1_B}
C {lab_pin.sym} 2360 -300 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -160 0 0 {name=MDU1 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -190 0 1 {name=l153 lab=WEIGHT1}
C {lab_pin.sym} 2360 -130 0 1 {name=l154 lab=DUMP}
C {lab_pin.sym} 2320 -160 0 0 {name=l155 lab=TRIM1}
C {lab_pin.sym} 2360 -160 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MON0 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l157 lab=WEIGHT0}
C {lab_pin.sym} 2620 -270 0 1 {name=l158 lab=LP_DRAIN}
C {lab_pin.sym} 2580 -300 0 0 {name=l159 lab=TRIM0_B}
C {lab_pin.sym} 2620 -300 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -160 0 0 {name=MDU0 L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -190 0 1 {name=l161 lab=WEIGHT0}
C {lab_pin.sym} 2620 -130 0 1 {name=l162 lab=DUMP}
C {lab_pin.sym} 2580 -160 0 0 {name=l163 lab=TRIM0}
C {lab_pin.sym} 2620 -160 0 1 {name=l164 lab=VDD}
T {Iref/9 bleed and 1.5/2 follower} 2800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -300 0 0 {name=MDB L=20 W=14.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -330 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 2880 -270 0 1 {name=l166 lab=DUMP}
C {lab_pin.sym} 2840 -300 0 0 {name=l167 lab=PBIAS}
C {lab_pin.sym} 2880 -300 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -160 0 0 {name=MDF L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -190 0 1 {name=l169 lab=DUMP}
C {lab_pin.sym} 2880 -130 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 2840 -160 0 0 {name=l171 lab=PCAS}
C {lab_pin.sym} 2880 -160 0 1 {name=l172 lab=VDD}
T {steering 1/1, transmission gate where the node sits mid-rail} -60 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MLPNN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l173 lab=LP_CAS}
C {lab_pin.sym} 20 30 0 1 {name=l174 lab=FINAL_N}
C {lab_pin.sym} -20 0 0 0 {name=l175 lab=SWAP_B}
C {lab_pin.sym} 20 0 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MLPNP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l177 lab=FINAL_N}
C {lab_pin.sym} 280 30 0 1 {name=l178 lab=LP_CAS}
C {lab_pin.sym} 240 0 0 0 {name=l179 lab=SWAP}
C {lab_pin.sym} 280 0 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MLPS L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l181 lab=LP_CAS}
C {lab_pin.sym} 540 30 0 1 {name=l182 lab=NTURN_GATE}
C {lab_pin.sym} 500 0 0 0 {name=l183 lab=SWAP}
C {lab_pin.sym} 540 0 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MLNN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l185 lab=FINAL_P}
C {lab_pin.sym} 800 30 0 1 {name=l186 lab=LN_CAS}
C {lab_pin.sym} 760 0 0 0 {name=l187 lab=SWAP_B}
C {lab_pin.sym} 800 0 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MLNS L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l189 lab=LN_S}
C {lab_pin.sym} 1060 30 0 1 {name=l190 lab=LN_CAS}
C {lab_pin.sym} 1020 0 0 0 {name=l191 lab=SWAP}
C {lab_pin.sym} 1060 0 0 1 {name=l192 lab=VSS}
T {NMOS turnaround 4.8/20: Vgs 0.15 V above NBIAS leaves room for the LN cascode} -60 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNTA L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l193 lab=NTURN_A}
C {lab_pin.sym} 20 430 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l195 lab=NTURN_GATE}
C {lab_pin.sym} 20 400 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNTB L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l197 lab=NTURN_B}
C {lab_pin.sym} 280 430 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l199 lab=NTURN_GATE}
C {lab_pin.sym} 280 400 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MNGA L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l201 lab=NTURN_DIN}
C {lab_pin.sym} 540 270 0 1 {name=l202 lab=NTURN_A}
C {lab_pin.sym} 500 240 0 0 {name=l203 lab=CHOP_B}
C {lab_pin.sym} 540 240 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=MNGB L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l205 lab=NTURN_DIN}
C {lab_pin.sym} 800 270 0 1 {name=l206 lab=NTURN_B}
C {lab_pin.sym} 760 240 0 0 {name=l207 lab=CHOP}
C {lab_pin.sym} 800 240 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNOA L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l209 lab=NTURN_OUT}
C {lab_pin.sym} 540 430 0 1 {name=l210 lab=NTURN_A}
C {lab_pin.sym} 500 400 0 0 {name=l211 lab=CHOP}
C {lab_pin.sym} 540 400 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MNOB L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l213 lab=NTURN_OUT}
C {lab_pin.sym} 800 430 0 1 {name=l214 lab=NTURN_B}
C {lab_pin.sym} 760 400 0 0 {name=l215 lab=CHOP_B}
C {lab_pin.sym} 800 400 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MNTO L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l217 lab=FINAL_P}
C {lab_pin.sym} 1060 270 0 1 {name=l218 lab=NTURN_CO}
C {lab_pin.sym} 1020 240 0 0 {name=l219 lab=SWAP}
C {lab_pin.sym} 1060 240 0 1 {name=l220 lab=VSS}
T {clamps 0.5/4 park the idle} 1100 340 0 0 0.25 0.25 {}
T {turnarounds at the rails} 1100 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNCG L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l221 lab=NTURN_GATE}
C {lab_pin.sym} 1320 430 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l223 lab=SWAP_B}
C {lab_pin.sym} 1320 400 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MNCO L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l225 lab=NTURN_CO}
C {lab_pin.sym} 1580 430 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1540 400 0 0 {name=l227 lab=SWAP_B}
C {lab_pin.sym} 1580 400 0 1 {name=l228 lab=VSS}
T {PMOS turnaround: 9 units a side, one unit in the FINAL_N replica} -60 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPTA[1:9] L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=l230 lab=PTURN_A}
C {lab_pin.sym} -20 640 0 0 {name=l231 lab=PTURN_GATE}
C {lab_pin.sym} 20 640 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=MPTB[1:9] L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 280 670 0 1 {name=l234 lab=PTURN_B}
C {lab_pin.sym} 240 640 0 0 {name=l235 lab=PTURN_GATE}
C {lab_pin.sym} 280 640 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MPGAN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l237 lab=PTURN_A}
C {lab_pin.sym} 540 670 0 1 {name=l238 lab=PTURN_DIN}
C {lab_pin.sym} 500 640 0 0 {name=l239 lab=CHOP_B}
C {lab_pin.sym} 540 640 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MPGAP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l241 lab=PTURN_DIN}
C {lab_pin.sym} 540 830 0 1 {name=l242 lab=PTURN_A}
C {lab_pin.sym} 500 800 0 0 {name=l243 lab=CHOP}
C {lab_pin.sym} 540 800 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=MPGBN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l245 lab=PTURN_B}
C {lab_pin.sym} 800 670 0 1 {name=l246 lab=PTURN_DIN}
C {lab_pin.sym} 760 640 0 0 {name=l247 lab=CHOP}
C {lab_pin.sym} 800 640 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MPGBP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l249 lab=PTURN_DIN}
C {lab_pin.sym} 800 830 0 1 {name=l250 lab=PTURN_B}
C {lab_pin.sym} 760 800 0 0 {name=l251 lab=CHOP_B}
C {lab_pin.sym} 800 800 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MPOAN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l253 lab=PTURN_A}
C {lab_pin.sym} 1060 670 0 1 {name=l254 lab=PTURN_OUT}
C {lab_pin.sym} 1020 640 0 0 {name=l255 lab=CHOP}
C {lab_pin.sym} 1060 640 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MPOAP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l257 lab=PTURN_OUT}
C {lab_pin.sym} 1060 830 0 1 {name=l258 lab=PTURN_A}
C {lab_pin.sym} 1020 800 0 0 {name=l259 lab=CHOP_B}
C {lab_pin.sym} 1060 800 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MPOBN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l261 lab=PTURN_B}
C {lab_pin.sym} 1320 670 0 1 {name=l262 lab=PTURN_OUT}
C {lab_pin.sym} 1280 640 0 0 {name=l263 lab=CHOP_B}
C {lab_pin.sym} 1320 640 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPOBP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l265 lab=PTURN_OUT}
C {lab_pin.sym} 1320 830 0 1 {name=l266 lab=PTURN_B}
C {lab_pin.sym} 1280 800 0 0 {name=l267 lab=CHOP}
C {lab_pin.sym} 1320 800 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=MPTON L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l269 lab=PTURN_CO}
C {lab_pin.sym} 1580 670 0 1 {name=l270 lab=FINAL_N}
C {lab_pin.sym} 1540 640 0 0 {name=l271 lab=SWAP}
C {lab_pin.sym} 1580 640 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MPTOP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l273 lab=FINAL_N}
C {lab_pin.sym} 1580 830 0 1 {name=l274 lab=PTURN_CO}
C {lab_pin.sym} 1540 800 0 0 {name=l275 lab=SWAP_B}
C {lab_pin.sym} 1580 800 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 640 0 0 {name=MPCG L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 610 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 1840 670 0 1 {name=l278 lab=PTURN_GATE}
C {lab_pin.sym} 1800 640 0 0 {name=l279 lab=SWAP}
C {lab_pin.sym} 1840 640 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 640 0 0 {name=MPCO L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 2100 670 0 1 {name=l282 lab=PTURN_CO}
C {lab_pin.sym} 2060 640 0 0 {name=l283 lab=SWAP}
C {lab_pin.sym} 2100 640 0 1 {name=l284 lab=VDD}
T {final cascodes: small drains on the timing nodes, MFN body at FINAL_N} 2020 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MFP L=2 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l285 lab=ISINK_P}
C {lab_pin.sym} 2100 30 0 1 {name=l286 lab=FINAL_P}
C {lab_pin.sym} 2060 0 0 0 {name=l287 lab=NCAS_FINAL}
C {lab_pin.sym} 2100 0 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=MFN[1:9] L=2 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l289 lab=FINAL_N}
C {lab_pin.sym} 2360 30 0 1 {name=l290 lab=ISRC_N}
C {lab_pin.sym} 2320 0 0 0 {name=l291 lab=PCAS_FINAL}
C {lab_pin.sym} 2360 0 0 1 {name=l292 lab=FINAL_N}
T {gate replicas at Iref/9 put FINAL_P at the NMOS diode voltage;} 2020 120 0 0 0.25 0.25 {}
T {FINAL_N follows the ring_n port, so only headroom matters} 2020 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -40 0 0 {name=MFPS L=20 W=14.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 2620 -10 0 1 {name=l294 lab=NCAS_FINAL}
C {lab_pin.sym} 2580 -40 0 0 {name=l295 lab=PBIAS}
C {lab_pin.sym} 2620 -40 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 80 0 0 {name=MFPR L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 50 0 1 {name=l297 lab=NCAS_FINAL}
C {lab_pin.sym} 2620 110 0 1 {name=l298 lab=NFINAL_REF}
C {lab_pin.sym} 2580 80 0 0 {name=l299 lab=NCAS_FINAL}
C {lab_pin.sym} 2620 80 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MFPT L=20 W=0.53 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l301 lab=NFINAL_REF}
C {lab_pin.sym} 2620 230 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 2580 200 0 0 {name=l303 lab=NFINAL_REF}
C {lab_pin.sym} 2620 200 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -40 0 0 {name=MFNT L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -70 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 2880 -10 0 1 {name=l306 lab=PFINAL_REF}
C {lab_pin.sym} 2840 -40 0 0 {name=l307 lab=PFINAL_REF}
C {lab_pin.sym} 2880 -40 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 80 0 0 {name=MFNR L=2 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 50 0 1 {name=l309 lab=PFINAL_REF}
C {lab_pin.sym} 2880 110 0 1 {name=l310 lab=PCAS_FINAL}
C {lab_pin.sym} 2840 80 0 0 {name=l311 lab=PCAS_FINAL}
C {lab_pin.sym} 2880 80 0 1 {name=l312 lab=PFINAL_REF}
C {sky130_fd_pr/nfet_01v8.sym} 2860 200 0 0 {name=MFNS L=11 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 170 0 1 {name=l313 lab=PCAS_FINAL}
C {lab_pin.sym} 2880 230 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 2840 200 0 0 {name=l315 lab=NBIAS}
C {lab_pin.sym} 2880 200 0 1 {name=l316 lab=VSS}
T {turnaround cascodes: each turnaround sees the same drain voltage on its} 3200 -180 0 0 0.3 0.3 {}
T {diode side and its output side, whatever the ring port voltage} 3200 -150 0 0 0.3 0.3 {}
T {9 x 2.2/2 as MFN; hold PTURN_DIN and PTURN_OUT} 3200 -110 0 0 0.25 0.25 {}
T {0.15 V below VDD on both sides} 3200 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -20 0 0 {name=MPCI[1:9] L=2 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -50 0 1 {name=l500 lab=PTURN_DIN}
C {lab_pin.sym} 3260 10 0 1 {name=l501 lab=PTURN_GATE}
C {lab_pin.sym} 3220 -20 0 0 {name=l502 lab=PCT}
C {lab_pin.sym} 3260 -20 0 1 {name=l503 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -20 0 0 {name=MPCC[1:9] L=2 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -50 0 1 {name=l504 lab=PTURN_OUT}
C {lab_pin.sym} 3520 10 0 1 {name=l505 lab=PTURN_CO}
C {lab_pin.sym} 3480 -20 0 0 {name=l506 lab=PCT}
C {lab_pin.sym} 3520 -20 0 1 {name=l507 lab=VDD}
T {PCT: 1/20 diode in moderate inversion at 3 x Iref/9} 3760 -110 0 0 0.25 0.25 {}
T {puts PTURN_DIN 0.15 to 0.17 V below VDD (tt, ss, ff)} 3760 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -20 0 0 {name=MCTR L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -50 0 1 {name=l508 lab=VDD}
C {lab_pin.sym} 3820 10 0 1 {name=l509 lab=PCT}
C {lab_pin.sym} 3780 -20 0 0 {name=l510 lab=PCT}
C {lab_pin.sym} 3820 -20 0 1 {name=l511 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MCTS[1:3] L=11 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 70 0 1 {name=l512 lab=PCT}
C {lab_pin.sym} 3820 130 0 1 {name=l513 lab=VSS}
C {lab_pin.sym} 3780 100 0 0 {name=l514 lab=NBIAS}
C {lab_pin.sym} 3820 100 0 1 {name=l515 lab=VSS}
T {9/2 as MFP; hold NTURN_DIN and NTURN_OUT} 3200 230 0 0 0.25 0.25 {}
T {0.15 V above VSS on both sides} 3200 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 320 0 0 {name=MNCI L=2 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 290 0 1 {name=l516 lab=NTURN_GATE}
C {lab_pin.sym} 3260 350 0 1 {name=l517 lab=NTURN_DIN}
C {lab_pin.sym} 3220 320 0 0 {name=l518 lab=NCT}
C {lab_pin.sym} 3260 320 0 1 {name=l519 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MNCC L=2 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 290 0 1 {name=l520 lab=NTURN_CO}
C {lab_pin.sym} 3520 350 0 1 {name=l521 lab=NTURN_OUT}
C {lab_pin.sym} 3480 320 0 0 {name=l522 lab=NCT}
C {lab_pin.sym} 3520 320 0 1 {name=l523 lab=VSS}
T {NCT: 0.5/20 diode at 18 LP units (0.5/20 is the narrowest} 3760 230 0 0 0.25 0.25 {}
T {bin whose model loads at ss), 0.15 V above a 9/2 unit} 3760 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 440 0 0 {name=MNCTR L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 410 0 1 {name=l524 lab=NCT}
C {lab_pin.sym} 3820 470 0 1 {name=l525 lab=VSS}
C {lab_pin.sym} 3780 440 0 0 {name=l526 lab=NCT}
C {lab_pin.sym} 3820 440 0 1 {name=l527 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 320 0 0 {name=MNCTS[1:18] L=20 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 290 0 1 {name=l528 lab=VDD}
C {lab_pin.sym} 3820 350 0 1 {name=l529 lab=NCT}
C {lab_pin.sym} 3780 320 0 0 {name=l530 lab=PBIAS}
C {lab_pin.sym} 3820 320 0 1 {name=l531 lab=VDD}
T {LN cascode in the swapped path: 9/2 at NCAS_FINAL, as MFP, so LN_CAS} 3200 580 0 0 0.25 0.25 {}
T {sits at FINAL_P in both states (the LN units move 12%/V with drain)} 3200 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 680 0 0 {name=MCN L=2 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 650 0 1 {name=l532 lab=PTURN_GATE}
C {lab_pin.sym} 3260 710 0 1 {name=l533 lab=LN_S}
C {lab_pin.sym} 3220 680 0 0 {name=l534 lab=NCAS_FINAL}
C {lab_pin.sym} 3260 680 0 1 {name=l535 lab=VSS}
