# Robustness tests (tests/robustness_test.cpp): the smallest real `wudel char` job, inv_1 at the
# shipped corner on a 3x3 grid, long enough (several decks) to be killed mid-run.
cells: [inv_1]
processes: [tt]
vdd: [1.80]
temperatures: [25]
slews: [0.01, 0.1, 1.5]
loads: [0.0005, 0.01, 0.18]
index_scaling: {mode: fixed}
monte_carlo: {samples: 10, seed: 1}
jobs: 2
