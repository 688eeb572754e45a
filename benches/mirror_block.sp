* livetherm mirror block bench
* ============================================================================
* mirror_block.sp  mirror alone, trim codes and steering states
* ============================================================================

* Device under test
vdd      VDD      0  {vdd}
xmir     NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP ISINK_P ISRC_N VDD 0 mirror

* Reference diodes
* Sized as the generator's output diodes (27 LP units, 9 LN units) and fed
* from equal bench currents, so that x = 1 at code 16 up to the mirror's
* own systematic error.
iref_n   VDD      NBIAS  20n
iref_p   PBIAS    0      20n
xdn      NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 L=11 W=12 nf=1 mult=9 m=9
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xdp      PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=4.8 nf=1 mult=27 m=27
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* Ring inputs
.include $ROOT/benches/ring_ports.spice
xport_p  ISINK_P  T_P  VDD 0 ring_p_port
xport_n  ISRC_N   T_N  VDD 0 ring_n_port
vsink    T_P      0  {vdd-0.35}
vsrc     T_N      0  0.25

* Control sequence
* The steering nodes settle with a time constant of about 20 us, so each
* state is held for 300 us and read 1 us before its end.
*
*   state  from (us)  code  SWAP  CHOP
*   1      0          16    0     0
*   2      600        16    1     0
*   3      900        16    1     1
*   4      1200       16    0     1
*   5      1500       15    0     0
*   6      1800       0     0     0
*   7      2100       31    0     0
*   end    2400
vt4      DRV4   0  pwl(0 {vdd} 1499u {vdd} 1500u 0 2099u 0 2100u {vdd})
vt3      DRV3   0  pwl(0 0 1499u 0 1500u {vdd} 1799u {vdd} 1800u 0 2099u 0 2100u {vdd})
vt2      DRV2   0  pwl(0 0 1499u 0 1500u {vdd} 1799u {vdd} 1800u 0 2099u 0 2100u {vdd})
vt1      DRV1   0  pwl(0 0 1499u 0 1500u {vdd} 1799u {vdd} 1800u 0 2099u 0 2100u {vdd})
vt0      DRV0   0  pwl(0 0 1499u 0 1500u {vdd} 1799u {vdd} 1800u 0 2099u 0 2100u {vdd})
vswap    DRVS   0  pwl(0 0 599u 0 600u {vdd} 1199u {vdd} 1200u 0)
vchop    DRVC   0  pwl(0 0 899u 0 900u {vdd} 1499u {vdd} 1500u 0)
r4       DRV4   TRIM4  1k
r3       DRV3   TRIM3  1k
r2       DRV2   TRIM2  1k
r1       DRV1   TRIM1  1k
r0       DRV0   TRIM0  1k
rswap    DRVS   SWAP   1k
rchop    DRVC   CHOP   1k

.control
set num_threads=1

* ngspice's default gmin (1e-12 S) across every junction leaks picoamperes
* out of the output nodes and moved swap_change_pct by 0.037% at slow, so
* it is cut to 1e-15 S as in the mirror and ring benches.
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15
tran 0.5u 2400u 0 2u

* Output currents at the end of each state, and 50 us earlier
let src  = vector(7)
let sink = vector(7)
let lag  = vector(7)
let k = 0
while k < 7
  let t_end = 599e-6 + k*300e-6
  let t_early = t_end - 50e-6
  meas tran src_now find i(vsrc) at=$&t_end
  meas tran sink_now find i(vsink) at=$&t_end
  meas tran sink_early find i(vsink) at=$&t_early
  meas tran src_early find i(vsrc) at=$&t_early
  let src[k]  = src_now
  let sink[k] = -sink_now
  let drift_sink = abs(sink_now/sink_early - 1)
  let drift_src  = abs(src_now/src_early - 1)
  let lag[k] = 100*drift_sink
  if drift_src > drift_sink
    let lag[k] = 100*drift_src
  end
  let k = k + 1
end

* Figures
let x          = src/sink
let untrimmed  = 100*(x[0] - 1)
let low        = 100*(x[5]/x[0] - 1)
let high       = 100*(x[6]/x[0] - 1)
let span       = 100*(x[6] - x[5])/x[0]
let step       = span/31
let top_step   = 100*(x[0] - x[4])/x[0]
let change_p   = 100*((sink[1] + sink[2])/2/src[0] - 1)
let change_n   = 100*((src[1] + src[2])/2/sink[0] - 1)
let worst      = change_p
if abs(change_n) > abs(change_p)
  let worst = change_n
end
let chop_p     = 100*(sink[2]/sink[1] - 1)
let chop_n     = 100*(src[2]/src[1] - 1)
let normal     = 100*(x[3]/x[0] - 1)
let settle     = vecmax(lag)
let iref_n     = 1e9*sink[0]
let iref_p     = 1e9*src[0]

echo "untrimmed_pct = $&untrimmed"
echo "trim_low_pct = $&low"
echo "trim_high_pct = $&high"
echo "trim_span_pct = $&span"
echo "trim_step_pct = $&step"
echo "step_15_16_pct = $&top_step"
echo "change_p_pct = $&change_p"
echo "change_n_pct = $&change_n"
echo "swap_change_pct = $&worst"
echo "chop_p_pct = $&chop_p"
echo "chop_n_pct = $&chop_n"
echo "normal_chop_pct = $&normal"
echo "settle_pct = $&settle"
echo "irefn_na = $&iref_n"
echo "irefp_na = $&iref_p"
.endc
.end
