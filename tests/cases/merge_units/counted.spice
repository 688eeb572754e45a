* ============================================================================
* counted.spice  units that already carry a count, and suffixed values
* ============================================================================

.subckt counted D G S VDD
X0 D G S VDD sky130_fd_pr__pfet_01v8 ad=1.392 pd=10.18 as=1.392 ps=10.18 w=4.8 l=20 m=2
X1 D G S VDD sky130_fd_pr__pfet_01v8 ad=4.176 pd=0.03054k as=4.176 ps=30540m w=4.8 l=20 mult=1 m=1
.ends counted
