# The declared edge chosen by rule over the family of real drivers

Made by `BENCH_OUT=OUT JOBS=2 bash bench/predriver_study.sh` at commit 6e80de3 (this branch before its rebase onto 6645b90; its `wudel char` on
bench/predriver_study.yaml: inv_1, nand3_2, nor4_1, buf_8 on the 13 × 13 grid at 1.80, 0.90, 0.60 and
0.45 V, tt, 25 °C, `input_waveform: driver`, `load_model: gates`), the table by
`python3 bench/edge_rule_table.py OUT/char/edge_rule.csv`. The rule (README, "Input edges and
loads"): at every fourth slew of the index (1, 5, 9, 13 of 13) and for each edge, the family is
every member of inv_1, nand2_1 (A; B = 1) and nor2_1 (A; B = 0) at fanouts 1, 2, 4 and 8 whose edge
reached the slew (two like stages, the ramp into the first searched); the candidates are those
members and the family's median shape; each drives inv_1 A→Y and nand3_2 A→Y at the index's first
and middle load (0.5 fF, 9.5 fF) with the tables' receiving gates; a candidate's error against a
member is (d_candidate − d_member) / max(|d_member|, tr_member); the declared edge is the candidate
with the least worst |error|. "Former chain edge" is the edge the libraries declared before (two
inv_1 stages into receivers that each drive four inv_1), judged the same way and never chosen.

At the fastest index slew no member reaches the target (each member's own fastest edge is slower):
below the first rule slew with a choice the declared edge is that choice's, scaled in time. At the
second only 2 members reach the rising slew. The family's median shape is the minimax choice at 9 of
the 24 rule slews and edges with a choice, within 1.8 points of it at 10 more, 2.9–3.4 points worse
at four, and 12.9 points worse at one (1.80 V, 1.5 ns, rising: 35.3 % against inv_1_fo2's 22.4 %),
so the rule chooses among the members and the median rather than declaring the median. Per corner
the chosen edges' worst error over the family is 19.0–24.7 %, the former chain edge's 31.8–53.2 %.
These are single-stage delays at light loads, where the input's tail weighs most; what they make of
whole paths is samples/predriver_paths.md.

| corner | edge | slew ns | members | chosen | its worst % | median's % | former chain edge's % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 0.01 | 0 | – (no member reached) | – | – | – |
| tt_025C_1v80 | fall | 0.01 | 0 | – (no member reached) | – | – | – |
| tt_025C_1v80 | rise | 0.05313 | 2 | median | 3.2 | 3.2 | 6.3 |
| tt_025C_1v80 | fall | 0.05313 | 6 | inv_1_fo2 | 7.6 | 8.2 | 10.9 |
| tt_025C_1v80 | rise | 0.2823 | 11 | median | 11.5 | 11.5 | 15.0 |
| tt_025C_1v80 | fall | 0.2823 | 12 | nand2_1_fo4 | 11.7 | 13.2 | 11.9 |
| tt_025C_1v80 | rise | 1.5 | 10 | inv_1_fo2 | 22.4 | 35.3 | 44.1 |
| tt_025C_1v80 | fall | 1.5 | 10 | median | 23.5 | 23.5 | 31.0 |
| tt_025C_0v90 | rise | 0.1992 | 0 | – (no member reached) | – | – | – |
| tt_025C_0v90 | fall | 0.1992 | 0 | – (no member reached) | – | – | – |
| tt_025C_0v90 | rise | 1.058 | 2 | median | 1.9 | 1.9 | 9.9 |
| tt_025C_0v90 | fall | 1.058 | 8 | inv_1_fo4 | 7.9 | 9.0 | 11.5 |
| tt_025C_0v90 | rise | 5.623 | 10 | inv_1_fo1 | 19.0 | 22.4 | 31.8 |
| tt_025C_0v90 | fall | 5.623 | 12 | nand2_1_fo2 | 16.6 | 18.4 | 25.3 |
| tt_025C_0v90 | rise | 29.87 | 12 | nand2_1_fo4 | 12.4 | 13.6 | 21.3 |
| tt_025C_0v90 | fall | 29.87 | 12 | median | 14.8 | 14.8 | 23.8 |
| tt_025C_0v60 | rise | 17.17 | 0 | – (no member reached) | – | – | – |
| tt_025C_0v60 | fall | 17.17 | 0 | – (no member reached) | – | – | – |
| tt_025C_0v60 | rise | 91.21 | 2 | median | 1.9 | 1.9 | 12.1 |
| tt_025C_0v60 | fall | 91.21 | 8 | nor2_1_fo1 | 7.4 | 10.3 | 14.8 |
| tt_025C_0v60 | rise | 484.6 | 10 | nand2_1_fo1 | 24.7 | 24.8 | 53.2 |
| tt_025C_0v60 | fall | 484.6 | 12 | nand2_1_fo2 | 15.3 | 15.7 | 24.1 |
| tt_025C_0v60 | rise | 2575 | 12 | nand2_1_fo2 | 11.6 | 14.5 | 37.1 |
| tt_025C_0v60 | fall | 2575 | 12 | nand2_1_fo2 | 13.3 | 13.6 | 30.6 |
| tt_025C_0v45 | rise | 419.6 | 0 | – (no member reached) | – | – | – |
| tt_025C_0v45 | fall | 419.6 | 0 | – (no member reached) | – | – | – |
| tt_025C_0v45 | rise | 2230 | 2 | median | 1.9 | 1.9 | 13.6 |
| tt_025C_0v45 | fall | 2230 | 7 | nand2_1_fo2 | 6.1 | 9.3 | 15.5 |
| tt_025C_0v45 | rise | 1.185e+04 | 10 | median | 21.6 | 21.6 | 51.0 |
| tt_025C_0v45 | fall | 1.185e+04 | 12 | median | 13.7 | 13.7 | 17.9 |
| tt_025C_0v45 | rise | 6.294e+04 | 12 | nand2_1_fo2 | 8.9 | 9.3 | 34.9 |
| tt_025C_0v45 | fall | 6.294e+04 | 12 | inv_1_fo8 | 14.3 | 14.9 | 34.7 |

| corner | rule slews × edges chosen | worst of the chosen % | worst of the median % | worst of the former chain edge % |
|---|---|---|---|---|
| tt_025C_1v80 | 6 | 23.5 | 35.3 | 44.1 |
| tt_025C_0v90 | 6 | 19.0 | 22.4 | 31.8 |
| tt_025C_0v60 | 6 | 24.7 | 24.8 | 53.2 |
| tt_025C_0v45 | 6 | 21.6 | 21.6 | 51.0 |
