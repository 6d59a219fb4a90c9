# Robustness tests (tests/robustness_test.cpp): a small real `wudel char` job, inv_1 at the shipped
# corner and two lower VDDs on a 3x3 grid, long enough to be killed mid-run: four decks (the floor,
# one NLDM deck per corner, the shipped corner's holding the 7x7 shipped index and pin capacitance).
cells: [inv_1]
processes: [tt]
vdd: [1.80, 0.60, 0.40]
temperatures: [25]
slews: [0.01, 0.1, 1.5]
loads: [0.0005, 0.01, 0.18]
index_scaling: {mode: fixed}
# Ramps: these tests are about job control (kill, rerun, a shared cache, a full disk); with this fixed
# index the driver edges at 0.40 V are all far slower than the slews and their capture alone costs
# minutes per run (tests/driver_waveform_test.cpp covers the driver mode).
input_waveform: ramp
load_model: capacitor
monte_carlo: {samples: 10, seed: 1}
jobs: 2
