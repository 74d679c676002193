# misty-lock: LVS of the logic's routed GDS against the flow's netlist. Run by benches/flow.sh in its LVS
# folder, by three tools in turn (each takes its part below):
#   openroad -exit -no_splash flow/lvs.tcl
#       LVS_NETLIST: the flow's netlist written again from its 6_final.odb (LVS_ODB), with the supply
#       pins and the physical cells (fill, tap) that 6_final.v leaves out; the bench checks that its
#       other cells are 6_final.v's
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/lvs.tcl
#       LVS_TOP.spice: the devices and connectivity of LVS_GDS
#   netgen -batch source flow/lvs.tcl
#       comp.out and comp.json: that against LVS_NETLIST over the cells' SPICE (LVS_CELLS), with the
#       kit's setup (LVS_SETUP)
# Fill and tap cells have no devices: Magic writes no instance of them, and Netgen drops their empty
# subcircuits on the schematic side (the kit's setup ignores them with MAGIC_EXT_USE_GDS=1, which the
# bench sets). The wells still reach the rails only through the taps, so a missing tap is a mismatch.
# Decap cells have devices and would be compared like any other cell (this flow places none).
set top $::env(LVS_TOP)

if { [info commands ::ord::get_db] ne "" } {
  # --- OpenROAD: the netlist with its supplies ---
  read_db $::env(LVS_ODB)
  write_verilog -include_pwr_gnd $::env(LVS_NETLIST)
} elseif { [info commands ::netgen::lvs] eq "" } {
  # --- Magic: extraction from the GDS ---
  gds readonly true
  gds read $::env(LVS_GDS)
  load $top -dereference
  select top cell
  # devices and connectivity only; no parasitics
  extract do local
  extract no capacitance
  extract no coupling
  extract no resistance
  extract no adjust
  # same-named labels on unconnected pieces stay apart, so an open shows up as a mismatch
  extract unique
  extract all
  ext2spice lvs
  ext2spice -o $top.spice $top.ext
  quit -noprompt
} else {
  # --- Netgen: comparison ---
  set layout [readnet spice $top.spice]
  set schem [readnet spice $::env(LVS_CELLS)]
  readnet verilog $::env(LVS_NETLIST) $schem
  lvs "$layout $top" "$schem $top" $::env(LVS_SETUP) comp.out -json
  quit
}
