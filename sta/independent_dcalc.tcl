# The library's delay and output slew of one cell at given points, as OpenSTA computes them
# (report_dcalc: the table lookup and interpolation every timing run uses). The independent check
# (src/wudel/verify/independent/) holds each against its own ngspice run.
# WUDEL_POINTS: a file, one point a line: "<k> <related pin> <output pin> <input slew> <load>" in
# the library's units; each point prints "@@ <k>" and then report_dcalc of that pin pair.
# Runs alone:  WUDEL_LIB=out/lib/tt_025C_0v35.lib WUDEL_NETLIST=one.v WUDEL_TOP=one \
#              WUDEL_POINTS=points.txt sta -no_init -no_splash -exit sta/independent_dcalc.tcl
read_liberty $::env(WUDEL_LIB)
read_verilog $::env(WUDEL_NETLIST)
link_design $::env(WUDEL_TOP)
set f [open $::env(WUDEL_POINTS)]
foreach line [split [read $f] "\n"] {
  if {[llength $line] != 5} { continue }
  lassign $line k from to slew load
  set_input_transition $slew [get_ports $from]
  set_load $load [get_ports $to]
  puts "@@ $k"
  puts [report_dcalc -from [get_pins u/$from] -to [get_pins u/$to] -digits 8]
}
close $f
