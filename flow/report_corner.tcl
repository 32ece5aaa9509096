# flow/report_corner.tcl: the flow bench's reading of the routed layout at one corner (openroad, one
# fresh process per corner; benches/flow.py runs it and reads what it prints).
#
# In order: the corner's Liberty, the routed database (6_final.odb), parasitics extracted from the
# routed wires by OpenRCX with the platform's rules, the SDC with the clock tree built (port
# budgets from the tree's mean arrival; the 5 % derate is the SDC's), clocks propagated, the SPEF
# read again after the SDC (a load set after a SPEF is timed wrongly until the SPEF is read again),
# then the worst setup and hold slack over every path group (clocks, the crossing's and the
# asynchronous pins' bounds, recovery and removal), the worst paths, and the design's cells and area.
#
# Environment (every one required):
#   DILARO_ODB        the routed database
#   DILARO_CORNER     the corner's name (slow, fast)
#   DILARO_LIB        the corner's Liberty
#   DILARO_SDC        the SDC (flow/constraint.sdc)
#   DILARO_RCX_RULES  OpenRCX's rules ($FLOW_HOME/platforms/sky130hd/rcx_patterns.rules)
#   DILARO_OUT        folder for the SPEF and the path reports
# Output lines that benches/flow.py reads: OpenSTA's "worst slack max/min", report_design_area's
# "Design area", and "dilaro_flow <key> = <value>" for the counts below.

foreach name {DILARO_ODB DILARO_CORNER DILARO_LIB DILARO_SDC DILARO_RCX_RULES DILARO_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "report_corner.tcl: $name is not set"
  }
}
foreach name {DILARO_ODB DILARO_LIB DILARO_SDC DILARO_RCX_RULES} {
  if {![file readable $::env($name)]} {
    error "report_corner.tcl: $name ($::env($name)) is not readable"
  }
}
set corner $::env(DILARO_CORNER)
set out $::env(DILARO_OUT)
file mkdir $out
set spef [file join $out "6_final_$corner.spef"]

read_liberty $::env(DILARO_LIB)
read_db $::env(DILARO_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(DILARO_RCX_RULES)
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
source $::env(DILARO_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

puts "dilaro_flow corner = $corner"
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 \
  > [file join $out "paths_max_$corner.rpt"]
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 \
  > [file join $out "paths_min_$corner.rpt"]
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area

# Cells: every instance but the physical-only ones (fill, tap and decap cells).
set physical_only 0
set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  set mname [$master getName]
  if {[string match "CORE_SPACER" $type] || [string match "CORE_WELLTAP" $type] || [string match "ENDCAP*" $type]
      || [string match "*__fill_*" $mname] || [string match "*__decap_*" $mname]
      || [string match "*__tapvpwrvgnd_*" $mname]} {
    incr physical_only
  } else {
    incr logic_cells
  }
}
puts "dilaro_flow cell_count = $logic_cells"
puts "dilaro_flow physical_only_cells = $physical_only"
puts "dilaro_flow done = 1"
