# Times one path of a mapped multiplier with the edge fixed at every pin, and prints
#   @@ arrival <arrival at the path's output port, library time unit>
# WUDEL_PATH lists edge and pin from the input port to the output port, e.g.
#   "r a[1] f _0998_/Y r _1015_/X r p[7]"   (r: rise, f: fall; cell output pins in between)
# The 4x4 check (wudel mult) uses it for the path its ngspice vector sensitises: the same pins
# and the same edges as the transistor-level run, settings as in sta/mult.tcl.
# Runs alone:  WUDEL_LIB=... WUDEL_NETLIST=/tmp/mult4_mapped.v WUDEL_TOP=mult4 WUDEL_SLEW=0.05 \
#           WUDEL_LOAD=0.005 WUDEL_PATH="r a[1] ... r p[7]" sta -no_init -no_splash -exit sta/mult_path.tcl
read_liberty $::env(WUDEL_LIB)
read_verilog $::env(WUDEL_NETLIST)
link_design $::env(WUDEL_TOP)
set_input_transition $::env(WUDEL_SLEW) [all_inputs]
set_load $::env(WUDEL_LOAD) [all_outputs]

set spec $::env(WUDEL_PATH)
set n [llength $spec]
set args {}
for {set i 0} {$i < $n} {incr i 2} {
  set edge [expr {[lindex $spec $i] == "r" ? "rise" : "fall"}]
  set pin [lindex $spec [expr {$i + 1}]]
  if {$i == 0} {
    lappend args -${edge}_from [get_ports $pin]
  } elseif {$i == $n - 2} {
    lappend args -${edge}_to [get_ports $pin]
  } else {
    lappend args -${edge}_through [get_pins $pin]
  }
}
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_mult_path_[pid].rpt"]
eval report_checks $args -unconstrained -digits 6 > $tmp
set fh [open $tmp]
set report [read $fh]
close $fh
file delete $tmp
set arrival ""
foreach line [split $report "\n"] {
  if {[regexp {^\s*([-0-9.eE+]+)\s+data arrival time} $line -> t]} { set arrival $t }
}
if {$arrival == ""} {
  puts $report
  puts "ERROR: no such path"
  exit 1
}
puts "@@ arrival $arrival"
