# Maps yosys/adder4.v onto one Liberty library with abc (no flip-flops, so no dfflibmap).
# Runs alone:  TERM=xterm TMPDIR=/tmp WUDEL_LIB=out/lib/tt_025C_0v40.lib yosys -c yosys/map_adder.tcl
# (abc hangs when TERM is unset or dumb and TMPDIR is long.)
yosys -import
if {![info exists ::env(WUDEL_LIB)]} {
  puts "ERROR: set WUDEL_LIB to the Liberty file to map onto"
  exit 2
}
set lib $::env(WUDEL_LIB)
set here [file dirname [file normalize [info script]]]
read_verilog $here/adder4.v
synth -top adder4
abc -liberty $lib
opt_clean
stat -liberty $lib
