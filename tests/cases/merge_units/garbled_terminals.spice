* ============================================================================
* garbled_terminals.spice  a transistor that lost its bulk terminal
* ============================================================================

.subckt bad A G VSS
X0 A G VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends bad
