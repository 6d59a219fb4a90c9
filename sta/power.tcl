# Power of the path4 netlist (sta/path4.v) with a Liberty library's internal_power, leakage_power
# and pin capacitances, and prints
#   @@ power <internal> <switching> <leakage> <total>     (watts, OpenSTA's report_power "Total" row)
# Every input toggles with activity WUDEL_ACTIVITY, duty WUDEL_DUTY (configs/spec.yaml, section sta,
# as wudel sets them; no default here), per period of a clock of
# WUDEL_PERIOD (library time unit); the side inputs are held as in sta/path_delay.tcl, so the
# toggles travel down the path.
# Runs alone:  WUDEL_LIB=out/lib/tt_025C_1v80.lib WUDEL_SLEW=0.1 WUDEL_LOAD=0.01 WUDEL_PERIOD=10 WUDEL_ACTIVITY=0.1 WUDEL_DUTY=0.5 \
#           sta -no_init -no_splash -exit sta/power.tcl
set here [file dirname [info script]]
set netlist [expr {[info exists ::env(WUDEL_NETLIST)] ? $::env(WUDEL_NETLIST) : "$here/path4.v"}]
set activity $::env(WUDEL_ACTIVITY)
set duty $::env(WUDEL_DUTY)
read_liberty $::env(WUDEL_LIB)
read_verilog $netlist
link_design path4
create_clock -name clk -period $::env(WUDEL_PERIOD)
set_input_transition $::env(WUDEL_SLEW) [all_inputs]
set_load $::env(WUDEL_LOAD) [get_ports y]
set_case_analysis 1 [get_ports b]
set_case_analysis 1 [get_ports c]
set_case_analysis 0 [get_ports d]
set_case_analysis 1 [get_ports e]
set_case_analysis 0 [get_ports f]
set_power_activity -input -activity $activity -duty $duty

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_power_[pid].rpt"]
report_power -digits 6 > $tmp
set fh [open $tmp]
set report [read $fh]
close $fh
file delete $tmp
puts $report
foreach line [split $report "\n"] {
  if {[regexp {^Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)} $line -> i s l t]} {
    puts "@@ power $i $s $l $t"
  }
}
