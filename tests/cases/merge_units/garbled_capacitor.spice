* ============================================================================
* garbled_capacitor.spice  a capacitor cut short
* ============================================================================

.subckt bad A G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
C0 A VSS
.ends bad
