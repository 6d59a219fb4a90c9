# Times the path4 chain (sta/path4.v) with a Liberty library, both edges, and prints
#   @@ rise <arrival at y, library time unit> <slew at y>
#   @@ fall ...
#   @@ path_type <edge> <OpenSTA's "Path Type" of the report: max unless WUDEL_PATH_DELAY was min>
# Runs alone:  WUDEL_LIB=out/lib/tt_025C_0v40.lib WUDEL_SLEW=1.0 WUDEL_LOAD=0.01 WUDEL_PATH_DELAY=max \
#           sta -no_init -no_splash -exit sta/path_delay.tcl
# (slew in the library's time unit, load in its capacitance unit; netlist defaults to sta/path4.v;
# WUDEL_PATH_DELAY from configs/spec.yaml, sta.path_delay, as wudel sets it)
set here [file dirname [info script]]
set netlist [expr {[info exists ::env(WUDEL_NETLIST)] ? $::env(WUDEL_NETLIST) : "$here/path4.v"}]
read_liberty $::env(WUDEL_LIB)
read_verilog $netlist
link_design path4
set path_delay $::env(WUDEL_PATH_DELAY)
set_input_transition $::env(WUDEL_SLEW) [get_ports a]
set_load $::env(WUDEL_LOAD) [get_ports y]
set_case_analysis 1 [get_ports b]
set_case_analysis 1 [get_ports c]
set_case_analysis 0 [get_ports d]
set_case_analysis 1 [get_ports e]
set_case_analysis 0 [get_ports f]

# report_checks is the stable interface across OpenSTA versions: read the data arrival time and
# the slew of the output port off its report.
foreach edge {rise fall} {
  set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_path_[pid]_$edge.rpt"]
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
  puts "@@ $edge $arrival $slew"
}
