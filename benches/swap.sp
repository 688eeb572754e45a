* ============================================================================
* swap.sp  ring period ratio in the three steering states
* ============================================================================

.include $ROOT/spice/livetherm_core.spice

vdd     vdd 0  {vdd}

* TRIM = 16
rtrim4  trim4 vdd  1k
rtrim3  trim3 0    1k
rtrim2  trim2 0    1k
rtrim1  trim1 0    1k
rtrim0  trim0 0    1k

* Steering states
* One start-up, then normal, swapped with CHOP low, swapped with CHOP high,
* so the bias settles once for all three. Both rings still drift by about
* 0.2% at 1 ms, so the normal state is read from 1.1 ms.
vswap   swap_drive 0  pwl(0 0 1600u 0 1601u {vdd})
rswap   swap_drive swap  1k
vchop   chop_drive 0  pwl(0 0 2200u 0 2201u {vdd})
rchop   chop_drive chop  1k

xcore vdd trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

cload_p clk_p 0  2f
cload_n clk_n 0  2f

* Mirror currents
* A copy of the bias and mirror in the normal state, each output fed
* through a copy of its ring's current switches from a timing node held at
* mid-swing, so the outputs sit where the rings put them (ring_ports.spice).
* An operating point can settle on the generator's zero state, so the copy
* starts up with the core and is read at the end. It equals the core only
* without mismatch, so this bench runs at the nominal corners alone.
.include $ROOT/benches/ring_ports.spice
xbias_dc   nbias_dc pbias_dc vdd vdd 0 bias
xmirror_dc nbias_dc pbias_dc trim4 trim3 trim2 trim1 trim0 0   0 sink_dc source_dc vdd 0 mirror

xport_p_dc sink_dc   t_sink   vdd 0 ring_p_port
xport_n_dc source_dc t_source vdd 0 ring_n_port
vsink      t_sink      0  {vdd - 0.35}
vsource    t_source    0  0.25

.save v(clk_p) v(clk_n) v(swap) v(chop) i(vsink) i(vsource)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU: T_P, T_N and their ratio as the default solver gives them, to six
* digits, on the sensor deck at tt and 35 C, in two thirds of its time
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15 klu
tran 1u 2800u 0 uic
meas tran irefp find i(vsource) at=2799u
meas tran irefn find i(vsink) at=2799u
meas tran irefp_early find i(vsource) at=1600u
meas tran irefn_early find i(vsink) at=1600u
let x_dc = irefp / (-irefn)
let x_dc_early = irefp_early / (-irefn_early)
echo "x_dc = $&x_dc"
echo "x_dc_early = $&x_dc_early"
wrdata swap.txt clk_p clk_n swap chop
rusage totaltime
.endc
.end
