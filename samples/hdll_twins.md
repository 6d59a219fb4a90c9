# sky130_fd_sc_hdll twins of the first set beside their hd cells

Runs made for this sample (out folders not committed), each with the binary built from the sources
of e841563: this branch before its rebases onto main (2f2e406, then 36f8ad6). src/, apps/ and
templates/ were the same for `wudel char` and `wudel energy` up to the last commit before them.
Main brought, with those rebases, its merging of parallel fingers into one device (m=N) in the
nominal decks and its NLDM step bound; CI's hdll sample (configs/ci_hdll.yaml, inv_1 and nand2_1 at
1.80 and 0.35 V) run before and after gives tables within 0.19 % (timing, 588 points) and 0.11 %
(internal power), and the same shipped-comparison medians within 0.3 points; the twins were not run
again.

```sh
./build/wudel char   --config configs/twins_hdll.yaml --out out-twins-hdll --jobs 2   # 2492 s, 4041 s ngspice CPU, 28,586 points, 0 flagged
./build/wudel energy --config configs/twins_hdll.yaml --out out-twins-hdll
./build/wudel char   --config configs/twins_hd.yaml   --out out-twins-hd   --jobs 2   # 1521 s, 1981 s ngspice CPU, 13,683 points, 0 flagged
./build/wudel energy --config configs/twins_hd.yaml   --out out-twins-hd
python3 bench/twin_table.py out-twins-hd out-twins-hdll 1.80 0.55 0.35
```

## Which cells have a twin

Of configs/first_set.yaml's 11 cells, 9 have an hdll cell of the same name and the same ports in
the same order (hd's SPICE netlist against hdll's CDL, read for this sample): inv_1, nand3_2,
nor4_1, a21oi_2, o2bb2ai_1, xor2_1, mux2i_4, buf_8, nand2_1. **fa_1 and maj3_1 have none**: hdll has
no fa, ha or maj cell. **a21oi_2 is left out**: its CDL does not LVS against its layout (below).

## Sign-off: hdll's CDL, converted, against Magic's extraction of hdll's GDS

`out-twins-hdll/extract/lvs.csv`: all 8 twins "Circuits match uniquely.", port order as the
schematic's (devices after Netgen merges parallel fingers, layout / schematic): inv_1 2/2, nand3_2
6/6, nor4_1 8/8, o2bb2ai_1 10/10, xor2_1 10/10, mux2i_4 10/10, buf_8 4/4, nand2_1 4/4.
a21oi_2 (tests/hdll_test.cpp, HdllNetlistSource.PlainNetlistsAreSignedOffAgainstTheGdsAndA21oi2Fails):
"Netlists do not match", nfets 6 → 5 in the layout against 6 → 3 in the CDL: the layout draws the
A1–A2 nfet stack twice with a midpoint each (a_123_47#, a_315_47#), the CDL's m=2 devices MMNA0 /
MMNA1 share one (sndA1).

## Against hdll's own shipped tables (plain netlists, the kit's ramp inputs into capacitors)

The worst arc's median |error| per corner, cell and table (`out-twins-hdll/char/shipped_compare.csv`,
the spec's bound 25 %; "past" marks a miss, each a row of UNMET.md):

| corner | table | inv_1 | nand3_2 | nor4_1 | o2bb2ai_1 | xor2_1 | mux2i_4 | buf_8 | nand2_1 |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | cell_rise | 16.2 % | 6.9 % | 8.6 % | 15.4 % | 15.6 % | 27.9 % (past) | 16.8 % | 10.0 % |
| tt_025C_1v80 | cell_fall | 11.6 % | 17.0 % | 16.3 % | 12.9 % | 14.4 % | 27.3 % (past) | 14.8 % | 6.5 % |
| tt_025C_1v80 | rise_transition | 16.1 % | 10.5 % | 9.0 % | 11.3 % | 13.0 % | 41.5 % (past) | 24.5 % | 13.0 % |
| tt_025C_1v80 | fall_transition | 8.0 % | 14.1 % | 14.4 % | 16.5 % | 22.8 % | 32.3 % (past) | 23.4 % | 6.4 % |
| ff_100C_1v95 | cell_rise | 24.1 % | 10.3 % | 12.5 % | 8.6 % | 15.3 % | 24.6 % | 10.1 % | 14.8 % |
| ff_100C_1v95 | cell_fall | 5.6 % | 9.9 % | 12.6 % | 11.6 % | 14.8 % | 21.4 % | 7.1 % | 14.6 % |
| ff_100C_1v95 | rise_transition | 17.8 % | 13.2 % | 13.0 % | 11.2 % | 15.0 % | 37.1 % (past) | 19.0 % | 15.3 % |
| ff_100C_1v95 | fall_transition | 6.4 % | 11.0 % | 12.5 % | 10.4 % | 15.4 % | 29.0 % (past) | 19.6 % | 13.7 % |
| ss_n40C_1v44 | cell_rise | 18.0 % | 7.3 % | 6.7 % | 27.2 % (past) | 18.5 % | 29.3 % (past) | 25.0 % | 11.4 % |
| ss_n40C_1v44 | cell_fall | 25.5 % (past) | 31.8 % (past) | 26.8 % (past) | 28.6 % (past) | 25.6 % (past) | 34.7 % (past) | 23.4 % | 25.6 % (past) |
| ss_n40C_1v44 | rise_transition | 32.6 % (past) | 15.0 % | 11.9 % | 17.3 % | 17.6 % | 34.9 % (past) | 23.9 % | 17.1 % |
| ss_n40C_1v44 | fall_transition | 24.5 % | 31.7 % (past) | 22.9 % | 32.7 % (past) | 34.2 % (past) | 38.4 % (past) | 30.1 % (past) | 23.5 % |

hd's own twins at tt_025C_1v80 in the same kind of run (`out-twins-hd`): mux2i_4 past the bound as
well (37.3, 26.5, 39.3, 28.4 %), the other 7 within 19.4 %.

## The libraries

Per cell `lib/<corner>/sky130_fd_sc_hdll__<cell>.lib` and merged `lib/<corner>.lib` (library
`sky130_fd_sc_hdll__wudel_<corner>`) at ff_100C_1v95, ss_n40C_1v44, tt_025C_1v80 and tt 0.90, 0.55,
0.35 V, every cell above its functional floor at each (char/floor.csv). Each header is hdll's file
of that corner (tt's for the VDD grid), its slew_derate_from_library 0.75. OpenSTA reads each merged
library with no warning (`WUDEL_LIB=out-twins-hdll/lib/<corner>.lib sta -no_init -exit
sta/read_liberty.tcl`: 8 cells each), and Yosys maps yosys/adder4.v onto each (`TERM=xterm
TMPDIR=/tmp WUDEL_LIB=... yosys -c yosys/map_adder.tcl`: 20 cells, 12 nand2_1 and 8 xor2_1, at all
six corners). samples/sky130_fd_sc_hdll__inv_1__tt_025C_0v35.lib is one per-cell library of the run.

## The twin table (tt, 25 °C)

Delay and transition: the worst arc's larger edge at one physical input edge, hd's middle slew index
as a 20–80 % time (hdll's index there is that time / 0.75, read by linear interpolation along its
slew axis; its transitions are written back as 20–80 % times), into the middle load of both grids.
Leakage: cell_leakage_power. Energy per edge: `wudel energy`'s, each twin at its own fanout-4 point.
Area: each library's shipped area.

| VDD | cell | delay hd / hdll (ns) | hdll/hd | transition hd / hdll (ns) | hdll/hd | leakage hd / hdll (nW) | hdll/hd | energy per edge hd / hdll (fJ) | hdll/hd | area hd / hdll (um2) | hdll/hd | point: input 20-80 % (ns), load (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 | buf_8 | 0.1338 / 0.1517 | 1.13 | 0.02314 / 0.02438 | 1.05 | 0.01624 / 0.004618 | 0.28 | 81.59 / 87.79 | 1.08 | 15.01 / 16.27 | 1.08 | 0.1225, 0.009520618 |
| 1.80 | inv_1 | 0.145 / 0.1597 | 1.10 | 0.1267 / 0.1359 | 1.07 | 0.001476 / 0.0004199 | 0.28 | 13.96 / 15.09 | 1.08 | 3.754 / 3.754 | 1.00 | 0.1225, 0.009520618 |
| 1.80 | mux2i_4 | 0.1456 / 0.1816 | 1.25 | 0.1213 / 0.1362 | 1.12 | 0.01057 / 0.003075 | 0.29 | 80.06 / 86.29 | 1.08 | 22.52 / 25.02 | 1.11 | 0.1225, 0.009520618 |
| 1.80 | nand2_1 | 0.1572 / 0.1731 | 1.10 | 0.1364 / 0.1464 | 1.07 | 0.00149 / 0.0004333 | 0.29 | 14.95 / 16.09 | 1.08 | 3.754 / 5.005 | 1.33 | 0.1225, 0.009520618 |
| 1.80 | nand3_2 | 0.127 / 0.1399 | 1.10 | 0.08792 / 0.0939 | 1.07 | 0.002295 / 0.00071 | 0.31 | 32.13 / 34.44 | 1.07 | 10.01 / 11.26 | 1.12 | 0.1225, 0.009520618 |
| 1.80 | nor4_1 | 0.4956 / 0.5784 | 1.17 | 0.56 / 0.6323 | 1.13 | 0.001502 / 0.0004083 | 0.27 | 17.4 / 18.73 | 1.08 | 6.256 / 7.507 | 1.20 | 0.1225, 0.009520618 |
| 1.80 | o2bb2ai_1 | 0.2634 / 0.2984 | 1.13 | 0.2822 / 0.3177 | 1.13 | 0.0042 / 0.001144 | 0.27 | 19.29 / 20.7 | 1.07 | 8.758 / 10.01 | 1.14 | 0.1225, 0.009520618 |
| 1.80 | xor2_1 | 0.232 / 0.2717 | 1.17 | 0.2594 / 0.2977 | 1.15 | 0.002497 / 0.0008459 | 0.34 | 30.68 / 33.26 | 1.08 | 8.758 / 10.01 | 1.14 | 0.1225, 0.009520618 |
| 0.55 | buf_8 | 883.9 / 1380 | 1.56 | 165.6 / 299 | 1.81 | 0.0001478 / 0.0001453 | 0.98 | 5.654 / 6.002 | 1.06 | 15.01 / 16.27 | 1.08 | 541.7, 0.009520618 |
| 0.55 | inv_1 | 974.4 / 1621 | 1.66 | 955.2 / 1862 | 1.95 | 1.345e-05 / 1.322e-05 | 0.98 | 0.9865 / 1.061 | 1.08 | 3.754 / 3.754 | 1.00 | 541.7, 0.009520618 |
| 0.55 | mux2i_4 | 1054 / 1735 | 1.65 | 724.1 / 1318 | 1.82 | 0.0001327 / 0.0001308 | 0.99 | 5.314 / 5.666 | 1.07 | 22.52 / 25.02 | 1.11 | 541.7, 0.009520618 |
| 0.55 | nand2_1 | 1021 / 1716 | 1.68 | 1000 / 1958 | 1.96 | 1.874e-05 / 1.851e-05 | 0.99 | 1.053 / 1.128 | 1.07 | 3.754 / 5.005 | 1.33 | 541.7, 0.009520618 |
| 0.55 | nand3_2 | 819.8 / 1231 | 1.50 | 593.3 / 1104 | 1.86 | 4.293e-05 / 4.258e-05 | 0.99 | 2.243 / 2.395 | 1.07 | 10.01 / 11.26 | 1.12 | 541.7, 0.009520618 |
| 0.55 | nor4_1 | 4193 / 7111 | 1.70 | 5292 / 9414 | 1.78 | 1.888e-05 / 1.851e-05 | 0.98 | 1.187 / 1.258 | 1.06 | 6.256 / 7.507 | 1.20 | 541.7, 0.009520618 |
| 0.55 | o2bb2ai_1 | 2079 / 3496 | 1.68 | 2294 / 4495 | 1.96 | 4.128e-05 / 4.057e-05 | 0.98 | 1.308 / 1.388 | 1.06 | 8.758 / 10.01 | 1.14 | 541.7, 0.009520618 |
| 0.55 | xor2_1 | 2083 / 3448 | 1.66 | 2221 / 4389 | 1.98 | 4.789e-05 / 4.729e-05 | 0.99 | 2.124 / 2.279 | 1.07 | 8.758 / 10.01 | 1.14 | 541.7, 0.009520618 |
| 0.35 | buf_8 | 1.03e+05 / 1.634e+05 | 1.59 | 2.194e+04 / 4.198e+04 | 1.91 | 7.712e-05 / 7.603e-05 | 0.99 | 2.237 / 2.378 | 1.06 | 15.01 / 16.27 | 1.08 | 6.913e+04, 0.009520618 |
| 0.35 | inv_1 | 1.253e+05 / 2.202e+05 | 1.76 | 1.371e+05 / 2.921e+05 | 2.13 | 7.015e-06 / 6.913e-06 | 0.99 | 0.3898 / 0.4206 | 1.08 | 3.754 / 3.754 | 1.00 | 6.913e+04, 0.009520618 |
| 0.35 | mux2i_4 | 1.305e+05 / 2.296e+05 | 1.76 | 1.023e+05 / 2.163e+05 | 2.11 | 7.315e-05 / 7.222e-05 | 0.99 | 2.129 / 2.263 | 1.06 | 22.52 / 25.02 | 1.11 | 6.913e+04, 0.009520618 |
| 0.35 | nand2_1 | 1.318e+05 / 2.344e+05 | 1.78 | 1.448e+05 / 3.074e+05 | 2.12 | 1.03e-05 / 1.02e-05 | 0.99 | 0.4201 / 0.4513 | 1.07 | 3.754 / 5.005 | 1.33 | 6.913e+04, 0.009520618 |
| 0.35 | nand3_2 | 9.88e+04 / 1.666e+05 | 1.69 | 8.142e+04 / 1.723e+05 | 2.12 | 2.426e-05 / 2.411e-05 | 0.99 | 0.9041 / 0.9673 | 1.07 | 10.01 / 11.26 | 1.12 | 6.913e+04, 0.009520618 |
| 0.35 | nor4_1 | 5.466e+05 / 1.059e+06 | 1.94 | 7.455e+05 / 1.451e+06 | 1.95 | 1.103e-05 / 1.082e-05 | 0.98 | 0.4652 / 0.4895 | 1.05 | 6.256 / 7.507 | 1.20 | 6.913e+04, 0.009520618 |
| 0.35 | o2bb2ai_1 | 2.655e+05 / 4.96e+05 | 1.87 | 3.405e+05 / 6.813e+05 | 2.00 | 2.297e-05 / 2.264e-05 | 0.99 | 0.5217 / 0.5541 | 1.06 | 8.758 / 10.01 | 1.14 | 6.913e+04, 0.009520618 |
| 0.35 | xor2_1 | 2.537e+05 / 4.74e+05 | 1.87 | 3.272e+05 / 6.606e+05 | 2.02 | 2.595e-05 / 2.566e-05 | 0.99 | 0.852 / 0.9134 | 1.07 | 8.758 / 10.01 | 1.14 | 6.913e+04, 0.009520618 |

What the other library buys: at 1.80 V hdll's twins are 10–25 % slower and leak 0.27–0.34 of hd's,
at 7–8 % more energy per edge and up to 1.33× the area (nand2_1); at 0.55 and 0.35 V they are
1.5–1.9× slower (transitions 1.8–2.1×) and leak the same (0.98–0.99). A saving at 1.80 V that low
VDD takes away is what hdll's longer pfets (L = 0.18 µm against 0.15 µm) would give through less
drain-induced barrier lowering at a high drain bias; that reading is not measured apart here.

## On extracted netlists (against hdll's tables, the converted CDL beside it)

```sh
./build/wudel extract --config configs/twins_hdll_extracted.yaml --out out-twins-hdll-extracted --jobs 2
./build/wudel char    --config configs/twins_hdll_extracted.yaml --out out-twins-hdll-extracted --jobs 2   # 1400 s, 2051 s ngspice CPU, 13,708 points
bash scripts/shipped_side_by_side.sh out-twins-hdll-extracted
```

The same sources (e841563). Each hdll twin extracted from hdll's GDS and each hd inverter the decks
use from hd's .mag, all signed off (port order, Netgen) before any deck; the kit's ramp inputs into
capacitors on the shipped inv_1 index, 7 x 7. Two decks at ss_n40C_1v44 (xor2_1, o2bb2ai_1) failed
a first attempt ("timestep too small") and passed on a retry rung (work/flagged/ keeps the failed
attempts); no point of the tables is flagged. Within the extracted goal (10 %): tt_025C_1v80 12 of
32 tables (worst inv_1 rise_transition 27.2 %), ff_100C_1v95 8 of 32 (worst nor4_1 cell_rise
33.3 %), ss_n40C_1v44 1 of 32 (worst inv_1 rise_transition 47.0 %). As on hd (UNMET.md, the row
"Shipped-corner median ... on extracted netlists"), extraction slows the rising tables further past
hdll's and brings the falling ones closer.

| corner | cell | table | plain: worst arc, median \|error\| | extracted: worst arc, median \|error\| | extracted within its bound |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | cell_rise | A->Y 16.2 % slow | A->Y 24.8 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | cell_fall | A->Y 11.6 % fast | A->Y 4.1 % fast | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | rise_transition | A->Y 16.1 % slow | A->Y 27.2 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | fall_transition | A->Y 8.0 % fast | A->Y 2.1 % fast | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_2 | cell_rise | C->Y 6.9 % slow | C->Y 12.8 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_2 | cell_fall | C->Y 17.0 % fast | B->Y 4.4 % fast | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_2 | rise_transition | B->Y 10.5 % fast | C->Y 10.7 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_2 | fall_transition | B->Y 14.1 % fast | B->Y 6.8 % fast | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nor4_1 | cell_rise | D->Y 8.6 % fast | D->Y 16.2 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nor4_1 | cell_fall | D->Y 16.3 % fast | B->Y 2.4 % slow | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nor4_1 | rise_transition | C->Y 9.0 % fast | D->Y 15.1 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nor4_1 | fall_transition | B->Y 14.5 % fast | A->Y 2.5 % fast | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__o2bb2ai_1 | cell_rise | A2_N->Y 15.4 % fast | B1->Y 11.3 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__o2bb2ai_1 | cell_fall | B1->Y 12.9 % fast | A1_N->Y 7.1 % slow | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__o2bb2ai_1 | rise_transition | A2_N->Y 11.3 % fast | B1->Y 11.4 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__o2bb2ai_1 | fall_transition | A2_N->Y 16.5 % fast | B2->Y 5.3 % slow | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__xor2_1 | cell_rise | B->X positive_unate 15.6 % fast | B->X negative_unate 11.4 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__xor2_1 | cell_fall | A->X positive_unate 14.4 % fast | B->X positive_unate 10.5 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__xor2_1 | rise_transition | A->X positive_unate 13.0 % fast | B->X positive_unate 10.0 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__xor2_1 | fall_transition | A->X positive_unate 22.8 % fast | A->X negative_unate 12.2 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_4 | cell_rise | S->Y negative_unate 27.9 % fast | A0->Y 18.7 % fast | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_4 | cell_fall | A1->Y 27.3 % fast | A1->Y 14.5 % fast | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_4 | rise_transition | S->Y positive_unate 41.5 % fast | S->Y negative_unate 26.0 % fast | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_4 | fall_transition | A1->Y 32.3 % fast | S->Y negative_unate 26.7 % fast | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | cell_rise | A->X 16.8 % fast | A->X 7.9 % fast | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | cell_fall | A->X 14.8 % fast | A->X 3.6 % fast | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | rise_transition | A->X 24.5 % fast | A->X 15.8 % fast | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | fall_transition | A->X 23.4 % fast | A->X 10.2 % fast | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_1 | cell_rise | A->Y 10.0 % slow | B->Y 16.7 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_1 | cell_fall | A->Y 6.5 % fast | A->Y 6.0 % slow | yes (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_1 | rise_transition | B->Y 13.0 % slow | B->Y 18.6 % slow | no (10 %) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_1 | fall_transition | A->Y 6.4 % fast | A->Y 8.0 % slow | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_1 | cell_rise | A->Y 24.1 % slow | A->Y 33.2 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_1 | cell_fall | A->Y 5.6 % fast | A->Y 4.6 % slow | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_1 | rise_transition | A->Y 17.8 % slow | A->Y 29.9 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_1 | fall_transition | A->Y 6.4 % fast | A->Y 1.3 % fast | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand3_2 | cell_rise | C->Y 10.3 % slow | C->Y 19.7 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand3_2 | cell_fall | C->Y 9.9 % fast | C->Y 8.9 % slow | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand3_2 | rise_transition | C->Y 13.2 % fast | C->Y 12.0 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand3_2 | fall_transition | B->Y 11.0 % fast | B->Y 2.5 % slow | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nor4_1 | cell_rise | A->Y 12.5 % slow | A->Y 33.3 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nor4_1 | cell_fall | C->Y 12.6 % slow | C->Y 10.5 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nor4_1 | rise_transition | D->Y 13.0 % slow | A->Y 31.9 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nor4_1 | fall_transition | B->Y 12.5 % fast | A->Y 3.6 % fast | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__o2bb2ai_1 | cell_rise | B2->Y 8.6 % slow | B1->Y 25.3 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__o2bb2ai_1 | cell_fall | B2->Y 11.6 % slow | A1_N->Y 16.4 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__o2bb2ai_1 | rise_transition | B1->Y 11.2 % slow | B1->Y 25.0 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__o2bb2ai_1 | fall_transition | B2->Y 10.4 % fast | B2->Y 12.3 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__xor2_1 | cell_rise | B->X positive_unate 15.3 % slow | B->X positive_unate 23.5 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__xor2_1 | cell_fall | B->X negative_unate 14.8 % slow | B->X negative_unate 21.0 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__xor2_1 | rise_transition | A->X positive_unate 15.0 % fast | B->X positive_unate 19.5 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__xor2_1 | fall_transition | A->X negative_unate 15.4 % fast | A->X negative_unate 18.7 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_4 | cell_rise | A0->Y 24.6 % fast | A0->Y 15.8 % fast | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_4 | cell_fall | S->Y negative_unate 21.4 % fast | S->Y positive_unate 14.6 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_4 | rise_transition | S->Y positive_unate 37.1 % fast | S->Y negative_unate 23.8 % fast | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_4 | fall_transition | A1->Y 29.0 % fast | S->Y negative_unate 24.2 % fast | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | cell_rise | A->X 10.1 % fast | A->X 6.4 % slow | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | cell_fall | A->X 7.1 % fast | A->X 6.6 % slow | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | rise_transition | A->X 19.0 % fast | A->X 11.3 % fast | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | fall_transition | A->X 19.6 % fast | A->X 6.6 % fast | yes (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_1 | cell_rise | B->Y 14.8 % slow | B->Y 24.3 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_1 | cell_fall | A->Y 14.6 % slow | A->Y 17.9 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_1 | rise_transition | A->Y 15.3 % slow | B->Y 25.8 % slow | no (10 %) |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_1 | fall_transition | B->Y 13.7 % slow | B->Y 16.5 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_1 | cell_rise | A->Y 18.0 % slow | A->Y 34.5 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_1 | cell_fall | A->Y 25.4 % fast | A->Y 21.6 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_1 | rise_transition | A->Y 32.6 % slow | A->Y 47.0 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_1 | fall_transition | A->Y 24.5 % fast | A->Y 22.2 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand3_2 | cell_rise | C->Y 7.3 % slow | C->Y 20.4 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand3_2 | cell_fall | B->Y 31.8 % fast | A->Y 25.5 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand3_2 | rise_transition | C->Y 14.9 % slow | C->Y 23.5 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand3_2 | fall_transition | C->Y 31.7 % fast | A->Y 28.8 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nor4_1 | cell_rise | D->Y 6.7 % fast | A->Y 14.1 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nor4_1 | cell_fall | D->Y 26.8 % fast | A->Y 18.3 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nor4_1 | rise_transition | A->Y 11.9 % fast | C->Y 14.3 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nor4_1 | fall_transition | A->Y 22.9 % fast | A->Y 10.6 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__o2bb2ai_1 | cell_rise | A2_N->Y 27.2 % fast | A1_N->Y 10.9 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__o2bb2ai_1 | cell_fall | B1->Y 28.6 % fast | B1->Y 21.0 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__o2bb2ai_1 | rise_transition | A2_N->Y 17.3 % fast | B2->Y 9.8 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__o2bb2ai_1 | fall_transition | A2_N->Y 32.7 % fast | B1->Y 24.0 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__xor2_1 | cell_rise | A->X positive_unate 18.5 % fast | B->X negative_unate 21.1 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__xor2_1 | cell_fall | B->X positive_unate 25.6 % fast | A->X negative_unate 14.6 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__xor2_1 | rise_transition | B->X negative_unate 17.6 % fast | A->X positive_unate 24.6 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__xor2_1 | fall_transition | A->X positive_unate 34.3 % fast | A->X negative_unate 14.4 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_4 | cell_rise | S->Y positive_unate 29.3 % fast | S->Y positive_unate 14.8 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_4 | cell_fall | A1->Y 34.7 % fast | A1->Y 26.9 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_4 | rise_transition | S->Y positive_unate 34.9 % fast | A0->Y 15.2 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_4 | fall_transition | S->Y negative_unate 38.4 % fast | S->Y negative_unate 35.9 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__buf_8 | cell_rise | A->X 25.0 % fast | A->X 16.1 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__buf_8 | cell_fall | A->X 23.4 % fast | A->X 10.0 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__buf_8 | rise_transition | A->X 23.9 % fast | A->X 13.9 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__buf_8 | fall_transition | A->X 30.1 % fast | A->X 11.6 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_1 | cell_rise | A->Y 11.4 % slow | B->Y 23.6 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_1 | cell_fall | B->Y 25.5 % fast | A->Y 20.3 % fast | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_1 | rise_transition | B->Y 17.1 % slow | B->Y 27.9 % slow | no (10 %) |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_1 | fall_transition | B->Y 23.3 % fast | A->Y 19.0 % fast | no (10 %) |

| cell | port order differences | Netgen | devices (layout / schematic, parallel fingers merged) |
|---|---|---|---|
| sky130_fd_sc_hdll__inv_1 | 0 | match | 2 / 2 |
| sky130_fd_sc_hdll__nand3_2 | 0 | match | 6 / 6 |
| sky130_fd_sc_hdll__nor4_1 | 0 | match | 8 / 8 |
| sky130_fd_sc_hdll__o2bb2ai_1 | 0 | match | 10 / 10 |
| sky130_fd_sc_hdll__xor2_1 | 0 | match | 10 / 10 |
| sky130_fd_sc_hdll__mux2i_4 | 0 | match | 10 / 10 |
| sky130_fd_sc_hdll__buf_8 | 0 | match | 4 / 4 |
| sky130_fd_sc_hdll__nand2_1 | 0 | match | 4 / 4 |
| inv_1 | 0 | match | 2 / 2 |
| inv_2 | 0 | match | 2 / 2 |
| inv_4 | 0 | match | 2 / 2 |
| inv_8 | 0 | match | 2 / 2 |
| inv_16 | 0 | match | 2 / 2 |
