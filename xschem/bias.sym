v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
B 5 77.5 -12.5 82.5 -7.5 {name=NBIAS dir=out}
T {NBIAS} 75 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=PBIAS dir=out}
T {PBIAS} 75 4 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RST_N dir=in}
T {RST_N} -75 -4 0 0 0.15 0.15 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=VDD dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
T {@symname} -70 -50 0 0 0.2 0.2 {}
T {@name} -70 35 0 0 0.2 0.2 {}
