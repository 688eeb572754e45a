* ============================================================================
* steering.sp  steering state in each quarter of a conversion
* ============================================================================

.include $ROOT/spice/livetherm_core.spice
.include $ROOT/spice/livetherm.spice
.include $ROOT/spice/livetherm_ctrl_cosim.spice

* Controller through d_cosim, trim held at code 0
* The livetherm netlist is simulated as built, wiring included, with its
* controller's RTL in d_cosim. Its TRIM outputs are replaced by code 0,
* which sets IREFP 3.7% below IREFN, so the swapped half of the window
* reads a period ratio about 7.8% above the normal half and each quarter
* shows which state it ran in. The RTL runs in a testbench wrapper that
* cuts the search to one pair, since a search at code 0 means nothing here.
.model livetherm_ctrl_rtl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/ctrl/ctrl_one_pair_cosim.vvp"]

.subckt livetherm_ctrl CLK_P CLK_N RST_N LENGTH3 LENGTH2 LENGTH1 LENGTH0
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DONE CAL_DONE TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP VDD VSS
xrtl CLK_P CLK_N RST_N LENGTH3 LENGTH2 LENGTH1 LENGTH0
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DONE CAL_DONE TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0
+ RTL_TRIM4 RTL_TRIM3 RTL_TRIM2 RTL_TRIM1 RTL_TRIM0 SWAP CHOP VDD VSS livetherm_ctrl_cosim
rtrim4  TRIM4 VSS  1k
rtrim3  TRIM3 VSS  1k
rtrim2  TRIM2 VSS  1k
rtrim1  TRIM1 VSS  1k
rtrim0  TRIM0 VSS  1k
.ends livetherm_ctrl

* Supply and reset
* Reset rises once the generator runs. The wait and the one search pair
* take 14 ring P periods, by which time it has settled.
vdd     vdd       0  pwl(0 0 10u {vdd})
vrst    rst_drive 0  pwl(0 0 300u 0 301u {vdd})
rrst    rst_drive rst_n  1k

* LENGTH = 4, quarters of four ring P periods, as in the sensor bench
* LENGTH 5 showed the same states in 16 more ring P periods, a third of
* the run, which the planted steering fault runs again.
rlen3   length3 0    1k
rlen2   length2 vdd  1k
rlen1   length1 0    1k
rlen0   length0 0    1k

xdut rst_n length3 length2 length1 length0
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ done cal_done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ vdd 0 livetherm

* Stop marker
* The run halts about 10 us after done rises.
rmark   done  done_late  100meg
cmark   done_late 0  0.1p

.save v(xdut.clk_p) v(xdut.clk_n) v(xdut.swap) v(xdut.chop) v(done) v(done_late)

.control
set num_threads=1
* KLU: T_P, T_N and their ratio as the default solver gives them, to six
* digits, on the sensor deck at tt and 35 C, in two thirds of its time
option reltol=1e-5 abstol=1e-15 method=gear klu
stop when v(done_late) > 0.8
tran 1u 30m 0 uic
set wr_singlescale
set wr_vecnames
wrdata steering.txt v(xdut.clk_p) v(xdut.clk_n) v(xdut.swap) v(xdut.chop) v(done)
rusage totaltime
.endc
.end
