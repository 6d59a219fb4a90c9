# Times one path of a mapped multiplier with the edge fixed at every pin, and prints
#   @@ arrival <arrival at the path's output port, library time unit>         (graph-based)
#   @@ path_based <arrival with each stage's input slew from the path's own arc> (with WUDEL_STAGES)
# WUDEL_PATH lists edge and pin from the input port to the output port, e.g.
#   "r a[1] f _0998_/Y r _1015_/X r p[7]"   (r: rise, f: fall; cell output pins in between)
# WUDEL_STAGES names each of those cells' input pin on the path, in order: "_0998_/A _1015_/B".
# Graph-based, each pin carries the worst slew over every arc into it, also arcs whose side input
# the vector holds still; path-based, as sign-off times a path, each stage's input slew is the
# output slew of the path's own arc before it (report_dcalc of that arc, then
# set_assigned_transition on the next stage's input pin).
# The 4x4 check (wudel mult) uses it for the path its ngspice vector sensitises: the same pins
# and the same edges as the transistor-level run, settings as in sta/mult.tcl.
# Runs alone:  WUDEL_LIB=... WUDEL_NETLIST=/tmp/mult4_mapped.v WUDEL_TOP=mult4 WUDEL_SLEW=0.05 \
#           WUDEL_LOAD=0.005 WUDEL_PATH="r a[1] ... r p[7]" [WUDEL_STAGES="..."] WUDEL_PATH_DELAY=max \
#           sta -no_init -no_splash -exit sta/mult_path.tcl
# Each arrival is followed by "@@ path_type <OpenSTA's Path Type>"; WUDEL_PATH_DELAY is
# configs/spec.yaml's sta.path_delay, as wudel sets it.
set path_delay $::env(WUDEL_PATH_DELAY)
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
proc report_to_string {args} {
  set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_mult_path_[pid].rpt"]
  eval $args > $tmp
  set fh [open $tmp]
  set report [read $fh]
  close $fh
  file delete $tmp
  return $report
}

proc path_arrival {args} {
  set report [eval report_to_string report_checks $args -unconstrained -path_delay $::path_delay -digits 6]
  foreach line [split $report "\n"] {
    if {[regexp {^Path Type:\s+(\S+)} $line -> type]} { puts "@@ path_type $type" }
    if {[regexp {^\s*([-0-9.eE+]+)\s+data arrival time} $line -> t]} { return $t }
  }
  puts $report
  puts "ERROR: no such path"
  exit 1
}

# The output slew of the arc "<in pin> <in edge> -> <out pin> <out edge>" from report_dcalc. An arc
# that the library splits by `when` shows once per timing group; their slews must agree (a
# sensitised stage has one), else the stage is undecided and the run fails.
proc arc_slew {from to in_edge out_edge} {
  set report [report_to_string report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 6]
  set in_pin [lindex [split $from /] end]
  set out_pin [lindex [split $to /] end]
  set head "$in_pin [expr {$in_edge == "r" ? "^" : "v"}] -> $out_pin [expr {$out_edge == "r" ? "^" : "v"}]"
  set in_arc 0
  set slews {}
  foreach line [split $report "\n"] {
    set line [string trim $line]
    if {[regexp {^\S+ [\^v] -> \S+ [\^v]$} $line]} { set in_arc [expr {$line == $head}] }
    if {$in_arc && [regexp {^Slew = ([-0-9.eE+]+)} $line -> v]} { lappend slews $v }
  }
  if {[llength $slews] == 0} {
    puts $report
    puts "ERROR: no arc $head of $from -> $to"
    exit 1
  }
  foreach v $slews {
    if {abs($v - [lindex $slews 0]) > 1e-9 * abs([lindex $slews 0])} {
      puts $report
      puts "ERROR: the arc $head of $from -> $to has slews $slews: undecided"
      exit 1
    }
  }
  return [lindex $slews 0]
}

puts "@@ arrival [eval path_arrival $args]"

if {[info exists ::env(WUDEL_STAGES)] && $::env(WUDEL_STAGES) != ""} {
  set stages $::env(WUDEL_STAGES)
  if {[llength $stages] * 2 + 4 != $n} {
    puts "ERROR: [llength $stages] stage input pins for a path of [expr {$n / 2}] pins"
    exit 1
  }
  for {set k 0} {$k < [llength $stages]} {incr k} {
    set in_edge [lindex $spec [expr {2 * $k}]]
    set out_edge [lindex $spec [expr {2 * $k + 2}]]
    set out_pin [lindex $spec [expr {2 * $k + 3}]]
    set slew [arc_slew [lindex $stages $k] $out_pin $in_edge $out_edge]
    if {$k + 1 < [llength $stages]} {
      set_assigned_transition -[expr {$out_edge == "r" ? "rise" : "fall"}] $slew [get_pins [lindex $stages [expr {$k + 1}]]]
    }
  }
  puts "@@ path_based [eval path_arrival $args]"
}
