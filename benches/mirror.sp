* livetherm mirror bench
* ============================================================================
* mirror.sp  IREFP/IREFN at the trim codes that set its figures
* ============================================================================

* Device under test
vdd      VDD      0  {vdd}
xbias    NBIAS PBIAS VDD VDD 0 bias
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

* Trim code sequence
* Code 16 through the 1500 us start-up, then 15, 0, the four lower bits
* alone and 31, each held for 150 us and read 1 us before its end. A DC
* sweep needs gmin stepping at every code, and the drawn weight nodes take
* up to 75 us to settle to 0.1 LSB.
vcode    CODE     0  pwl(0 16 1500u 16 1500.01u 15 1650u 15 1650.01u 0 1800u 0 1800.01u 1
+                       1950u 1 1950.01u 2 2100u 2 2100.01u 4 2250u 4 2250.01u 8
+                       2400u 8 2400.01u 31)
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

.save i(vsrc) i(vsink)

.control
set num_threads=1
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15
tran 1u 2550u 0 uic

* Ratio at the end of each hold
compose codes values 16 15 0 1 2 4 8 31
compose ends values 1500u 1650u 1800u 1950u 2100u 2250u 2400u 2550u
let k = 0
while k < 8
  let at = ends[k] - 1u
  meas tran isource find i(vsrc) at=$&at
  meas tran isink find i(vsink) at=$&at
  let x = isource/(-isink)
  let code = codes[k]
  echo "x_code$&code = $&x"
  if k = 0
    let iref = -1e9*isink
    echo "iref_na = $&iref"
  end
  let k = k + 1
end
.endc
.end
