# The configuration of the damaged-output tests (tests/bad_input_test.cpp): verify and report run on
# an out folder those tests write by hand, with one file cut short, missing or foreign.
cells: [inv_1]
processes: [tt]
vdd: [1.80, 0.40]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
