* livetherm model block run: mirror output noise
* ============================================================================
* model_noise.sp  noise of the ring currents' difference at code 16
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ring_ports.spice

* Device under test, normal state at code 16
vdd      VDD      0  {vdd}
xmir     NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP ISINK_P ISRC_N VDD 0 mirror
vtrim4   TRIM4    0  {vdd}
vtrim3   TRIM3    0  0
vtrim2   TRIM2    0  0
vtrim1   TRIM1    0  0
vtrim0   TRIM0    0  0
vswap    SWAP     0  0
vchop    CHOP     0  0

* Reference diodes
* The generator's output diodes on noiseless currents equal to this
* corner's IREFN, since a DC solution of the self-biased generator can land
* in its zero state. The generator's own noise is left out. It does not
* cancel between the legs, and it adds to the figure of this run.
iref_n   VDD      NBIAS  dc @CURRENT@ ac 1
iref_p   PBIAS    0      @CURRENT@
xdn      NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 L=11 W=12 nf=1 mult=9 m=9
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xdp      PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=4.8 nf=1 mult=27 m=27
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* Ring inputs, and each output current as a voltage (1 V per A)
xport_p  ISINK_P  T_P  VDD 0 ring_p_port
xport_n  ISRC_N   T_N  VDD 0 ring_n_port
vsink    T_P      0  {vdd-0.35}
vsrc     T_N      0  0.25
hsink    SINK_OUT 0  vsink 1
hsrc     SRC_OUT  0  vsrc 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The default gmin lets the operating point converge, and its picoampere
* leakage does not change the noise. The output is the difference of the
* two ring currents, so noise that both legs share cancels as it does in
* the ratio.
option method=gear reltol=1e-5 abstol=1e-15 itl1=5000
noise v(SRC_OUT, SINK_OUT) iref_n dec 5 0.01 10k
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
