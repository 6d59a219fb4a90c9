# Figures not yet met

The one list of what the project has promised and not yet measured to its goal. A row leaves only
with the figure that meets it (and the command that measured it, in the issue's note). `.ci/run`
prints this file at its end and fails when a proof check of `verify/summary.csv` fails that the
`check` column below does not name (scripts/unmet_check.sh); `–` means no proof check measures the
figure yet. No bound is widened to pass.

| figure | check | goal | measured now | command |
|---|---|---|---|---|
| Real paths timed by OpenSTA with our libraries against ngspice of the same netlists (tt, 25 °C, ideal ramp at the first input, 50–50 % delays) | – | within 10 % | 5–17 % optimistic at 0.45–0.90 V; five inv_1 at fanout 4, 0.60 V: −16.6 % (rise input), −16.3 % (fall); inv_1 → nand3_2 → nor4_1 → buf_8 at fanout 4, 0.90 V: −10.7 % / −12.2 % | none in the project yet: the issue "Real input waveforms" brings the path sweep (its table holds today's figures) |
| Shipped-corner median \|error\| of our tables against the kit's, plain netlists | – (the check's bound for plain netlists, 25 %, is met) | 10 % (the goal for extracted netlists) | inv_1 tt_025C_1v80: cell_rise 19.0 %, rise_transition 16.7 %, cell_fall 10.7 %, fall_transition 7.0 % | `./build/wudel char --config configs/inv_0v25.yaml --out out-0v25` (prints the medians; `char/shipped_compare.csv`) |
| LVF sigmas of inv_1 against an independent 300-sample Monte Carlo | – | within the independent Monte Carlo's confidence interval | ocv_std_dev and late sigma of fall_transition at 1.80 V 2.0–2.2×; early sigma of fall_transition at 0.35 V 3.9×; the Monte Carlo's nominal sample −1.6 to −7.4 % from the NLDM table on delay | none in the project yet: the issue "An independent simulation" brings the independent decks |
| The main job end to end (configs/first_set.yaml: 11 cells × 18 VDDs, 13×13 grids, Monte Carlo, compare, verify, mult) | – | `bash scripts/run.sh` ends with its report | never run to its end (about 12 h at today's cost on the 2 workers it asks for) | `bash scripts/run.sh` |
