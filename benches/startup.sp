* ============================================================================
* startup.sp  sensor core from a 10 us supply ramp
* ============================================================================

.include $ROOT/spice/livetherm_core.spice

vdd     vdd 0  pwl(0 0 10u {vdd})

* Controller held in reset (TRIM = 16, normal state)
rtrim4  trim4 vdd  1k
rtrim3  trim3 0    1k
rtrim2  trim2 0    1k
rtrim1  trim1 0    1k
rtrim0  trim0 0    1k
rswap   swap  0    1k
rchop   chop  0    1k

xcore vdd trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

cload_p clk_p 0  2f
cload_n clk_n 0  2f

.save v(clk_p) v(clk_n) @m.xcore.xbias.xmcopy.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
* KLU: T_P, T_N and their ratio as the default solver gives them, to six
* digits, on the sensor deck at tt and 35 C, in two thirds of its time
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15 klu
tran 1u 1500u 0 uic
let ibias = @m.xcore.xbias.xmcopy.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata startup.txt clk_p clk_n ibias
.endc
.end
