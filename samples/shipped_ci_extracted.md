# The CI set on extracted netlists at tt_025C_1v80, plain beside

What .ci/run prints for its extracted run: `./build/wudel extract --config configs/ci_extracted.yaml --out OUT && ./build/wudel char --config configs/ci_extracted.yaml --out OUT` at 1de0430 (2 workers; extract 12.3 s wall, 9.9 s CPU with Magic and Netgen; char 184 s wall, 177 s CPU, of it 168.5 s ngspice), then `bash scripts/shipped_side_by_side.sh OUT`; its summary (LVS rows, the plain rows' 25 % gate, table checks) passes `scripts/unmet_check.sh` against an empty list. The extracted medians are judged against the spec's 10 % goal (no gate yet: UNMET.md). The pin capacitances below: `python3 scripts/extract_gap.py OUT OUT_PLAIN` with OUT_PLAIN from `./build/wudel all --config configs/ci.yaml` at the same commit (plain netlists, tt_025C_1v80 rows).

| corner | cell | table | plain: worst arc, median \|error\| | extracted: worst arc, median \|error\| | extracted within its bound |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | cell_rise | A->Y 19.0 % slow | A->Y 26.0 % slow | no (10 %) |
| tt_025C_1v80 | inv_1 | cell_fall | A->Y 10.8 % fast | A->Y 3.8 % fast | yes (10 %) |
| tt_025C_1v80 | inv_1 | rise_transition | A->Y 16.3 % slow | A->Y 29.8 % slow | no (10 %) |
| tt_025C_1v80 | inv_1 | fall_transition | A->Y 6.7 % fast | A->Y 3.2 % fast | yes (10 %) |
| tt_025C_1v80 | nand2_1 | cell_rise | A->Y 10.3 % slow | A->Y 18.0 % slow | no (10 %) |
| tt_025C_1v80 | nand2_1 | cell_fall | B->Y 5.4 % fast | A->Y 5.9 % slow | yes (10 %) |
| tt_025C_1v80 | nand2_1 | rise_transition | A->Y 12.1 % slow | B->Y 20.8 % slow | no (10 %) |
| tt_025C_1v80 | nand2_1 | fall_transition | A->Y 5.4 % slow | A->Y 7.2 % slow | yes (10 %) |
| tt_025C_1v80 | nand3_2 | cell_rise | C->Y 6.5 % slow | C->Y 14.0 % slow | no (10 %) |
| tt_025C_1v80 | nand3_2 | cell_fall | C->Y 15.6 % fast | B->Y 3.1 % fast | yes (10 %) |
| tt_025C_1v80 | nand3_2 | rise_transition | C->Y 10.6 % fast | C->Y 14.1 % slow | no (10 %) |
| tt_025C_1v80 | nand3_2 | fall_transition | A->Y 11.1 % fast | B->Y 4.6 % fast | yes (10 %) |
| tt_025C_1v80 | xor2_1 | cell_rise | B->X positive_unate 14.4 % fast | A->X positive_unate 11.0 % slow | no (10 %) |
| tt_025C_1v80 | xor2_1 | cell_fall | A->X positive_unate 15.0 % fast | B->X negative_unate 9.9 % slow | yes (10 %) |
| tt_025C_1v80 | xor2_1 | rise_transition | B->X positive_unate 10.6 % fast | B->X positive_unate 12.2 % slow | no (10 %) |
| tt_025C_1v80 | xor2_1 | fall_transition | A->X positive_unate 19.4 % fast | A->X negative_unate 11.4 % slow | no (10 %) |
| tt_025C_1v80 | a21oi_2 | cell_rise | A1->Y 15.2 % fast | A1->Y 5.7 % fast | yes (10 %) |
| tt_025C_1v80 | a21oi_2 | cell_fall | A2->Y 7.6 % fast | A1->Y 10.4 % slow | no (10 %) |
| tt_025C_1v80 | a21oi_2 | rise_transition | A1->Y 11.7 % fast | A1->Y 6.5 % fast | yes (10 %) |
| tt_025C_1v80 | a21oi_2 | fall_transition | A2->Y 7.6 % fast | A2->Y 8.2 % slow | yes (10 %) |
| tt_025C_1v80 | buf_8 | cell_rise | A->X 16.8 % fast | A->X 10.3 % fast | no (10 %) |
| tt_025C_1v80 | buf_8 | cell_fall | A->X 12.5 % fast | A->X 4.5 % fast | yes (10 %) |
| tt_025C_1v80 | buf_8 | rise_transition | A->X 15.4 % fast | A->X 13.0 % fast | no (10 %) |
| tt_025C_1v80 | buf_8 | fall_transition | A->X 17.3 % fast | A->X 8.1 % fast | yes (10 %) |
| tt_025C_1v80 | nor4_1 | cell_rise | B->Y 8.5 % fast | D->Y 14.9 % slow | no (10 %) |
| tt_025C_1v80 | nor4_1 | cell_fall | D->Y 14.9 % fast | A->Y 3.0 % fast | yes (10 %) |
| tt_025C_1v80 | nor4_1 | rise_transition | A->Y 10.4 % fast | A->Y 15.1 % slow | no (10 %) |
| tt_025C_1v80 | nor4_1 | fall_transition | A->Y 12.8 % fast | A->Y 2.7 % fast | yes (10 %) |

| cell | port order differences | Netgen | devices (layout / schematic, parallel fingers merged) |
|---|---|---|---|
| inv_1 | 0 | match | 2 / 2 |
| nand2_1 | 0 | match | 4 / 4 |
| nand3_2 | 0 | match | 6 / 6 |
| xor2_1 | 0 | match | 10 / 10 |
| a21oi_2 | 0 | match | 8 / 8 |
| buf_8 | 0 | match | 4 / 4 |
| nor4_1 | 0 | match | 8 / 8 |
| inv_2 | 0 | match | 2 / 2 |
| inv_4 | 0 | match | 2 / 2 |
| inv_8 | 0 | match | 2 / 2 |
| inv_16 | 0 | match | 2 / 2 |

## What the gap is made of

| cell | pin | extracted C on the net (fF) | delay-equivalent rise / fall, extracted (fF) | plain (fF) | shipped rise / fall (fF) | extracted / shipped |
|---|---|---|---|---|---|---|
| inv_1 | A | 0.319 | 2.229 / 1.948 | 1.905 / 1.629 | 2.390 / 2.214 | 0.933 / 0.880 |
| nand2_1 | A | 0.342 | 2.226 / 1.952 | 1.881 / 1.612 | 2.375 / 2.254 | 0.937 / 0.866 |
| nand2_1 | B | 0.357 | 2.273 / 1.987 | 1.911 / 1.630 | 2.428 / 2.220 | 0.936 / 0.895 |
| nand3_2 | A | 0.519 | 4.315 / 3.717 | 3.798 / 3.198 | 4.425 / 4.256 | 0.975 / 0.873 |
| nand3_2 | B | 0.616 | 4.439 / 3.841 | 3.852 / 3.232 | 4.599 / 4.337 | 0.965 / 0.886 |
| nand3_2 | C | 0.575 | 4.478 / 3.834 | 3.906 / 3.263 | 4.726 / 4.281 | 0.948 / 0.896 |
| xor2_1 | A | 0.520 | 4.370 / 3.791 | 3.830 / 3.263 | 4.544 / 4.210 | 0.962 / 0.900 |
| xor2_1 | B | 0.823 | 4.774 / 3.555 | 3.949 / 2.733 | 4.509 / 4.170 | 1.059 / 0.853 |
| a21oi_2 | A1 | 0.534 | 4.341 / 3.759 | 3.803 / 3.214 | 4.606 / 4.279 | 0.942 / 0.879 |
| a21oi_2 | A2 | 0.899 | 4.809 / 4.118 | 3.919 / 3.241 | 5.052 / 4.609 | 0.952 / 0.893 |
| a21oi_2 | B1 | 0.588 | 4.472 / 3.809 | 3.884 / 3.223 | 4.707 / 4.119 | 0.950 / 0.925 |
| buf_8 | A | 0.804 | 6.789 / 5.697 | 5.966 / 4.902 | 7.337 / 6.676 | 0.925 / 0.853 |
| nor4_1 | A | 0.418 | 2.324 / 2.040 | 1.897 / 1.612 | 2.431 / 2.242 | 0.956 / 0.910 |
| nor4_1 | B | 0.542 | 2.424 / 2.142 | 1.868 / 1.589 | 2.485 / 2.205 | 0.975 / 0.972 |
| nor4_1 | C | 0.538 | 2.394 / 2.125 | 1.845 / 1.582 | 2.586 / 2.239 | 0.926 / 0.949 |
| nor4_1 | D | 0.382 | 2.235 / 1.982 | 1.834 / 1.596 | 2.537 / 2.156 | 0.881 / 0.919 |

| cell | output | extracted C on the net (fF) | drain junction area (um^2) / perimeter (um) on it, nfet | pfet |
|---|---|---|---|---|
| inv_1 | Y | 0.389 | 0.169 / 1.82 | 0.260 / 2.52 |
| nand2_1 | Y | 0.555 | 0.169 / 1.82 | 0.270 / 2.54 |
| nand3_2 | Y | 1.095 | 0.175 / 1.84 | 0.810 / 7.62 |
| xor2_1 | X | 0.566 | 0.500 / 2.84 | 0.300 / 2.60 |
| a21oi_2 | Y | 0.657 | 0.357 / 3.70 | 0.270 / 2.54 |
| buf_8 | X | 1.908 | 0.702 / 7.36 | 1.080 / 10.16 |
| nor4_1 | Y | 0.595 | 0.413 / 3.87 | 0.260 / 2.52 |

| cell | table | plain: worst arc's signed median (%) | extracted (%) | extracted - plain (points) |
|---|---|---|---|---|
| inv_1 | cell_rise | +19.0 (A->Y) | +26.0 (A->Y) | +7.0 |
| inv_1 | cell_fall | -10.8 (A->Y) | -3.8 (A->Y) | +7.1 |
| inv_1 | rise_transition | +11.0 (A->Y) | +29.8 (A->Y) | +18.8 |
| inv_1 | fall_transition | -6.7 (A->Y) | -1.2 (A->Y) | +5.4 |
| nand2_1 | cell_rise | +9.2 (A->Y) | +18.0 (A->Y) | +8.8 |
| nand2_1 | cell_fall | -4.3 (B->Y) | +5.4 (A->Y) | +9.6 |
| nand2_1 | rise_transition | +3.6 (A->Y) | +20.8 (B->Y) | +17.2 |
| nand2_1 | fall_transition | +0.2 (A->Y) | +7.2 (A->Y) | +7.1 |
| nand3_2 | cell_rise | +4.7 (C->Y) | +14.0 (C->Y) | +9.2 |
| nand3_2 | cell_fall | -15.6 (C->Y) | -3.0 (B->Y) | +12.5 |
| nand3_2 | rise_transition | -0.9 (C->Y) | +14.1 (C->Y) | +15.1 |
| nand3_2 | fall_transition | -11.1 (A->Y) | -4.6 (B->Y) | +6.5 |
| xor2_1 | cell_rise | -14.4 (B->X positive_unate) | +11.0 (A->X positive_unate) | +25.3 |
| xor2_1 | cell_fall | -15.0 (A->X positive_unate) | +9.9 (B->X negative_unate) | +25.0 |
| xor2_1 | rise_transition | -6.3 (B->X positive_unate) | +12.2 (B->X positive_unate) | +18.5 |
| xor2_1 | fall_transition | -19.4 (A->X positive_unate) | +11.4 (A->X negative_unate) | +30.7 |
| a21oi_2 | cell_rise | -15.2 (A1->Y) | -5.7 (A1->Y) | +9.5 |
| a21oi_2 | cell_fall | -5.3 (A2->Y) | +10.4 (A1->Y) | +15.7 |
| a21oi_2 | rise_transition | -11.7 (A1->Y) | -6.5 (A1->Y) | +5.2 |
| a21oi_2 | fall_transition | -5.6 (A2->Y) | +8.2 (A2->Y) | +13.8 |
| buf_8 | cell_rise | -16.8 (A->X) | -9.2 (A->X) | +7.6 |
| buf_8 | cell_fall | -12.5 (A->X) | -4.5 (A->X) | +8.0 |
| buf_8 | rise_transition | -15.4 (A->X) | -13.0 (A->X) | +2.4 |
| buf_8 | fall_transition | -17.3 (A->X) | -8.1 (A->X) | +9.2 |
| nor4_1 | cell_rise | -5.9 (B->Y) | +14.9 (D->Y) | +20.8 |
| nor4_1 | cell_fall | -14.9 (D->Y) | -3.0 (A->Y) | +11.9 |
| nor4_1 | rise_transition | -4.6 (A->Y) | +15.1 (A->Y) | +19.6 |
| nor4_1 | fall_transition | -12.8 (A->Y) | -2.7 (A->Y) | +10.0 |
