* livetherm mirror bench
* ============================================================================
* mirror.sp  IREFP/IREFN over trim codes and steering states
* ============================================================================

* Device under test
vdd      VDD      0  {vdd}
xbias    NBIAS PBIAS VDD 0 bias
xmir     NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP ISINK_P ISRC_N VDD 0 mirror

* Ring inputs held at mid-swing
vsink    ISINK_P  0  {vdd-0.5}
vsrc     ISRC_N   0  0.25

* Trim code from one swept source
vcode    CODE     0  16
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

* Raise the iteration limits so that every point converges by Newton, because
* points that fell back to gmin stepping landed on wrong operating points. The
* 100 Tohm shunt (10 fA/V) settles nodes that carry only picoamperes.
.option klu itl1=5000 itl2=5000 rshunt=1e14

.control
set num_threads=1

let k      = 0
let ipn    = vector(32)
let inn    = vector(32)
let ips0   = vector(32)
let ins0   = vector(32)
let ips1   = vector(32)
let ins1   = vector(32)
let mono   = 1

op
let vnow = v(VDD)
set vhigh = "$&vnow"

* Normal state
dc vcode 0 31 1
let k = 0
while k < 32
  let ipn[k] = i(vsrc)[k]
  let inn[k] = -i(vsink)[k]
  let k = k + 1
end

* Swapped state, CHOP low
alter vswap dc = $vhigh
dc vcode 0 31 1
let k = 0
while k < 32
  let ips0[k] = -i(vsink)[k]
  let ins0[k] = i(vsrc)[k]
  let k = k + 1
end

* Swapped state, CHOP high
alter vchop dc = $vhigh
dc vcode 0 31 1
let k = 0
while k < 32
  let ips1[k] = -i(vsink)[k]
  let ins1[k] = i(vsrc)[k]
  let k = k + 1
end

* Figures
setplot const
let x          = ipn/inn
let xswap      = 0.5*(ips0/ins0 + ips1/ins1)
let untrimmed  = 100*(x[16] - 1)
let step       = 100*(x[31] - x[0])/31
let low        = 100*(x[0]/x[16] - 1)
let high       = 100*(x[31]/x[16] - 1)
let iref       = 1e9*inn[16]
let untrimswap = 100*(xswap[16] - 1)
let shiftp     = 100*abs(0.5*(ips0 + ips1)/ipn - 1)
let shiftn     = 100*abs(0.5*(ins0 + ins1)/inn - 1)
let shift      = max(vecmax(shiftp), vecmax(shiftn))
let k = 1
while k < 32
  if x[k] <= x[k-1]
    let mono = 0
  end
  let k = k + 1
end

echo "untrimmed_pct = $&untrimmed"
echo "trim_step_pct = $&step"
echo "trim_low_pct = $&low"
echo "trim_high_pct = $&high"
echo "iref_na = $&iref"
echo "untrimmed_swap_pct = $&untrimswap"
echo "leg_shift_pct = $&shift"
echo "monotonic = $&mono"
.endc
.end
