# Bad input: a cell with a supply of its own (KAPWR)
cells: [inv_1, lpflow_clkbufkapwr_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
