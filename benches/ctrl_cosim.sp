* ============================================================================
* ctrl_cosim.sp  first conversion of the RTL controller in d_cosim
* ============================================================================

.include $ROOT/spice/livetherm_ctrl_cosim.spice

.model livetherm_ctrl_rtl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/ctrl/livetherm_ctrl_cosim.vvp"]

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Ring P 100 us, ring N 47 us, so that M = 16 holds 34.04 ring N periods
vclk_p clk_p_drive 0 pulse(0 {vdd} 10u 1n 1n {50u - 1n} 100u)
vclk_n clk_n_drive 0 pulse(0 {vdd} 13u 1n 1n {23.5u - 1n} 47u)
rclk_p clk_p_drive clk_p 1k
rclk_n clk_n_drive clk_n 1k

vrst rst_n_drive 0 pwl(0 0 4u 0 4.001u {vdd})
rrst rst_n_drive rst_n 1k

* LENGTH = 4
rlength3 length3 0   1k
rlength2 length2 vdd 1k
rlength1 length1 0   1k
rlength0 length0 0   1k

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

xctrl clk_p clk_n rst_n length3 length2 length1 length0
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 done cal_done
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim4 trim3 trim2 trim1 trim0 swap chop vdd 0 livetherm_ctrl_cosim

* Mirror and steering gate loads
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
cswap  swap  0 20f
cchop  chop  0 20f

.save v(vdd) v(done) v(swap) v(trim4)
+ v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
option reltol=1e-4

tran 0.5u 2.3m

let half = v(vdd)[0] / 2

* A failed measure keeps its preset value, which voids the run.
let done_time = -1
let swap_rise = -1
let swap_fall = -1
let trim_rise = -1
meas tran done_time when v(done)=$&half rise=1
meas tran swap_rise when v(swap)=$&half rise=1
meas tran swap_fall when v(swap)=$&half fall=1
meas tran trim_rise when v(trim4)=$&half rise=1
if done_time lt 0 or swap_rise lt 0 or swap_fall lt 0 or trim_rise lt 0
  echo "an edge of done, swap or trim is missing"
  quit 1
end

* Code bits 1 us after done
let sample_time = done_time + 1u
let sample = floor(mean(time lt sample_time) * length(time) + 0.5)
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = code + weight * (v(code$bit)[$&sample] gt half)
  let weight = weight * 2
end
let done_us = done_time * 1e6
let swap_rise_us = swap_rise * 1e6
let swap_fall_us = swap_fall * 1e6
let trim_settle_ns = trim_rise * 1e9

echo "code = $&code"
echo "done_us = $&done_us"
echo "swap_rise_us = $&swap_rise_us"
echo "swap_fall_us = $&swap_fall_us"
echo "trim_settle_ns = $&trim_settle_ns"
rusage time
.endc

.end
