* ============================================================================
* ring_ports.spice  copies of the rings' current switches, for DC benches
* ============================================================================
* A ring's current port does not sit at its timing node: the two series
* switches between them run as a follower, so the port sits one switch
* gate-source voltage from the switch gates (about 1.07 V at ISINK_P and
* 1.04 V at ISRC_N at tt). A DC bench that holds the mirror outputs at
* fixed voltages would bias the mirror's output devices where no ring puts
* them. These copies carry the switch sizes of ring_p and ring_n, gates on,
* so a bench holds T at the timing node's mid-swing and the port finds its
* own voltage.

* ring_p sink switches MSB1 and MSA1: nfet 0.42/1, gates at VDD
.subckt ring_p_port ISINK T VDD VSS
xmsb ISINK VDD S VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xmsa S     VDD T VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends ring_p_port

* ring_n source switches MSB1 and MSA1: pfet 1/1, gates at VSS
.subckt ring_n_port ISRC T VDD VSS
xmsb ISRC VSS S VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xmsa S    VSS T VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends ring_n_port
