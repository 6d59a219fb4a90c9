# Bad input: cells given as a word that is not all_combinational
cells: all_cells
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
