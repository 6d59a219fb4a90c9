# tests/paths_test.cpp: a library of inv_1 alone at the shipped corner tt_025C_1v80 for the inv5 path
# gate at fanout 2, on configs/ci.yaml's 13 x 13 grid so that the test times the path against the
# same tables as the CI row paths_tt_025C_1v80_inv5_fo2 (one NLDM deck, about 10 s).
cells: [inv_1]
processes: [tt]
vdd: [1.80]
temperatures: [25]
slews: [0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5]
loads: [0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843]
index_scaling: {mode: fixed}
monte_carlo: {samples: 10, seed: 1}
jobs: 2
