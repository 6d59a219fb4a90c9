# Times a wire path of wudel verify (src/wudel/wire/WirePathGate.h): a -> u1 -> net n1 (a wire,
# its RC ladder in WUDEL_SPEF) -> u2 -> y, with the wire's parasitics read from SPEF, then writes
# the path's SDF and reads it back. Prints
#   @@ phase <spef|report|sdf_write|sdf_read|sdf_report>   before each step, so that every Warning
#                                                           and Error line falls under the step that made it
#   @@ rise <arrival at y after a rises, library time unit> <slew at y>        (the SPEF timing)
#   @@ fall <arrival at y after a falls> <slew at y>
#   @@ sdf_rise / @@ sdf_fall                                                   (the same after read_sdf)
#   @@ path_type <edge> <OpenSTA's "Path Type" of each report>
# Runs alone:
#   WUDEL_LIB=out/lib/tt_025C_1v80.lib WUDEL_NETLIST=out/work/wires/wire_met1_1000um_fo1.v \
#   WUDEL_TOP=wire_met1_1000um_fo1 WUDEL_SPEF=out/work/wires/tt_025C_1v80/wire_met1_1000um_fo1.spef \
#   WUDEL_SDF=out/work/wires/tt_025C_1v80/wire_met1_1000um_fo1.sdf \
#   WUDEL_SLEW_RISE=0.0284 WUDEL_SLEW_FALL=0.0284 WUDEL_LOAD=0 WUDEL_PATH_DELAY=max \
#   sta -no_init -no_splash -exit sta/wire_path.tcl
proc phase {name} {
  puts "@@ phase $name"
  flush stdout
}

# The arrival and slew at y for both edges of a, as sta/path_net.tcl reads them off report_checks.
proc report_edges {tag} {
  set path_delay $::env(WUDEL_PATH_DELAY)
  foreach edge {rise fall} {
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_wire_path_[pid]_$edge.rpt"]
    report_checks -${edge}_from [get_ports a] -to [get_ports y] -unconstrained -path_delay $path_delay -fields {slew} -digits 6 > $tmp
    set fh [open $tmp]
    set report [read $fh]
    close $fh
    file delete $tmp
    set arrival ""
    set slew ""
    foreach line [split $report "\n"] {
      if {[regexp {^Path Type:\s+(\S+)} $line -> type]} { puts "@@ path_type $edge $type" }
      if {[regexp {^\s*([-0-9.eE+]+)\s+data arrival time} $line -> t]} { set arrival $t }
      if {[regexp {^\s*([-0-9.eE+]+)\s+[-0-9.eE+]+\s+[-0-9.eE+]+\s+[v^] y \(out\)} $line -> s]} { set slew $s }
    }
    if {$arrival == ""} {
      puts $report
      puts "ERROR: no $edge path from a to y"
      exit 1
    }
    puts "@@ $tag$edge $arrival $slew"
  }
  flush stdout
}

read_liberty $::env(WUDEL_LIB)
read_verilog $::env(WUDEL_NETLIST)
link_design $::env(WUDEL_TOP)
set_input_transition -rise $::env(WUDEL_SLEW_RISE) [get_ports a]
set_input_transition -fall $::env(WUDEL_SLEW_FALL) [get_ports a]
set_load $::env(WUDEL_LOAD) [get_ports y]
phase spef
read_spef $::env(WUDEL_SPEF)
phase report
report_edges ""
phase sdf_write
write_sdf -digits 6 $::env(WUDEL_SDF)
phase sdf_read
read_sdf $::env(WUDEL_SDF)
phase sdf_report
report_edges "sdf_"
phase end
