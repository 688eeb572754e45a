* ============================================================================
* power.sp  supply power over one conversion, controller as transistors
* ============================================================================

.include $ROOT/spice/livetherm_core.spice
.include $ROOT/build/ctrl/livetherm_ctrl.spice

* ----------------------------------------------------------------------------
* Supplies and reset
* ----------------------------------------------------------------------------

* The product joins the two supplies. They are split here to give the
* controller's share, and the instances are wired as in the livetherm netlist.
vdd_core  vdd_core 0  pwl(0 0 10u {vdd})
vdd_ctrl  vdd_ctrl 0  pwl(0 0 10u {vdd})

* Reset is released once the bias has settled. The window opens four ring P
* periods later (about 1.13 ms), when both ring periods are within 0.05% of
* their final values.
vrst  rst_drive 0  pwl(0 0 700u 0 701u {vdd})
rrst  rst_drive rst_n  1k

* LENGTH = 4
rlen3  length3 0         1k
rlen2  length2 vdd_ctrl  1k
rlen1  length1 0         1k
rlen0  length0 0         1k

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------

xcore rst_n trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd_core 0 livetherm_core

xctrl clk_p clk_n rst_n length3 length2 length1 length0
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ done cal_done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim4 trim3 trim2 trim1 trim0 swap chop vdd_ctrl 0 livetherm_ctrl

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
rmark  done  done_late  100meg
cmark  done_late 0  0.1p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(clk_p) v(clk_n) v(swap) v(done) v(done_late) i(vdd_core) i(vdd_ctrl)
+ v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* Keep reltol at 1e-5. At 1e-4 the controller's flip-flops changed state
* with their clocks at rest, and both rings switched inside one step, each
* time the step fell from about 1 us to 1 ns. A looser trtol or the trap
* method moved single ring periods by 1 to 20%.
.control
set num_threads=1
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15 klu bypass=1
stop when v(done_late) > 0.8
tran 1u 4m 0 uic
let core_current = -i(vdd_core)
let ctrl_current = -i(vdd_ctrl)
set wr_singlescale
set wr_vecnames
wrdata power.txt clk_p clk_n swap done core_current ctrl_current code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
rusage time
.endc
.end
