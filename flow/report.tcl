read_db $::env(FLOW_ODB)
# corners as the flow defines them
define_corners slow fast
foreach corner {slow fast} {
  foreach f $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $f
  }
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

if { $::env(FLOW_SPEF) ne "" } {
  # one extraction, both corners
  read_spef -corner slow $::env(FLOW_SPEF)
  read_spef -corner fast $::env(FLOW_SPEF)
  puts "flow_report: parasitics = spef $::env(FLOW_SPEF)"
} else {
  source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
  estimate_parasitics -global_routing
  puts "flow_report: parasitics = estimate_parasitics -global_routing"
}
report_parasitic_annotation

# worst slack, constrained paths only
foreach corner {slow fast} {
  foreach {key mm} {setup -max hold -min} {
    set s [sta::worst_slack -corner $corner $mm]
    puts [format "flow_report: %s_%s = %.4f" $key $corner $s]
  }
}

# each clock by name: its period and worst setup slack; the Gray buses' max delay (group "path delay")
foreach clk [all_clocks] {
  set name [get_name $clk]
  set line [format "flow_report: clock %s period %.3f ns, setup slack" $name [get_property $clk period]]
  foreach corner {slow fast} {
    set paths [find_timing_paths -path_group [list $name] -scenes $corner -path_delay max -group_path_count 1 -sort_by_slack]
    if { [llength $paths] == 0 } { error "no constrained path in clock $name's group" }
    append line [format " %s %.4f" $corner [get_property [lindex $paths 0] slack]]
  }
  puts $line
}
set line "flow_report: max delay (Gray buses), slack"
foreach corner {slow fast} {
  set paths [find_timing_paths -path_group [list "path delay"] -scenes $corner -path_delay max -group_path_count 1 -sort_by_slack]
  if { [llength $paths] == 0 } { error "no path in the max-delay group" }
  append line [format " %s %.4f" $corner [get_property [lindex $paths 0] slack]]
}
puts $line

# the worst paths, for reading
report_checks -path_delay max -scenes slow -group_path_count 3 -format full_clock > $::env(FLOW_PATHS)
report_checks -path_delay min -scenes fast -group_path_count 3 -format full_clock >> $::env(FLOW_PATHS)
report_checks -unconstrained -path_delay max -scenes slow -format end >> $::env(FLOW_PATHS)
puts "flow_report: done"
