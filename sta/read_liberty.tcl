# Reads one Liberty file into OpenSTA and lists what it holds; every problem is printed by
# OpenSTA itself as a "Warning:" or "Error:" line.
# Runs alone:  WUDEL_LIB=out/lib/tt_025C_0v40.lib sta -no_init -exit sta/read_liberty.tcl
if {![info exists ::env(WUDEL_LIB)]} {
  puts "Error: set WUDEL_LIB to the Liberty file to read"
  exit 2
}
set lib_path $::env(WUDEL_LIB)
read_liberty $lib_path
set cells [get_lib_cells */*]
puts "wudel: read [llength $cells] cells from $lib_path"
foreach cell $cells {
  puts "wudel: cell [get_full_name $cell]"
}
