# The first set at every shipped corner, against the kit's tables

Made by `./build/wudel char --config configs/shipped_corners.yaml --out OUT --jobs 3 (5989 s wall, 5804.7 s of ngspice CPU, 450 ngspice calls, on a machine shared with other runs), then python3 bench/shipped_corners_table.py OUT /opt/pdk` at c3a5c34: `wudel char` on configs/shipped_corners.yaml (plain netlists, ramp
inputs into a capacitor, the kit's inv_1 index), then bench/shipped_corners_table.py. Figure: the
median over each arc's points of |ours - kit| / |kit|, the worst arc of each table, as the gate
judges it (char/shipped_compare.csv); bound 25% for plain netlists.

| corner | worst cell | its worst table | median | cells within the bound |
|---|---|---|---|---|
| ff_100C_1v65 | a21oi_2 | rise_transition | 40.8% | 5 of 11 |
| ff_100C_1v95 | o2bb2ai_1 | rise_transition | 38.9% | 5 of 11 |
| ff_n40C_1v56 | a21oi_2 | rise_transition | 43.2% | 7 of 11 |
| ff_n40C_1v65 | a21oi_2 | rise_transition | 41.2% | 8 of 11 |
| ff_n40C_1v76 | a21oi_2 | rise_transition | 39.7% | 8 of 11 |
| ff_n40C_1v95 | a21oi_2 | rise_transition | 39.7% | 5 of 11 |
| ss_100C_1v40 | fa_1 | cell_fall | 42.1% | 0 of 11 |
| ss_100C_1v60 | fa_1 | cell_fall | 43.5% | 0 of 11 |
| ss_n40C_1v28 | fa_1 | cell_fall | 55.7% | 0 of 11 |
| ss_n40C_1v35 | fa_1 | cell_fall | 49.7% | 1 of 11 |
| ss_n40C_1v40 | fa_1 | cell_fall | 47.4% | 1 of 11 |
| ss_n40C_1v44 | fa_1 | cell_fall | 49.0% | 1 of 11 |
| ss_n40C_1v60 | fa_1 | cell_fall | 42.2% | 3 of 11 |
| ss_n40C_1v76 | mux2i_4 | rise_transition | 46.3% | 2 of 11 |
| tt_025C_1v80 | mux2i_4 | rise_transition | 39.3% | 8 of 11 |
| tt_100C_1v80 | mux2i_4 | cell_rise | 39.7% | 8 of 11 |

Per corner and cell, the worst table's median |error|:

| corner | a21oi_2 | buf_8 | fa_1 | inv_1 | maj3_1 | mux2i_4 | nand2_1 | nand3_2 | nor4_1 | o2bb2ai_1 | xor2_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 40.8% | 11.9% | 25.5% | 31.0% | 28.1% | 28.6% | 22.8% | 14.3% | 13.0% | 36.4% | 20.6% |
| ff_100C_1v95 | 38.3% | 14.3% | 28.1% | 30.8% | 29.5% | 30.4% | 24.1% | 15.8% | 14.2% | 38.9% | 20.8% |
| ff_n40C_1v56 | 43.2% | 13.2% | 25.3% | 30.9% | 23.9% | 36.2% | 20.8% | 12.7% | 14.0% | 22.9% | 21.1% |
| ff_n40C_1v65 | 41.2% | 15.2% | 24.4% | 28.6% | 24.2% | 34.6% | 20.8% | 12.6% | 12.9% | 21.2% | 19.5% |
| ff_n40C_1v76 | 39.7% | 17.0% | 24.3% | 26.4% | 24.0% | 35.9% | 21.6% | 12.1% | 12.7% | 22.6% | 20.0% |
| ff_n40C_1v95 | 39.7% | 17.6% | 25.8% | 26.8% | 27.0% | 37.4% | 23.0% | 12.7% | 14.6% | 28.5% | 20.8% |
| ss_100C_1v40 | 27.6% | 29.4% | 42.1% | 29.1% | 38.6% | 36.1% | 30.4% | 35.0% | 28.5% | 35.0% | 27.1% |
| ss_100C_1v60 | 26.9% | 31.3% | 43.5% | 25.1% | 37.8% | 37.5% | 28.0% | 35.5% | 30.3% | 35.4% | 28.5% |
| ss_n40C_1v28 | 25.5% | 32.3% | 55.7% | 46.2% | 54.5% | 40.9% | 33.3% | 37.0% | 27.5% | 41.2% | 36.7% |
| ss_n40C_1v35 | 22.4% | 30.5% | 49.7% | 36.6% | 46.4% | 38.5% | 28.5% | 33.4% | 26.5% | 34.8% | 31.3% |
| ss_n40C_1v40 | 22.1% | 29.7% | 47.4% | 25.6% | 43.1% | 38.8% | 26.3% | 31.6% | 25.5% | 32.4% | 28.4% |
| ss_n40C_1v44 | 22.6% | 28.9% | 49.0% | 25.8% | 46.2% | 41.7% | 25.3% | 31.0% | 25.7% | 32.7% | 32.7% |
| ss_n40C_1v60 | 22.9% | 28.8% | 42.2% | 20.8% | 39.5% | 42.1% | 22.2% | 29.8% | 26.4% | 33.0% | 28.7% |
| ss_n40C_1v76 | 25.2% | 30.6% | 44.4% | 20.2% | 42.9% | 46.3% | 21.0% | 30.7% | 28.2% | 33.0% | 32.6% |
| tt_025C_1v80 | 15.2% | 17.3% | 33.0% | 19.0% | 31.1% | 39.3% | 12.1% | 15.6% | 14.9% | 16.6% | 19.4% |
| tt_100C_1v80 | 16.3% | 16.7% | 33.4% | 19.3% | 32.7% | 39.7% | 10.9% | 17.2% | 15.3% | 17.5% | 18.6% |

## Findings about the kit

Timing tables of these cells in the kit's files whose value falls with load (by more than 0.1%)
along a row, where ours at the same corner, arc and index do not fall:

(none)

0 points in all, from char/tables.csv; 2032 kit tables without ours on the
same load index were not compared.

## What this run shows

- Only the two tt corners keep most cells within the plain-netlist bound (8 of 11); at every ss corner
  3 cells or fewer do, at ff 5 to 8. The misses are not spread evenly: at ss every cell is off
  by 20–56 % in median (fa_1's cell_fall worst, 42–56 %), at ff a21oi_2's and o2bb2ai_1's rise_transition (38–43 %)
  and inv_1's (27–31 %). A model difference between the kit's ss/ff tables and the ss/ff sections of
  the installed model library is the first suspect; it is not yet found.
- The findings table compares only the kit tables whose load index equals the configured grid's
  (inv_1's) at this commit; later commits write ours on the kit's own points
  (char/shipped_index_tables_plain_ramp.csv), so a rerun compares all of them.
