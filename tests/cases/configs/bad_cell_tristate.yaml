# Bad input: a tristate buffer (its output floats when disabled)
cells: [inv_1, ebufn_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
