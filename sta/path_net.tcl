# Times a path gate's netlist (wudel verify's paths check, src/wudel/verify/PathGates.h) from
# port a to port y, both input edges, and prints
#   @@ rise <arrival at y after a rises, library time unit> <slew at y>
#   @@ fall <arrival at y after a falls> <slew at y>
#   @@ path_type <edge> <OpenSTA's "Path Type" of the report: max unless WUDEL_PATH_DELAY was min>
# The netlist is written by wudel from the same description as its ngspice twin (templates/
# path_net.sp): OUT/work/paths/<path>_fo<F>.v. Side inputs are the ports tie1 and tie0 (held at 1
# and 0 here by set_case_analysis, by DC sources in ngspice); the extra inv_1 loads of each node are
# instances of the netlist, so y gets set_load only for the lumped part of its load.
# Runs alone:
#   WUDEL_LIB=out/lib/tt_025C_1v80.lib WUDEL_NETLIST=out/work/paths/chain_fo2.v WUDEL_TOP=chain_fo2 \
#   WUDEL_SLEW_RISE=0.0284 WUDEL_SLEW_FALL=0.0284 WUDEL_LOAD=0.02 WUDEL_NET_LOADS="" WUDEL_PATH_DELAY=max \
#   sta -no_init -no_splash -exit sta/path_net.tcl
# (a's rising and falling transitions in the library's time unit: equal for the declared edge, as
# measured at a for a real pre-driver; load in its capacitance unit; WUDEL_PATH_DELAY from
# configs/spec.yaml, sta.path_delay, as wudel sets it)
read_liberty $::env(WUDEL_LIB)
read_verilog $::env(WUDEL_NETLIST)
link_design $::env(WUDEL_TOP)
# Wire capacitance on internal nets (the wire-dominated path, src/wudel/verify/WirePath.h): pairs
# "net pF ..."; empty for nets of gate pins alone.
foreach {net c} $::env(WUDEL_NET_LOADS) { set_load $c [get_nets $net] }
set path_delay $::env(WUDEL_PATH_DELAY)
set_input_transition -rise $::env(WUDEL_SLEW_RISE) [get_ports a]
set_input_transition -fall $::env(WUDEL_SLEW_FALL) [get_ports a]
set_load $::env(WUDEL_LOAD) [get_ports y]
foreach {port value} {tie1 1 tie0 0} {
  set p [get_ports -quiet $port]
  if {[llength $p] > 0} { set_case_analysis $value $p }
}

# report_checks is the stable interface across OpenSTA versions: read the data arrival time and
# the slew of the output port off its report (y may rise or fall: the path's sense decides).
foreach edge {rise fall} {
  set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_path_net_[pid]_$edge.rpt"]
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
  puts "@@ $edge $arrival $slew"
}
