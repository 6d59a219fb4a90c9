# Real paths timed by OpenSTA with our libraries against ngspice of the same netlists

Made by `JOBS=4 bash bench/paths_study.sh` at commit f7595ab (tt, 25 °C; configs/paths_study.yaml:
inv_1, nand3_2, nor4_1, buf_8 on the 13 × 13 grid at five VDDs, characterised once with
`input_waveform: ramp` and once with `input_waveform: driver`, then `wudel verify`'s path gates on each).
Each cell is (STA − SPICE) / SPICE for a rising / falling path input, in %. The path input is driven
with the edge the library declares; fanout F: every internal node also drives F − 1 more inv_1 inputs.
The gate's bound is 10 % (spec: the path bound); the project's goal is 5 %.

| path | fanout | library | 1.80 V | 0.90 V | 0.60 V | 0.45 V | 0.35 V |
|---|---|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | ramp | -5.1 / +0.5 % | -5.6 / -4.3 % | -6.0 / -8.2 % | -7.3 / -8.5 % | -5.6 / -8.5 % |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | driver | +1.4 / +3.4 % | +2.9 / +4.3 % | +3.5 / +3.0 % | +2.3 / +1.9 % | +2.6 / -0.1 % |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | ramp | -7.3 / -2.7 % | -8.5 / -7.1 % | -9.1 / -10.1 % | -10.4 / -11.0 % | -8.6 / -10.9 % |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | driver | -0.3 / +0.4 % | +2.5 / +2.3 % | +3.1 / +2.4 % | +2.3 / +0.4 % | +2.4 / -1.5 % |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | ramp | -10.6 / -7.2 % | -12.6 / -10.5 % | -13.5 / -13.3 % | -14.7 / -14.0 % | -12.7 / -13.9 % |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | driver | -2.7 / -2.0 % | +2.6 / -1.2 % | +2.2 / +0.0 % | +1.4 / -2.3 % | +1.5 / -3.4 % |
| five inv_1 | 1 | ramp | -4.6 / -4.0 % | -10.5 / -10.1 % | -14.1 / -14.2 % | -14.0 / -14.0 % | -10.8 / -11.2 % |
| five inv_1 | 1 | driver | -1.5 / -0.7 % | -3.4 / -2.2 % | -3.5 / -2.8 % | -4.1 / -3.6 % | -3.5 / -3.2 % |
| five inv_1 | 2 | ramp | -8.7 / -8.1 % | -15.6 / -13.9 % | -19.5 / -18.3 % | -19.2 / -18.0 % | -15.9 / -15.0 % |
| five inv_1 | 2 | driver | -4.7 / -4.1 % | -5.3 / -2.4 % | -6.1 / -3.8 % | -5.9 / -3.0 % | -5.6 / -3.5 % |
| five inv_1 | 4 | ramp | -12.6 / -12.0 % | -19.6 / -16.8 % | -23.9 / -21.5 % | -23.3 / -21.1 % | -20.3 / -18.2 % |
| five inv_1 | 4 | driver | -6.7 / -6.0 % | -4.3 / +0.4 % | -4.6 / -0.5 % | -4.3 / +0.2 % | -5.2 / -1.4 % |

Worst |error|, driver libraries: 6.7 % (five inv_1, fanout 4, 1.80 V, rising input); every row within
10 %; 6 of the 30 path-and-VDD cells have an edge above 5 %: five inv_1 at fanout 4 (1.80 and 0.35 V)
and at fanout 2 (0.90, 0.60, 0.45 and 0.35 V). Ramp libraries: worst 23.9 % (five inv_1, fanout 4,
0.60 V); 21 of the 30 cells have an edge past 10 %.

The held-out single-cell check (`wudel verify`, same runs; direct ngspice runs at slews and loads off
the grid, each library driven by its own declared edge), worst |error| per cell over the four VDDs
without shipped tables (0.90, 0.60, 0.45, 0.35 V), bound 5 %:

| cell | ramp library | driver library |
|---|---|---|
| inv_1 | 2.0 % | 3.8 % |
| nand3_2 | 1.6 % | 2.0 % |
| nor4_1 | 1.6 % | 2.5 % |
| buf_8 | 0.3 % | 3.1 % |
