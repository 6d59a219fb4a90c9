# Bad input: an infinite load
cells: [inv_1, nand2_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, .inf]
