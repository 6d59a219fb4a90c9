# Device sweeps at tt, 25 C for the mission's cells (wudel device).
cells: [inv_1, nand3_2, nor4_1, a21oi_2, o2bb2ai_1, xor2_1, mux2i_4, fa_1, maj3_1, buf_8]
processes: [tt]
vdd: [1.8]
temperatures: [25]
slews: [0.01]
loads: [0.001]
jobs: 2
