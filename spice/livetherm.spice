* ============================================================================
* livetherm.spice  sensor core with its synthesised controller
* ============================================================================

.subckt livetherm RST_N LENGTH3 LENGTH2 LENGTH1 LENGTH0
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DONE CAL_DONE TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0
+ VDD VSS

xcore RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP CLK_P CLK_N VDD VSS livetherm_core

xctrl CLK_P CLK_N RST_N LENGTH3 LENGTH2 LENGTH1 LENGTH0
+ CODE15 CODE14 CODE13 CODE12 CODE11 CODE10 CODE9 CODE8
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DONE CAL_DONE TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP VDD VSS livetherm_ctrl

.ends livetherm
