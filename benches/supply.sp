* ============================================================================
* supply.sp  ring period ratio at three supplies in one run
* ============================================================================

.include $ROOT/spice/livetherm_core.spice

* Supply steps
* One start-up at 1.8 V, then 1.62 and 1.98 V. Each change is a 200 us
* ramp followed by 300 us of settling before its periods count, because a
* fast step kicks the bias through its gate capacitance and T_P then takes
* about 500 us to recover.
vdd     vdd 0  pwl(0 1.8 1300u 1.8 1500u 1.62 2200u 1.62 2400u 1.98)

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
tran 1u 3100u 0 uic
wrdata supply.txt clk_p clk_n vdd
rusage totaltime
.endc
.end
