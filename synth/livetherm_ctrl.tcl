# ============================================================================
# livetherm_ctrl.tcl  controller synthesis on sky130_fd_sc_hd
# ============================================================================

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist  build/ctrl/livetherm_ctrl.v

# Low-power flow cells carry extra supply pins, and probes are not logic.
set dont_use {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*} {
    lappend dont_use -dont_use $pattern
}

# Read
yosys read_liberty -lib $liberty
yosys read_slang rtl/livetherm_ctrl.sv --top livetherm_ctrl
yosys hierarchy -check -top livetherm_ctrl

# Map
yosys synth -flatten -top livetherm_ctrl
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Ties, bits and buffers
yosys setundef -zero
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys splitnets -ports
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

# Check and write
yosys check -assert
yosys tee -o build/ctrl/livetherm_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr $netlist
