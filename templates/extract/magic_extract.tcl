# Extraction of one sky130_fd_sc_hd cell from the kit's layout (.mag), for the netlist source
# `netlist: extracted` (src/wudel/extract/MagicExtraction.h). Runs by hand in an empty folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_extract.tcl
# with {{CELL}} and {{OUTPUT}} filled in. The magicrc loads the sky130A tech file, sets
# `ext2spice scale off` (w/l in um: the models' .option scale=1.0u) and puts the kit's .mag views on
# the search path; the .mag views keep the schematic's port order (a GDS read would not).
# `ext2spice lvs` writes devices and ports only as LVS wants them (no hierarchy flattening
# artefacts, no default substrate node); `cthresh 0` then turns capacitance extraction back on for
# every coupling and grounded capacitor, however small: a characterisation needs them all.
# No resistance extraction (extresist): it moves grounded capacitance onto new nodes and its totals
# need checking first.
load {{CELL}}
extract path .
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{OUTPUT}} {{CELL}}
quit -noprompt
