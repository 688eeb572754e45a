# ============================================================================
# derate.tcl  timing derates of the constraint file, reapplied
# ============================================================================

# write_sdc leaves derates out of the SDC that each step loads, so they are
# read again from the project's constraint file after every load.
set constraint_file [open $::env(LIVETHERM_SDC)]
set derates 0
foreach line [split [read $constraint_file] \n] {
  if { [regexp {^\s*set_timing_derate\s} $line] } {
    eval $line
    incr derates
  }
}
close $constraint_file

if { $derates == 0 } {
  error "no set_timing_derate in $::env(LIVETHERM_SDC)"
}
puts "derates reapplied: $derates"
