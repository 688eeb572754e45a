* ============================================================================
* livetherm_ctrl_cosim.spice  RTL controller in d_cosim behind kit buffers
* ============================================================================
*
* Model line for the deck, which alone has $ROOT substituted:
* .model livetherm_ctrl_rtl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/ctrl/livetherm_ctrl_cosim.vvp"]
*
* Levels follow the deck's .param vdd with VSS at ground. libvvp runs one
* simulation a process, so a deck must hold one instance and run one
* analysis. An op ahead of the tran, or a second tran, leaves the
* controller stuck with only a warning in the log.

.subckt livetherm_ctrl_cosim CLK_P CLK_N RST_N LENGTH3 LENGTH2 LENGTH1 LENGTH0
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE CAL_DONE
+ TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP VDD VSS

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

* Both thresholds sit at mid-supply so that no input passes through an
* unknown state, which Verilog would take as an extra clock edge.
ainputs [%vd(CLK_P VSS) %vd(CLK_N VSS) %vd(RST_N VSS)
+        %vd(LENGTH3 VSS) %vd(LENGTH2 VSS) %vd(LENGTH1 VSS) %vd(LENGTH0 VSS)]
+       [clk_p_d clk_n_d rst_n_d length3_d length2_d length1_d length0_d]
+       livetherm_ctrl_cosim_in

.model livetherm_ctrl_cosim_in adc_bridge
+ in_low     = {vdd / 2}
+ in_high    = {vdd / 2}
+ rise_delay = 100p
+ fall_delay = 100p

* ----------------------------------------------------------------------------
* Controller RTL
* ----------------------------------------------------------------------------

* Inputs and outputs are each taken in declaration order, vectors MSB first.
acontroller [clk_p_d clk_n_d rst_n_d length3_d length2_d length1_d length0_d]
+           [code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d
+            code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+            done_d cal_done_d
+            trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d
+            trim4_d trim3_d trim2_d trim1_d trim0_d swap_d chop_d]
+           livetherm_ctrl_rtl

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

* Every output is low in the initial operating point. The controller's
* values, TRIM = 16 among them, arrive about 5 ns into the transient.
aoutputs [code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d
+         code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+         done_d cal_done_d
+         trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d]
+        [CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8
+         CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+         DONE CAL_DONE TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0]
+        livetherm_ctrl_cosim_out

adrives [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d chop_d]
+       [trim4_a trim3_a trim2_a trim1_a trim0_a swap_a chop_a]
+       livetherm_ctrl_cosim_out

.model livetherm_ctrl_cosim_out dac_bridge
+ out_low   = 0
+ out_high  = {vdd}
+ out_undef = {vdd / 2}
+ t_rise    = 100p
+ t_fall    = 100p

* ----------------------------------------------------------------------------
* Drivers of the analog blocks
* ----------------------------------------------------------------------------

* Kit transistors, so that the mirror and the steering network see the
* edges and source impedance of the synthesised controller.
xtrim4 trim4_a VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xtrim3 trim3_a VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xtrim2 trim2_a VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xtrim1 trim1_a VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xtrim0 trim0_a VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xswap  swap_a  VSS VSS VDD VDD SWAP  sky130_fd_sc_hd__buf_2
xchop  chop_a  VSS VSS VDD VDD CHOP  sky130_fd_sc_hd__buf_2

.ends livetherm_ctrl_cosim
