# ----------------------------------------------------------------------
# sta_clkctl.tcl   routed clock controller timed at one corner
# ----------------------------------------------------------------------
set results $::env(CLKCTL_RESULTS)

# one corner's Liberty, the routed block and its extraction
read_liberty $::env(CLKCTL_LIBERTY)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

set ::clock_tree_built 1
source $::env(CLKCTL_SDC)

# figures
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "placed cells $cells"

# paths for the record
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
