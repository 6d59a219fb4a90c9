# OpenROAD's repair_design on a mapped netlist with one Liberty library: the resizer reads each
# cell's max_capacitance, each pin's max_transition and the header's default_max_transition, and
# warns where one is missing. Prints OpenROAD's own log, then
#   @@ repair <resized> <buffers inserted> <nets repaired>    (repair_design's "final" row)
#   @@ violations <max_slew> <max_capacitance> <max_fanout>   (after the repair)
#   @@ limits <max slew limit> <max capacitance limit>       (at the pin of least slack after the
#                                                             repair; "Inf" when no pin has one: OpenROAD
#                                                             repairs without a word when the library
#                                                             writes no limits, so the caller judges this)
#   @@ done
# Inputs (none has a default here): WUDEL_LIB, WUDEL_NETLIST, WUDEL_TOP, WUDEL_TECH_LEF (the kit's
# technology LEF of the corner's RC rule, configs/spec.yaml section wires), WUDEL_CELL_LEF,
# WUDEL_SLEW (every input's transition) and WUDEL_LOAD (every output's load), library units.
# Unplaced: wires come from OpenROAD's wire-load default (it says so: EST-0027), cells at their pins.
# Runs alone:  WUDEL_LIB=out/lib/tt_025C_1v80.lib WUDEL_NETLIST=out/mult/tt_025C_1v80_mult16.v \
#   WUDEL_TOP=mult16 WUDEL_TECH_LEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
#   WUDEL_CELL_LEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef WUDEL_SLEW=0.05 WUDEL_LOAD=0.005 \
#   openroad -no_init -no_splash -exit sta/repair_design.tcl
foreach v {WUDEL_LIB WUDEL_NETLIST WUDEL_TOP WUDEL_TECH_LEF WUDEL_CELL_LEF WUDEL_SLEW WUDEL_LOAD} {
  if {![info exists ::env($v)]} {
    puts "ERROR: set $v"
    exit 2
  }
}
read_lef $::env(WUDEL_TECH_LEF)
read_lef $::env(WUDEL_CELL_LEF)
read_liberty $::env(WUDEL_LIB)
read_verilog $::env(WUDEL_NETLIST)
link_design $::env(WUDEL_TOP)
set_input_transition $::env(WUDEL_SLEW) [all_inputs]
set_load $::env(WUDEL_LOAD) [all_outputs]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "wudel_repair_[pid].log"]
tee -file $tmp {repair_design}
set fh [open $tmp]
set log [read $fh]
close $fh
file delete $tmp
set final ""
foreach line [split $log "\n"] {
  if {[regexp {^\s*final\s*\|\s*\S+\s*\|\s*(\d+)\s*\|\s*(\d+)\s*\|\s*(\d+)} $line -> resized buffers nets]} {
    set final "$resized $buffers $nets"
  }
}
if {$final == ""} {
  puts "ERROR: no final row in repair_design's report"
  exit 1
}
puts "@@ repair $final"
puts "@@ violations [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]"
puts "@@ limits [sta::max_slew_check_limit] [sta::max_capacitance_check_limit]"
puts "@@ done"
