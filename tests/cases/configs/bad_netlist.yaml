# `netlist` takes plain or extracted; the schematic netlist is called plain.
cells: [inv_1]
processes: [tt]
vdd: [1.80]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
netlist: schematic
