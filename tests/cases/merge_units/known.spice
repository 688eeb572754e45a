* ============================================================================
* known.spice  known answer, three units of one leg and one lone device
* ============================================================================

.subckt leg IN OUT VDD VSS
X0 out gate VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=1
X1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 out gate VSS VSS sky130_fd_pr__nfet_01v8 ad=3 pd=5 as=4 ps=6 w=2 l=1
X3 out gate VSS VSS sky130_fd_pr__nfet_01v8 ad=5 pd=7 as=6 ps=8 w=2 l=1
C0 out VSS 1.5e-15
C1 IN out 2.5e-16
.ends leg
