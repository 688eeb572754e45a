* ============================================================================
* power.sp  supply power over one conversion, controller as transistors
* ============================================================================

.include $ROOT/spice/livetherm_core.spice
.include $ROOT/spice/livetherm_ctrl_cosim.spice
.include $ROOT/build/ctrl/livetherm_ctrl.spice

* The core run's RTL sits in a testbench wrapper that cuts the start-up
* search to one pair, since only the conversion after it is read. The
* controller netlist runs the whole search.
.model livetherm_ctrl_rtl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/ctrl/ctrl_one_pair_cosim.vvp"]

* The bench runs two circuits side by side, each in its own ngspice
* process. The first is the sensor bench, core on the measured supply. The
* second is the controller netlist alone, on ideal clocks at the core's ring
* periods as the control section states them, and is this deck with the
* other bench subcircuit placed. The whole sensor with the netlist as
* transistors takes over 30 minutes of CPU, and ngspice flips the netlist's
* flip-flops wherever a ring event cuts the time step.

.subckt pinload node
c1 node 0 5f
.ends

* ----------------------------------------------------------------------------
* Core with the controller RTL
* ----------------------------------------------------------------------------

.subckt power_core_bench clk_p clk_n swap done
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 vdd

* The RTL wrapper has its own supply, as it is not the product's controller.
* Reset rises once the generator runs, which has settled by the end of the
* wait and the one search pair.
vdd_rtl  vdd_rtl   0  pwl(0 0 10u {vdd})
vrst     rst_drive 0  pwl(0 0 300u 0 301u {vdd})
rrst     rst_drive rst_n  1k

* LENGTH = 4
rlen3  length3 0        1k
rlen2  length2 vdd_rtl  1k
rlen1  length1 0        1k
rlen0  length0 0        1k

xcore rst_n trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

xctrl clk_p clk_n rst_n length3 length2 length1 length0
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ done cal_done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim4 trim3 trim2 trim1 trim0 swap chop vdd_rtl 0 livetherm_ctrl_cosim

xlc  cal_done pinload
.ends power_core_bench

* ----------------------------------------------------------------------------
* Controller netlist with ideal clocks
* ----------------------------------------------------------------------------

.subckt power_controller_bench clk_p clk_n swap done
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 vdd

* Its ring clocks are PWL sources on clk_p and clk_n at the top of the
* controller deck, written when the run starts.
vrst  rst_drive 0  pwl(0 0 20u 0 20.001u {vdd})
rrst  rst_drive rst_n  1k

* LENGTH = 4
rlen3  length3 0    1k
rlen2  length2 vdd  1k
rlen1  length1 0    1k
rlen0  length0 0    1k

xctrl clk_p clk_n rst_n length3 length2 length1 length0
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ done cal_done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim4 trim3 trim2 trim1 trim0 swap chop vdd 0 livetherm_ctrl

* Mirror and steering gate loads
ctrim4  trim4 0  5f
ctrim3  trim3 0  5f
ctrim2  trim2 0  5f
ctrim1  trim1 0  5f
ctrim0  trim0 0  5f
cswap   swap  0  20f
cchop   chop  0  20f
xlc     cal_done pinload
.ends power_controller_bench

* ----------------------------------------------------------------------------
* Supply, bench and loads
* ----------------------------------------------------------------------------

vdd  vdd 0  pwl(0 0 10u {vdd})

xbench clk_p clk_n swap done
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 vdd power_core_bench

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

* The run halts about 10 us after done rises, so the code bits have settled.
rmark  done  done_late  100meg
cmark  done_late 0  0.1p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Clocks of the controller netlist
* Count-window ring periods of the core at tt, 27 C and 1.8 V, from this bench's core run on commit e1c0621.
let period_p  = 108.574e-6
let period_n  = 62.1957e-6
let start_p   = 30e-6
let start_n   = start_p + 37.5 * period_p
let stop_time = 20e-6 + 66 * period_p

* Controller netlist run
* The controller deck sets controller_netlist and stops at the end of this
* block. Its run stops at 66 ring P periods, eight more than the wait, the
* search and the first conversion need at LENGTH 4.
if $?controller_netlist

  * Settings of the controller runs that counted right. At reltol 1e-3 in
  * place of 1e-4 the run took 6290 time points in place of 12,382 and
  * about three quarters of the time, for the same CODE and a controller
  * power 0.6% lower (0.01756 against 0.01767 uW).
  option reltol=1e-3 abstol=1e-15 gmin=1e-15 method=gear klu bypass=1
  save v(clk_p) v(clk_n) v(swap) v(done) v(done_late) i(vdd)
  save v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8)
  save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
  stop when v(done_late) > 0.8
  * A step of up to 10 us between clock edges: the netlist is at rest
  * there, and every edge's corners are breakpoints. At the default cap of
  * 1 us, 5906 of the run's 17,405 time points were capped steps.
  tran 1u $&stop_time 0 10u uic

  let ctrl_current = -i(vdd)
  wrdata power_ctrl.txt clk_p clk_n swap done ctrl_current code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
  quit 0
end

* Files of the controller run
* A marker left in this folder by an earlier run would end the wait at once.
shell 'rm -f power_clocks.spice power_controller.cir power_controller.log power_controller.end power_controller.status power_ctrl.txt'

* Ring clocks, 0.3 ns edges
* Pulse sources let ngspice cross a clock edge in one time step, and the
* netlist's ring N counter then miscounts (the design notes, section 3.3).
* Each edge of these PWL clocks has a corner at both ends, which ngspice
* takes as breakpoints. The netlist's run time follows its clock edges, and
* only the conversion is read. Ring N's clock is therefore held low through
* the wait and the search, which ring P's edges alone step through, and
* starts in the last turnaround (ring P edges 37 to 39 at LENGTH 4), so the
* synchroniser has settled when the conversion opens on edge 39. A failed
* clock leaves no clock file, so that the controller deck cannot load.
shell 'python3 $ROOT/benches/clock_pwl.py vclk_p clk_p $&start_p $&period_p $&stop_time > power_clocks.spice && python3 $ROOT/benches/clock_pwl.py vclk_n clk_n $&start_n $&period_n $&stop_time >> power_clocks.spice || rm power_clocks.spice'

* Controller deck
* It is the run deck as signoff wrote it, with the controller bench and the
* clocks placed. Only the core's cells are in cells.spice, so the kit's cell
* library takes its place.
shell 'sed -e "/^\.include cells\.spice$/d" -e "s|^\.include \(.*\)/libs\.tech/combined/continuous/models_fet\.spice$|&\n.include \1/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice|" -e "/^xbench /i .include power_clocks.spice" -e "/^xbench /s/ power_core_bench$/ power_controller_bench/" -e "s/^\.control$/&\nset controller_netlist/" run.sp > power_controller.cir'

* Controller run, in the background
* ngspice's shell command reads every dollar sign as one of its own
* variables, so the script that keeps ngspice's exit status goes to sh with
* that sign written as \044.
shell 'printf "ngspice -b power_controller.cir > power_controller.log 2>&1\necho \044? > power_controller.end\n" | sh > /dev/null 2>&1 &'

* Core, settings of the sensor bench
* KLU: T_P, T_N and their ratio as the default solver gives them, to six
* digits, on the sensor deck at tt and 35 C, in two thirds of its time
option reltol=1e-5 abstol=1e-15 method=gear klu
save v(clk_p) v(clk_n) v(swap) v(done) v(done_late) v(vdd) i(vdd)
stop when v(done_late) > 0.8
tran 1u 30m 0 uic
let core_current = -i(vdd)
wrdata power_core.txt clk_p clk_n swap done core_current

* Count window
* It closes on the last ring P edge before SWAP falls for the second time,
* after the search pair, and holds 16 ring P periods, of which SWAP is high
* for the last 8. A failed measure keeps its preset value, which stops the
* run.
let level = vecmax(v(vdd)) / 2
let swap_rise = -1
let swap_fall = -1
meas tran swap_rise when v(swap)=$&level rise=2
meas tran swap_fall when v(swap)=$&level fall=2
if swap_rise lt 0 or swap_fall lt 0
  echo "error: SWAP did not rise and fall in the core run"
  quit 1
end

* SWAP follows its ring P edge by about a nanosecond, finer than a
* substituted value resolves, so each search ends a quarter period later.
let window_mid = -1
let window_end = -1
let search = swap_rise + (swap_fall - swap_rise) / 32
meas tran window_mid when v(clk_p)=$&level rise=last to=$&search
let search = swap_fall + (swap_fall - swap_rise) / 32
meas tran window_end when v(clk_p)=$&level rise=last to=$&search
let search = window_mid - (window_end - window_mid) / 16
let before_mid = -1
meas tran before_mid when v(clk_p)=$&level rise=last to=$&search
let search = window_mid - 8.5 * (window_mid - before_mid)
let window_start = -1
meas tran window_start when v(clk_p)=$&level rise=1 td=$&search
if window_mid lt 0 or window_end lt 0 or before_mid lt 0 or window_start lt 0
  echo "error: no ring P edges around the count window in the core run"
  quit 1
end

* Ring N edges in the window
* Their number comes from the mean of one normal and one swapped period.
let first_n = -1
let second_n = -1
let last_n = -1
meas tran first_n when v(clk_n)=$&level rise=1 td=$&window_start
meas tran second_n when v(clk_n)=$&level rise=2 td=$&window_start
meas tran last_n when v(clk_n)=$&level rise=last to=$&window_end
let search = last_n - (second_n - first_n) / 2
let before_last_n = -1
meas tran before_last_n when v(clk_n)=$&level rise=last to=$&search
if first_n lt 0 or second_n lt 0 or last_n lt 0 or before_last_n lt 0
  echo "error: no ring N edges in the count window of the core run"
  quit 1
end
let typical_n = (second_n - first_n + last_n - before_last_n) / 2
let periods_n = floor((last_n - first_n) / typical_n + 0.5)
let clock_p = (window_end - window_start) / 16
let clock_n = (last_n - first_n) / periods_n
echo "ring periods of the core run: $&clock_p s and $&clock_n s, controller clocks: $&period_p s and $&period_n s"

* Wait for the controller run
* Its log goes into this one, so that its errors void the run as the
* core's do.
shell 'while [ ! -s power_controller.end ]; do sleep 10; done'
shell 'cat power_controller.log'

* Controller run status
let controller_exit = -1
let controller_rows = 0
shell 'echo "*ng_script" > power_controller.status'
shell 'sed "s/^/let controller_exit = /" power_controller.end >> power_controller.status'
shell 'cat power_ctrl.txt 2>/dev/null | wc -l | sed "s/^/let controller_rows = /" >> power_controller.status'
source power_controller.status
if controller_exit ne 0
  echo "error: the controller netlist run exited with $&controller_exit, see power_controller.log"
  quit 1
end
if controller_rows lt 3
  echo "error: the controller netlist run wrote no data to power_ctrl.txt"
  quit 1
end
.endc
.end
