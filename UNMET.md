# Figures not yet met

The one list of what the project has promised and not yet measured to its goal. A row leaves only
with the figure that meets it (and the command that measured it, in the issue's note). `.ci/run`
prints this file at its end and fails when a proof check of `verify/summary.csv` fails that the
`check` column below does not name (scripts/unmet_check.sh); `–` means no proof check measures the
figure yet. No bound is widened to pass.

| figure | check | goal | measured now | command |
|---|---|---|---|---|
| Real paths timed by OpenSTA with our libraries against ngspice of the same netlists (tt, 25 °C; the path gates of `wudel verify`: a → inv_1 → nand3_2(A) → nor4_1(A) → buf_8 with 20 fF, and five inv_1, at fanout 1, 2, 4, both input edges, the input driven with the library's declared edge) | `paths_tt_025C_0v35_inv5_fo4_worst_abs_rel_error`, `paths_tt_025C_0v35_chain_fo4_worst_abs_rel_error` | within 10 % (gate), within 5 % (goal) | driver-mode libraries, configs/ci.yaml: 1.80 V worst −7.0 % (chain fo4, fall input), fanout-1 rows within 2.9 %; 0.35 V: chain fo4 +0.2 % (rise) / −11.0 % (fall), five inv_1 fo4 −9.5 % / −6.7 %, chain fo2 +3.3 / −7.7 %, five inv_1 fo2 −4.9 / −3.1 %. STA is optimistic where fanout is real gates: a lumped pin capacitance that gives the driver's 50 % delay gives a 20–80 % slew 23 % short of four real inv_1 gates' at 0.35 V (their Miller charge arrives late), and the driver edge's shape (a ramp-driven inverter into a capacitor) makes the next inv_1 stage 7.5 % fast (rising input) / 11.7 % slow (falling) against the real fanout-4 edge of the same slew | `./build/wudel char --config configs/ci.yaml --out OUT && ./build/wudel verify --config configs/ci.yaml --out OUT` (`verify/paths.csv`) |
| Yosys maps our 16×16 multiplier (designs/mult.v) onto each corner's merged library, and OpenSTA times it, with no problem line | `mult_yosys_sta_mult16_tt_025C_1v80_problems`, `mult_yosys_sta_mult16_tt_025C_0v35_problems` | no problem | with the driver-mode libraries of configs/ci.yaml (nor4_1 now among its cells, delay-equivalent pin capacitance, driver-edge tables) `wudel mult` reports "Yosys did not map it cleanly" for mult16 at both corners (mult4 maps); the problem line was not kept and its cause not found | `./build/wudel all --config configs/ci.yaml --out OUT` (`mult/mult16.csv`, `verify/summary.csv`) |
| The 4×4 multiplier's worst sensitisable STA path against ngspice of the whole mapped netlist | `mult4_path_tt_025C_1v80_fall_rel_error`, `mult4_path_tt_025C_0v35_fall_rel_error` | within 10 % | driver-mode libraries of configs/ci.yaml: falling input +11.3 % at 1.80 V (STA 1.0025 ns, SPICE 0.9010 ns) and +46.5 % at 0.35 V (STA 705124 ns, SPICE 481453 ns); rising input +2.5 % and +0.1 % | `./build/wudel all --config configs/ci.yaml --out OUT` (`mult/path4x4.csv`) |
| Shipped-corner median \|error\| of our tables against the kit's, plain netlists | – (the check's bound for plain netlists, 25 %, is met) | 10 % (the goal for extracted netlists) | inv_1 tt_025C_1v80: cell_rise 19.0 %, rise_transition 16.7 %, cell_fall 10.7 %, fall_transition 7.0 % | `./build/wudel char --config configs/inv_0v25.yaml --out out-0v25` (prints the medians; `char/shipped_compare.csv`) |
| LVF sigmas of inv_1 against an independent 300-sample Monte Carlo | – | within the independent Monte Carlo's confidence interval | ocv_std_dev and late sigma of fall_transition at 1.80 V 2.0–2.2×; early sigma of fall_transition at 0.35 V 3.9×; the Monte Carlo's nominal sample −1.6 to −7.4 % from the NLDM table on delay (measured before the Monte Carlo decks drove the NLDM decks' own edges; inv_1 at 1.80 V, one point, now within 2 %: tests/driver_waveform_test.cpp, McDriver) | none in the project yet: the issue "An independent simulation" brings the independent decks |
| The main job end to end (configs/first_set.yaml: 11 cells × 18 VDDs, 13×13 grids, Monte Carlo, compare, verify, mult) | – | `bash scripts/run.sh` ends with its report | never run to its end (about 12 h at today's cost on the 2 workers it asks for) | `bash scripts/run.sh` |
