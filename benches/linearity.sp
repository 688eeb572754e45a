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

xcore vdd trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

* Controller clock pins
cload_p clk_p 0  2f
cload_n clk_n 0  2f

.save v(clk_p) v(clk_n)

* A temperature cannot change inside a transient, so each one starts from
* 0 V. abstol sits under the currents that charge the raw nodes, or single
* periods come out up to 1% short without a step cap. Periods are read from
* 0.9 ms, and the 0.55 ms after it hold four ring P periods at 0 C.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU: T_P, T_N and their ratio as the default solver gives them, to six
* digits, on the sensor deck at tt and 35 C, in two thirds of its time
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15 klu
foreach t 0 10 20 30 40 50 60 70
  option temp=$t
  tran 1u 1450u 0 uic
  wrdata linearity_{$t}.txt clk_p clk_n
  destroy all
end
rusage totaltime
.endc
.end
