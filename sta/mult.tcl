# Times a mapped multiplier (yosys/map_mult.tcl's netlist) with one Liberty library and estimates
# its power, and prints
#   @@ critical <arrival>                      worst input-to-output arrival (library time unit)
#   @@ point <edge ^|v> <pin> <arrival>        each pin of that worst path, from the input port on
#   @@ path <k>                                 before the points of the k-th worst path (k = 1 ..
#                                               WUDEL_PATHS, default 1; worst first)
#   @@ period <clock period>                   = WUDEL_PERIOD_FACTOR x the critical arrival
#   @@ power <internal> <switching> <leakage> <total>   (watts, report_power's "Total" row)
# Every input has the same transition WUDEL_SLEW (library time unit) and every output the same
# load WUDEL_LOAD (capacitance unit). Power: every input toggles with activity WUDEL_ACTIVITY
# (default 0.1, transitions per clock period) and duty 0.5; OpenSTA propagates the activity
# through the cells' functions. The clock is virtual: one operation per period.
# Runs alone:  WUDEL_LIB=out/lib/tt_025C_1v80.lib WUDEL_NETLIST=/tmp/mult16_mapped.v WUDEL_TOP=mult16 \
#           WUDEL_SLEW=0.05 WUDEL_LOAD=0.005 WUDEL_PERIOD_FACTOR=1.25 sta -no_init -no_splash -exit sta/mult.tcl
set activity [expr {[info exists ::env(WUDEL_ACTIVITY)] ? $::env(WUDEL_ACTIVITY) : 0.1}]
set factor [expr {[info exists ::env(WUDEL_PERIOD_FACTOR)] ? $::env(WUDEL_PERIOD_FACTOR) : 1.25}]
set npaths [expr {[info exists ::env(WUDEL_PATHS)] ? $::env(WUDEL_PATHS) : 1}]
set tmpdir [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
read_liberty $::env(WUDEL_LIB)
read_verilog $::env(WUDEL_NETLIST)
link_design $::env(WUDEL_TOP)
set_input_transition $::env(WUDEL_SLEW) [all_inputs]
set_load $::env(WUDEL_LOAD) [all_outputs]

proc report_text {args} {
  set tmp [file join $::tmpdir "wudel_mult_[pid].rpt"]
  eval $args > $tmp
  set fh [open $tmp]
  set text [read $fh]
  close $fh
  file delete $tmp
  return $text
}

# The worst unconstrained paths, every pin on them (input pins too, for the 4x4 check's vector).
set report [report_text report_checks -unconstrained -path_delay max -fields {input_pins} -digits 6 \
              -group_path_count $npaths -endpoint_path_count $npaths -unique_paths_to_endpoint]
set arrival ""
set k 0
foreach line [split $report "\n"] {
  if {[regexp {^Startpoint:} $line]} { puts "@@ path [incr k]" }
  if {[regexp {^\s*[-0-9.eE+]+\s+([-0-9.eE+]+)\s+([v^])\s+(\S+)\s+\(} $line -> t edge pin]} {
    puts "@@ point $edge $pin $t"
  }
  if {$arrival == "" && [regexp {^\s*([-0-9.eE+]+)\s+data arrival time} $line -> t]} { set arrival $t }
}
if {$arrival == ""} {
  puts $report
  puts "ERROR: no arrival in the path report"
  exit 1
}
puts "@@ critical $arrival"

set period [expr {$factor * $arrival}]
puts "@@ period $period"
create_clock -name clk -period $period
set_power_activity -input -activity $activity -duty 0.5
set report [report_text report_power -digits 6]
foreach line [split $report "\n"] {
  if {[regexp {^Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)} $line -> i s l t]} {
    puts "@@ power $i $s $l $t"
  }
}
