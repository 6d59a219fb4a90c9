# Figures and parts not yet met

The one list of what the project has promised and not yet delivered: figures not yet measured to
their goal, and parts not yet built. No release is cut while it holds a row. A row leaves only with
the figure that meets it, or the part built and measured, and the command that measured it. Each
row says its goal, its state now (with the command and the commit of the run that measured it) and
the command or the issue, by title, that will bring it. `.ci/run` prints this file at its end and
fails when a proof check of `verify/summary.csv` fails that the `check` column below does not name
(scripts/unmet_check.sh); `–` means no proof check measures the row yet. No bound is widened to
pass. tests/unmet_list_test.cpp fails when a row lacks its goal, state or command, or when a part
of its list of promised parts is neither built nor a row here.

| figure | check | goal | measured now | command |
|---|---|---|---|---|
| Real paths timed by OpenSTA with our libraries against ngspice of the same netlists (tt, 25 °C; the path gates of `wudel verify`: a → inv_1 → nand3_2(A) → nor4_1(A) → buf_8 with 20 fF, five inv_1, and the wire-dominated chain_wire4 (the chain with 4x its pins' capacitance on each internal net, timed and printed, no gate yet), at fanout 1, 2, 4, both input edges, the input driven with the library's declared edge) | – (every row within the gate's 10 %) | within 5 % (goal) | with the default load_model: gates (README, "Load model"; `wudel char` and `wudel verify` at add0e76 on configs/ci.yaml's grids with its path cells, the runs `bash bench/load_model_study.sh` makes): worst per path, 1.80 / 0.35 V: chain 3.4 / 3.4 %, five inv_1 6.7 / 5.6 % (gated); chain_wire4 11.0 / 21.2 % (fo4, falling input; printed in `verify/paths.csv`, no gate: STA late, the wire net's receivers' Miller charge held in tables it does not have). With load_model: capacitor (the same runs): chain 5.9 / 9.8 %, five inv_1 8.1 / 8.0 %, chain_wire4 2.5 / 5.8 %: gate nets timed fast, the Miller charge a lumped capacitance leaves out. Before, with gate-loaded tables (driver-mode libraries at five VDDs, samples/paths_study.md, `JOBS=4 bash bench/paths_study.sh` at f7595ab): every row within 6.7 %; above 5 %: five inv_1 fo4 −6.7 / −6.0 % at 1.80 V and −5.2 % at 0.35 V, fo2 −5.3 % at 0.90 V, −6.1 % at 0.60 V, −5.9 % at 0.45 V, −5.6 % at 0.35 V (rising input); the chain within 4.3 % everywhere. At 4a14a62 on stage u2 of five inv_1 fo4 at 1.80 V, by decks of their own (not kept in the project): the tables hold it to 86.6 ps / 91.3 ps (delay / slew), the replayed edge into four receivers each loaded by four inv_1 gives 85.8 / 90.8; the path's own loads (three of the four inv_1 with open outputs, whose Miller charge comes earlier) give 87.9 / 100.7 (+2.4 % / +11 %), and the path's real input node 93.4 ps: the rest comes with the real input edge and its driver | `bash bench/load_model_study.sh` (both load models, the CI corners); `JOBS=4 bash bench/paths_study.sh` (five VDDs); `./build/wudel char --config configs/ci.yaml --out OUT && ./build/wudel verify --config configs/ci.yaml --out OUT` (`verify/paths.csv`, the CI corners); the issues "Edge shape below threshold: a declared driver that real drivers agree with, and real pre-drivers in the path gates" and "Load below threshold: Liberty's capacitance index timed right for wires as well as for gates" |
| Real paths timed with real pre-drivers at their input (the `paths_predriver` rows of `wudel verify`: the path gates' paths and fanouts, a driven by two like stages of the path's first cell at the path's fanout, the ramp into the first searched to the path gate's slew, OpenSTA given the slew measured at a; beside it the same cell at fanout 1 and 8, reported) | – (every gated row within the gate's 10 %) | within 5 % (goal), with the path's own pre-driver and over the whole family | at 2541d59 by `./build/wudel all --config configs/ci.yaml --out OUT --jobs 2` (verify/paths_predriver.csv; the same figures as `wudel paths` at 7cd423c): own pre-driver worst 6.05 % (1.80 V, five inv_1 fo4, inv_1_fo4, rising input −6.05 %, falling −5.85 %; 0.35 V within 4.95 %); over the family 9.33 % at 0.35 V (five inv_1 fo1 driven by inv_1_fo8, rising input −9.33 %; also fo2 by inv_1_fo8 −6.36 %, fo2 by inv_1_fo1 −5.74 %) and 6.48 % at 1.80 V (five inv_1 fo4 by inv_1_fo1 −6.48 %, by inv_1_fo8 −5.17 % rising and −5.08 % falling, inv_1_fo1 falling −5.45 %). At four VDDs (samples/predriver_paths.md, `bash bench/predriver_study.sh` at 99ab2ea; every one of 48 entries per driver within 10 %), above 5 %: own pre-driver 8 of 48 (the chain fo4 +6.0 / +8.1 / +7.0 % at 0.90 / 0.60 / 0.45 V, five inv_1 fo1 −5.1 / −5.4 % at 0.60 / 0.45 V, fo2 −6.0 % at 0.60 V, fo4 −6.0 / −5.8 % at 1.80 V, rising input unless a falling one is given second); inv_1_fo1 7 of 48 (five inv_1 fo2 −5.5 / −6.5 / −6.1 % at 0.90 / 0.60 / 0.45 V, fo1 −5.1 / −5.4 % at 0.60 / 0.45 V, fo4 −6.5 / −5.4 % at 1.80 V); inv_1_fo8 6 of 48 (five inv_1 fo1 −7.5 / −5.8 % at 0.90 / 0.45 V, fo2 −5.4 % at 0.90 V, fo4 −5.2 / −5.1 % at 1.80 V, the chain fo4 +5.8 % at 0.60 V); the declared edge 5 of 48 | `./build/wudel char --config configs/ci.yaml --out OUT && ./build/wudel paths --config configs/ci.yaml --out OUT`; `bash bench/predriver_study.sh` (five VDDs, samples/predriver_paths.md); the issue "Edge shape below threshold: a declared driver that real drivers agree with, and real pre-drivers in the path gates" (a declared edge that real drivers agree with: the rule's edge over the present family makes these paths worse, row "The declared edge chosen by rule" below) |
| The declared edge chosen by rule over the family of real drivers: per corner and slew, the edge that minimises the worst delay error over the family on a stated sample of arcs, the tables measured with it, the library declaring it, the README stating the rule | – | built and measured as the default: the rule in the README, every table and the declared edge from it, the family's worst delay error per corner reported, and the CI proof green with it | built as `declared_edge: rule` (README, "Input edges and loads"; src/wudel/edge/EdgeRule.h; `char/edge_rule.csv` and report.md's section), not the default. Its family is inv_1, nand2_1 and nor2_1 at fanouts 1, 2, 4, 8 (loads: gates with open outputs), its sample inv_1 A→Y and nand3_2 A→Y at the index's first and middle load. The chosen edges' worst delay error over the family per corner: 23.5 / 19.0 / 24.7 / 21.6 % at 1.80 / 0.90 / 0.60 / 0.45 V, the chain edge's 44.1 / 31.8 / 53.2 / 51.0 % (samples/edge_rule.md; `BENCH_OUT=OUT JOBS=2 bash bench/predriver_study.sh` at 6e80de3, this branch before its rebase onto 6645b90) and 23.5 / 19.0 % at 1.80 / 0.35 V (the chain edge 47.2 / 92.5 %; `./build/wudel all --config configs/ci.yaml --jobs 2` with `declared_edge: rule` at 6e80de3 (before the rebase), stopped after the path gates). But the tables measured with it time real paths fast, past the path bound (10 %): in that CI run paths_tt_025C_1v80_inv5_fo4 −10.81 % (rising input) / −10.33 %, paths_tt_025C_0v35_chain_fo2 −10.25 % (falling), chain_fo4 −12.40 % (falling), inv5_fo4 −16.49 / −14.79 %; at four VDDs 15 of 62 entries past 10 % with the declared edge at a (worst −18.7 %, five inv_1 fo4, 0.45 V, rising), 16 of 48 with the path's own pre-driver, 27 of 48 with the heaviest (worst −21.7 %, 0.60 V) (samples/predriver_paths.md). With the chain edge the same gates pass (rows above). It costs about 700 s of ngspice CPU per CI run (edge-family decks 476 s at 1.80 V and 168 s at 0.35 V, sample decks 52 s, in that run), not spent with the chain | a family whose members' loads are like a path's (each load driving its own fanout, as the chain's receivers do), the rule run over it, then `declared_edge: rule` as the default with the path gates green; `BENCH_OUT=OUT JOBS=2 bash bench/predriver_study.sh` (bench/predriver_study.yaml declares the rule's edge); the issue "Edge shape below threshold: a declared driver that real drivers agree with, and real pre-drivers in the path gates" |
| Either load model right on both kinds of net: the CI proof with capacitor tables (load_model: capacitor, which times wire nets within 5.8 %), or gate tables timing a wire-dominated path | – (chain_wire4 is printed, no gate; the CI libraries are gate tables) | chain_wire4 a path gate within 5 % (10 % the gate) with the default tables, and the default the model with the smaller worst path error | gate tables (the default) on chain_wire4: 11.0 % at 1.80 V and 21.2 % at 0.35 V (fo4, falling input; fo2 14.5 %, fo1 11.8 %), its output slew 46 % long (`bash bench/load_model_study.sh`'s runs at add0e76). Capacitor tables: every path within 9.8 %, but `./build/wudel all --config configs/ci.yaml --jobs 2` with load_model: capacitor at 374ef3d failed one accuracy gate, independent_lvf_tt_025C_1v80_inv_1_ocv_sigma_late_outside_ci (1 against 0: rise_transition's late sigma at 1.5 ns, 15.6 fF, library 7.34 ps, check 5.11 ps, interval to 6.87 ps; the library over the check by 1.13–1.44 at all nine points), so the default stays gates | `bash bench/load_model_study.sh`; `./build/wudel all --config configs/ci.yaml --out OUT --jobs 2` with `load_model: capacitor` added; the issue "Load below threshold: Liberty's capacitance index timed right for wires as well as for gates" |
| Internal power plus OpenSTA's switching power (C·V², C from rise_/fall_capacitance) against the driving cell's supply energy on both kinds of net, with one library | – | within 2 % for a net of gate pins and for a capacitor net, at both CI corners, with the default library | by the decks of tests/net_energy_test.cpp (inv_1 driving four inv_1 each into four inv_1, or the same C as a capacitor; `ctest --test-dir build -R NetEnergy` at 3a63538): the capacitor library −0.04 % / −0.01 % on a capacitor net (1.80 / 0.35 V) but −6.38 % / −15.19 % on a gate net; the gates library +0.05 % / +0.85 % on a gate net but +6.83 % / +18.90 % on a capacitor net. The gate net's receivers draw more charge than their delay-equivalent capacitance (char/pin_capacitance.csv: effective / charge 0.78–1.0 at both corners), and OpenSTA multiplies only rise_capacitance / fall_capacitance by V² (`capacitance` it does not read when those are written): neither internal power nor any written pin capacitance carries the difference (an input-pin internal_power would, not built) | `ctest --test-dir build -R NetEnergy`; the issue "Load below threshold: Liberty's capacitance index timed right for wires as well as for gates" |
| Shipped-corner median \|error\| of our tables against the kit's, at the shipped corner the project runs (tt_025C_1v80), on extracted netlists | – (judged beside the gate, in char/shipped_compare.csv: its rows of netlist extracted and their pass column against 10 %, and in report.md; the plain netlists' rows of the same run keep the 25 % gate) | 10 % (the goal for extracted netlists) | extracted by Magic and LVS clean by Netgen, the kit's ramp inputs, worst arc's median plain → extracted, at 0b1de39 by this row's command (the CI set's cells are the same in `.ci/run`'s out-ci-extracted): past 10 %: inv_1 cell_rise 19.0 → 26.0 %, rise_transition 16.3 → 29.8 %; nand2_1 cell_rise 10.3 → 18.0 %, rise_transition 12.1 → 20.8 %; nand3_2 cell_rise 6.5 → 14.0 %, rise_transition 10.6 → 14.1 %; nor4_1 cell_rise 8.5 → 14.9 %, rise_transition 10.4 → 15.1 %; xor2_1 cell_rise 14.4 → 11.0 %, rise_transition 10.6 → 12.2 %, fall_transition 19.4 → 11.4 %; a21oi_2 cell_fall 7.6 → 10.4 %; buf_8 cell_rise 16.8 → 10.3 %, rise_transition 15.4 → 13.0 %; o2bb2ai_1 rise_transition 8.5 → 11.7 %; fa_1 cell_rise 26.5 → 11.2 %, rise_transition 10.6 → 11.9 %, fall_transition 23.0 → 11.0 %; maj3_1 cell_fall 31.1 → 10.1 %; mux2i_4 37.3 → 28.6, 26.5 → 13.5, 39.3 → 26.7, 28.4 → 24.2 % (the four tables); every other table of the 11 cells within 10 %, every fall table of inv_1, nand2_1, nand3_2, nor4_1, buf_8 within 8.1 %. What the gap is made of (`python3 scripts/extract_gap.py OUT`, the same run): the rising outputs lie slow after extraction (signed median of the worst arc +10 … +30 % in 8 of 11 cells), the falling ones within ±11 %. (a) The pull-up: with no parasitic at all (plain) inv_1's cell_rise is already +19.0 % slow and nand2_1's +9.2 %, while their falls are fast (−10.8, −4.3 %): the installed pfet_01v8_hvt drives less than the devices the kit's tables were measured on. (b) Capacitance: extraction makes every table slower, by +2 … +9 points in single-stage cells (inv_1, buf_8, nand2_1) and +20 … +39 in cells with internal nodes (xor2_1, o2bb2ai_1, fa_1, maj3_1), from the wiring's 0.3–3.1 fF per input net, 0.35–1.9 fF per output net and the junction areas the schematic netlist lacks; yet the pin capacitance measured on extracted netlists stays below the kit's shipped rise/fall_capacitance (inv_1 A 2.23 / 1.95 fF against 2.39 / 2.21 fF, plain 1.91 / 1.63 fF by `./build/wudel all --config configs/ci.yaml` at 1de0430; 0.85–1.06 of it over the 11 cells' 29 input pins, below it for 51 of their 58 rise and fall values): the kit's tables saw more gate capacitance than the installed models give, a second sign of other device models. (c) Resistance: not extracted (no extresist); it can only slow edges further, so it cannot close the slow gaps (it may close mux2i_4's, whose tables stay fast by 13.5–28.6 %). (d) Thresholds: the kit's own (50 % delay, 20–80 % slew, derate 1.0, read from its header): no part of the gap | `./build/wudel extract --config configs/first_set_extracted.yaml --out OUT && ./build/wudel char --config configs/first_set_extracted.yaml --out OUT` (`char/shipped_compare.csv`, report.md); `python3 scripts/extract_gap.py OUT`; the issue "Rising edges against the kit's tables: the pull-up the shipped libraries were measured with" |
| LVF of the CI set (configs/ci.yaml: ocv_sigma_cell_rise/fall and ocv_sigma_rise/fall_transition, early and late, ocv_std_dev, ocv_mean_shift, ocv_skewness, from local-mismatch Monte Carlo), written into every CI library, each cell's judged by the independent Monte Carlo check | – | every cell and arc at both CI corners, on a stated subgrid | inv_1 at tt_025C_1v80 and tt_025C_0v35 on the 3×3 subgrid (first, middle, last slew and load of the 13×15 grid), 100 samples, written into the per-cell and merged libraries and judged by the independent check (every statistic within its interval at both corners, `./build/wudel all --config configs/ci.yaml --jobs 2` at 4858933); OpenSTA times the merged libraries in all three modes with no warning (`sta_pocv_modes_*`). None: nand2_1, nand3_2, xor2_1, a21oi_2, buf_8, nor4_1 at either corner (not in `monte_carlo.cells`: each cell's Monte Carlo costs about as much as inv_1's per arc, and the independent check judges one-input cells only, so a multi-input cell's LVF would stay withheld); the Monte Carlo decks hold one cell each, not all cells of a corner | `./build/wudel mc --config configs/ci.yaml --out OUT`; the issue "LVF for every cell at every corner, early and late both right in OpenSTA" |
| LVF of the main job (configs/first_set.yaml, the same groups) | – | every cell and arc at all 18 VDDs, on a stated subgrid | planned by configs/first_set.yaml (`monte_carlo: {cells: [inv_1, nand3_2], vdd: [1.80, 0.55, 0.30]}`, src/wudel/mc/McPlan.h) for inv_1 and nand3_2 at tt_025C_1v80, tt_025C_0v55, tt_025C_0v30, on a 3×3 subset of the 13×13 grid, 200 samples, and never run (the main job has not reached `wudel mc`: row "The main job end to end"); nand3_2's LVF would be withheld from the libraries (no independent check of a multi-input cell's LVF). None: nor4_1, a21oi_2, o2bb2ai_1, xor2_1, mux2i_4, fa_1, maj3_1, buf_8, nand2_1 at any of the 18 VDDs; inv_1 and nand3_2 at 1.60, 1.40, 1.20, 1.00, 0.90, 0.80, 0.70, 0.65, 0.60, 0.50, 0.45, 0.40, 0.35, 0.275, 0.25 V; no corner at another process or temperature | `bash scripts/run.sh --jobs 8`; the issue "LVF for every cell at every corner, early and late both right in OpenSTA" |
| Delay quantiles (1, 5, 25, 50, 75, 95, 99 %) and skewness at every VDD of the main job (the design notes, section "Analytic models") | – | `mc/quantiles.csv` rows for every cell of the Monte Carlo at each of the 18 VDDs of configs/first_set.yaml | planned at the Monte Carlo VDDs only (1.80, 0.55, 0.30 V), and never run (the main job has not reached `wudel mc`); none at the other 15 VDDs | `bash scripts/run.sh --jobs 8`; the issue "LVF for every cell at every corner, early and late both right in OpenSTA" |
| The statistical path (POCV) figures not yet gated: the early arrivals, sigma and the outer quantiles, and the four-cell chain | – (gated: skew_normal's mean and late 95 % arrival of five inv_1 at both CI corners, the pocv_inv5 mean and late_q95 rows, and no negative early arrival in either mode) | early arrivals at the spec's quantile (5 %) within the spec's pocv bound (10 %, goal 5 %) in a mode OpenSTA has, at every CI corner; the 99.865 % quantiles and sigma within a stated bound; the four-cell chain (inv_1 → nand3_2 → nor4_1 → buf_8) likewise | at 4858933 (`./build/wudel all --config configs/ci.yaml --jobs 2`; `verify/pocv_path.csv`), rising / falling input: early 5 % at 0.35 V −7.5 / −15.2 % in skew_normal (its skew term moves the early arrival the late way), −7.1 / −14.5 % in normal (ocv_std_dev replaces the early sigma and the mean shift is left out); at 1.80 V within 1.3 % in both; sigma at 0.35 V −27.0 / −21.7 %; early 0.135 % at 0.35 V −60.9 / −62.6 % (skew_normal); late 99.865 % −7.7 / −11.0 %; normal mode's late 95 % at 0.35 V −12.5 / −11.7 %. No four-cell chain: nand3_2, nor4_1 and buf_8 have no LVF (row "LVF of the CI set") | `./build/wudel verify --config configs/ci.yaml --out OUT` (`verify/pocv_path.csv`); the issue "LVF for every cell at every corner, early and late both right in OpenSTA" |
| sky130_fd_sc_hdll twins of the first-set cells, characterised beside their hd cells | – | a library per hdll twin at the main job's corners (the 18 VDDs of configs/first_set.yaml) and hdll's three shipped corners, a21oi_2 among them | at e841563 (this branch before its rebases onto main; samples/hdll_twins.md) by `./build/wudel char --config configs/twins_hdll.yaml --out OUT --jobs 2` (2492 s, 4041 s of ngspice CPU, 28,586 points, 0 flagged; samples/hdll_twins.md): 8 twins (inv_1, nand3_2, nor4_1, o2bb2ai_1, xor2_1, mux2i_4, buf_8, nand2_1) at ff_100C_1v95, ss_n40C_1v44, tt_025C_1v80 and tt 0.90, 0.55, 0.35 V, every one above its functional floor, per-cell and merged libraries (OpenSTA reads each merged library with no warning; Yosys maps adder4 onto each, 20 cells). Not yet: the other 14 VDDs of the first set (1.60 … 1.00, 0.80 … 0.60, 0.50 … 0.40, 0.30 … 0.25 V); a21oi_2 (row "sky130_fd_sc_hdll__a21oi_2"). fa_1 and maj3_1 have no twin (hdll has no fa, ha or maj cell) | `./build/wudel char --config configs/twins_hdll.yaml --out OUT` with the first set's `vdd`; the issue "sky130_fd_sc_hdll twins beside their hd cells" |
| sky130_fd_sc_hdll__a21oi_2 signed off and characterised | – (its LVS rows fail in any run that names it, and the run stops: an LVS row never stands on this list) | hdll's a21oi_2 netlist LVS clean against its layout, then characterised like its twins | Netgen "Netlists do not match" (tests/hdll_test.cpp, HdllNetlistSource.PlainNetlistsAreSignedOffAgainstTheGdsAndA21oi2Fails, at e841563): after merging parallel devices the extraction of hdll's GDS keeps 5 nfets where the converted CDL keeps 3: the layout draws the A1–A2 nfet stack twice, each with its own midpoint (a_123_47#, a_315_47#), where the CDL's MMNA0 / MMNA1 (m=2) share one (sndA1); Netgen merges parallel devices, not split stacks. Reading m=N as N stacks (tried before e841563: every internal net that only drains and sources of m=N devices touch split N ways) failed nand3_2 and mux2i_4, whose layouts share their midpoints, and a21oi_2 too, whose pfet midpoint its layout shares | the issue "sky130_fd_sc_hdll twins beside their hd cells" |
| sky130_fd_sc_hdll in wudel verify: every family of the proof on an hdll library | – | `wudel verify` on an hdll configuration runs the path gates, path4, report_power and the multiplier on hdll cells, the independent check and the report's figures, as on hd | not built: they name hd cells (inv_1, nand3_2, nor4_1, buf_8) or read inv_1's receiver capacitance from the library under test. `./build/wudel char` then `./build/wudel verify` on an hdll configuration of inv_1 and nand2_1 (1.80 and 0.35 V, the 7-point grids; at 80ba440, this branch's first commit before its rebases onto main, outside any committed command) wrote 95 rows, 70 failing as missing (paths_*_missing_inv_1, path4_missing_cells, independent_*_not_run_without_inv_1_capacitance, the energy and path figures); what runs on hdll: sta_reads, senses, the netlist audit against hdll's CDL, heldout, the LVS sign-off. CI therefore runs `wudel extract` and `wudel char` on configs/ci_hdll.yaml only | the issue "sky130_fd_sc_hdll twins beside their hd cells" |
| The hdll twins' shipped-corner medians (configs/twins_hdll.yaml, plain netlists, against hdll's own tables) | – (outside CI; CI's hdll sample, inv_1 and nand2_1, is within the gate) | every cell's worst-arc median within the spec's 25 % at hdll's three shipped corners | at e841563 (samples/hdll_twins.md, `char/shipped_compare.csv`): tt_025C_1v80: mux2i_4 cell_rise 27.9 %, cell_fall 27.3 %, rise_transition 41.5 %, fall_transition 32.3 % (hd's mux2i_4 misses too, row "The main job's shipped-corner medians"), the other 7 within 24.5 %; ff_100C_1v95: mux2i_4 rise_transition 37.1 %, fall_transition 29.0 %, the rest within 24.6 %; ss_n40C_1v44: 17 tables past it, cell_fall of 7 of 8 cells (25.5 … 34.7 %), fall_transition of nand3_2, o2bb2ai_1, xor2_1, mux2i_4, buf_8 (30.1 … 38.4 %), inv_1 and mux2i_4 rise_transition (32.6, 34.9 %), o2bb2ai_1 and mux2i_4 cell_rise (27.2, 29.3 %): as hd's ss corners (row "The kit's shipped corners within the plain-netlist bound") | `./build/wudel char --config configs/twins_hdll.yaml --out OUT`; the issues "Rising edges against the kit's tables: the pull-up the shipped libraries were measured with" and "Every shipped corner of sky130_fd_sc_hd reproduced and compared" |
| The hdll twins' shipped-corner medians on extracted netlists (configs/twins_hdll_extracted.yaml: Magic's extraction of hdll's GDS, signed off against the converted CDL) | – (judged beside the gate in char/shipped_compare.csv, as hd's extracted rows) | 10 % (the goal for extracted netlists) at hdll's three shipped corners | at e841563's sources by `./build/wudel extract --config configs/twins_hdll_extracted.yaml --out OUT && ./build/wudel char --config configs/twins_hdll_extracted.yaml --out OUT` (samples/hdll_twins.md): within 10 %: tt_025C_1v80 12 of 32 tables (worst inv_1 rise_transition 27.2 %, slow), ff_100C_1v95 8 of 32 (nor4_1 cell_rise 33.3 %), ss_n40C_1v44 1 of 32 (inv_1 rise_transition 47.0 %); the rising tables slow, as hd's | the issue "Rising edges against the kit's tables: the pull-up the shipped libraries were measured with" |
| The twin table in the report: hd against hdll per VDD and cell (delay, transition at a stated point, leakage, energy per edge, area) | – | report.md holds the twin table of the first set at every VDD of the main job | a bench script over two runs, not the report: `python3 bench/twin_table.py HD_OUT HDLL_OUT 1.80 0.55 0.35` (samples/hdll_twins.md, the 8 twins at 1.80, 0.55 and 0.35 V); `wudel report` knows one run, one library | the issue "sky130_fd_sc_hdll twins beside their hd cells" |
| The driver-versus-wire study: RC lines of the kit's RC corners tied to measured cell delays | – | the thesis's interconnect study on sky130 (Subthreshold Circuit Design and Optimization, chapter 8): wire lengths 100 µm to 5 mm on a stated layer, VDD from 1.80 V to the lowest the cells work at; driver delay against the wire's share; k repeaters (inv or buf of our set) against one tapered driver chain (1…20× the smallest), delay and power-delay product per configuration, the best per VDD and length; `wire/*.csv`, a plot per study in the run, a report section that says at which VDD repeaters stop paying, the thesis's claims quoted beside it; each studied net written as SPEF and timed by OpenSTA against ngspice within 10 % | the RC lines are built (src/wudel/wire/LayerRc.h, RcLadder.h: R and C per µm from the tech LEF of the RC corner, an N-segment π ladder at the spec's convergence count) and one net is tied back to our cells (the wire path of `wudel verify`, rows `wire_paths_...`: see the wire-path row below); the study itself is not built: no length or VDD sweep, no repeaters, no tapered chain, no energy, no `wire/*.csv`, no plot, no report section | the issue "Driver versus wire: the thesis's interconnect study on sky130, with SPEF and SDF that OpenSTA reads" |
| SPEF and SDF written and read by OpenSTA in CI | – (gated: wire_spef_<corner>_<path>_read_problems, wire_sdf_<corner>_<path>_write_problems and _read_problems of the wire path at both CI corners) | OpenSTA reads every SPEF (read_spef) and SDF (write_sdf, read_sdf) we write with no error and no warning, a row each in `verify/summary.csv` | for the one wire path of `wudel verify` (buf_8 → 1 mm of met1 → inv_1, RC nom, tt 1.80 V and 0.35 V): 0 problems in each step, and the path within 0.9 % / 2.8 % of ngspice at 1.80 / 0.35 V (`./build/wudel char --config configs/ci.yaml --out OUT --jobs 2 && ./build/wudel wires --config configs/ci.yaml --out OUT --jobs 2` at 254e06f); the study's nets are not written (no study), nor any SPEF at the other pairs (ss with max, ff with min: the CI set is tt) | the issue "Driver versus wire: the thesis's interconnect study on sky130, with SPEF and SDF that OpenSTA reads" |
| The wire path at the spec's other corner–RC pairs | – | the wire path's rows (`wire_paths`, `wire_spef`, `wire_sdf`) at ss with the max RC corner and ff with min (`wires.rc_corner` of configs/spec.yaml), at 1.80 V and the lowest VDD, within the path bound (10 %) | tt with nom only: configs/ci.yaml is tt, and no configuration with libraries at ss or ff runs `wudel verify` in CI | the issue "Driver versus wire: the thesis's interconnect study on sky130, with SPEF and SDF that OpenSTA reads" |
| inv_1 as the wire path's driver | – | inv_1 → 1 mm of met1 → inv_1 → inv_1 timed by OpenSTA with SPEF within the path bound (10 %) at both CI corners, as the issue's path names inv_1 first | inv_1 misses at 0.35 V: −15.3 % with a rising input (OpenSTA early; u1's falling output into the wire), +8.7 % with a falling one, where u1's rising edge at the receiver (1.27 ms, OpenSTA's) is past the grid's largest slew (0.85 ms); at 1.80 V +2.1 % / +5.8 %. Not separated by stage: the wire is a lumped 85 fF there (893 Ω against a driver of megaohms), the kind of net the default gate tables time wrong (the load-model rows above). So the gated path is driven by buf_8 (within 2.8 %). Measured by the same commands as the SPEF row with `kWirePathDriver` set to "inv_1" in src/wudel/wire/WirePathGate.h (a copy of 0e97d0c, on its libraries; 254e06f writes the same tables, with per-cell limits added, by which inv_1's max_capacitance at 0.35 V is 55 fF, below this wire's 85 fF) | the issue "Driver versus wire: the thesis's interconnect study on sky130, with SPEF and SDF that OpenSTA reads"; the issue "Load below threshold: Liberty's capacitance index timed right for wires as well as for gates" |
| The kit's OpenRCX rules as the wire's R and C | – | R and C per µm of a wire read from libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre (capacitance by RC corner and by the neighbour's spacing, coupling), against the tech LEF where both speak | not read (LayerRc.h reads the tech LEF). The tech LEFs give each corner its sheet resistance but one capacitance for all three corners, so the RC corner moves only R; the rules files' columns (per line: spacing, then three values) have no document of their units on this machine, and their met1 resistance column does not stand between the corners in the ratio of the LEFs' RPERSQ (read by hand at 127fd22; no value copied) | the issue "Driver versus wire: the thesis's interconnect study on sky130, with SPEF and SDF that OpenSTA reads" |
| A planted fault in the wire domain | – | a patch in tests/faults/ (e.g. the SPEF's capacitances written in fF under `*C_UNIT 1 PF`) caught by the wire path's gate in scripts/plant_faults.sh | not built: the wire path's gate is tested just inside and just past its bound on both edges (tests/wire_test.cpp, PathRowsJustInsideAndJustPastTheirBounds) and a garbled SPEF fails its row (OpenStaReadsOurSpefAndSdfAndRefusesAGarbledSpef), but no patch plants a wire fault | the issue "Driver versus wire: the thesis's interconnect study on sky130, with SPEF and SDF that OpenSTA reads" |
| The delay formulas of wudel compare against their own laws played back in ngspice (the inv_1 chain, tt, 25 °C, one network played by the law: src/wudel/playback/; the played-back and the formula's predicted delays within the spec's playback.delay_factor, 0.25, the errors of one sign past playback.sign_floor, 5 %) | `playback_shockley_fall_super_worst_delay_factor` `playback_shockley_fall_near_worst_delay_factor` `playback_shockley_fall_sub_worst_delay_factor` `playback_shockley_rise_near_worst_delay_factor` `playback_shockley_rise_sub_worst_delay_factor` `playback_alpha_power_fall_super_worst_delay_factor` `playback_alpha_power_fall_super_sign_disagreements` `playback_alpha_power_fall_near_worst_delay_factor` `playback_alpha_power_fall_near_sign_disagreements` `playback_subthreshold_fall_near_worst_delay_factor` `playback_subthreshold_fall_sub_worst_delay_factor` `playback_subthreshold_fall_sub_sign_disagreements` `playback_subthreshold_rise_near_worst_delay_factor` `playback_subthreshold_rise_sub_worst_delay_factor` | every law, edge and VDD region within the bound | at 5888f22 (`./build/wudel all --config configs/ci.yaml --out OUT --jobs 2`, errors/playback.csv, verify/playback.csv; `wudel compare` at 09864cc, after the rebase onto 85a41f4, writes the same errors/playback.csv and playback_iv.csv), with each law fitted on its own region and the regions of the one threshold (README, "The delay-law comparison"; nfet_01v8 0.638 V, pfet_01v8_hvt 0.817 V): every law's device carries its law (the device rows, to the CSV's six digits); of the chain, within the bound: the rising output of the square law (super 1.40, 1.20 V: factor − 1 0.077, 0.12; near 1.00, 0.95 V: 0.18, 0.20) and of the alpha-power law (super 0.030, 0.049; near 1.00, 0.95 V: 0.13, 0.19), the subthreshold law's rising output at 0.70 … 0.35 V (0.19 … 0.002), the falling output of the square law at 1.40 and 1.20 V (0.013, 0.14), of the alpha-power law at 1.40 V (0.15) and of the subthreshold law at 0.35 V (0.03). Past it: the falling output of the square and alpha-power laws from 1.00 V (alpha-power from 1.20 V) down to their Vth (formula −52 … −90 %, played back −4 … −20 %: factor − 1 0.74 … 8.9; alpha-power at 0.85 and 0.80 V −79 %, −76 % against +10 %, +31 %: opposite signs) and the square law at 0.60 V, 5 mV above its Vth (+483 % against +296 %: 0.47); the subthreshold law's falling output near (0.80, 0.70 V: −94 %, −82 % against −8 %, 0 %: 14.2, 4.5), at 0.60 V (−53 % against +4 %: 1.2) and at 0.45 V (−5 % against +6 %, opposite signs); its rising output near (1.00, 0.95, 0.85 V: −93, −87, −61 % against −66, −63, −40 %: 4.0, 1.8, 0.53) and at 0.80 V (0.36); the square law's rising output at 0.85 and 0.80 V (+62 % against +24 %: 0.31; +408 % against +274 %: 0.36). The formula takes the edge's device alone under a step input; the played-back chain keeps the kit's other network, whose edge (the rising input of a falling stage, made by pfet_01v8_hvt) is slow near and below threshold, as in the kit's chain (the kit chain's tPHL follows the pfet's current, not the nfet's: README, "The delay-law comparison"): where they part, the formula's error is its missing input edge, not its law. The subthreshold law's own drain-bias term, with its DIBL fitted on drain biases up to Vth, opens 0.275 (nfet_01v8, 0.80 V) and 0.304 (pfet_01v8_hvt, 1.00 V) against 0.30 V, past the bound, which stays (configs/spec.yaml). Before (9456abb, each law fitted on other windows, regions of the max-gm Vth): past the bound the falling output of the square and alpha-power laws near and at 1.00, 0.95 V, the subthreshold law's falling output near and at 0.60 V, its rising output near, the square law's rising output at 0.80 V, the alpha-power law's at 0.85 V | the issue "Delay formulas with the stage's input edge, held to their laws played back in ngspice" |
| Device laws played back on each listed cell's chain (the CI set's nand2_1, nand3_2, a21oi_2, buf_8, nor4_1 and the other inverter chains inv_2 … inv_16 of wudel compare) | – | each cell's chain played back with each law's devices in place of its transistors, gated as inv_1's | inv_1 only, the thesis's workload (src/wudel/compare/CompareCommand.cpp plays back the nominal inv_1 chain at the reference temperature; src/wudel/playback/PlayedCell.h rewrites any cell whose netlist has no continued line, but no other chain is planned: a stacked device's law has no body effect, and the families of wudel verify name inv_1's devices) | the issue "Every model that no tool reads, played back in ngspice against the transistor netlist" |
| The kit's shipped corners within the plain-netlist bound: the first set's worst-arc median at each of the 16 | – (run outside CI: bench/shipped_corners.sh) | every cell within the spec's 25 % at every shipped corner | at c3a5c34 (samples/report_shipped_corners.md: `wudel char` on configs/shipped_corners.yaml, 16 corners, 11 cells): cells within 25 % per corner: tt_025C_1v80 and tt_100C_1v80 8 of 11; ff 5–8 of 11 (ff_100C_1v65 a21oi_2 rise_transition 40.8 %, ff_n40C_1v56 43.2 %); ss 0–3 of 11 (ss_n40C_1v28 fa_1 cell_fall 55.7 %, ss_100C_1v40 0 of 11). The cause (the models the kit's ss and ff tables were measured with against the ss and ff sections installed) is not found | the issue "Every shipped corner of sky130_fd_sc_hd reproduced and compared" |
| The CI sample compares three shipped corners (one tt, one ss, one ff) | – | the shipped comparison of configs/ci.yaml at tt_025C_1v80, an ss and an ff corner, gated | at c3a5c34 the CI cells miss the 25 % bound at ss_n40C_1v60 (buf_8 28.8 %, nand3_2 29.8 %, nor4_1 26.4 %, xor2_1 28.7 %) and at ff_100C_1v95 (a21oi_2 38.3 %, inv_1 30.8 %) (samples/report_shipped_corners.md); an accuracy gate that misses fails CI, so the corners join configs/ci.yaml once the row above is met | the issue "Every shipped corner of sky130_fd_sc_hd reproduced and compared" |
| Findings about the kit's own tables over every shipped table of the first set (tables that fall with load, or jump by a factor from their neighbours, where ours do not) | – | every kit timing table of the first set at the 16 corners judged against ours on the same points | at c3a5c34 only the kit tables on the configured (inv_1) load index could be compared: 16 of 2048, none falling where ours do not; char writes ours on the kit's own points (char/shipped_index_tables_plain_ramp.csv) from the commit after it, not yet rerun; the factor-from-neighbours test is not built | the issue "Every shipped corner of sky130_fd_sc_hd reproduced and compared" |
| Device laws played back in ngspice against the transistor netlist (the fitted square law, alpha-power law and subthreshold law that no tool reads) | – | each fitted law played back in ngspice against the transistor netlist, gated in CI | not built: the laws are fitted (`device/fits.csv`) and predict chain delays (`wudel compare`), never played back in ngspice | the issue "Every model that no tool reads, played back in ngspice against the transistor netlist" |
| The kit's shipped corners reproduced: 15 of its 16 | – | our tables at every shipped corner of sky130_fd_sc_hd, each compared with the kit's (median \|error\|) | the kit ships 16 corners (read in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/, two of them also as _ccsnoise files); only tt_025C_1v80 is a corner of a configuration. None: ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v76, tt_100C_1v80 | the issue "Every shipped corner of sky130_fd_sc_hd reproduced and compared" |
| The report's figures each from a deck of their own: those no deck of their own checks yet (the statistical path, the multiplier, the Monte Carlo quantiles, the devices and fits, the model comparison's chain delays, the functional floor) | – (the energy figures, the path gates' and path4's delays have their independent_figure rows, which fail CI on a miss) | each reported figure of `report.md` within a stated bound of an independent ngspice run, a row in `verify/summary.csv` | built for the energy study (energy per output edge, energy per operation, the delay and slew of its point, the minimum-energy VDD, per cell and corner: templates/verify/energy_figure.sp, energy_figure_leakage.sp) and the SPICE delays and error figures of the path gates and of path4 (templates/verify/path_figure.sp), src/wudel/verify/figures/; worst errors at both CI corners in README.md, section "The report's figures against decks of their own" (`./build/wudel all --config configs/ci.yaml --jobs 2` at 34a9a78, this branch before its rebase onto b3d4859). Not built: the statistical path's Monte Carlo (templates/mc_chain.sp, `verify/pocv_path.csv`), the 16x16 and 4x4 multiplier's delay, power, energy per operation, power x delay and minimum-energy VDD (OpenSTA and report_power; the 4x4 path's SPICE delay, templates/mult_path.sp), the Monte Carlo quantiles and skewness of `mc/quantiles.csv` (only inv_1's LVF statistics have the independent Monte Carlo), the extracted device parameters and model fits (`device/params.csv`, `device/fits.csv`), the chain delays the delay models are compared against (templates/chain.sp, `errors/points.csv`), the functional floor (templates/floor.sp) and the logic table (templates/logic_dc.sp): each measured by one deck only; the declared edge's rule (the worst delay error of each candidate over the family, `char/edge_rule.csv`: the sample decks that measure it are the only ones) and the held-out check with a family member (`verify/heldout_member.csv`, its direct runs the held-out decks with the member's edge); and the energy figures of a cell with two outputs (fa_1 of configs/first_set.yaml: the energy deck drives one output and writes a failing `..._energy_not_measured` row for it) | the issue "An independent simulation behind every Liberty entry type and every reported figure" |
| buf_8's max_capacitance at least 10× inv_1's at every corner, by the stated rule (the load where the slowest output transition at the largest index slew reaches max_transition) | `limits_tt_025C_1v80_max_capacitance_buf_8_over_inv_1` `limits_tt_025C_0v35_max_capacitance_buf_8_over_inv_1` | ≥ 10 (configs/spec.yaml, limits.max_capacitance_buf_8_over_inv_1_min) | 8.59 at tt_025C_1v80 (buf_8 0.9680 pF, inv_1 0.1127 pF) and 8.21 at tt_025C_0v35 (0.4520 / 0.0551 pF): `./build/wudel all --config configs/ci.yaml --jobs 2` at c5232f9, this branch before its rebase onto 6212c0f (char/limits.csv). Both limits are set by the rising output. The kit's own tt_025C_1v80 tables read by the same rule give 5.3× (buf_8's rising transition at 1.5 ns input reaches 1.5 ns at 0.964 pF, inv_1's at 0.1815 pF); the kit's 5.0 pF for buf_8 is the end of its buf_8 index (7.65 ns output transition there), not this rule. On extracted netlists with ramp inputs (configs/ci_extracted.yaml, `./build/wudel char --config configs/ci_extracted.yaml` at c5232f9): 8.19 (1.1286 / 0.1378 pF). A rule that gives buf_8 ten times inv_1's drive on these devices is not known here; the bound is not widened | the issue "Limits, per-cell load index, footprints and the power a flow asks for" (item 2) |
| Per-cell load index: each cell's load axis scaled to its own drive, spanning light load to its own max_capacitance at every corner | – | every cell's largest table load at its max_capacitance (the rule stated in the README, measured from the cell's own drive) | not built: every cell's tables are on the corner's one grid (inv_1's shipped index and midpoints, to 0.1813 pF). At c5232f9 (`./build/wudel all --config configs/ci.yaml --jobs 2`, char/limits.csv) buf_8's limit lies past its last load (0.968 pF at 1.80 V, 0.452 pF at 0.35 V: OpenSTA extrapolates its tables 5.3× and 2.5× past their end) and nand3_2's at 1.80 V nearly at it (0.177 pF); the others lie inside it (nor4_1 0.027 / 0.0105 pF, xor2_1 0.057 / 0.024 pF: the grid spends its last points on loads the cell may not drive) | the issue "Limits, per-cell load index, footprints and the power a flow asks for" (item 1) |
| Input-pin internal power: the energy an input edge draws when the output does not switch (and its share when it does), an internal_power group on each input pin with a `when` per sensitising state, judged by the independent check; report_power on sta/path4.v and the multiplier changed by it, the change reported | – | every input pin of every cell at every corner carries its measured internal_power | not built: input pins carry no internal_power (the kit's neither; its header declares the power_inputs_1 template). Built: `when` on every internal_power group of a pin non-unate in its function (xor2_1, mux2i_4, fa_1), judged by the independent check (`_internal_power_when_differences`, `ctest --test-dir build -R PowerWhen`). related_pg_pin: the kit's header asks for it nowhere and its cells write none, so none is written | the issue "Limits, per-cell load index, footprints and the power a flow asks for" (item 4) |
| Planted fault: pin capacitance in the wrong unit scale, ×1000 | – | caught by a value outside its tolerance | planted ÷1000 instead (tests/faults/pin_capacitance_div1000.patch, caught by the path gate, 0.862 against 0.10: `bash scripts/plant_faults.sh` at 3ad0dea); ×1000 is not in the list: the path gate sizes its ngspice window from OpenSTA's delay, and with pin capacitances ×1000 its decks at 1.80 V ran 150–300 s each and were flagged, a runner failure, not a catch (the gate's SPICE reference depends on the STA number it checks) | the issue "A check that cannot run fails: no silent pass, zero or skip anywhere in the proof" |
| Planted fault per entry type: rise and fall swapped | – | caught by each entry type's independent check | planted on a21oi_2's B1 delay and transition tables (tests/faults/swap_rise_fall_a21oi_2_B1.patch, caught by the off-grid direct runs at 0.35 V: 22.3 against 0.05, `bash scripts/plant_faults.sh` at 3ad0dea); and into copies of the written inv_1 libraries, caught by the independent check for delays, transitions and internal power at 0.35 V, rise/fall capacitance at 1.80 V (15 % apart there) and the two leakage states (`ctest --test-dir build -R Independent.RiseFallSwap`), LVF early and late swapped on made-up samples (`ctest --test-dir build -R IndependentLvf`), nand2_1's rise_power and fall_power at 0.35 V and nand3_2 B's rise and fall capacitance at 0.35 V (`ctest --test-dir build -R EntryTypeFaults`); not on every cell and corner | the issue "An independent simulation behind every Liberty entry type and every reported figure" |
| Planted fault per entry type: a swapped timing sense | – | caught on every cell and corner | planted on nand3_2 (tests/faults/nand3_2_positive_unate.patch, caught by the written senses against the kit's cell at 1.80 V: 6 differences against 0, `bash scripts/plant_faults.sh` at 3ad0dea); into a copy of the written inv_1 library at 0.35 V, caught by the independent check's timing groups without a sensitising vector and its DC truth table's senses, and fall_power's sign flipped caught by its sign row (`ctest --test-dir build -R Independent.SwappedSense`); the independent check judges every cell's senses at both CI corners (`independent_<corner>_<cell>_timing_sense_differences`), but the fault is planted on inv_1 only | the issue "An independent simulation behind every Liberty entry type and every reported figure" |
| Planted fault per entry type: a min written for a max | – | caught by each entry type's independent check and by every gate that takes a worst | planted into copies of the written inv_1 libraries and caught by the independent check: timing tables from the faster of two sensitising vectors (a group without `when` must hold the slower), cell_leakage_power as the smaller state's, capacitance as the smaller of rise and fall, max_capacitance as the faster output edge's load (the larger of the two the rule takes the least of) and as the smallest index point, max_transition as the smallest index point (`ctest --test-dir build -R Independent.MinWrittenForMax`; the pin's least edge in both orders: `ctest --test-dir build -R OutputLimits`), LVF's early sigma written for the late one on made-up samples (`ctest --test-dir build -R IndependentLvf`); not in the path gates or any other gate that takes a worst | the issue "Min and max both ways, interpolation off the grid, one failing item among many" |
| NLDM step accuracy at the main job's lowest VDD, 0.25 V (tables within 0.5 % of a run at a fixed maxstep of 1/200 of each edge's output transition; at 1.80 and 0.35 V tests/step_accuracy_test.cpp holds it) | – | every value of the sample within 0.5 % | at a82fe5b, by this row's command: 6 of the 7 CI cells within it (delay 0.11 % of the larger of delay and output transition, transition 0.12 %, energy 0.45 %); nand3_2's reference run at the fastest point ([0][0]) stops before the end of its charge window (`meas tran qb find qs at=1.37e-3 failed`, every rung), so its values have no reference | tests/step_accuracy_test.cpp with `vdd: [1.80, 0.25]` and the 0.35 V corner left out (`ctest --test-dir build -R StepAccuracy`) |
| `.ci/run` within 60 minutes on 2 cores (CI=true, clean clone, empty HOME) | – | 60 min (hard limit 120) | not measured at 7aa9561: the clean clone on 8 cores took 1756 s (the tests 215 s, `wudel all` on configs/ci.yaml 610 s, the extracted run 66 s, the seven planted faults 865 s); a 2-core run of this commit was not made. `./build/wudel all --config configs/ci.yaml --out OUT --jobs 2` alone at 7fbbf5d (16a50a1 with `cells: all_combinational`), on 2 workers of the 8-core machine shared with four other runs (load average 15–27): 5777 s wall (past the 60 minutes by itself, on a loaded host rather than an idle 2-core machine), 2978 s of ngspice CPU; clkbuf_1 and dlygate4sd3_1, added to the CI set then, add 259 s of ngspice CPU to it (the row "The CI set with one cell of each kind" below) | `d=$(mktemp -d) && git clone -q . "$d/main" && ln -s "$PWD/../shared" "$d/shared" && (cd "$d/main" && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run)`; the issue "The main job end to end, four times cheaper per table point, with its report committed" |
| NLDM decks of the CI set at 0.061 s of ngspice CPU per table point or less | – (printed by .ci/run from OUT/calls.csv) | <= 0.061 s (the first release's 0.243 s / 4) | measured by the clean-clone `bash .ci/run` at 7aa9561 on 8 workers on an otherwise idle machine: 0.0914 s (1047.2 s over 11456 points: the 15 × 17 grid, the kit's 7 × 7 index at 1.80 V, and 1188 paired held-out points, which deck_cost.sh counts with them; without those, 0.0893 s). At e195223 the clean-clone `.ci/run` on 8 workers measured 0.0585 s on the 13 × 15 grid; how much of the difference the 15 × 17 grid's new points (0.098 and 0.125 pF; 0.065 and 0.89 ns) make is not measured. The dearest decks per point are buf_8's (0.16 s) and xor2_1's (0.10 s). Deck for deck the code of 7aa9561 costs what that of e5c2767 does (nand3_2 and buf_8 on the 13 × 15 grid, run one after the other: 0.0919 against 0.0903 s). Earlier: 0.0508 s on 2 cores (taskset) at 913ad68, 13 × 13 | with the settled stretch at maxstep th/25 (README, "The settled stretch": 7-14 % less on xor2_1 and nor4_1, which have no fingers) and parallel fingers merged (README, "Parallel fingers"): `./build/wudel char --config configs/ci.yaml --jobs 2` at 16a50a1 beside the same at abf4cc5, side by side on a machine shared with other runs (load 20-23 on 8 cores): 0.0775 s against 0.0922 s (1.19x; buf_8 2.3x, nand3_2 1.4-1.5x, a21oi_2 1.3-1.4x; xor2_1 0.098-0.105 s and nor4_1 0.080-0.082 s, which have no fingers, are now the dearest and 44 % of the points). The step control is at its accuracy bound (step accuracy test at abf4cc5: transitions 0.493 % at 0.35 V and 0.398 % at 1.80 V against 0.5 %), so a looser trtol is not open; gear, KLU, bypass, per-point windows and breakpoint-free input edges were measured on one nand3_2 arc at 1.80 V and saved 0-6 % or cost more. Before: `./build/wudel char --config configs/ci.yaml --out OUT --jobs 8 && bash scripts/deck_cost.sh OUT/calls.csv` |
| The main job's shipped-corner medians (configs/first_set.yaml, tt_025C_1v80, plain netlists, each cell and table gated on its worst arc) | – (the main job runs outside CI; in the CI set every cell passes) | every cell's worst-arc median within the spec's 25 % | at a82ae17 (samples/report_first_set.md): mux2i_4 cell_rise 37.3 %, cell_fall 26.5 %, rise_transition 39.3 %, fall_transition 28.4 %; fa_1 cell_rise 26.5 %, cell_fall 33.0 %; maj3_1 cell_fall 31.1 %; the other 8 cells within it. The three cells are still written into the main job's libraries (next rows but one). On extracted netlists at tt_025C_1v80 (configs/first_set_extracted.yaml at 0b1de39, the row "Shipped-corner median" above): fa_1 and maj3_1 within 25 % (worst 11.9 %), mux2i_4 still past it (cell_rise 28.6 %, rise_transition 26.7 %, fast) | `bash scripts/run.sh --jobs 8` (samples/report_first_set.md, `verify/summary.csv` of its out/); the issue "Rising edges against the kit's tables: the pull-up the shipped libraries were measured with" |
| The main job's off-grid direct runs (the `heldout` rows of configs/first_set.yaml, at all 18 corners since the points follow the README's rule, the shipped tt_025C_1v80 too) | – (outside CI; the CI set's pass) | every cell within the spec's 5 % at every corner | at a82ae17 (samples/report_first_set.md), 21 of 187 cell-corner rows past it: nand3_2 1.60 V 5.06 %, o2bb2ai_1 1.40 V 6.27 %, xor2_1 1.40 V 5.01 %, a21oi_2 1.20 V 11.4 %, mux2i_4 0.90 V 8.14 %, buf_8 0.90 V 11.2 %, mux2i_4 0.70 V 5.43 %, mux2i_4 0.65 V 5.24 %, inv_1 0.40 V 6.63 %, mux2i_4 0.35 V 7.41 %, buf_8 0.35 V 6.03 %, inv_1 0.275 V 145 %, nand3_2 0.275 V 13.8 %, nor4_1 0.275 V 11.6 %, inv_1 0.25 V 22.9 %, nand3_2 0.25 V 5.00006 %, nor4_1 0.25 V 803 %, a21oi_2 0.25 V 10.5 %, o2bb2ai_1 0.25 V 5.05 %, xor2_1 0.25 V 6.72 %, mux2i_4 0.25 V 64.1 %. The largest are relative errors of delays near zero under millisecond input slews (nor4_1 A→Y cell_fall at 0.25 V, slew 4.93 ms: direct 3.10 µs, table −21.8 µs; inv_1 at 0.275 V: direct 13.9 µs, table −6.30 µs, slew 4.68 ms), where the step accuracy test judges a delay against the larger of it and its output transition; the rest are interpolation misses on the 13 × 13 grid, which configs/first_set.yaml keeps (the CI set's last two load intervals got their midpoints for the same kind of miss). Those figures are of points drawn with the Monte Carlo seed (2 × 2 per arc) and of a delay's error as a ratio to the delay; the points by rule (24 per arc on its 13 × 13 grid) and a delay's error as a share of the larger of it and its output transition have not run on this set | `bash scripts/run.sh --jobs 8` (samples/report_first_set.md, `verify/summary.csv` of its out/); the issue "Min and max both ways, interpolation off the grid, one failing item among many" (item 4) |
| The main job's table check: transitions that fall with load where the output edge sets them | – (outside CI; the CI set has none) | 0 | at a82ae17: 13, all nor4_1 fall_transition at 0.25 V (rows [11] and [12]: the two slowest input slews, 4.5–7.1 ms, loads 0.025–0.111 pF, up to 2.4 % lower at the heavier load), listed in char/load_monotonicity.txt | `bash scripts/run.sh --jobs 8` (samples/report_first_set.md, `verify/summary.csv` of its out/); the issue "Edge shape below threshold: a declared driver that real drivers agree with, and real pre-drivers in the path gates" |
| The main job's written libraries leave out each cell, arc and corner whose check misses, with its reason in a comment | – | `wudel verify`'s failing rows withhold their cell, arc or corner from lib/ (the writer's withheld list, liberty/Withheld.h, taken from the proof), UNMET.md naming each | not built: only the Monte Carlo's LVF of multi-input cells is withheld (no independent check judges it); the cells and corners of the three rows above are written into the main job's lib/ as measured | the issue "Accuracy gates that fail CI when missed, and no library entry written that misses its check" |
| The main job's Monte Carlo and the independent check at every corner | – | quantiles, skew and the independent check of every written entry at the main job's corners | the committed report was made at a82ae17, before the independent check existed (its Monte Carlo: inv_1 and nand3_2 at 1.80, 0.55, 0.30 V, 200 samples) | `bash scripts/run.sh --jobs 8` (samples/report_first_set.md, `verify/summary.csv` of its out/); the issue "An independent simulation behind every Liberty entry type and every reported figure" |
| The sky130_fd_sc_hd cells with timing that the characteriser does not take yet (configs/hd_comb.yaml's `cells: all_combinational` leaves them out by name) | – | every one of the kit's 345 timed cells without state characterised at tt, 25 °C, 1.80 / 0.60 / 0.35 V, or left out for a reason a later issue removes | 32 left out at 7fbbf5d (`./build/wudel check --config configs/hd_comb.yaml`, src/wudel/logic/CellSupport.h, each reason from the netlist): 13 tristate outputs, "output Z is undetermined at A=0 TE_B=1" (TE=0 for einvp): ebufn_1, ebufn_2, ebufn_4, ebufn_8, einvn_0, einvn_1, einvn_2, einvn_4, einvn_8, einvp_1, einvp_2, einvp_4, einvp_8; 11 cells whose KAPWR supply pin reads as an output left undetermined: lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_isobufsrckapwr_16; 7 with a transistor body on a supply of their own (VPWRIN or LOWLVPWR): lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4; fah_1, whose pass-transistor stages form a loop of stages driving each other's gates | `./build/wudel check --config configs/hd_comb.yaml` (prints them); the issue "Every combinational cell of sky130_fd_sc_hd, characterised and proved at the typical corner and below" (item 2: tristate cells and cells with extra power pins come in a later issue) |
| Every combinational cell of sky130_fd_sc_hd characterised at tt, 25 °C, 1.80 V (the kit's 7 × 7 index), 0.60 and 0.35 V (configs/hd_comb.yaml, `cells: all_combinational`): the 273 taken cells not yet run | – (outside CI) | every one of the 313 cells the characteriser takes in the libraries at all three corners, or left out by name with its measured reason | at 7fbbf5d (samples/report_hd_comb.md, `JOBS=3 bash bench/hd_comb.sh out-hd` stopped after 2 of its 16 chunks, then `FINAL_ONLY=1 bash bench/hd_comb.sh out-hd`): 40 cells characterised (each family's smallest of a2111o … clkinvlp), 34 of them in the merged libraries at 1.80 and 0.60 V and 33 at 0.35 V, OpenSTA reading each with no warning, Yosys mapping a 4-bit adder onto each; logic proved all 313 (231 s wall on 3 workers). Not run: a2111o_2, a2111o_4, a2111oi_1, a2111oi_2, a2111oi_4, a211o_2, a211o_4, a211oi_2, a211oi_4, a21bo_2, a21bo_4, a21boi_1, a21boi_2, a21boi_4, a21o_2, a21o_4, a21oi_2, a21oi_4, a221o_2, a221o_4, a221oi_2, a221oi_4, a22o_2, a22o_4, a22oi_2, a22oi_4, a2bb2o_2, a2bb2o_4, a2bb2oi_2, a2bb2oi_4, a311o_2, a311o_4, a311oi_2, a311oi_4, a31o_2, a31o_4, a31oi_2, a31oi_4, a32o_2, a32o_4, a32oi_2, a32oi_4, a41o_2, a41o_4, a41oi_2, a41oi_4, and2_1, and2_2, and2_4, and2b_2, and2b_4, and3_2, and3_4, and3b_2, and3b_4, and4_2, and4_4, and4b_2, and4b_4, and4bb_2, and4bb_4, buf_12, buf_16, buf_2, buf_4, buf_6, buf_8, bufbuf_16, bufinv_16, clkbuf_16, clkbuf_2, clkbuf_4, clkbuf_8, clkdlybuf4s15_2, clkdlybuf4s18_2, clkdlybuf4s25_2, clkdlybuf4s50_2, clkinv_16, clkinv_2, clkinv_4, clkinv_8, clkinvlp_4, dlygate4sd1_1, dlygate4sd2_1, dlygate4sd3_1, dlymetal6s2s_1, dlymetal6s4s_1, dlymetal6s6s_1, fa_1, fa_2, fa_4, fahcin_1, fahcon_1, ha_1, ha_2, ha_4, inv_1, inv_12, inv_16, inv_2, inv_4, inv_6, inv_8, lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_inputiso1p_1, lpflow_isobufsrc_1, lpflow_isobufsrc_16, lpflow_isobufsrc_2, lpflow_isobufsrc_4, lpflow_isobufsrc_8, maj3_1, maj3_2, maj3_4, mux2_1, mux2_2, mux2_4, mux2_8, mux2i_1, mux2i_2, mux2i_4, mux4_1, mux4_2, mux4_4, nand2_1, nand2_2, nand2_4, nand2_8, nand2b_1, nand2b_2, nand2b_4, nand3_1, nand3_2, nand3_4, nand3b_1, nand3b_2, nand3b_4, nand4_1, nand4_2, nand4_4, nand4b_1, nand4b_2, nand4b_4, nand4bb_1, nand4bb_2, nand4bb_4, nor2_1, nor2_2, nor2_4, nor2_8, nor2b_1, nor2b_2, nor2b_4, nor3_1, nor3_2, nor3_4, nor3b_1, nor3b_2, nor3b_4, nor4_1, nor4_2, nor4_4, nor4b_1, nor4b_2, nor4b_4, nor4bb_1, nor4bb_2, nor4bb_4, o2111a_1, o2111a_2, o2111a_4, o2111ai_1, o2111ai_2, o2111ai_4, o211a_1, o211a_2, o211a_4, o211ai_1, o211ai_2, o211ai_4, o21a_1, o21a_2, o21a_4, o21ai_0, o21ai_1, o21ai_2, o21ai_4, o21ba_1, o21ba_2, o21ba_4, o21bai_1, o21bai_2, o21bai_4, o221a_1, o221a_2, o221a_4, o221ai_1, o221ai_2, o221ai_4, o22a_1, o22a_2, o22a_4, o22ai_1, o22ai_2, o22ai_4, o2bb2a_1, o2bb2a_2, o2bb2a_4, o2bb2ai_1, o2bb2ai_2, o2bb2ai_4, o311a_1, o311a_2, o311a_4, o311ai_0, o311ai_1, o311ai_2, o311ai_4, o31a_1, o31a_2, o31a_4, o31ai_1, o31ai_2, o31ai_4, o32a_1, o32a_2, o32a_4, o32ai_1, o32ai_2, o32ai_4, o41a_1, o41a_2, o41a_4, o41ai_1, o41ai_2, o41ai_4, or2_0, or2_1, or2_2, or2_4, or2b_1, or2b_2, or2b_4, or3_1, or3_2, or3_4, or3b_1, or3b_2, or3b_4, or4_1, or4_2, or4_4, or4b_1, or4b_2, or4b_4, or4bb_1, or4bb_2, or4bb_4, probe_p_8, probec_p_8, xnor2_1, xnor2_2, xnor2_4, xnor3_1, xnor3_2, xnor3_4, xor2_1, xor2_2, xor2_4, xor3_1, xor3_2, xor3_4 (the issue measured mux4_1 cell_fall 29.0 % and xnor3_1 cell_fall 31.8 % against the kit at f7595ab: both among them). The whole set costs about 10.6 CPU hours of ngspice by arithmetic from the run (README, "Every combinational cell of sky130_fd_sc_hd") | `JOBS=3 bash bench/hd_comb.sh out-hd` (it resumes at the first unfinished chunk); the issue "Every combinational cell of sky130_fd_sc_hd, characterised and proved at the typical corner and below" |
| hd cells withheld from the libraries: their shipped-corner median (tt_025C_1v80, plain netlists, worst arc) above the spec's 25 % | – (outside CI; the run's char_shipped rows of these cells fail in its verify/summary.csv) | each within 25 % on plain netlists (10 % extracted) and written | at 7fbbf5d (samples/report_hd_comb.md, char/left_out.txt of `bash bench/hd_comb.sh`): and2b_1 cell_fall 31.8 % (A_N->X), and3b_1 cell_fall 29.0 % (A_N->X), and4b_1 cell_fall 33.9 % (A_N->X), and4bb_1 cell_fall 33.1 % (B_N->X), bufbuf_8 rise_transition 28.3 % and fall_transition 29.7 % (A->X), bufinv_8 rise_transition 27.9 % and fall_transition 29.5 % (A->Y); every other table of the six within 25 %. The inverted inputs' falls and the two-stage _8 buffers' transitions miss; the 34 other cells within 25 % (worst a222oi_1 cell_fall 24.99 %) | `FINAL_ONLY=1 bash bench/hd_comb.sh out-hd` (char/shipped_compare.csv); the issue "Rising edges against the kit's tables: the pull-up the shipped libraries were measured with" |
| clkdlybuf4s50_1 at 0.35 V | – | a library at every hd_comb corner | below its functional floor at 0.35 V (floor 0.60 V: output level 0 % of VDD at !A -> X, no gain above 1 from A; char/floor.csv at 7fbbf5d, samples/report_hd_comb.md): no table, no library at tt_025C_0v35 | `FINAL_ONLY=1 bash bench/hd_comb.sh out-hd` (char/floor.csv); the issue "Every combinational cell of sky130_fd_sc_hd, characterised and proved at the typical corner and below" |
| The proof on the hd_comb libraries: the held-out direct runs at 0.60 and 0.35 V on every family's smallest cell, the independent check, the written senses and the netlist audit (`wudel verify`) | – | every family's smallest cell within the held-out 5 % at 0.60 and 0.35 V; each written entry judged | not run: bench/hd_comb.sh runs logic and char (the shipped comparison, OpenSTA's read, a Yosys map) and no `wudel verify`; verify has no notion of a withheld cell (a cell left out of the merged library is judged as missing) | `./build/wudel verify --config configs/hd_comb.yaml --out OUT` after `bash bench/hd_comb.sh OUT`; the issue "Every combinational cell of sky130_fd_sc_hd, characterised and proved at the typical corner and below" (item 3) |
| The CI set with one cell of each kind of the kit's combinational cells: a four-group and-or-invert (a2111oi_0), a mux (mux2_1), a cell of two outputs (ha_1), a delay cell (dlygate4sd3_1), beside the clock buffer it holds (clkbuf_1) | – (configs/ci.yaml holds clkbuf_1; the four others are not in it, their misses below are accuracy gates or a withheld cell and cannot stand here) | a2111oi_0, mux2_1, ha_1 and dlygate4sd3_1 in configs/ci.yaml with every row of the proof passing | dlygate4sd3_1: in the clean-clone `.ci/run` at 9fa46bd (limits and this cell merged together) the 0.35 V library withheld it, "pin X max_capacitance: A fall_transition: the table's row at the largest slew gives no load for max_transition" (its output transition at the largest index slew passes the corner's max_transition at every load), and its heldout_/independent_/independent_figure_tt_025C_0v35_dlygate4sd3_1_* rows failed as not in the library, so it left the set. The others: at 7fbbf5d by `./build/wudel all --config configs/ci.yaml --out OUT --jobs 2` with the five cells added to the seven (warm from the seven-cell run's cache; 12 rows failed that UNMET.md does not list): a2111oi_0's off-grid direct runs at 1.80 V 6.02 % against the 5 % (heldout_tt_025C_1v80_a2111oi_0_worst_abs_rel_error; 0.35 V within it); mux2_1's shipped-corner median cell_fall 26.2 % (S->X, negative_unate) against 25 % (char_shipped_tt_025C_1v80_mux2_1_cell_fall), so it is withheld from the libraries and its held-out, independent and energy-figure rows fail as not in the library; ha_1: the independent check's decks take one output ("sky130_fd_sc_hd__ha_1 has 2 outputs; the decks take one": independent_tt_025C_1v80_ha_1_not_run and at 0v35) and its energy figures are not measured (independent_figure_*_ha_1_energy_not_measured, min_energy_not_measured). Every other row of the five passed; their worst shipped medians: a2111oi_0 cell_fall 19.6 %, mux2_1 rise/fall_transition 21.1 / 22.3 %, ha_1 cell_fall 24.1 %, clkbuf_1 rise_transition 14.2 %, dlygate4sd3_1 cell_rise 24.3 %. Their ngspice CPU in that run (decks naming the cell): ha_1 567 s, a2111oi_0 501 s, mux2_1 300 s, dlygate4sd3_1 207 s, clkbuf_1 52 s, beside 2978 s for the whole seven-cell `wudel all` | `./build/wudel all --config configs/ci.yaml --out OUT --jobs 2` with a2111oi_0, mux2_1, ha_1, dlygate4sd3_1 added to `cells`; the issue "Every combinational cell of sky130_fd_sc_hd, characterised and proved at the typical corner and below" (item 4) |
