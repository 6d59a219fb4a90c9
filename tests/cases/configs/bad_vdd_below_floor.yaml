# Bad input: VDDs below the functional floor of every cell. At 0.06 and 0.05 V (tt, 25 C) inv_1's
# output reaches 36 and 35 % of VDD, nand2_1's 45 and 47 % (char/floor.csv of `wudel char` on this
# file), short of the floor's 90 %. char says so after the floor decks, before any NLDM deck.
cells: [inv_1, nand2_1]
processes: [tt]
vdd: [0.06, 0.05]
temperatures: [25]
slews: [0.01, 0.1]
loads: [0.001, 0.01]
