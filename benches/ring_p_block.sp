ring_p block bench
* ============================================================================
* ring_p_block.sp  ring P alone on a cascoded bench sink
* ============================================================================

vdd     vdd     0       pwl(0 0 10u {vdd})

* ----------------------------------------------------------------------------
* Bench sink, a copy of the mirror's final cascode MFP
* ----------------------------------------------------------------------------
* The reference steps from 20 to 25 nA at 1.6 ms, so that the figures give
* the period's law in the current as well as the settled period.
iref    vdd     nb      pwl(0 20n 1600u 20n 1610u 25n)
icas    vdd     ncas    20n
xmnd    nb      nb      0       0       sky130_fd_pr__nfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmns    ns      nb      0       0       sky130_fd_pr__nfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnc    ncas    ncas    0       0       sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmfp    isink   ncas    ns      0       sky130_fd_pr__nfet_01v8 L=2  W=9    nf=1 ad=2.61   as=2.61   pd=18.58 ps=18.58

* ----------------------------------------------------------------------------
* Ring and the buffer's input stages
* ----------------------------------------------------------------------------
xdut    isink   out     vdd     0       ring_p
xmb1p   mid     out     vdd     vdd     sky130_fd_pr__pfet_01v8 L=0.35 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmb1n   mid     out     0       0       sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmb2p   clk     mid     vdd     vdd     sky130_fd_pr__pfet_01v8 L=0.35 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmb2n   clk     mid     0       0       sky130_fd_pr__nfet_01v8 L=0.35 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
cclk    clk     0       5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A step cap is left out on purpose: with abstol at 1e-15 the raw-node
* currents are resolved without one.
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15
save out clk
tran 0.1u 2.6m 0 uic
wrdata ring_p_block.txt out clk
.endc
.end
