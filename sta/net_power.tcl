# Internal and switching power of the driving instance u1 of a one-net netlist (tests/
# net_energy_test.cpp): input a toggles with activity WUDEL_ACTIVITY, duty WUDEL_DUTY, per period of a
# clock of WUDEL_PERIOD (library time unit); output port y carries WUDEL_LOAD (library capacitance
# unit) by set_load. Prints
#   @@ power <internal> <switching>     (watts, u1's row of report_power -instances)
# Runs alone:  WUDEL_LIB=... WUDEL_NETLIST=... WUDEL_TOP=gnet WUDEL_SLEW=0.05 WUDEL_LOAD=0 \
#   WUDEL_PERIOD=10 WUDEL_ACTIVITY=0.1 WUDEL_DUTY=0.5 sta -no_init -no_splash -exit sta/net_power.tcl
read_liberty $::env(WUDEL_LIB)
read_verilog $::env(WUDEL_NETLIST)
link_design $::env(WUDEL_TOP)
create_clock -name clk -period $::env(WUDEL_PERIOD)
set_input_transition $::env(WUDEL_SLEW) [get_ports a]
set_load $::env(WUDEL_LOAD) [get_ports y]
set_power_activity -input -activity $::env(WUDEL_ACTIVITY) -duty $::env(WUDEL_DUTY)
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_net_power_[pid].rpt"]
report_power -instances [get_cells u1] -digits 8 > $tmp
set fh [open $tmp]
set report [read $fh]
close $fh
file delete $tmp
puts $report
foreach line [split $report "\n"] {
  if {[regexp {^\s*([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+u1\s*$} $line -> i s l t]} {
    puts "@@ power $i $s"
  }
}
