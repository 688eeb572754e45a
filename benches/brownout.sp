* ============================================================================
* brownout.sp  restart from a generator left off by a supply dip
* ============================================================================

.include $ROOT/spice/livetherm_core.spice

* Supply and reset
* The supply is back at its level, the generator sits in its zero-current
* state and START and KICK still hold their charge from before the dip. The
* host asserts reset 20 us in, and its falling edge re-arms the start-up.
vdd     vdd       0  {vdd}
vrst    rst_drive 0  pwl(0 {vdd} 20u {vdd} 20.01u 0)
rrst    rst_drive rst_n  1k

* Controller outputs at their reset values (TRIM = 16, normal state)
rtrim4  trim4 vdd  1k
rtrim3  trim3 0    1k
rtrim2  trim2 0    1k
rtrim1  trim1 0    1k
rtrim0  trim0 0    1k
rswap   swap  0    1k
rchop   chop  0    1k

xcore rst_n trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

cload_p clk_p 0  2f
cload_n clk_n 0  2f

* State after the dip
.ic v(xcore.nbias)=0 v(xcore.pbias)={vdd} v(xcore.xbias.start)={vdd} v(xcore.xbias.kick)={vdd}
+   v(xcore.xbias.copy)={vdd} v(xcore.xbias.reg)=0

.save v(clk_p) v(clk_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU: T_P, T_N and their ratio as the default solver gives them, to six
* digits, on the sensor deck at tt and 35 C, in two thirds of its time
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15 klu
tran 1u 1000u 0 uic
wrdata brownout.txt clk_p clk_n
rusage totaltime
.endc
.end
