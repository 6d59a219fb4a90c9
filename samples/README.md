# Samples

Small outputs committed so that a reader sees the formats without running anything; everything
else stays under the ignored out folders. Each names the command that made it and the commit that
holds it; a figure quoted below is read from the sample itself unless its run is named.

- `sky130_fd_sc_hd__inv_1__tt_025C_0v35.lib`: inv_1 at tt, 25 C, 0.35 V (subthreshold), a per-cell
  library as `wudel all` on configs/ci.yaml writes it (`./build/wudel all --config configs/ci.yaml
  --out OUT --jobs 4` at cac5437): the shipped header's conventions, our own tables (slews scaled to
  the corner by the measured fo4 delay ratio, ns, 13 x 13 points, driver-shaped input edges into real
  receiving gates), internal_power (rise_power / fall_power), measured pin capacitance and leakage
  per state. No LVF: `wudel mc` writes a comment in the timing group that its groups are withheld
  until an independent Monte Carlo check of them passes (UNMET.md, the LVF rows).
- `sky130_fd_sc_hd__inv_1__tt_025C_0v25.lib`: inv_1 at the main job's lowest VDD, 0.25 V, from
  `./build/wudel char --config configs/inv_0v25.yaml --out out-0v25`, committed at dbd13d6 (13 x 13,
  0 flagged points, as that commit says; the slew index is the configured one times the measured
  fo4 ratio 8.84e6: 88 us to 13 ms; delays 68 us to 29 ms). No LVF: that job runs no Monte Carlo.
- `report_ci.md`: the report of the CI set, `./build/wudel all --config configs/ci.yaml --out OUT --jobs 4`
  with the code and configuration of 5eea1e2 (7 cells at tt_025C_1v80 and tt_025C_0v35, 13 slews x
  15 loads). Its failing rows are the independent check's of the Monte Carlo's LVF, which the
  libraries withhold (UNMET.md).
- `paths_study.md`: the path gates' two paths at fanout 1, 2 and 4 and five VDDs (1.80 … 0.35 V),
  timed by OpenSTA with ramp and with driver libraries against ngspice of the same netlists, and the
  held-out check's worst error per cell with each kind of library (`JOBS=4 bash bench/paths_study.sh`
  at commit f7595ab).
- `report_first_set.md`: the main job's report (`bash scripts/run.sh --jobs 8` on a clean clone at
  a82ae17: configs/first_set.yaml, 11 cells at 18 VDDs from 1.80 to 0.25 V, 4259 s on 8 workers,
  17,590 s of ngspice CPU, 0 flagged points; 704 of 733 checks passed, the 29 that fail stand on
  UNMET.md). Its plots stay in that run's out/ folder.
- `playback_ci.md` and `playback/hist_playback_<law>.png`: the law playback of the CI set (the report's
  section and its three histograms) from `./build/wudel all --config configs/ci.yaml --out OUT --jobs 2`
  at 9456abb: per law, edge and VDD region the formula's and the played-back median |error|, the
  gate's worst factor and every judged chain point (14 failing rows, UNMET.md).
- `predriver_paths.md`: the path gates' paths at fanout 1, 2 and 4 and four VDDs (1.80 … 0.45 V)
  with a driven by the library's declared edge, by the path's own real pre-driver and by the
  family's lightest and heaviest inv_1 pre-drivers (`BENCH_OUT=OUT JOBS=2 bash bench/predriver_study.sh`
  at commit 99ab2ea), and the CI corners' figures.
- `edge_shapes.md`: the family of real drivers (inv_1, inv_4, buf_1, nand2_1, nor2_1 at fanouts 1
  to 8), the shape of each edge at equal 20–80 % slew beside the library's declared edge, per VDD
  (`BENCH_OUT=OUT JOBS=2 bash bench/edge_shapes.sh` at f66eab5 on the libraries of predriver_paths.md).
- `hdll_twins.md`: the sky130_fd_sc_hdll twins of the first set beside their hd cells, from
  `./build/wudel char` and `./build/wudel energy` on configs/twins_hdll.yaml and configs/twins_hd.yaml
  with the sources of e841563, before this branch's rebases onto main (commands and costs in the file): the LVS sign-off of hdll's converted
  CDL against its GDS, the shipped comparison at hdll's three corners, the libraries' reads in
  OpenSTA and Yosys, and the twin table at 1.80, 0.55 and 0.35 V (`python3 bench/twin_table.py`).
- `sky130_fd_sc_hdll__inv_1__tt_025C_0v35.lib`: hdll's inv_1 at tt, 25 C, 0.35 V, a per-cell library
  of that run (out-twins-hdll/lib/tt_025C_0v35/): hdll's header (slew_derate_from_library 0.75),
  the library name sky130_fd_sc_hdll__inv_1__wudel_tt_025C_0v35, hdll's shipped area.
