# Bad input: a chain study of one VDD (a law is calibrated at one and judged at the others)
cells: [inv_1, nand2_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
compare_vdd: [1.8]
