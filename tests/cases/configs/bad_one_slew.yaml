# Bad input: a slew index of one point (a table needs two)
cells: [inv_1, nand2_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01]
loads: [0.001, 0.01]
