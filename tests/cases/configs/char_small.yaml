# wudel char end to end on two cells: the shipped corner tt_025C_1v80 (compared with the kit's
# tables) and 0.40 V, whose slews follow the inv_1 fanout-of-four delay.
cells: [inv_1, nand3_2]
processes: [tt]
vdd: [1.80, 0.40]
temperatures: [25]
slews: [0.01, 0.1, 1.5]
loads: [0.0005, 0.01, 0.18]
index_scaling: {mode: delay, reference_vdd: 1.80}
monte_carlo: {samples: 10, seed: 1}
jobs: 2
