# Bad input: a negative Monte Carlo seed
cells: [inv_1, nand2_1]
processes: [tt]
vdd: [1.8, 0.4]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
monte_carlo: {samples: 10, seed: -1}
