# Extraction of one cell of a library whose layout is one GDS and no .mag views (sky130_fd_sc_hdll),
# for its LVS against the CDL and for `netlist: extracted` (src/wudel/extract/MagicExtraction.h).
# Runs by hand in an empty folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_extract_gds.tcl
# with {{GDS}}, {{CDL}}, {{CELL}} and {{OUTPUT}} filled in. A cell read from GDS has its ports in
# the order of the labels; `readspice` of the library's CDL before `load` puts them in the
# schematic's order (decks connect a cell by position). readspice annotates every cell it reads
# and leaves the last one open, so the cell is loaded after it. `gds readonly` keeps the cells as
# read (no abstract views written back). The rest as templates/extract/magic_extract.tcl.
gds readonly true
gds read {{GDS}}
readspice {{CDL}}
load {{CELL}}
extract path .
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{OUTPUT}} {{CELL}}
quit -noprompt
