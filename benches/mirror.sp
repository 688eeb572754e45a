* livetherm mirror bench
* ============================================================================
* mirror.sp  IREFP/IREFN over the trim codes
* ============================================================================

* Device under test
vdd      VDD      0  {vdd}
xbias    NBIAS PBIAS VDD 0 bias
xmir     NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP ISINK_P ISRC_N VDD 0 mirror

* Ring inputs
* Each output is fed through a copy of its ring's current switches from a
* timing node held at mid-swing, so it sits where the ring puts it
* (ring_ports.spice).
.include $ROOT/benches/ring_ports.spice
xport_p  ISINK_P  T_P  VDD 0 ring_p_port
xport_n  ISRC_N   T_N  VDD 0 ring_n_port
vsink    T_P      0  {vdd-0.35}
vsrc     T_N      0  0.25

* Trim code staircase
* A DC sweep over the codes needs gmin stepping at every code once the
* idle turnarounds run, so the codes are stepped in one transient instead,
* each held for 50 us after a 1500 us start-up, and read at the end of its
* step.
bcode    CODE     0  V = min(31, max(0, floor((time - 1500u)/50u)))
b4       DRV4     0  V = {vdd}*floor((V(CODE)+0.5)/16)
b3       DRV3     0  V = {vdd}*(floor((V(CODE)+0.5)/8) - 2*floor((V(CODE)+0.5)/16))
b2       DRV2     0  V = {vdd}*(floor((V(CODE)+0.5)/4) - 2*floor((V(CODE)+0.5)/8))
b1       DRV1     0  V = {vdd}*(floor((V(CODE)+0.5)/2) - 2*floor((V(CODE)+0.5)/4))
b0       DRV0     0  V = {vdd}*(floor(V(CODE)+0.5) - 2*floor((V(CODE)+0.5)/2))
vswap    DRVS     0  0
vchop    DRVC     0  0
r4       DRV4     TRIM4  1k
r3       DRV3     TRIM3  1k
r2       DRV2     TRIM2  1k
r1       DRV1     TRIM1  1k
r0       DRV0     TRIM0  1k
rswap    DRVS     SWAP   1k
rchop    DRVC     CHOP   1k

.control
set num_threads=1

let k      = 0
let ipn    = vector(32)
let inn    = vector(32)
let mono   = 1

option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15
tran 0.5u 3.1m 0 2u uic
let k = 0
while k < 32
  let sample = 1500e-6 + (k + 1)*50e-6 - 1e-6
  meas tran isource find i(vsrc) at=$&sample
  meas tran isink find i(vsink) at=$&sample
  let ipn[k] = isource
  let inn[k] = -isink
  let k = k + 1
end

* Figures
setplot const
let x          = ipn/inn
let untrimmed  = 100*(x[16] - 1)
let step       = 100*(x[31] - x[0])/31
let low        = 100*(x[0]/x[16] - 1)
let high       = 100*(x[31]/x[16] - 1)
let iref       = 1e9*inn[16]
let largest  = step
let smallest = step
let k = 1
while k < 32
  if x[k] <= x[k-1]
    let mono = 0
  end
  let single = 100*(x[k] - x[k-1])
  if single > largest
    let largest = single
  end
  if single < smallest
    let smallest = single
  end
  let k = k + 1
end

echo "untrimmed_pct = $&untrimmed"
echo "trim_step_pct = $&step"
echo "trim_low_pct = $&low"
echo "trim_high_pct = $&high"
echo "iref_na = $&iref"
echo "monotonic = $&mono"
echo "largest_step_pct = $&largest"
echo "smallest_step_pct = $&smallest"
.endc
.end
