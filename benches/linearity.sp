* ============================================================================
* linearity.sp  ring period ratio at eight temperatures
* ============================================================================

.include $ROOT/spice/livetherm_core.spice

vdd     vdd 0  {vdd}

* Controller outputs at their reset values (TRIM = 16, normal state)
rtrim4  trim4 vdd  1k
rtrim3  trim3 0    1k
rtrim2  trim2 0    1k
rtrim1  trim1 0    1k
rtrim0  trim0 0    1k
rswap   swap  0    1k
rchop   chop  0    1k

xcore trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

* Controller clock pins
cload_p clk_p 0  2f
cload_n clk_n 0  2f

.save v(clk_p) v(clk_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=3e-5 gmin=1e-15
foreach t 0 10 20 30 40 50 60 70
  option temp=$t
  tran 0.2u 1.3m 0 0.2u uic
  wrdata linearity_{$t}.txt clk_p clk_n
  destroy all
end
.endc
.end
