# flow/post_cts.tcl: the stock flow's POST_CTS_TCL (flow/config.mk). The flow's own repair after clock
# tree synthesis is skipped (SKIP_CTS_REPAIR_TIMING = 1) because the SDC's port budgets count from
# the built tree's mean arrival (at_mean_arrival): with the tree built the SDC is read again, and the
# timing repaired and the placement legalised against those budgets.
#
# The flow unsets SDC_FILE by this step; flow/config.mk passes the SDC's path as DILARO_SDC.
if {![info exists ::env(DILARO_SDC)] || ![file readable $::env(DILARO_SDC)]} {
  error "post_cts.tcl: DILARO_SDC is unset or unreadable"
}
set ::clock_tree_built 1
source $::env(DILARO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
puts "post_cts.tcl: SDC re-read with the tree built, timing repaired, placement legal"
