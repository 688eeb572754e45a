* ============================================================================
* swap.sp  ring counts in both steering states against the mirror
* ============================================================================

.include $ROOT/spice/livetherm_core.spice

vdd     vdd 0  {vdd}

* TRIM = 16
rtrim4  trim4 vdd  1k
rtrim3  trim3 0    1k
rtrim2  trim2 0    1k
rtrim1  trim1 0    1k
rtrim0  trim0 0    1k

vswap   swap_drive 0  0
rswap   swap_drive swap  1k
vchop   chop_drive 0  0
rchop   chop_drive chop  1k

xcore trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

cload_p clk_p 0  2f
cload_n clk_n 0  2f

* Mirror currents
* A copy of the bias and mirror in the normal state, each output fed
* through a copy of its ring's current switches from a timing node held at
* mid-swing, so the outputs sit where the rings put them (ring_ports.spice).
* Its currents are read at the end of the first run, once the start-up has
* settled, because an operating point can settle on the generator's zero
* state. The copy equals the core only without mismatch, so this bench runs
* at the nominal corners and never with samples.
.include $ROOT/benches/ring_ports.spice
xbias_dc   nbias_dc pbias_dc vdd 0 bias
xmirror_dc nbias_dc pbias_dc trim4 trim3 trim2 trim1 trim0 0   0 sink_dc source_dc vdd 0 mirror

xport_p_dc sink_dc   t_sink   vdd 0 ring_p_port
xport_n_dc source_dc t_source vdd 0 ring_n_port
vsink      t_sink      0  {vdd - 0.35}
vsource    t_source    0  0.25

.save v(clk_p) v(clk_n) i(vsink) i(vsource)
.csparam supply_level = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-5 gmin=1e-15

set high = $&supply_level

foreach state 0 1 2
  if $state = 0
    alter vswap dc=0
    alter vchop dc=0
  end
  if $state = 1
    alter vswap dc=$high
    alter vchop dc=0
  end
  if $state = 2
    alter vswap dc=$high
    alter vchop dc=$high
  end
  tran 0.1u 1.3m 0 0.1u uic
  if $state = 0
    meas tran irefp find i(vsource) at=1.25m
    meas tran irefn find i(vsink) at=1.25m
    let x_dc = irefp / (-irefn)
    echo "x_dc = $&x_dc"
  end
  wrdata swap_{$state}.txt clk_p clk_n
  destroy all
end
.endc
.end
