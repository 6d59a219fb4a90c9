# Bad input: one VDD and no compare_vdd: the chain study has one VDD
cells: [inv_1, nand2_1]
processes: [tt]
vdd: [1.8]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
