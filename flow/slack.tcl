# sar_ctrl: worst slack of the routed layout at one Liberty corner, run by flow/run.py as
#   openroad -no_init -no_splash -threads 1 -exit flow/slack.tcl
# with SAR_ODB (6_final.odb), SAR_SPEF (6_final.spef, the flow's extraction), SAR_LIB (one Liberty
# view), SAR_SDC (flow/sar_ctrl.sdc), SAR_REPORT (a file for the paths) and SAR_CHECKS (a file for
# check_setup's warnings) in the environment.
# One view a session, as the project's sign-off times: with two loaded at once, a generated clock's
# latency mixes them.
# Prints `slack setup|hold = NS`, counts and sizes; run.py parses them and fails on anything missing.

foreach name {SAR_ODB SAR_SPEF SAR_LIB SAR_SDC SAR_REPORT SAR_CHECKS} {
    if {![info exists ::env($name)]} { error "slack.tcl: $name is not set" }
}
foreach name {SAR_ODB SAR_SPEF SAR_LIB SAR_SDC} {
    if {![file readable $::env($name)]} { error "slack.tcl: $name = $::env($name) is not readable" }
}

read_db $::env(SAR_ODB)
read_liberty $::env(SAR_LIB)
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
read_spef $::env(SAR_SPEF)

# Reset release is judged by recovery and removal: keep them among the checks.
set ::sta_recovery_removal_checks_enabled 1

set setup [worst_slack -max]
set hold  [worst_slack -min]
puts [format "slack setup = %.4f" $setup]
puts [format "slack hold = %.4f" $hold]
puts "count setup_violations = [sta::endpoint_violation_count max]"
puts "count hold_violations = [sta::endpoint_violation_count min]"
puts "count slew_violations = [sta::max_slew_violation_count]"
puts "count cap_violations = [sta::max_capacitance_violation_count]"

# Unclocked registers, unconstrained endpoints, missing delays, loops: each a warning of check_setup.
check_setup -verbose > $::env(SAR_CHECKS)
set in [open $::env(SAR_CHECKS)]
set warnings [llength [lsearch -all -regexp [split [read $in] "\n"] {^Warning}]]
close $in
puts "count timing_warnings = $warnings"

# The layout's size, and its logic cells (fill and well taps aside).
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts [format "size die_width_um = %.2f" [expr {double([$die dx]) / $dbu}]]
puts [format "size die_height_um = %.2f" [expr {double([$die dy]) / $dbu}]]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
puts "size cells = $cells"

set out [open $::env(SAR_REPORT) w]
close $out
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 >> $::env(SAR_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $::env(SAR_REPORT)
report_check_types -max_slew -max_capacitance -violators >> $::env(SAR_REPORT)
