* ============================================================================
* power.sp  supply power over one conversion at LENGTH 4
* ============================================================================

.include $ROOT/build/ctrl/livetherm_ctrl.spice
.include $ROOT/spice/livetherm_core.spice

* Supplies
* The product joins these two; they are split here to give the controller's
* share, and the instances below are wired as in the livetherm netlist.
vdd_core  vdd_core 0  pwl(0 0 10u {vdd})
vdd_ctrl  vdd_ctrl 0  pwl(0 0 10u {vdd})

vrst    rst_drive 0  pwl(0 0 300u 0 301u {vdd})
rrst    rst_drive rst_n  1k

* LENGTH = 4
rlen3   length3 0         1k
rlen2   length2 vdd_ctrl  1k
rlen1   length1 0         1k
rlen0   length0 0         1k

xcore rst_n trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd_core 0 livetherm_core

xctrl clk_p clk_n rst_n length3 length2 length1 length0
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ done cal_done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim4 trim3 trim2 trim1 trim0 swap chop vdd_ctrl 0 livetherm_ctrl

* Stop marker
rmark   done  done_late  100meg
cmark   done_late 0  0.1p

.save v(clk_p) v(swap) v(done_late) i(vdd_core) i(vdd_ctrl)
+ v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16
stop when v(done_late) > 0.8
tran 1u 30m 0 5u uic
let core_current = -i(vdd_core)
let ctrl_current = -i(vdd_ctrl)
set wr_singlescale
set wr_vecnames
wrdata power.txt clk_p swap core_current ctrl_current code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
