# The runner's own tests (tests/plant_faults_test.sh): nand3_2 alone at the shipped typical corner
# on a 3 x 3 grid with ramp inputs, enough for verify's check of the written senses to run.
cells: [nand3_2]
processes: [tt]
vdd: [1.80]
temperatures: [25]
slews: [0.01, 0.1, 1.5]
loads: [0.0005, 0.01, 0.18]
input_waveform: ramp
load_model: capacitor
jobs: 2
