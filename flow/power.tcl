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

# the clock gates, three instances of the kit's dlclkp (and any copy clock tree synthesis made of one:
# clone_N_<name>, same enable): u_gate.u_icg, the ref clock in standby; u_cal.u_icg, pll_cal's flops
# outside calibration; u_fcnt.u_icg, the fcnt counters outside calibration (shared design review, K5, Q4)
set gate_names {u_gate.u_icg u_cal.u_icg u_fcnt.u_icg}
array set gates {}
foreach g $gate_names { set gates($g) {} }
foreach icg [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *] {
  set name [get_full_name $icg]
  regsub {^clone_[0-9]+_} $name {} base
  if { ![info exists gates($base)] } { error "clock gate $name is none of $gate_names" }
  lappend gates($base) $name
}
foreach g $gate_names {
  if { [llength $gates($g)] == 0 } { error "no clock gate $g (sky130_fd_sc_hd__dlclkp_*) in the design" }
}
# set_gate NAME DUTY: the enable of a gate and of its copies static at DUTY
proc set_gate { g duty } {
  upvar gates gates
  foreach name $gates($g) {
    set_power_activity -pins [get_pins $name/GATE] -activity 0 -duty $duty
  }
}

# the flops each gate stops, by their names in the netlist (synthesis keeps the RTL's register names):
# pll_cal's but its pins' (band, code, sel: on gclk), and the fcnt counters'
set n_cal 0
set n_pins 0
set n_cnt 0
foreach reg [all_registers -cells] {
  if { [string match "sky130_fd_sc_hd__dlclkp_*" [get_property $reg ref_name]] } { continue }
  set name [get_full_name $reg]
  if { [regexp {^u_cal\.(band|code|sel)\[} $name] } {
    incr n_pins
  } elseif { [regexp {^u_cal\.} $name] } {
    incr n_cal
  }
  if { [regexp {^u_fcnt\.u_cnt_[pn]\.} $name] } { incr n_cnt }
}
if { $n_cal == 0 || $n_pins == 0 || $n_cnt == 0 } {
  error "no flop of pll_cal ($n_cal), of its pins ($n_pins) or of the fcnt counters ($n_cnt) by name"
}

# activity: every data input static, at its level in the mode (duty = share of time high)
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports {enable rst_n} -activity 0 -duty 1
# every flop's output static unless named below (LOCK and STBY hold their state)
set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] -activity 0 -duty 0.5
if { $mode eq "standby" } {
  set_power_activity -input_ports standby -activity 0 -duty 1
  # the standby gate's enable low: the gated clock static (bench case stby_clock_stopped); pll_cal idle and
  # the counters' request low, behind it or on a stopped fcnt
  foreach g $gate_names { set_gate $g 0 }
  puts "flow_power: standby: clock gates [join $gate_names {, }]: enables low (duty 0); every flop static"
} else {
  set_power_activity -input_ports win -activity 0 -duty 1
  # the standby gate open: gclk at 50 MHz; pll_cal idle and the counters stopped while locked: their gates'
  # enables low (bench cases cnt_restart_*, clocks_only_in_calibration: no edge of either in LOCK)
  set_gate u_gate.u_icg 1
  set_gate u_cal.u_icg 0
  set_gate u_fcnt.u_icg 0
  puts "flow_power: locked: clock gate u_gate.u_icg: enable high (duty 1), gclk at 50 MHz"
  puts "flow_power: locked: clock gate u_cal.u_icg: enable low (duty 0), pll_cal's $n_cal flops static"
  puts "flow_power: locked: pll_cal's $n_pins pin flops (band, code, sel) on gclk, static"
  puts "flow_power: locked: clock gate u_fcnt.u_icg: enable low (duty 0), the fcnt counters' $n_cnt flops static"
  # what runs: the reference toggle every ref cycle, and the loss monitor on the free fcnt: the toggle's
  # two-flop synchroniser and its delay follow it; the gap count restarts at each ref edge seen, 2.5 fcnt
  # cycles apart at 125 MHz (gap 0 1 2 0 1 0 ...: bit 0 two changes a ref cycle, bit 1 one, bits 2 and 3
  # and lost_f static); the count request's synchroniser static (low)
  set fref [expr { 1e9 / 20.0 }]
  array set named {}
  foreach reg [all_registers -cells] {
    set name [get_full_name $reg]
    set d ""
    if { [regexp {^ref_tog\$} $name] } {
      set group "reference toggle"; set d $fref
    } elseif { [regexp {^u_fcnt\.u_tog\.s\[(\d+)\]} $name -> i] && $i % 2 == 0 } {
      set group "loss monitor (toggle synchroniser, delay)"; set d $fref
    } elseif { [regexp {^u_fcnt\.(u_tog\.q\[0\]|tog_s\$)} $name] } {
      set group "loss monitor (toggle synchroniser, delay)"; set d $fref
    } elseif { [regexp {^u_fcnt\.tog_d\$} $name] } {
      set group "loss monitor (toggle synchroniser, delay)"; set d $fref
    } elseif { [regexp {^u_fcnt\.gap\[0\]} $name] } {
      set group "loss monitor (gap count)"; set d [expr { 2 * $fref }]
    } elseif { [regexp {^u_fcnt\.gap\[1\]} $name] } {
      set group "loss monitor (gap count)"; set d $fref
    }
    if { $d ne "" } {
      set_power_activity -pins [get_pins -of_objects $reg -filter "direction == output"] -density [expr { $d * 1e-9 }] -duty 0.5
      if { ![info exists named($group)] } { set named($group) 0 }
      incr named($group)
    }
  }
  # at least these (the flow may copy a flop to repair its load)
  foreach {group n} {"reference toggle" 1 "loss monitor (toggle synchroniser, delay)" 3 "loss monitor (gap count)" 2} {
    if { ![info exists named($group)] || $named($group) < $n } {
      error "locked activity: [expr { [info exists named($group)] ? $named($group) : 0 }] flops of the $group by name, $n expected"
    }
    puts "flow_power: locked: $group: $named($group) flops switching"
  }
  puts "flow_power: locked: every other flop static (LOCK holds its state)"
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
