* ============================================================================
* garbled_value.spice  a width that is no number
* ============================================================================

.subckt bad A G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=two l=1
.ends bad
