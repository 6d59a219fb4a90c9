# Bad input: a slew with its unit written
cells: [inv_1, nand2_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [10ps, 0.1]
loads: [0.001, 0.01]
