# hasp_ctrl timing at one corner

foreach name {HASP_CORNER HASP_LIBERTY HASP_NETLIST HASP_SPEF HASP_SDC HASP_PATHS} {
  if {![info exists ::env($name)]} {
    puts "timing: $name is not set"
    exit 1
  }
}

# routed netlist, parasitics and constraints with the tree built
read_liberty $::env(HASP_LIBERTY)
read_verilog $::env(HASP_NETLIST)
link_design hasp_ctrl
read_spef $::env(HASP_SPEF)
set ::clock_tree_built 1
read_sdc $::env(HASP_SDC)

puts "corner $::env(HASP_CORNER)"
puts "liberty $::env(HASP_LIBERTY)"

# worst endpoint of each path group
puts "== setup"
report_checks -path_delay max -format end -group_path_count 5 -digits 4
puts "== hold"
report_checks -path_delay min -format end -group_path_count 5 -digits 4
puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# constraint and electrical checks
puts "== checks"
check_setup -verbose
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"

# the logic's cells, without the physical-only ones the netlist leaves out
puts "== netlist"
set area 0.0
set cells 0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
  incr cells
}
puts [format "area_um2 %.2f" $area]
puts "cells $cells"
puts "== end"

# full worst paths for the reader
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 3 > $::env(HASP_PATHS)
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 3 >> $::env(HASP_PATHS)
