# Times a mapped multiplier (yosys/map_mult.tcl's netlist) with one Liberty library and estimates
# its power, and prints
#   @@ critical <arrival>                      worst input-to-output arrival (library time unit)
#   @@ point <edge ^|v> <pin> <arrival>        each pin of that worst path, from the input port on
#   @@ path <k>                                 before the points of the k-th worst path (k = 1 ..
#                                               WUDEL_PATHS, default 1; worst first)
#   @@ period <clock period>                   = WUDEL_PERIOD_FACTOR x the critical arrival
#   @@ power <internal> <switching> <leakage> <total>   (watts, report_power's "Total" row)
#   @@ path_type <OpenSTA's "Path Type" of each path reported: max unless WUDEL_PATH_DELAY was min>
# The constraints (WUDEL_PERIOD_FACTOR, WUDEL_ACTIVITY, WUDEL_DUTY, WUDEL_PATH_DELAY) are
# configs/spec.yaml's, section sta, as wudel sets them; none has a default here.
# Every input has the same transition WUDEL_SLEW (library time unit) and every output the same
# load WUDEL_LOAD (capacitance unit). Power: every input toggles with activity WUDEL_ACTIVITY
# (transitions per clock period) and duty WUDEL_DUTY; OpenSTA propagates the activity
# through the cells' functions. The clock is virtual: one operation per period.
# Runs alone:  WUDEL_LIB=out/lib/tt_025C_1v80.lib WUDEL_NETLIST=/tmp/mult16_mapped.v WUDEL_TOP=mult16 \
#           WUDEL_SLEW=0.05 WUDEL_LOAD=0.005 WUDEL_PERIOD_FACTOR=1.25 WUDEL_ACTIVITY=0.1 WUDEL_DUTY=0.5 \
#           WUDEL_PATH_DELAY=max sta -no_init -no_splash -exit sta/mult.tcl
set activity $::env(WUDEL_ACTIVITY)
set factor $::env(WUDEL_PERIOD_FACTOR)
set duty $::env(WUDEL_DUTY)
set path_delay $::env(WUDEL_PATH_DELAY)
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
set report [report_text report_checks -unconstrained -path_delay $path_delay -fields {input_pins} -digits 6 \
              -group_path_count $npaths -endpoint_path_count $npaths -unique_paths_to_endpoint]
set arrival ""
set k 0
foreach line [split $report "\n"] {
  if {[regexp {^Startpoint:} $line]} { puts "@@ path [incr k]" }
  if {[regexp {^Path Type:\s+(\S+)} $line -> type]} { puts "@@ path_type $type" }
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
set_power_activity -input -activity $activity -duty $duty
set report [report_text report_power -digits 6]
foreach line [split $report "\n"] {
  if {[regexp {^Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)} $line -> i s l t]} {
    puts "@@ power $i $s $l $t"
  }
}
