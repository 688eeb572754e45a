* ============================================================================
* swapped.spice  two units with drain and source the other way round
* ============================================================================

.subckt pair A B G VDD
X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=3 ps=30 w=4.8 l=20
X1 B G A VDD sky130_fd_pr__pfet_01v8 ad=5 pd=50 as=9 ps=90 w=4.8 l=20
C0 A VDD 1e-15
.ends pair
