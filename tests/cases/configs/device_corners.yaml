# Device sweeps over process corners and the temperature range (wudel device).
cells: [inv_1, nand3_2, nor4_1, a21oi_2, o2bb2ai_1, xor2_1, mux2i_4, fa_1, maj3_1, buf_8]
processes: [tt, ss, ff, sf, fs]
vdd: [1.8]
temperatures: [-40, 25, 125]
slews: [0.01]
loads: [0.001]
jobs: 2
