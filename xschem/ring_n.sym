v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {========================================
ring_n.sym  N-type thyristor ring symbol
========================================} -60 -110 0 0 0.15 0.15 {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ISRC dir=inout}
T {ISRC} -55 -16 0 0 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=OUT dir=out}
T {OUT} 25 -16 0 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} -10 -35 0 0 0.15 0.15 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {VSS} -10 22 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
