# Figures not yet met

The one list of what the project has promised and not yet measured to its goal. A row leaves only
with the figure that meets it (and the command that measured it, in the issue's note). `.ci/run`
prints this file at its end and fails when a proof check of `verify/summary.csv` fails that the
`check` column below does not name (scripts/unmet_check.sh); `–` means no proof check measures the
figure yet. No bound is widened to pass.

| figure | check | goal | measured now | command |
|---|---|---|---|---|
| Real paths timed by OpenSTA with our libraries against ngspice of the same netlists (tt, 25 °C; the path gates of `wudel verify`: a → inv_1 → nand3_2(A) → nor4_1(A) → buf_8 with 20 fF, and five inv_1, at fanout 1, 2, 4, both input edges, the input driven with the library's declared edge) | – (every row within the gate's 10 %) | within 5 % (goal) | driver-mode libraries (kit-chain edges into real receiving gates), configs/ci.yaml: 1.80 V: five inv_1 fo4 −6.8 / −6.0 %, fo2 −4.7 / −4.1 %, chain within 3.2 %; 0.35 V: five inv_1 fo2 −5.6 / −3.4 %, fo4 −5.1 / −1.3 %, chain within 3.4 %. Measured at 1.80 V on stage u2 of five inv_1 fo4 (own decks): the tables hold it to 86.6 ps / 91.3 ps (delay / slew), the replayed edge into four receivers each loaded by four inv_1 gives 85.8 / 90.8; the path's own loads (three of the four inv_1 with open outputs, whose Miller charge comes earlier) give 87.9 / 100.7 (+2.4 % / +11 %), and the path's real input node 93.4 ps: the rest comes with the real input edge and its driver | `./build/wudel char --config configs/ci.yaml --out OUT && ./build/wudel verify --config configs/ci.yaml --out OUT` (`verify/paths.csv`) |
| The 4×4 multiplier's worst sensitisable STA path against ngspice of the whole mapped netlist | `mult4_path_tt_025C_1v80_fall_rel_error`, `mult4_path_tt_025C_0v35_fall_rel_error` | within 10 % | driver-mode libraries of configs/ci.yaml: falling input +12.2 % at 1.80 V (STA 1.0100 ns, SPICE 0.9005 ns) and +36.9 % at 0.35 V (STA 658.9 µs, SPICE 481.4 µs); rising input +4.8 % and +3.6 %. Causes measured stage by stage (own decks, not the tables): OpenSTA carries at each xor2_1 / nand3_2 output the worst slew over every arc into that edge, also the arcs the held side inputs switch off (2–3.5× the sensitised arc's slew; set_case_analysis does not prune them): the same tables looked up path-based give +2.4 % at 1.80 V; at 0.35 V the sensitising vector glitches a side input (_146_/A low for 365 µs), so SPICE times a shorter route (with it tied: 568.5 µs against 569.6 µs path-based). Fixes: path-based slews in sta/mult_path.tcl (report_dcalc per stage, set_assigned_transition), hazard-free vectors (side inputs not X with the switching input X) in the path search | `./build/wudel all --config configs/ci.yaml --out OUT` (`mult/path4x4.csv`) |
| Shipped-corner median \|error\| of our tables against the kit's, plain netlists | – (the check's bound for plain netlists, 25 %, is met) | 10 % (the goal for extracted netlists) | inv_1 tt_025C_1v80: cell_rise 19.0 %, rise_transition 16.7 %, cell_fall 10.7 %, fall_transition 7.0 % | `./build/wudel char --config configs/inv_0v25.yaml --out out-0v25` (prints the medians; `char/shipped_compare.csv`) |
| LVF sigmas of inv_1 against an independent 300-sample Monte Carlo | – | within the independent Monte Carlo's confidence interval | ocv_std_dev and late sigma of fall_transition at 1.80 V 2.0–2.2×; early sigma of fall_transition at 0.35 V 3.9×; the Monte Carlo's nominal sample −1.6 to −7.4 % from the NLDM table on delay (measured before the Monte Carlo decks drove the NLDM decks' own edges; inv_1 at 1.80 V, one point, now within 2 %: tests/driver_waveform_test.cpp, McDriver) | none in the project yet: the issue "An independent simulation" brings the independent decks |
| NLDM step accuracy at the main job's lowest VDD, 0.25 V (tables within 0.5 % of a run at a fixed maxstep of 1/200 of each edge's output transition; at 1.80 and 0.35 V tests/step_accuracy_test.cpp holds it) | – | every value of the sample within 0.5 % | 6 of the 7 CI cells within it (delay 0.11 % of the larger of delay and output transition, transition 0.12 %, energy 0.45 %); nand3_2's reference run at the fastest point ([0][0]) stops before the end of its charge window (`meas tran qb find qs at=1.37e-3 failed`, every rung), so its values have no reference | tests/step_accuracy_test.cpp with `vdd: [1.80, 0.25]` and the 0.35 V corner left out |
| NLDM decks of the CI set at 0.061 s of ngspice CPU per table point or less | – (printed by .ci/run from OUT/calls.csv) | <= 0.061 s (the first release's 0.243 s / 4) | met in .ci/run at 8697d58 (0.0603 s, 440 s over 7292 points, 08:45) and by `wudel char` at 06:50 (0.0606 s), not in .ci/run at 4395cec (0.083 s, 08:20, when the host ran the same deck 25 % slower: 49 s of CPU against 37-39 s): the CPU time of 8 parallel processes on this host varies by that much, so the row stays until the figure holds with a margin; old / new in one run: 6.7x (bench/point_cost.sh: 0.431 against 0.064 s) | `./build/wudel char --config configs/ci.yaml --out OUT --jobs 8 && bash scripts/deck_cost.sh OUT/calls.csv` |
| The main job end to end (configs/first_set.yaml: 11 cells × 18 VDDs, 13×13 grids, Monte Carlo, compare, verify, mult) | – | `bash scripts/run.sh` ends with its report (samples/report_first_set.md) | not finished: at 259a8bf on 8 workers (`bash scripts/run.sh --jobs 8`, clean clone) device, logic, floors, the 18 capture decks, 216 of 217 NLDM decks (120,484 points of all 18 VDDs, 0 flagged) and the pin capacitances ran in 53 min; mux2i_4 at 0.25 V fell to rung 1 (at rung 0, 26 runs stopped on "timestep too small" at the input sources: abstol 1e-17 A beside a x4 cell's gate currents) and was still on it 80 min later; Monte Carlo, compare, verify, mult not reached | `bash scripts/run.sh --jobs 8` |
| The planted fault "a21oi_2's A1 nfets at double length" (tests/faults/a21oi_2_A1_double_length.patch, in Kit::cellNetlist, so every deck sees it) caught by a gate | – (scripts/plant_faults.sh, not a summary row; .ci/run fails on it) | the gate it targets fails by a value outside its tolerance | not caught: the library is consistent with the faulty netlist, so only the shipped-corner comparison can see it, and a21oi_2's cell_fall median against the kit at tt_025C_1v80 is 15.1 % with the fault (6.6 % without), inside the 25 % bound for plain netlists (per cell and table, over its three arcs); the other tables 4.9-6.7 %. At 0.35 V, where the doubled length moved held-out points by 600 % against a clean library, there is no outside reference | `bash scripts/plant_faults.sh --jobs 3` (out-faults/faults.csv) |
