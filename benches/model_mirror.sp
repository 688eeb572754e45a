* livetherm model block run: bias and mirror
* ============================================================================
* model_mirror.sp  ring currents at every trim code and steering state
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ring_ports.spice

* Device under test
vdd      VDD      0  pwl(0 {vdd} 6600u {vdd} 6700u {supply_a} 8000u {supply_a} 8100u {supply_b})
xbias    NBIAS PBIAS VDD VDD 0 bias
xmir     NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP ISINK_P ISRC_N VDD 0 mirror

* Ring inputs
* Each output is fed through a copy of its ring's current switches from a
* timing node held at mid-swing (ring_ports.spice).
xport_p  ISINK_P  T_P  VDD 0 ring_p_port
xport_n  ISRC_N   T_N  VDD 0 ring_n_port
vsink    T_P      0  {vdd-0.35}
vsrc     T_N      0  0.25

* ----------------------------------------------------------------------------
* Control sequence
* ----------------------------------------------------------------------------
* Each run starts from 0 V at code 16 in the normal state. The bias needs
* about 2 ms to bring IREFP/IREFN within 1e-5 of its settled value, and the
* generator recovers from a change of steering state or supply with a time
* constant of 150 to 300 us. Runs at 0 and 70 C stop at 2900 us.
*
*   from (us)  state
*   0          code 16, normal (start-up)
*   2000       code 16, swapped, CHOP low
*   2500       code 16, swapped, CHOP high
*   2900       code 16, normal
*   3400       normal, 32 codes in Gray order from 16, 100 us each
*   6600       100 us ramp to supply_a, then swapped CHOP low (500 us),
*              swapped CHOP high (400 us) and normal (400 us)
*   8000       the same at supply_b
*   9400       end
.param supply_a=@SUPPLY_A@ supply_b=@SUPPLY_B@

* Trim code in Gray order from 16, one bit changing at each step
vbit4    BIT4  0  pwl(0u 1 5000u 1 5001u 0 6600u 0 6601u 1)
vbit3    BIT3  0  pwl(0u 0 4200u 0 4201u 1 5800u 1 5801u 0)
vbit2    BIT2  0  pwl(0u 0 3800u 0 3801u 1 4600u 1 4601u 0 5400u 0 5401u 1 6200u 1
+                   6201u 0)
vbit1    BIT1  0  pwl(0u 0 3600u 0 3601u 1 4000u 1 4001u 0 4400u 0 4401u 1 4800u 1
+                   4801u 0 5200u 0 5201u 1 5600u 1 5601u 0 6000u 0 6001u 1 6400u 1
+                   6401u 0)
vbit0    BIT0  0  pwl(0u 0 3500u 0 3501u 1 3700u 1 3701u 0 3900u 0 3901u 1 4100u 1
+                   4101u 0 4300u 0 4301u 1 4500u 1 4501u 0 4700u 0 4701u 1 4900u 1
+                   4901u 0 5100u 0 5101u 1 5300u 1 5301u 0 5500u 0 5501u 1 5700u 1
+                   5701u 0 5900u 0 5901u 1 6100u 1 6101u 0 6300u 0 6301u 1 6500u 1
+                   6501u 0)

* Drives follow VDD through the supply steps
b4       DRV4  0  V = V(VDD)*V(BIT4)
b3       DRV3  0  V = V(VDD)*V(BIT3)
b2       DRV2  0  V = V(VDD)*V(BIT2)
b1       DRV1  0  V = V(VDD)*V(BIT1)
b0       DRV0  0  V = V(VDD)*V(BIT0)

* Steering
vswapon  SWAPON 0 pwl(0 0 2000u 0 2001u 1 2900u 1 2901u 0
+                     6700u 0 6701u 1 7600u 1 7601u 0 8100u 0 8101u 1 9000u 1 9001u 0)
vchopon  CHOPON 0 pwl(0 0 2500u 0 2501u 1 2900u 1 2901u 0
+                     7200u 0 7201u 1 7600u 1 7601u 0 8600u 0 8601u 1 9000u 1 9001u 0)
bswap    DRVS  0  V = V(VDD)*V(SWAPON)
bchop    DRVC  0  V = V(VDD)*V(CHOPON)
r4       DRV4  TRIM4  1k
r3       DRV3  TRIM3  1k
r2       DRV2  TRIM2  1k
r1       DRV1  TRIM1  1k
r0       DRV0  TRIM0  1k
rswap    DRVS  SWAP   1k
rchop    DRVC  CHOP   1k

.save i(vsrc) i(vsink) v(NBIAS) v(PBIAS) v(VDD)

.control
set num_threads=1

* Only settled currents are read. At reltol 1e-3 and trtol 50 their ratios
* come within 1.2e-5 of a run at reltol 1e-4 (tt, slow and fast) in under
* two thirds of the CPU time. The 5 us print step is also the step cap, and
* moves them by 1e-5 against a 1 us cap in half the time.
option method=gear reltol=1e-3 trtol=50 abstol=1e-15 gmin=1e-15

compose temps values 35 0 70
let n = 0
while n < 3
  let celsius = temps[n]
  option temp=$&celsius
  if celsius = 35
    tran 5u 9400u 0 uic
  else
    tran 5u 2900u 0 uic
  end

  * Start-up, read twice so that its settling shows
  let k = 0
  while k < 2
    let at = 1799e-6 + k*200e-6
    meas tran sink find i(vsink) at=$&at
    meas tran source find i(vsrc) at=$&at
    let sink = -sink
    echo "mirror start$&k $&celsius vdd 16 0 0 $&sink $&source"
    let k = k + 1
  end

  * Bias voltages at the second start-up reading, for the path run
  meas tran nbias find v(NBIAS) at=1999e-6
  meas tran pbias find v(PBIAS) at=1999e-6
  meas tran supply find v(VDD) at=1999e-6
  let gate_source = supply - pbias
  echo "bias $&celsius $&nbias $&gate_source"

  * Swapped states, CHOP low read twice
  compose reads values 2299e-6 2499e-6 2899e-6
  let k = 0
  while k < 3
    let at = reads[k]
    let chop = floor(k/2)
    set tag = state
    if k = 0
      set tag = early
    end
    meas tran sink find i(vsink) at=$&at
    meas tran source find i(vsrc) at=$&at
    let sink = -sink
    echo "mirror $tag $&celsius vdd 16 1 $&chop $&sink $&source"
    let k = k + 1
  end

  if celsius = 35
    * Normal state again, then the trim codes
    let at = 3399e-6
    meas tran sink find i(vsink) at=$&at
    meas tran source find i(vsrc) at=$&at
    let sink = -sink
    echo "mirror return $&celsius vdd 16 0 0 $&sink $&source"
    let k = 0
    while k < 32
      let at = 3400e-6 + (k + 1)*100e-6 - 1e-6
      let gray = 0
      let rest = k
      let bit = 16
      let previous = 0
      while bit >= 1
        let this = floor(rest/bit)
        let rest = rest - this*bit
        if this <> previous
          let gray = gray + bit
        end
        let previous = this
        let bit = bit/2
      end
      let code = gray + 16
      if gray >= 16
        let code = gray - 16
      end
      meas tran sink find i(vsink) at=$&at
      meas tran source find i(vsrc) at=$&at
      let sink = -sink
      echo "mirror code $&celsius vdd $&code 0 0 $&sink $&source"
      let k = k + 1
    end

    * Supply steps
    let k = 0
    while k < 6
      let side = floor(k/3)
      let phase = k - 3*side
      let at = 6700e-6 + side*1400e-6 + 500e-6 + phase*400e-6 - 1e-6
      let swap = 1
      let chop = phase
      if phase = 2
        let swap = 0
        let chop = 0
      end
      meas tran sink find i(vsink) at=$&at
      meas tran source find i(vsrc) at=$&at
      let sink = -sink
      echo "mirror supply $&celsius supply_$&side 16 $&swap $&chop $&sink $&source"
      let k = k + 1
    end
  end

  * Each run's vectors slow the next ones down
  destroy all
  let n = n + 1
end
.endc
.end
