# Bad input: a VDD that is not a number (.nan)
cells: [inv_1, nand2_1]
processes: [tt]
vdd: [1.8, .nan]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
