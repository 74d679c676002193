# The logic's power from the routed design (flow/power.tcl): 6_final.odb with its SPEF, one Liberty, the
# flow's constraints for loads and drives, and the activity of one mode stated below; run by
# benches/flow.sh (locked and standby, tt).
# Inputs: POWER_ODB, POWER_SDC, POWER_SPEF, POWER_LIB, POWER_VDD (the Liberty's supply, V),
# POWER_MODE (standby or locked), POWER_FCNT_NS (locked: fcnt's period), POWER_REPORT (report file).
set mode $::env(POWER_MODE)
read_liberty $::env(POWER_LIB)
read_db $::env(POWER_ODB)
read_sdc $::env(POWER_SDC)

# clocks of the mode: ref always runs (the converter's reference); fcnt is ck / 8, stopped in standby (the
# ring is off and the counting divider held by en)
if { $mode eq "standby" } {
  delete_clock [get_clocks fcnt]
} elseif { $mode eq "locked" } {
  create_clock -name fcnt -period $::env(POWER_FCNT_NS) [get_ports fcnt]
} else {
  error "POWER_MODE must be standby or locked"
}
set_propagated_clock [all_clocks]
read_spef $::env(POWER_SPEF)

# the clock gate: one instance of the kit's dlclkp
set icg [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
if { [llength $icg] != 1 } { error "expected one clock gate (sky130_fd_sc_hd__dlclkp_*), found [llength $icg]" }
set icg_name [get_full_name $icg]

# activity: every data input static, at its level in the mode (duty = share of time high)
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports {enable rst_n} -activity 0 -duty 1
# every flop's output static unless named below (LOCK and STBY hold their state)
set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] -activity 0 -duty 0.5
if { $mode eq "standby" } {
  set_power_activity -input_ports standby -activity 0 -duty 1
  # the gate's enable low: the gated clock static (bench case stby_clock_stopped)
  set_power_activity -pins [get_pins $icg_name/GATE] -activity 0 -duty 0
} else {
  set_power_activity -input_ports win -activity 0 -duty 1
  set_power_activity -pins [get_pins $icg_name/GATE] -activity 0 -duty 1
  # counting: fcnt's counters count its edges (bit i of the binary count toggles f / 2^i times a second,
  # Gray bit i f / 2^(i+1), the top Gray bit f / 2^(W-1)); the ref domain's samples of the Gray counts follow
  # them, at most one change a ref cycle; the reference toggle changes every ref cycle; the count path's
  # registers (window count, sum, its delay) change every ref cycle on about half their bits
  set f [expr { 1e9 / $::env(POWER_FCNT_NS) }]
  set fref [expr { 1e9 / 20.0 }]
  # each flop by its name in the netlist (synthesis keeps the RTL's register names): a rate a second
  set W 10
  array set named {}
  foreach reg [all_registers -cells] {
    set name [get_full_name $reg]
    set d ""
    if { [regexp {^u_fcnt\.u_cnt_[pn]\.bin\[(\d+)\]} $name -> i] } {
      set group "binary count"; set d [expr { $f / pow(2, $i) }]
    } elseif { [regexp {^u_fcnt\.u_cnt_[pn]\.gray\[(\d+)\]} $name -> i] } {
      set group "Gray count"; set d [expr { $f / pow(2, min($i + 1, $W - 1)) }]
    } elseif { [regexp {^u_cal\.u_s[pn]\.[sq]\[(\d+)\]} $name -> i] } {
      set group "Gray samples"; set d [expr { min($f / pow(2, min($i + 1, $W - 1)), $fref) }]
    } elseif { [regexp {^ref_tog\$} $name] } {
      set group "reference toggle"; set d $fref
    } elseif { [regexp {^u_cal\.(cnt_r|tot_r|tot_d)\[} $name] } {
      set group "count path"; set d [expr { $fref / 2 }]
    }
    if { $d ne "" } {
      set_power_activity -pins [get_pins -of_objects $reg -filter "direction == output"] -density [expr { $d * 1e-9 }] -duty 0.5
      if { ![info exists named($group)] } { set named($group) 0 }
      incr named($group)
    }
  }
  foreach group {"binary count" "Gray count" "Gray samples" "reference toggle" "count path"} {
    if { ![info exists named($group)] } { error "locked activity: no flop of the $group" }
    puts "flow_power: locked: $group: $named($group) flops"
  }
}

# activity as set, then the report
report_power > $::env(POWER_REPORT)
set p [sta::design_power [sta::cmd_scene]]
puts [format "flow_power: %s internal %.4e switching %.4e leakage %.4e total %.4e W" $mode {*}[lrange $p 0 3]]

# the clock pins' own nets: driven from outside (refbuf, the divider), so report_power leaves their switching
# out; their capacitance (pins and routed wire, the larger of its two values) and frequency, for C V f
foreach clk [all_clocks] {
  set port [get_full_name [lindex [get_property $clk sources] 0]]
  with_output_to_variable net_rep "report_net -digits 6 $port"
  # "Total capacitance: MIN-MAX", or one value when they agree
  if { ![regexp {Total capacitance: *(?:[0-9.eE+]+-)?([0-9.eE+]+)\s} $net_rep -> cap_pf] } {
    error "report_net $port: no total capacitance"
  }
  puts [format "flow_power: %s pin %s net %.5f pF at %.6e Hz" $mode $port $cap_pf [expr { 1e9 / [get_property $clk period] }]]
}
puts "flow_power: done"
