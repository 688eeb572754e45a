* ============================================================================
* supply.sp  ring period ratio at three supplies, each from its own start
* ============================================================================

.include $ROOT/spice/livetherm_core.spice

* Supply
* Each supply starts the core on its own and holds for 3.2 ms. A step of
* the supply within a run kicks the generator through its gate capacitance,
* and its slow settling then swamps the small ratio change. The post script
* reads the last 0.75 ms of each run and the 0.75 ms before it, and prints
* the change between the two figures beside the figure.
vdd     vdd 0  dc 1.8

* Controller outputs at their reset values (TRIM = 16, normal state)
rtrim4  trim4 vdd  1k
rtrim3  trim3 0    1k
rtrim2  trim2 0    1k
rtrim1  trim1 0    1k
rtrim0  trim0 0    1k
rswap   swap  0    1k
rchop   chop  0    1k

xcore vdd trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

* Controller clock pins
cload_p clk_p 0  2f
cload_n clk_n 0  2f

.save v(clk_p) v(clk_n) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15
foreach supply 1.62 1.8 1.98
  alter vdd dc = $supply
  tran 1u 3200u 0 uic
  wrdata supply_{$supply}.txt clk_p clk_n vdd
  destroy all
end
rusage totaltime
.endc
.end
