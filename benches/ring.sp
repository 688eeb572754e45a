ring bench
* ============================================================================
* ring.sp  both rings on bench mirrors, periods and ratio
* ============================================================================

.option num_threads=1
* A trip ends a 50 us ramp, so the default tolerance leaves periods 0.2% off
* with outliers. Gear at reltol 1e-5 and a 10 ns step cap hold the ratio to
* 1e-5.
.option method=gear reltol=1e-5

* ----------------------------------------------------------------------------
* Supply, ramped from zero, and ammeters
* ----------------------------------------------------------------------------
Vsup    vdd     0       pwl(0 0 10u {vdd})
Vip     vdd     vdd_p   0
Vin     vdd     vdd_n   0
Vib     vdd     vdd_b   0

* ----------------------------------------------------------------------------
* Reference, standing for the bias block
* ----------------------------------------------------------------------------
Iref    vdd     nbc     20n

* ----------------------------------------------------------------------------
* Bench mirrors
* ----------------------------------------------------------------------------
* NMOS side
XMN8    nbc     nbc     nb      0       sky130_fd_pr__nfet_01v8 L=2  W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN1    nb      nb      0       0       sky130_fd_pr__nfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN2    nc      nb      0       0       sky130_fd_pr__nfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN3    sink    ncas    nc      0       sky130_fd_pr__nfet_01v8 L=2  W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN4    nd      nb      0       0       sky130_fd_pr__nfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN7    pb      nbc     nd      0       sky130_fd_pr__nfet_01v8 L=2  W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN5    ncas    ncas    0       0       sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6    pcas    nb      0       0       sky130_fd_pr__nfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58

* PMOS side
XMP1    pb      pb      vdd     vdd     sky130_fd_pr__pfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMP2    pc      pb      vdd     vdd     sky130_fd_pr__pfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMP3    src     pcas    pc      vdd     sky130_fd_pr__pfet_01v8 L=2  W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMP4    ncas    pb      vdd     vdd     sky130_fd_pr__pfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMP5    pcas    pcas    vdd     vdd     sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ring currents
Vmp     isink   sink    0
Vmn     src     isrc    0

* ----------------------------------------------------------------------------
* Rings, buffers and clock-pin loads
* ----------------------------------------------------------------------------
Xrp     isink   ring_p  vdd_p   0       ring_p
Xrn     isrc    ring_n  vdd_n   0       ring_n
Xbp     ring_p  clk_p   vdd_b   0       buffer
Xbn     ring_n  clk_n   vdd_b   0       buffer
Cbp     clk_p   0       5f
Cbn     clk_n   0       5f

* ----------------------------------------------------------------------------
* C0 reference, charged by a known current for 30 us
* ----------------------------------------------------------------------------
XCref   cref    0       sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Icref   0       cref    pwl(0 0 1n 20n 30u 20n 30.001u 0)

.control
set num_threads=1
save v(clk_p) v(clk_n) v(vdd) v(cref) v(xrp.t1) v(xrn.t1) i(vip) i(vin) i(vib) i(vmp) i(vmn)
tran 10n 900u 0 10n uic

* Supply level
meas tran vsup find v(vdd) at=100u
let vh = vsup/2

* First edges after the supply ramp
meas tran tsp when v(clk_p)=$&vh rise=1
meas tran tsn when v(clk_n)=$&vh rise=1

* Ring P, last full periods
meas tran tp0 when v(clk_p)=$&vh rise=1 td=150u
meas tran tp1 when v(clk_p)=$&vh rise=2 td=150u
meas tran tpl when v(clk_p)=$&vh rise=last
let np = floor((tpl-tp0)/(tp1-tp0)+0.5)
let t_p = (tpl-tp0)/np

* Ring N, last full periods
meas tran tn0 when v(clk_n)=$&vh rise=1 td=150u
meas tran tn1 when v(clk_n)=$&vh rise=2 td=150u
meas tran tnl when v(clk_n)=$&vh rise=last
let nn = floor((tnl-tn0)/(tn1-tn0)+0.5)
let t_n = (tnl-tn0)/nn

* Currents over the same windows
meas tran ip avg i(vip) from=$&tp0 to=$&tpl
meas tran in avg i(vin) from=$&tn0 to=$&tnl
meas tran ib avg i(vib) from=$&tp0 to=$&tpl
meas tran isk avg i(vmp) from=$&tp0 to=$&tpl
meas tran isr avg i(vmn) from=$&tn0 to=$&tnl

* C0 of this corner
meas tran vc1 find v(cref) at=10u
meas tran vc2 find v(cref) at=25u
let c0 = 20n*15u/(vc2-vc1)

* Timing-node capacitance from the slope of one ramp
let pa = vsup-0.25
let pb = vsup-0.6
meas tran tpa when v(xrp.t1)=$&pa fall=1 td=$&tp0
meas tran tpb when v(xrp.t1)=$&pb fall=1 td=$&tpa
meas tran tna when v(xrn.t1)=0.15 rise=1 td=$&tn0
meas tran tnb when v(xrn.t1)=0.4 rise=1 td=$&tna
let cp = isk*(tpb-tpa)/0.35
let cn = isr*(tnb-tna)/0.25

* Figures
* The bench mirrors do not match, so charge_ratio, the ratio of the charges
* that each ring takes in one period, is the figure that the trim sees.
let t_p_us = t_p*1e6
let t_n_us = t_n*1e6
let ratio = t_p/t_n
let charge_ratio = (t_p*isk)/(t_n*isr)
let first_edge_p_us = tsp*1e6
let first_edge_n_us = tsn*1e6
let i_ring_p_na = ip*1e9
let i_ring_n_na = in*1e9
let i_buffers_na = ib*1e9
let i_sink_na = isk*1e9
let i_source_na = isr*1e9
let c0_ff = c0*1e15
let c_extra_p_ff = (cp-c0)*1e15
let c_extra_n_ff = (cn-c0)*1e15
let c_extra_p_pct = (cp-c0)/c0*100
let c_extra_n_pct = (cn-c0)/c0*100
print t_p_us t_n_us ratio charge_ratio first_edge_p_us first_edge_n_us
print i_ring_p_na i_ring_n_na i_buffers_na i_sink_na i_source_na
print c0_ff c_extra_p_ff c_extra_n_ff c_extra_p_pct c_extra_n_pct
.endc

.end
