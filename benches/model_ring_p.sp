* livetherm model block run: ring P
* ============================================================================
* model_ring_p.sp  ring P periods at two currents, three temperatures
* ============================================================================

.include @HEADER@
.include @NETLIST@

vdd     vdd     0       pwl(0 0 10u {vdd})

* ----------------------------------------------------------------------------
* Bench sink, a copy of the mirror's final cascode MFP
* ----------------------------------------------------------------------------
* The bench diodes carry their own mismatch, so the current that reaches the
* ring is read from vmeas over whole periods rather than taken from iref.
iref    vdd     nb      pwl(0 20n 1m 20n)
icas    vdd     ncas    20n
xmnd    nb      nb      0       0       sky130_fd_pr__nfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmns    ns      nb      0       0       sky130_fd_pr__nfet_01v8 L=10 W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnc    ncas    ncas    0       0       sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmfp    sink    ncas    ns      0       sky130_fd_pr__nfet_01v8 L=2  W=9    nf=1 ad=2.61   as=2.61   pd=18.58 ps=18.58
vmeas   isink   sink    0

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
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15
save out i(vmeas)

* Runs, one a temperature
* Each run steps the current from low to high a fifth of a period after the
* settled rise is expected (position, in periods from the start), and
* stops two high-current periods later. The 35 C run then steps the supply
* to supply_a and supply_b, three periods each. Step and stop times come
* from a period estimate that each run corrects by the period it measured.
* A run whose settled rise came after its step is run again on the
* corrected estimate, and only kept runs print their schedule.
compose temps   values @TEMPS@
compose lows    values @LOWS@
compose highs   values @HIGHS@
let charge = @CHARGE@
let delay = @DELAY@
let supply = @VDD@
let supply_a = @SUPPLY_A@
let supply_b = @SUPPLY_B@
let level = supply/2
let scale = 1
let position = @POSITION@
let tries = 0

let n = 0
while n < length(temps)
  let celsius = temps[n]
  let low = lows[n]
  let high = highs[n]
  let longest = scale*(charge/low + delay)
  let shortest = scale*(charge/high + delay)
  let step = (position + 0.2)*longest
  let ramp = step + 5e-6
  let stop = step + 2.4*shortest
  let hold = 0
  option temp=$&celsius
  alter @iref[pwl] = [ 0 $&low $&step $&low $&ramp $&high ]
  if celsius = 35
    let hold = 3.1*shortest
    let first = stop
    let first_end = stop + 5e-6
    let second = stop + hold
    let second_end = second + 5e-6
    let end = second + hold
    alter @vdd[pwl] = [ 0 0 10e-6 $&supply $&first $&supply $&first_end $&supply_a $&second $&supply_a $&second_end $&supply_b ]
  else
    let end = stop
    alter @vdd[pwl] = [ 0 0 10e-6 $&supply ]
  end
  * The 0.1 us print step is also the step cap. A 0.2 us cap moves the
  * periods by -70 to -150 ppm, and by up to 80 ppm more at 70 C than at 0 C.
  tran 0.1u $&end 0 uic

  * Settled period at the low current, and the rise that ends it
  meas tran settled trig v(out) val=$&level rise=@SETTLED_RISE@ targ v(out) val=$&level rise=@READY_RISE@
  meas tran ready when v(out)=$&level rise=@READY_RISE@
  let scale = 1.05*settled/(charge/low + delay)
  let position = ready/settled
  let tries = tries + 1
  if tries > 6
    echo "error: ring runs at $&celsius C never settled before their current step"
    quit 1
  end
  if ready < step
    wrdata model_ring_p_{$&n}.txt out i(vmeas)
    echo "schedule $&n $&step $&stop $&hold"
    let n = n + 1
    let tries = 0
  end
  destroy all
end
.endc
.end
