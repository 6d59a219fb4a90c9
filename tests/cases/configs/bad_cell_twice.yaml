# Bad input: one cell listed twice, once with the library prefix and once without
cells: [inv_1, nand2_1, sky130_fd_sc_hd__inv_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
