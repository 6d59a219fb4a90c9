cells: [inv_1, sky130_fd_sc_hd__nand3_2]
processes: [tt, nokit]
vdd: [1.8, 0.4]
temperatures: [-40, 25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
monte_carlo: {samples: 100, seed: 7}
jobs: 3
