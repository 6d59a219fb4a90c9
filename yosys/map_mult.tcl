# Maps one of our multipliers (designs/mult.v: mult4, mult16) onto one Liberty library and writes
# the gate netlist. Combinational only (no dfflibmap): synth flattens, abc maps onto the library's
# cells, and the netlist keeps no assign between two nets (insbuf would need a buffer; the
# multiplier's outputs are all driven by gates).
# Runs alone:  TERM=xterm TMPDIR=/tmp WUDEL_LIB=out/lib/tt_025C_1v80.lib WUDEL_TOP=mult4 \
#           WUDEL_NETLIST_OUT=/tmp/mult4_mapped.v yosys -c yosys/map_mult.tcl
# (abc hangs when TERM is unset or dumb and TMPDIR is long.)
yosys -import
foreach v {WUDEL_LIB WUDEL_TOP WUDEL_NETLIST_OUT} {
  if {![info exists ::env($v)]} {
    puts "ERROR: set $v"
    exit 2
  }
}
set lib $::env(WUDEL_LIB)
set here [file dirname [file normalize [info script]]]
read_verilog $here/../designs/mult.v
synth -flatten -top $::env(WUDEL_TOP)
abc -liberty $lib
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(WUDEL_NETLIST_OUT)
