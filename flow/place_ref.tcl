# The always-on part of the reference clock at one spot on the die's top edge: the ref_clk pin, the clock
# gate and the standby synchroniser's first flop, fixed before global placement (hook
# PRE_GLOBAL_PLACE_SKIP_IO). In standby only this part is clocked, so its wire is kept short (design
# review, G3); the gated tree starts at the gate.
set block [ord::get_db_block]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]

# the top row, and its free sites near the middle (the tap cells are in place)
set top ""
foreach row [$block getRows] {
  if { $top eq "" || [[$row getBBox] yMin] > [[$top getBBox] yMin] } { set top $row }
}
set site_w [[$top getSite] getWidth]
set row_y [[$top getBBox] yMin]
set row_x0 [[$top getBBox] xMin]
set xmid [expr { ([$die xMin] + [$die xMax]) / 2 }]
set taken {}
foreach inst [$block getInsts] {
  if { [$inst isPlaced] } {
    set b [$inst getBBox]
    if { [$b yMin] == $row_y } { lappend taken [list [$b xMin] [$b xMax]] }
  }
}
# place_at INST X: the first free span at or right of X, on a site, lower-left corner on the row (the
# row's orientation may flip the cell), FIRM (a resize keeps the footprint:
# the platform's MATCH_CELL_FOOTPRINT)
proc place_at { inst x } {
  upvar taken taken site_w site_w row_y row_y row_x0 row_x0 dbu dbu top top
  set w [[$inst getMaster] getWidth]
  set x [expr { $row_x0 + (($x - $row_x0 + $site_w - 1) / $site_w) * $site_w }]
  set moved 1
  while { $moved } {
    set moved 0
    foreach t $taken {
      lassign $t a b
      if { $x < $b && $x + $w > $a } {
        set x [expr { $row_x0 + (($b - $row_x0 + $site_w - 1) / $site_w) * $site_w }]
        set moved 1
      }
    }
  }
  place_inst -name [$inst getName] -location [list [expr { double($x) / $dbu }] [expr { double($row_y) / $dbu }]] \
    -orientation [$top getOrient] -status FIRM
  lappend taken [list $x [expr { $x + $w }]]
  return [expr { $x + $w }]
}
set icg [$block findInst u_gate.u_icg]
set s1 ""
foreach inst [$block getInsts] { if { [string match {u_gate.s1*} [$inst getName]] } { set s1 $inst } }
if { $icg eq "NULL" || $icg eq "" || $s1 eq "" } { error "place_ref.tcl: u_gate.u_icg or u_gate.s1 not in the netlist" }
set x [place_at $icg $xmid]
place_at $s1 $x

# the pin above them, on the vertical pin layer's track
set pitch [expr { int(0.46 * $dbu) }]
set px [expr { ($xmid / $pitch) * $pitch + $pitch / 2 }]
place_pin -pin_name ref_clk -layer $::env(IO_PLACER_V) \
  -location [list [expr { double($px) / $dbu }] [expr { double([$die yMax]) / $dbu }]] \
  -pin_size {0.28 1.0} -force_to_die_boundary
puts "place_ref: u_gate.u_icg, [$s1 getName] and ref_clk at the top edge, x [expr { double($xmid) / $dbu }] um"
