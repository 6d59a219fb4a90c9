# Bad input: a tie cell (no input)
cells: [inv_1, conb_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
