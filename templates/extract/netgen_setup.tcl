# Netgen set-up for LVS of an extracted sky130_fd_sc_hd cell against the kit's schematic netlist
# (src/wudel/extract/NetgenLvs.h). The kit's own set-up, then capacitors ignored: the extraction
# holds the layout's parasitic capacitors, the schematic has none, and LVS compares devices and
# their connections. Runs by hand as
#   netgen -batch lvs "<extracted.spice> <cell>" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice <cell>" netgen_setup.tcl lvs.report
# with {{KIT_SETUP}} = $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl.
source {{KIT_SETUP}}
ignore class c
