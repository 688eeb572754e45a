* ============================================================================
* sensor.sp  one conversion of the whole sensor at LENGTH 4
* ============================================================================

.include $ROOT/spice/livetherm_core.spice
.include $ROOT/spice/livetherm_ctrl_cosim.spice

* Controller through d_cosim
* A transistor-level conversion of the controller alone takes about ten
* minutes, so this bench runs its RTL behind kit buffers, wired as in the
* livetherm netlist. The power bench keeps the transistor netlist.
* The RTL runs in the testbench wrapper of the steering and power benches,
* which cuts the start-up search to one pair: the rows read the first
* conversion, and the full search made the run 26 ring P periods longer
* (about 44% of its simulated time).
* The search is judged on the model (cal_error), on the RTL and gate
* netlist in the logic bench, and on the controller netlist in the power
* bench.
.model livetherm_ctrl_rtl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/ctrl/ctrl_one_pair_cosim.vvp"]

* Supply and reset
* Reset rises once the generator runs. The wait and the one search pair
* take 14 ring P periods at LENGTH 4 (about 1.5 ms at tt), by which time
* the generator has settled to about 0.03% (1 ms at tt, 1.2 ms at slow),
* so the conversion window reads settled periods.
vdd     vdd       0  pwl(0 0 10u {vdd})
vrst    rst_drive 0  pwl(0 0 300u 0 301u {vdd})
rrst    rst_drive rst_n  1k

* LENGTH = 4
rlen3   length3 0    1k
rlen2   length2 vdd  1k
rlen1   length1 0    1k
rlen0   length0 0    1k

xcore rst_n trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

xctrl clk_p clk_n rst_n length3 length2 length1 length0
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ done cal_done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim4 trim3 trim2 trim1 trim0 swap chop vdd 0 livetherm_ctrl_cosim

* Output loads
.subckt pinload node
c1 node 0 5f
.ends
xl15 code15 pinload
xl14 code14 pinload
xl13 code13 pinload
xl12 code12 pinload
xl11 code11 pinload
xl10 code10 pinload
xl9  code9  pinload
xl8  code8  pinload
xl7  code7  pinload
xl6  code6  pinload
xl5  code5  pinload
xl4  code4  pinload
xl3  code3  pinload
xl2  code2  pinload
xl1  code1  pinload
xl0  code0  pinload
xld  done   pinload
xlc  cal_done pinload

* Stop marker
* The run halts about 10 us after done rises, so the code bits have settled.
rmark   done  done_late  100meg
cmark   done_late 0  0.1p

.save v(clk_p) v(clk_n) v(swap) v(done) v(done_late)
+ v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
* KLU: T_P, T_N and their ratio as the default solver gives them, to six
* digits, on the sensor deck at tt and 35 C, in two thirds of its time
option reltol=1e-5 abstol=1e-15 method=gear klu
stop when v(done_late) > 0.8
tran 1u 30m 0 uic
set wr_singlescale
set wr_vecnames
wrdata sensor.txt clk_p clk_n swap done code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
rusage totaltime
.endc
.end
