* livetherm mirror bench
* ============================================================================
* mirror.sp  IREFP/IREFN over the trim codes
* ============================================================================

* Device under test
vdd      VDD      0  {vdd}
xbias    NBIAS PBIAS VDD 0 bias
xmir     NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP ISINK_P ISRC_N VDD 0 mirror

* Ring inputs
* Each output is held where its ring puts it. A copy of the mirror at the
* untrimmed code, normal state, feeds copies of the rings' current switches
* from timing nodes at mid-swing (ring_ports.spice), and the outputs under
* test are held at the copy's port voltages, set after the first operating
* point. Switch copies on the outputs under test would stall the DC
* solution of the swapped state.
.include $ROOT/benches/ring_ports.spice
xcopy    NBIAS PBIAS VDD 0 0 0 0 0 0 COPY_P COPY_N VDD 0 mirror
xport_p  COPY_P   T_P  VDD 0 ring_p_port
xport_n  COPY_N   T_N  VDD 0 ring_n_port
vtp      T_P      0  {vdd-0.35}
vtn      T_N      0  0.25
vsink    ISINK_P  0  {vdd-0.7}
vsrc     ISRC_N   0  1.0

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
let mono   = 1

op
let vport = v(COPY_P)
alter vsink dc = vport
let vport = v(COPY_N)
alter vsrc dc = vport
echo "port_p_v = $&v(COPY_P)"
echo "port_n_v = $&v(COPY_N)"

* Normal state
dc vcode 0 31 1
let k = 0
while k < 32
  let ipn[k] = i(vsrc)[k]
  let inn[k] = -i(vsink)[k]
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
echo "monotonic = $&mono"
.endc
.end
