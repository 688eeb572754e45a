v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=NBIAS dir=in}
T {NBIAS} -75 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=PBIAS dir=in}
T {PBIAS} -75 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=TRIM4 dir=in}
T {TRIM4} -75 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TRIM3 dir=in}
T {TRIM3} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIM2 dir=in}
T {TRIM2} -75 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM1 dir=in}
T {TRIM1} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM0 dir=in}
T {TRIM0} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SWAP dir=in}
T {SWAP} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CHOP dir=in}
T {CHOP} -75 54 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=ISINK_P dir=inout}
T {ISINK_P} 75 -106 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=ISRC_N dir=inout}
T {ISRC_N} 75 -86 0 1 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -70 -140 0 0 0.2 0.2 {}
T {@name} -70 125 0 0 0.2 0.2 {}
