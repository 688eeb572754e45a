# ============================================================================
# report.tcl  slack, violations and size of the routed controller
# ============================================================================

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set root    [file dirname [file dirname [file normalize [info script]]]]

proc figure { name value } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no reading for $name ($value)"
  }
  puts "$name = $value"
}

# ----------------------------------------------------------------------------
# Design and corners
# ----------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# An unclocked register or a port without a bound would drop out of the slack.
if { ![check_setup -verbose] } {
  error "check_setup found logic that is not timed"
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

set setup {}
set hold  {}
foreach corner {slow fast} {
  lappend setup [worst_slack -corner $corner -max]
  lappend hold  [worst_slack -corner $corner -min]
}
report_checks -path_delay min_max -group_path_count 3 -format end
figure setup_slack_ns [format %.3f [tcl::mathfunc::min {*}$setup]]
figure hold_slack_ns  [format %.3f [tcl::mathfunc::min {*}$hold]]

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

# The route metric is the count. The report must be there as well, and it
# lists one "violation type" entry for each violation.
set metrics_file [open $::env(LOG_DIR)/5_2_route.json]
set metrics [read $metrics_file]
close $metrics_file
if { ![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> drc_count] } {
  error "no detailed-route violation count in 5_2_route.json"
}
set drc_file [open $reports/5_route_drc.rpt]
set drc_listed [regexp -all -line {^\s*violation type:} [read $drc_file]]
close $drc_file
if { $drc_listed != $drc_count } {
  error "5_route_drc.rpt lists $drc_listed violations, the route metric $drc_count"
}

set antenna_count [check_antennas]
puts "detailed route: $drc_count, antenna: $antenna_count"
figure route_violations [expr { $drc_count + $antenna_count }]

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]
set core_width  [expr { [$core dx] / double($dbu) }]
set core_height [expr { [$core dy] / double($dbu) }]

set logic 0
set logic_area 0.0
set physical 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [regexp {__(fill|decap|tapvpwrvgnd|diode)_} [$master getName]] } {
    incr physical
  } else {
    incr logic
    set logic_area [expr { $logic_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu) }]
  }
}
puts [format "core area %.1f um2 (%.2f x %.2f um)" \
  [expr { $core_width * $core_height }] $core_width $core_height]
puts [format "standard cells %d of %.1f um2, besides %d fill, decap, tap and diode cells" \
  $logic $logic_area $physical]

# ----------------------------------------------------------------------------
# CDL
# ----------------------------------------------------------------------------

write_cdl -masters [glob $kit/cdl/*.cdl] $::env(WORK_HOME)/livetherm_ctrl.cdl
puts "cdl $::env(WORK_HOME)/livetherm_ctrl.cdl"
