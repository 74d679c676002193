set top $::env(LVS_TOP)
# dispatch on the running tool
if { [info commands ::ord::get_db] ne "" } {
  # OpenROAD: netlist with supplies
  read_db $::env(LVS_ODB)
  write_verilog -include_pwr_gnd $::env(LVS_NETLIST)
} elseif { [info commands ::netgen::lvs] eq "" } {
  # Magic: extract the GDS
  gds readonly true
  gds read $::env(LVS_GDS)
  load $top -dereference
  select top cell
  # devices and connectivity only
  extract do local
  extract no capacitance
  extract no coupling
  extract no resistance
  extract no adjust
  # unique labels: an open mismatches
  extract unique
  extract all
  ext2spice lvs
  ext2spice -o $top.spice $top.ext
  quit -noprompt
} else {
  # Netgen: compare
  set layout [readnet spice $top.spice]
  set schem [readnet spice $::env(LVS_CELLS)]
  readnet verilog $::env(LVS_NETLIST) $schem
  lvs "$layout $top" "$schem $top" $::env(LVS_SETUP) comp.out -json
  quit
}
