# sar_ctrl: the flow's step after clock tree synthesis (POST_CTS_TCL in flow/config.mk).
# The tree is built: read the SDC again so that the clock is propagated, then repair setup and hold
# at both corners (CORNERS = slow fast) and legalise what the repair moved.

set ::clock_tree_built 1
if {![info exists ::env(SAR_SDC)] || ![file readable $::env(SAR_SDC)]} {
    error "post_cts.tcl: SAR_SDC is not set or not readable"
}
read_sdc $::env(SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
