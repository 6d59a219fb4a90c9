# The planted faults' configuration (scripts/plant_faults.sh, tests/faults/faults.csv): the cells
# the faults touch and the gates need, at the shipped typical corner (the shipped-corner comparison,
# the path gates, the written senses) and at the CI set's lowest VDD, 0.35 V (the held-out check).
# Grid and chain VDDs as configs/ci.yaml has them, so each gate judges what it judges in CI; the
# checks whose cells are not here (path4, the chain path, Yosys's adder, power, POCV) fail in this
# run and are not read.
cells: [inv_1, nand3_2, a21oi_2]
processes: [tt]
vdd: [1.80, 0.35]
temperatures: [25]
slews: [0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.06546875, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8900514, 0.9879849, 1.5]
loads: [0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.09811988, 0.1109373, 0.1254291, 0.1418139, 0.1812843]
index_scaling: {mode: delay, reference_vdd: 1.80}
# The subthreshold model is calibrated at 0.30 V and judged at the other sub-region VDDs of each edge.
compare_vdd: [1.80, 0.60, 0.45, 0.35, 0.30]
compare_temperatures: [25]
jobs: 2
