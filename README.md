# WUDEL — Weak-inversion Unified DELay

A C++17 study bench: how sky130_fd_sc_hd combinational cells behave as VDD falls from 1.8 V into
subthreshold, measured with our own ngspice runs on the installed sky130A kit, and how well the
square law, the alpha-power law and the variation-aware subthreshold model track them. It writes
what it measures as Liberty (NLDM, power, leakage, and LVF for the cells whose Monte Carlo an
independent check judges) that OpenSTA and Yosys read.

## The two commands (fresh Debian 13 machine with the kit in $PDK_ROOT, default /opt/pdk)

```sh
bash scripts/run.sh      # set-up, build, then the main job: wudel all on configs/first_set.yaml into out/
bash scripts/test.sh     # set-up, build, then every test (ctest); .ci/run calls exactly this
```

Both start with `scripts/setup.sh`, which installs the Debian packages the build needs
(cmake, g++, ccache, libgtest-dev, libyaml-cpp-dev, libeigen3-dev, libssl-dev for SHA-256, zlib1g-dev for the gzipped Liberty of sky130_fd_sc_hdll, python3-matplotlib,
libjemalloc2 for ngspice's allocator)
when missing, and builds into build/ through ccache (the tree's root as CCACHE_BASEDIR; the tree's
path is compiled into util/SourceDir.cpp alone, so a copy of the tree elsewhere reuses every other
object). ngspice 45, OpenSTA (`sta`), Yosys and OpenROAD (`openroad`, for its `repair_design` on the
mapped multiplier) are used where they lie; all are required (setup stops without them, and a test
never skips for a missing tool).

**UNMET.md** is the project's one list of what it has promised and not yet delivered: every figure
not yet measured to its goal and every part not yet built, a row each with its goal, its state now
(the command and commit of the run that measured it) and the command, or the issue by title, that
will bring it. No release is cut while it holds a row; a row leaves only with the figure met or the
part built and measured. `.ci/run` runs the test command, then `wudel all` on configs/ci.yaml, fails
when a proof check of `verify/summary.csv` fails that UNMET.md's `check` column does not name (a
listed check that passes now is printed so that its row can go: scripts/unmet_check.sh; an accuracy
gate, against the kit's tables, off the grid, on timed paths or on the statistical path, may never
be listed: its miss fails CI, and neither may the LVS sign-off of extracted netlists), then runs
`wudel extract` and `wudel char` on configs/ci_extracted.yaml (the CI set on
extracted netlists at the shipped corner, judged against an empty list: see "Extracted netlists and
LVS"), then runs the planted faults (below) and prints their table,
out-faults/faults.csv (a fault not caught fails CI), and prints UNMET.md at the end.
scripts/unmet_check.sh judges every row itself from its figure, bound and
`comparison` (le, ge, gt), and fails a summary with no rows, a row that does not parse, a pass column
that disagrees with its figure, a listed check absent from the run, and a summary that lacks a
family its configuration must produce (`verify/families.csv`, written by `wudel verify` from the
configuration before any check runs). A check that cannot run writes a failing row that names what
is missing. tests/unmet_list_test.cpp fails when a row lacks its goal, state or command, or
when a promised part of its list is neither built nor a row.

Every bound a gate judges by, and every constraint the timing runs apply, is written once, in
configs/spec.yaml: the shipped-corner median (25 % plain netlists, 10 % extracted), held-out worst
(5 %), path worst (10 %: path4, the path gates with the declared edge and with real pre-drivers, the 4×4 path), the statistical path (10 %), the
side-input excursion (10 % of VDD), the step accuracy (0.5 %), the counts (0), the Yosys map (≥ 1
cell), the Monte Carlo of CI (100 samples, fixed seed), the temperatures (−40…125 °C), OpenSTA's
`-path_delay` (max), POCV mode and quantiles, the clock period factor, activity and duty, the
header's thresholds and derate, the limits we write, and which RC rule pairs with which process
corner. `wudel` reads it from its source tree (src/wudel/config/Spec.h), the summary's `bound`
column and the report print its values, and the Tcl scripts get each constraint by environment,
with no default of their own; every timing script echoes OpenSTA's "Path Type", and a report of
another type than the spec's is no figure. tests/spec_test.cpp holds the promised values as its own
literals and fails when the spec, the kit's header or a script differs; tests/gates_test.cpp feeds
each gate's decision a figure just inside and just past its bound on every side (and OpenSTA's min
report where the max belongs); tests/fault_gate_test.sh does the same for the planted faults' gate.

## Planted faults (scripts/plant_faults.sh)

A planted fault is a deliberate bug kept as a patch under tests/faults/, outside the product: its
first lines say what it breaks. tests/faults/faults.csv lists each patch with the wudel subcommands
it reaches and the gate that must catch it; the list is fixed and runs whole every time. For each
one the runner extracts the committed tree (`git archive HEAD`) into a work folder, applies the
patch (`git apply`), builds the copy through ccache (seconds: only what the patch touched
compiles), runs the subcommands on tests/cases/configs/faults.yaml (inv_1, nand3_2, a21oi_2 at
1.80 V and 0.35 V, tt, 25 °C) and judges the gate from the product's own files with
scripts/fault_gate.py. The same gate must pass on the unpatched copy run the same way (its result
cache is lent to each patched run, so a deck the patch leaves alone is not simulated twice) and
fail with the patch by a value outside its tolerance. A patch that does not apply, a copy that does
not build, a subcommand that fails, a missing row or a flagged point fails the runner; it is never
counted as caught.

| patch | what it breaks | gate (figure, tolerance) |
|---|---|---|
| swap_rise_fall_a21oi_2_B1 | the writer swaps rise and fall tables on a21oi_2's B1 arc (the arc whose rise and fall differ most at 0.35 V) | held-out direct runs at 0.35 V, worst \|error\| on a21oi_2 B1 (`verify/heldout.csv`), 5 % |
| load_unit_x1000 | the writer's index_2 in fF under a pF unit | path gates, five inv_1 at fanout 4, 1.80 V (`paths_tt_025C_1v80_inv5_fo4_worst_abs_rel_error`), 10 % |
| pin_capacitance_div1000 | the writer's pin capacitances in nF under a pF unit (1000x too small; 1000x too large is not in the list: the path gate sizes its SPICE window from OpenSTA's delay, and with 1000x pin capacitances its decks at 1.80 V ran 150-300 s each and were flagged, a runner failure, not a catch) | the same path gate, 10 % |
| nand3_2_positive_unate | the writer marks nand3_2's arcs positive_unate | the written senses against the kit's cell (`senses_tt_025C_1v80_nand3_2_differences`), 0 |
| a21oi_2_A1_double_length | Kit::cellNetlist hands every deck a netlist with a21oi_2's A1 nfets at l = 0.30 µm | the netlist audit against the kit's CDL, A1's gate widths by device kind (`netlist_a21oi_2_A1_gates_width_difference_um`), 0 µm (the shipped-corner comparison sees it below its bound: worst cell_fall arc 24.2 % against 25 %) |
| celsius_thermal_voltage | the subthreshold delay model evaluates its law with VT from degrees Celsius | compare's errors of the subthreshold model on the inv_1 chain, sub region: distance outside the clean tree's band, both edges, 0 |
| celsius_thermal_voltage_playback | the played-back subthreshold device (templates/playback/subthreshold.inc) computes VT from degrees Celsius | the device gate of the law playback, the nfet's current against its law at its sweep's sub-region biases (`playback_subthreshold_nfet_01v8_iv_sub_worst_current_factor`), 0.001 |

`bash scripts/plant_faults.sh [--jobs N] [--work DIR] [--csv FILE]` runs them (table: fault, gate,
figure, tolerance, caught, detail). tests/plant_faults_test.sh (under ctest) shows that the runner
can fail: a patch that rewords a comment is judged by its gate and reported not caught, a patch that
breaks the build and a garbled patch fail with their reasons.

## Usage

```
wudel <subcommand> --config FILE --out DIR [--jobs N]
```

`wudel --help` lists the subcommands; `wudel <subcommand> --help` says what each writes.
`wudel check --config FILE` validates a configuration and prints its corners without writing anything.
A configuration that is rejected gives one line naming the key and the value, exit status 1, and
nothing is written (every subcommand checks the same before its first deck). What is refused, each
kind a file of tests/cases/configs/ run through the binary by tests/bad_input_test.cpp:

- a cell the characteriser does not take yet, judged from its transistors, not its name
  (src/wudel/logic/CellSupport.h): a loop of stages driving each other's gates (flops, latches,
  clock gates; fah_1's pass-transistor stages too), an output left unresolved at some input vector
  (tristate ebufn/einvn/einvp), no transistors (fill, tap, diode, the resistor tie conb_1), a
  transistor body off VPB/VNB (lpflow cells with a supply of their own), no signal port or no input
  (decaps). Of the kit's 437 sky130_fd_sc_hd cells, 313 are taken;
- a cell listed twice in any spelling (inv_1 and sky130_fd_sc_hd__inv_1), a temperature, process or
  Monte Carlo cell or VDD listed twice, a YAML key given twice at any level;
- an empty list, a number that is not finite (.nan, .inf) or carries a unit ("1.8V"), a count
  that is zero, negative or fractional (samples, seed, jobs);
- a slew or load index of one point (char), a chain study of one VDD (compare: compare_vdd, else vdd);
- a run above the spec's `run.max_table_points` (arcs × slews × loads × corners, a count);
- a configuration path that is a folder or cannot be read, an --out that names a file.

A VDD below every configured cell's functional floor is known only from the floor decks: char stops
there, naming the VDD and a cell's reason, before any NLDM deck (char/floor.csv is kept).
Damaged state: a cache entry ends in the SHA-256 of its body, so a truncated or altered one is
measured again, never read; verify refuses, by its path, a corner's library that is missing,
truncated, another corner's, or not written by WUDEL (the kit's own copied in its place); report
refuses a CSV whose last line has no newline or whose row does not have its header's fields, and
fails (after writing report.md with "not run" where they belong) when a file every main job writes
is missing.

### Configuration (YAML)

| key | meaning |
|---|---|
| cells | cell names, with or without the sky130_fd_sc_hd__ prefix; must exist in the kit's netlist. Cells of sky130_fd_sc_hdll are named in full (sky130_fd_sc_hdll__inv_1) and must exist in its CDL; one configuration holds the cells of one library (see "sky130_fd_sc_hdll" below). Or `all_combinational`: every cell the kit's shipped sky130_fd_sc_hd tt_025C_1v80 library times without state (a timing group, no ff, latch or statetable: 345), those the characteriser takes run (313), each of the others left out by name with its netlist's reason (`wudel check` prints them on stderr, `wudel char` writes char/cells_left_out.csv); one such cell never stops the run for the rest |
| processes | sections of combined/sky130.lib.spice: tt, ss, ff, sf, fs, ... |
| vdd | volts, strictly monotonic, each in (0, 1.95] |
| temperatures | degrees C, each in −40 … 125 |
| corners | corner names (tt_025C_1v80, ss_n40C_1v28, ...), each characterised beside the product of processes × temperatures × vdd: the kit's shipped corners are no product. Char, verify and the library writer take them like any corner; device sweeps, the chain study and the Monte Carlo keep to the product |
| shipped_corners | `all`: every corner the kit ships a sky130_fd_sc_hd Liberty file for, found on disk (16; the two _ccsnoise files are twins of two of them), added as named corners |
| slews | ns, Liberty slew (time between the slew thresholds / derate), positive, increasing |
| loads | pF, positive, increasing |
| index_scaling | `{mode: fixed \| delay, reference_vdd: V}`: how the index grids follow VDD |
| input_waveform | `driver` (default) or `ramp`: the related input's edge in every NLDM, off-grid (heldout) and Monte Carlo deck: a kit chain's edge, or an ideal ramp (see "Input edges and loads" below) |
| declared_edge | `chain` (default) or `rule`, in driver mode: the edge every table is measured with and the library declares: the chain edge, or the edge chosen by rule over the family of real drivers (see "Input edges and loads" below: the rule's edges make the path gates miss, so the default stays the chain) |
| load_model | `gates` (default) or `capacitor`, independent of input_waveform: what each table point's load index is met with in every NLDM, off-grid and Monte Carlo deck: real receiving gates scaled to the index, or a lumped capacitor of the index value; the library states it (`/* load_model : ... */`) and the independent check reads that statement (see "Load model" below) |
| monte_carlo | `{samples: N, seed: S, cells: [...], vdd: [...]}`; cells and vdd (optional, each one of the configured ones) choose what gets Monte Carlo, else two cells at three VDDs (src/wudel/mc/McPlan.h) |
| compare_vdd | volts, strictly decreasing, the chain study's VDD grid (default: vdd); each region needs points besides its calibration point |
| compare_temperatures | degrees C (−40 … 125), the chain study's temperatures and the device sweeps' (default: temperatures); char does not run at these |
| jobs | ngspice processes at once (default 2) |
| pdk_root | kit root (default $PDK_ROOT, else /opt/pdk) |
| cache_dir | result cache (default OUT/cache) |
| netlist | `plain` (default) or `extracted`: the cells' netlist every deck includes, the kit's schematic netlist or Magic's extraction of the kit's layout, LVS'd by Netgen before any deck uses it (see "Extracted netlists and LVS" below) |

### Subcommands (in the order `wudel all` runs them)

| subcommand | what it measures and writes |
|---|---|
| extract | with `netlist: extracted`: every cell the decks simulate (the configured cells, and inv_1, inv_2, inv_4, inv_8, inv_16, which drive, load and chain them) extracted from the kit's layout by Magic, its port order checked against the kit's schematic netlist and Netgen LVS against it: `extract/cells.spice`, `extract/lvs.csv`, rows `lvs_<cell>_port_order_differences` and `lvs_<cell>_netgen_mismatch` of `verify/summary.csv`; with `plain`, nothing |
| device | I-V sweeps of nfet_01v8, pfet_01v8, pfet_01v8_hvt at the cells' widths (Id-Vgs at nine drain biases, Id-Vds at seven gate biases, and Id with gate and drain swept together, Vgs = Vds); the one threshold `vth_v` (constant current, 100 nA × W/L, on the Vgs = Vds sweep) with the other extractions beside it (constant current at 0.05 and 1.8 V, max gm), slope factor m, DIBL; Levenberg–Marquardt fits of the square law, alpha-power law and subthreshold law, each on the data it describes, with its window, point count and residual: `device/params.csv`, `device/fits.csv` (see "The delay-law comparison" below) |
| logic | each cell's function from its transistors, proved on every input vector in ngspice at 1.8 V and the lowest VDD; timing arcs: `logic/functions.csv`, `logic/arcs.csv` |
| char | functional floor, NLDM tables (one deck per cell, output and corner, stop time searched per arc until the output settles), pin capacitance, leakage per state, each output's max_capacitance (searched, `char/limits.csv`); Liberty per cell and merged per corner; the comparison with the kit's shipped corners, made before any library is written: a cell whose worst-arc median misses the plain-netlist bound (25 %) is withheld from every corner's libraries, per cell and merged, and `char/left_out.txt` names it with the tables that miss (its rows fail the proof as well): `char/*.csv`, `lib/<corner>/<cell>.lib`, `lib/<corner>.lib` |
| compare | inverter and cell chains over the VDD grid against the analytic delay laws, the thesis's eq. 5.6 as written and with its current's VDD term restored, and the oracle (the device's own simulated current): `errors/points.csv`, `errors/hist_<model>.csv`, `errors/summary.csv` (see "The delay-law comparison" below); the fitted laws played back in ngspice (see "Device laws played back in ngspice" below): `errors/playback.csv`, `errors/playback_iv.csv`, `errors/hist_playback_<law>.csv` |
| mc | local-mismatch Monte Carlo on a 3×3 subset of each corner's NLDM grid (first, middle and last slew and load): each sample is the cell's NLDM deck itself (templates/arc_nldm.sp, the same edges, receiving gates and measurements) in section tt_mm with a fixed seed, one deck per sample holding every arc and point (see "LVF" below): `mc/quantiles.csv`, `mc/samples/`, `mc/lvf_ci.csv` (each LVF statistic with its 95 % bootstrap interval), `mc/outliers.csv`, `mc/nominal.csv`; LVF groups in `mc/lvf/` and in `mc/lvf_lib/<corner>.lib` (the merged library with every planned cell's groups, read by the statistical path check). The written libraries, per cell and merged, carry the LVF of the cells the independent check of `wudel verify` judges (one-input cells); every other cell's timing groups hold a comment saying theirs is withheld (UNMET.md) |
| energy | per cell and corner, from the per-cell libraries: energy per output edge (internal + C VDD²/2), leakage (cell_leakage_power), delay, energy-delay product, at a stated point (load 4 × the cell's mean input capacitance, input slew = the cell's own output transition there, clock cycle 20 delays, activity 0.1); the minimum-energy VDD of E_op = 0.1 × E_edge + P_leak × T_cycle among the configured VDDs: `energy/energy.csv`, `energy/min_energy.csv` |
| verify | the proof: OpenSTA/Yosys read every library, OpenSTA's report_power on sta/path4.v with each merged library, off-grid direct runs (the `heldout` rows, with the library's input edges; see "Off-grid points" below), the path check, the path gates (a → inv_1 → nand3_2(A) → nor4_1(A) → buf_8 with 20 fF, and five inv_1, at fanout 1, 2 and 4 (beside them, printed and not gated, the chain again with a capacitor of 4x its pins' capacitance on each internal net at fanout 2 and 4: chain_wire4, a wire-dominated path, see "Load model"): every internal node also drives F−1 more inv_1; both input edges, the path's input driven with the edge the library declares; OpenSTA against ngspice of the same netlist, worst error per path, fanout and corner within 10 %: `verify/paths.csv`; the same paths with the input driven by a real pre-driver, rows `paths_predriver_<corner>_<path>_fo<F>_worst_abs_rel_error`, same bound, `verify/paths_predriver.csv`; see "Real pre-drivers in the path gates" below), every cell's written functions and timing senses against the kit's cell (`senses_<corner>_<cell>_differences`), the netlist every deck simulates against the kit's CDL view of each cell, per input the gate width of each device kind and the cell's devices in all (`netlist_<cell>_<pin>_gates_width_difference_um`, `netlist_<cell>_devices_width_difference_um`, 0 µm), the independent check of every timing, power, capacitance and leakage entry (`verify/independent.csv`; see "The independent check" below), the report's energy figures and path delays against decks of their own (`verify/figures.csv`; see "The report's figures against decks of their own" below), the wire path (a buf_8 driving 1 mm of met1 into inv_1, the wire from SPEF in OpenSTA against its RC ladder in ngspice, within 10 %, and OpenSTA's read_spef, write_sdf and read_sdf without a warning: `verify/wire_paths.csv`; see "Wires" below), the statistical (POCV) path: `verify/summary.csv` (name, figure, bound, comparison, pass; exit 3 if a check fails, 1 if the run fails) the device laws played back in ngspice against their formulas (`playback_<law>_...`, `verify/playback.csv`; see "Device laws played back in ngspice" below), and `verify/families.csv` (the rows the configuration's proof must hold) |
| mult | our 16×16 and 4×4 array multipliers (designs/mult.v) mapped by Yosys onto each corner's merged library (yosys/map_mult.tcl), timed and estimated by OpenSTA (sta/mult.tcl: input slew and output load at the middle of the corner's inv_1 grid, clock period 1.25 × the critical path, every input activity 0.1, duty 0.5): delay, power (dynamic/leakage), energy per operation = power × period, power × delay, and the minimum-energy VDD: `mult/mult16.csv`, `mult/mult4.csv`, `mult/min_energy.csv`; OpenROAD's `repair_design` on the mapped 16×16 (sta/repair_design.tcl; the row `openroad_repair_design_<corner>_mult16_limit_problems`, see "Limits, footprints and state-dependent power"); the 4×4's worst sensitisable STA path against ngspice of the whole mapped netlist at transistor level (templates/mult_path.sp) at the highest and lowest VDD, with a vector free of hazards (every side input of a path gate known in a ternary simulation with the switching input X, and in the same ngspice run within 10 % of VDD of its level: a `_side_input_excursion` row), STA path-based (each stage's input slew from the path's own arc: sta/mult_path.tcl, report_dcalc and set_assigned_transition) as the gate and graph-based beside it: `mult/path4x4.csv` and rows in `verify/summary.csv` (bound 10 %) |
| paths | a study, not run by `all`: the path gates alone (declared edge and real pre-drivers) on the configuration's corners with libraries: `verify/paths.csv`, `verify/paths_predriver.csv` and their rows in `verify/paths_summary.csv` (bench/predriver_study.sh) |
| wires | a check run alone, not by `all` (verify runs the same): the wire path (buf_8 → 1 mm of met1 → inv_1) through OpenSTA with SPEF, its SDF written and read back, against ngspice of the same RC ladder: `verify/wire_paths.csv` and its rows in `verify/wires_summary.csv` (see "Wires" below) |
| edges | a study, not run by `all`: the family of real drivers (see "The family of real drivers" below) at every fourth slew of each corner's inv_1 index, beside the library's declared edge: `edges/shapes.csv` (bench/edge_shapes.sh) |
| report | draws the plots (below) with Debian's `/usr/bin/python3` and scripts/plot_*.py, then writes `report.md`, the final numbers, linking each plot in its section; exit 1 when a plot script fails (report.md is still written) |

## Output layout (under --out, ignored by git)

```
device/ logic/ char/ errors/ mc/ energy/ mult/ verify/   CSV files of every measured figure
errors/hist_<model>.png, errors/delay_vdd_<chain>_<edge>.png, errors/hist_playback_<law>.png, mc/delay_distributions.png, energy/energy.png   plots (wudel report)
lib/<corner>/<cell>.lib, lib/<corner>.lib  Liberty (corner names as the kit's: tt_025C_0v40)
report.md                                  the short report
cache/            measured values per deck, keyed by deck text + model-file hashes + ngspice version
work/flagged/     deck and log of every deck that still failed after the retries (text, no waveforms)
```

Plots: `wudel report` (the last step of `wudel all`) draws, before it writes report.md,
`errors/hist_<model>.png` (the compare step's signed delay-error histograms per edge and VDD region,
scripts/plot_hist.py), `errors/delay_vdd_<chain>_<edge>.png` (per chain and edge, the measured stage
delay and every model's prediction against VDD on a log scale, the calibration points ringed and the
VDD regions marked, scripts/plot_delay_vdd.py; linked from report.md's comparison section), `mc/delay_distributions.png` (every Monte Carlo sample's cell_rise and cell_fall
at the middle slew and load of each cell and corner, scripts/plot_mc.py) and `energy/energy.png`
(energy per operation against VDD with its dynamic and leakage parts, scripts/plot_energy.py).
report.md shows each in its section; an input with no rows gets one line saying so instead. The
scripts run under Debian's `/usr/bin/python3` (python3-matplotlib; `scripts/setup.sh` stops with one
line when it cannot import matplotlib; the pyenv python3 on PATH has none); a script that fails
fails the step with one line naming it and the first line of its stderr (its output in
OUT/work/plots/). Each runs alone on an existing output folder: `/usr/bin/python3 scripts/plot_hist.py OUT/errors`,
`/usr/bin/python3 scripts/plot_delay_vdd.py OUT/errors`,
`/usr/bin/python3 scripts/plot_mc.py OUT/mc/samples OUT/mc/delay_distributions.png`,
`/usr/bin/python3 scripts/plot_energy.py OUT/energy`.

## Extracted netlists and LVS

`netlist: extracted` in a configuration gives every deck, through the one netlist file they all
include (Kit::cellNetlist), Magic's extraction of the kit's layout instead of the kit's schematic
netlist: the same devices with their drain and source junction areas and perimeters (the schematic
netlist has none: the models' ad = as = pd = ps = 0) and the grounded and coupling capacitors of the
cell's wiring. Nothing downstream knows which it got, except the report ("Cell netlists") and the
shipped-corner comparison, which puts the plain netlist's figures beside the extracted ones. Before
any subcommand runs (src/wudel/extract/NetlistSource.h), each cell the decks simulate is

1. extracted by Magic in batch in its own run folder (OUT/work/extract/<cell>/magic), by
   templates/extract/magic_extract.tcl, and cached under CACHE/extract/<key>/ by the hash of the
   cell's .mag, the tech file, the magicrc, the script and `magic --version`;
2. held against the kit's schematic netlist: its port order (decks connect by position), and Netgen
   LVS with the kit's set-up and capacitors ignored (templates/extract/netgen_setup.tcl), whose final
   result must be "Circuits match uniquely." with no error after it;
3. written into OUT/extract/cells.spice only when both pass; otherwise the run stops with one line
   naming the cell, and the failing rows stay in `verify/summary.csv` (`lvs_<cell>_*`, bound 0; an
   `lvs_` row may never stand on UNMET.md).

By hand, in an empty folder, with the kit's own files:

```sh
export PDK_ROOT=/opt/pdk
sed -e 's/{{CELL}}/sky130_fd_sc_hd__nand2_1/g' -e 's/{{OUTPUT}}/nand2_1.spice/g' \
    templates/extract/magic_extract.tcl > extract.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
sed "s#{{KIT_SETUP}}#$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl#" \
    templates/extract/netgen_setup.tcl > netgen_setup.tcl
netgen -batch lvs "nand2_1.spice sky130_fd_sc_hd__nand2_1" \
    "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice sky130_fd_sc_hd__nand2_1" \
    netgen_setup.tcl lvs.report
grep -A1 'Final result' lvs.report   # "Circuits match uniquely." and no "Property errors" line
```

Netgen exits 0 whatever its verdict: read the report. The CDL view does not match (its M cards lack
the sky130_fd_pr__ prefix); the installed flow's `make lvs` does not run as installed.
tests/extract_test.cpp plants two pins swapped and a transistor removed into copies of committed
extractions (tests/fixtures/extract/) and shows each fail LVS, and one failing cell among five stop
the netlist source with its row failing and the others passing.

CI runs the CI set's seven path and mapping cells (not the five added one of each kind: a2111oi_0,
mux2_1, ha_1, clkbuf_1, dlygate4sd3_1) on extracted netlists at the shipped corner (configs/ci_extracted.yaml: `wudel
extract` and `wudel char` into out-ci-extracted, judged by scripts/unmet_check.sh against an empty
list: every row there must pass), beside the proof on plain netlists (configs/ci.yaml), and prints
`bash scripts/shipped_side_by_side.sh out-ci-extracted`: per cell and table the plain and the
extracted netlist's worst-arc median against the kit's tables, and each cell's LVS verdict
(samples/shipped_ci_extracted.md). A whole run (`wudel all`) on an extracted configuration puts the
same comparison side by side in report.md.
`python3 scripts/extract_gap.py OUT [PLAIN_OUT]` prints what the gap to the kit's tables is made of:
the capacitance the extraction adds on each pin's net against the measured and shipped pin
capacitance, the output nets' capacitance and junction areas, and each table's signed median, plain
and extracted.

## sky130_fd_sc_hdll (a second cell library)

A configuration whose cells are named `sky130_fd_sc_hdll__*` characterises the high-density,
low-leakage library beside hd (src/wudel/kit/CellLibrary.h names each library's views). hdll lies
in $PDK_ROOT/sky130_fd_sc_hdll, not under sky130A/libs.ref: cdl/sky130_fd_sc_hdll.cdl (332 subckts),
gds/sky130_fd_sc_hdll.gds, lef/, verilog/, and nldm/ with Liberty at tt_025C_1v80, ss_n40C_1v44 and
ff_100C_1v95 only (.lib.gz, read through zlib); no spice/ and no mag/. Its devices are hd's models
(nfet_01v8, pfet_01v8_hvt), the pfets mostly at L = 0.18 µm. One configuration holds one library
(a cell of the other is refused with one line); `shipped_corners: all` gives hdll's three.

- **Netlists from the CDL.** The CDL's M cards name bare models (nfet_01v8) with m= fingers and
  layout annotations. src/wudel/kit/CdlToSpice.h writes each configured cell as the kit's hd SPICE
  netlist writes its cells: X cards of sky130_fd_pr__nfet_01v8 / ..._pfet_01v8_hvt with w and l in
  µm, one card per finger (each finger draws its own mismatch in a Monte Carlo), the annotations
  dropped; anything but an M card (resistors, diodes) is refused. The run's netlist is
  OUT/netlist/schematic.spice: hd's SPICE netlist as shipped, then the converted cells.
- **Signed off against the layout.** Before any deck includes it, each configured hdll cell is
  extracted by Magic from hdll's GDS (templates/extract/magic_extract_gds.tcl: `gds read`, then
  `readspice` of the CDL, which puts the ports in the schematic's order, then `load` and `extract`)
  and held against its converted CDL: port order and Netgen LVS, rows `lvs_<cell>_*` of
  `verify/summary.csv`, `extract/lvs.csv`, whatever the `netlist` key says (`wudel extract` prints
  the verdicts and names their families). With `netlist: extracted` the decks get the extraction,
  as for hd. **sky130_fd_sc_hdll__a21oi_2 does not LVS:** its layout draws the A1–A2 nfet stack
  twice, each with its own midpoint, where the CDL's m=2 devices share one (Netgen merges parallel
  devices but not split stacks); the run stops on it, so the twin configurations leave it out
  (UNMET.md).
- **Conventions from hdll's own Liberty.** Thresholds, derate, units and each shipped corner's
  operating conditions come from hdll's file of that corner, and a corner it does not ship takes its
  typical file's: hdll's `slew_derate_from_library` is 0.75 where hd's is 1.0 (thresholds 20/80 %
  in both), so an hdll table slew of s ns is an input edge of 0.75 s ns between the thresholds, and
  its transitions are the 20–80 % time / 0.75. The merged library is
  `sky130_fd_sc_hdll__wudel_<corner>` (lib/<corner>.lib), the per-cell ones
  lib/<corner>/sky130_fd_sc_hdll__<cell>.lib; cell areas are hdll's shipped ones.
- **The same bench.** The decks' drivers, receivers, fanout loads and chains stay hd cells (kit inv_1
  and its chain): both libraries' cells are measured in the same surroundings. hdll's shipped
  tables write a `when` on arcs with one sensitising state (nand2_1's A→Y: "(B)") where ours write
  none; the comparison pairs them when the `when`'s literals are our side inputs' levels.
- **Not yet on hdll:** `wudel verify`'s path gates, path4, report_power, the multiplier, the
  independent check and the report's figures name hd cells (inv_1, nand3_2, nor4_1, buf_8) or read
  inv_1's capacitance from the library under test; on an hdll library they fail as missing, and the
  CI sample runs `wudel extract` and `wudel char` only (UNMET.md).

The twins of the first set: configs/twins_hdll.yaml (hdll) and configs/twins_hd.yaml (the same hd
cells, VDD grid and index grids); `python3 bench/twin_table.py HD_OUT HDLL_OUT 1.80 0.55 0.35` prints
hd against hdll per VDD and cell (delay and transition at one physical input edge, leakage, energy
per edge, area); samples/hdll_twins.md holds both runs at the sources of e841563 (this branch before its rebases onto main), the table at 1.80,
0.55 and 0.35 V among them. CI runs configs/ci_hdll.yaml (hdll's inv_1 and nand2_1 at 1.80 and
0.35 V: `wudel extract` and `wudel char`, 42 s at --jobs 2 on this machine at load 20 (46 s of ngspice CPU),
judged against an empty list; the shipped comparison's rows of both cells must be there).

## Scripts that run alone

- `WUDEL_LIB=out/lib/tt_025C_0v40.lib sta -no_init -exit sta/read_liberty.tcl`: read a library in OpenSTA.
- `WUDEL_LIB=... WUDEL_SLEW=1.0 WUDEL_LOAD=0.01 sta -no_init -no_splash -exit sta/path_delay.tcl`:
  time the proof's four-cell path (sta/path4.v).
- `WUDEL_LIB=out/mc/lvf_lib/tt_025C_0v35.lib WUDEL_SLEW=45535 WUDEL_LOAD=0.0058 WUDEL_PATH_DELAY=max WUDEL_POCV_MODE=skew_normal WUDEL_QUANTILES="1.6448536 2.3263479 3" sta -no_init -no_splash -exit sta/pocv_path.tcl`:
  time five inv_1 in series (sta/inv_chain5.v) with the Monte Carlo's LVF in an OpenSTA POCV mode
  (nominal, mean, sigma and the arrival at each sta_pocv_quantile; WUDEL_PATH_DELAY=min for the early arrivals).
- `WUDEL_LIB=... WUDEL_SLEW=0.1 WUDEL_LOAD=0.01 WUDEL_PERIOD=10 sta -no_init -no_splash -exit sta/power.tcl`:
  OpenSTA's report_power on sta/path4.v (every input toggling with activity 0.1 per clock period).
- `WUDEL_LIB=OUT/lib/tt_025C_1v80.lib WUDEL_NETLIST=OUT/work/paths/chain_fo2.v WUDEL_TOP=chain_fo2 WUDEL_SLEW_RISE=0.0284022 WUDEL_SLEW_FALL=0.0284022 WUDEL_LOAD=0.02 WUDEL_NET_LOADS="" sta -no_init -no_splash -exit sta/path_net.tcl`:
  time one of the path gates' netlists (written by `wudel verify` under OUT/work/paths/: chain and
  inv5 at fanout 1, 2, 4); templates/path_net.sp is its ngspice twin.
- `WUDEL_LIB=OUT/lib/tt_025C_1v80.lib WUDEL_NETLIST=OUT/work/wires/wire_buf_8_met1_1000um_fo1.v WUDEL_TOP=wire_buf_8_met1_1000um_fo1 WUDEL_SPEF=OUT/work/wires/tt_025C_1v80/wire_buf_8_met1_1000um_fo1.spef WUDEL_SDF=/tmp/wire.sdf WUDEL_SLEW_RISE=0.0284022 WUDEL_SLEW_FALL=0.0284022 WUDEL_LOAD=0 WUDEL_PATH_DELAY=max sta -no_init -no_splash -exit sta/wire_path.tcl`:
  time the wire path with its SPEF, write its SDF and read it back (files written by `wudel verify`).
- `TERM=xterm TMPDIR=/tmp WUDEL_LIB=... yosys -c yosys/map_adder.tcl`: map a 4-bit adder onto a library.
- `TERM=xterm TMPDIR=/tmp WUDEL_LIB=... WUDEL_TOP=mult16 WUDEL_NETLIST_OUT=/tmp/mult16.v yosys -c yosys/map_mult.tcl`,
  then `WUDEL_LIB=... WUDEL_NETLIST=/tmp/mult16.v WUDEL_TOP=mult16 WUDEL_SLEW=0.05 WUDEL_LOAD=0.005 sta -no_init -no_splash -exit sta/mult.tcl`:
  map a multiplier and print its critical path and report_power (sta/mult_path.tcl times one path with fixed edges).
- Every deck under templates/ runs with `ngspice -b` once its `{{...}}` placeholders are filled.

## Benchmarks

`bash bench/run.sh` (about 12 minutes when it ran at 4b07c7d) runs `wudel char` on
bench/nldm_13x13.yaml (inv_1 and nand3_2 at 1.80 and 0.40 V on the configurations' 13x13 grid; `BENCH_CONFIG=bench/nldm_7x7.yaml` for the
shipped 7x7 index) cold with 1 and 2 workers and again on the warm cache, and prints, measured in
that one run: the deck set-up share of ngspice CPU (the whole char job and its NLDM decks alone; ours
and the same job one point per deck), the 2-worker speed-up, the cached rerun's
share of the cold run, and the wall time per table point, each beside its goal; then the CPU per kind
of deck, from the engine's per-process log (OUT/calls.csv: label, retry rung, points, CPU, wall, start time).
`bash bench/deck_cost.sh` prints, measured in one run, the CPU cost of a deck's set-up (loading the
models), of 49 points in one deck and of the same points as 49 one-point decks.

### What the main job costs

`bash scripts/deck_cost.sh OUT/calls.csv` prints a run's ngspice CPU per kind of deck and the NLDM
decks' CPU per table point (.ci/run prints it for the CI set). `bash bench/point_cost.sh` builds the
code before the issue "The main job end to end, four times cheaper per table point, with its report
committed" (281b778) beside this checkout's and runs both on one
job (bench/point_cost.yaml: char, mc, device, compare), printing the CPU per point of each kind of deck,
old and new, and the worst difference between their tables; one run of it on 7 workers, committed at
8697d58: NLDM 0.431 → 0.064 s
(6.7×), Monte Carlo 0.372 → 0.053 s (7.1×), compare chains 1.02 → 0.67 s (1.5×), floors 8.4×,
delay-equivalent pin capacitance 2.2×.

**Parallel fingers.** A kit cell of drive 2, 4 or 8 repeats each transistor of its drive-1 circuit
as fingers on the same nodes (buf_8: 22 transistors that are 4 devices; nand3_2 12 that are 6;
mux2i_4 34 that are 10). The characterisation's nominal decks (NLDM, pin capacitance) read the cell
library with each such group written once with m=N (src/wudel/kit/ParallelDevices.h; the engine writes
it to OUT/netlists/), the same circuit with a fraction of the model evaluations; Monte Carlo decks and
every check of `wudel verify` read the library as written, so a wrong merge would show as a table its
independent check disagrees with. `./build/wudel char --config configs/ci.yaml --jobs 2` at abf4cc5
and at 16a50a1 (this change), run side by side on a machine shared with other runs (load 20-23 on 8
cores): NLDM 0.0922 → 0.0775 s per point (1.19×); buf_8 2.3×, nand3_2 1.4-1.5×, a21oi_2 1.3-1.4×,
the cells without fingers unchanged; the cells without fingers' tables identical to the digit, the
merged cells' within 0.13 % (delays, of the larger of delay and transition) and 0.41 % (transitions)
of the netlist as written, the step-control noise the step-accuracy test bounds at 0.5 %
(tests/parallel_devices_test.cpp compares buf_8's NLDM deck both ways on every run).

**The settled stretch.** Each NLDM run's largest step is th/25 of its window (it was th/100, which
cost a hundred steps a run on an output long settled), bounded so that ngspice's smallest step stays
2000 times below the block's fastest input edge (templates/arc_block.inc). Measured side by side
(`./build/wudel char` on xor2_1 and nor4_1, the CI grid, 1.80 and 0.35 V, at 16a50a1 with each
template): xor2_1 0.1005 → 0.0928 s (1.80 V) and 0.1033 → 0.0956 s (0.35 V) per point, nor4_1
0.0805 → 0.0691 and 0.0795 → 0.0727 s; tables within 0.12 % (delays) and 0.35 % (transitions) of
each other, and the step-accuracy test within its 0.5 % (worst transition 0.478 %, energy 0.399 %).

The main job ran end to end on a clean clone at a82ae17 (`bash scripts/run.sh --jobs 8`, 8 workers on
an 8-core machine shared with other runs): 4259 s from set-up to its report (4226 s in `wudel all`),
2336 ngspice processes, 17,590 s of ngspice CPU (4.9 CPU hours), 0 flagged points, every one of the
18 VDDs characterised; its report is samples/report_first_set.md, and its 29 failing checks of 733
stand on UNMET.md. By kind of deck (`bash scripts/deck_cost.sh out/calls.csv`): NLDM 12,608 s
(0.102 s per point over 123,714 points: lower VDDs run at tighter step control and larger cells
than the CI set), delay-equivalent pin capacitance 1975 s, Monte Carlo 953 s, driver edges 895 s,
compare chains 469 s, path gates 442 s. On 2 workers the CPU alone gives about 2.5 h (17,590 s / 2);
that figure is arithmetic, not a run. An earlier run at 0b96c0d, before the multiplier check went
path-based, took 5093 s on the same machine under heavier load (17,377 s of CPU).

## Input edges and loads (input_waveform)

Tables measured with ideal ramps into capacitors time real paths optimistically below 1 V, for two
reasons, both measured on this kit:

- **The edge.** A real edge approaches its rail slowly, and below threshold the receiving gate's
  current is exponential in its input, so the receiving stage is slower than a ramp of the same
  20–80 % slew says (inv_1 at 0.35 V: cell_fall up to 30 % and fall_transition up to 53 % longer,
  measured by `wudel char` in both modes at 61ab124, with the driver edge of then).
- **The load.** A lumped capacitance can give a driver its delay into real gates (the
  delay-equivalent pin capacitance) but not its slew: below threshold most of a gate's input charge
  is Miller charge that arrives late in the edge, so a node of real gates reaches its rail later
  than the lumped capacitance says. The next stage then reads a slew too short and comes out fast:
  with driver edges into capacitors, `wudel char` and `wudel verify` on configs/ci.yaml at db242f5
  timed five inv_1 at fanout 4, 0.35 V, 11.4 % (rising input) and 9.3 % (falling) optimistic, and the
  four-cell chain's falling input 10.0 % (UNMET.md at that commit).

With `input_waveform: driver` (the default) every table point's input edge is a real driver's; what
its load index is met with is the key `load_model` (section "Load model" below: `gates` by
default, chosen from the figures there):

- **The load with `load_model: gates`: real receiving gates** (templates/receiver_load.inc, src/wudel/char/ReceiverLoad.h).
  A point's load index C is met by kit inv_1 receivers, each loaded by four inv_1 inputs (a fanout-4
  stage), scaled by m = C / (inv_1 A's delay-equivalent capacitance for the edge its pin makes at
  that corner) — `alter @<device>[m]` on every device of the receiver, which is exactly m receivers
  in parallel. The unit is the value inv_1's own rise_capacitance / fall_capacitance come from (the
  same pin_cap_eff.sp job), so a net of k inv_1 pins, which STA loads with k × inv_1's capacitance,
  is a table load of exactly k real inv_1. A window holds both output edges and inv_1's rise and fall
  units differ, so two receivers take turns: ra carries the first output
  edge, rb the second; the one off duty follows the output through a copy of its voltage and joins
  it between the edges, where the output is settled, without a step. Every point reads its scale
  back from a device (a missed `alter` flags the point). The supply charge of a window now holds the
  receivers' whole input charge (their Miller charge included): internal power is the energy the
  cell spends driving gates. Any other receiving pin (nand3_2 A, …) counts as its delay-equivalent
  number of inv_1: its delay is right, its slew is inv_1's.
- **The edge, `declared_edge: chain` (the default): the second of two like stages**
  (templates/driver_waveform.sp, one deck per corner). Two kit inv_1 in a chain, the first driven by
  an ideal ramp of the slew, each node loaded by f of the same receivers (f continuous, the same m
  scaling; each receiver drives four inv_1); f is searched (a bounded count: f = 0, a guess, growth
  to a bracket, Illinois regula falsi, at most 24 transients per edge) until the 20–80 % time at the
  second node is the index slew × slew_derate_from_library within 0.5 %; the edge's time axis is
  then scaled to the exact value. A slew faster than the unloaded chain's keeps that edge
  compressed in time. Crossings are the node's last in their direction.
- **The edge, `declared_edge: rule`: chosen by rule over the family of real drivers**
  (src/wudel/edge/EdgeRule.h, DeclaredEdge.h; `wudel char` runs it per corner on the corner's own
  grid and load). It is built and measured but not the default: its family loads each node with gates
  whose outputs are open, its edges have shorter tails than the chain's, and the tables measured
  with them time real paths fast, past the path gates' bound (samples/predriver_paths.md, UNMET.md).
  The rule:
  - *Rule slews*: every fourth point of the corner's slew index, the first and the last among them
    (15 slews: points 1, 5, 9, 13 and 15).
  - *The family*: kit inv_1, nand2_1 (A; B = 1) and nor2_1 (A; B = 0) at fanouts 1, 2, 4 and 8, each
    the second of two like stages driven by its like (templates/edge_family.sp, "The family of real
    drivers" below), the ramp into the first searched until the edge's 20–80 % time is the slew within
    1 %; a member whose edge cannot reach the slew is not in the family there. inv_4 is left out (its
    edges are inv_1's: samples/edge_shapes.md) and so is buf_1 (a buffer restores its edge and reached
    few slews there).
  - *The sample of arcs*: inv_1 A→Y and nand3_2 A→Y (B = C = 1), at the index's first and middle load,
    with the tables' own load (`load_model`).
  - *The candidates*: every member that reached the slew, and the family's median shape (level by
    level the median of the members' times, each scaled to the slew, scaled again to it).
  - *The error* of a candidate against a member: (d_candidate − d_member) / max(|d_member|,
    tr_member), d the sample arc's delay driven by that edge (cell_fall for a rising input, cell_rise
    for a falling one), tr its output transition (as the held-out check judges a delay). A
    candidate's worst is its largest |error| over the members, arcs and loads.
  - *The declared edge* at a rule slew, for each edge direction, is the candidate with the least worst
    error (on a tie the first: members in family order, then the median). Between two rule slews its
    level times are linear in slew, which is how OpenSTA and the independent check read a
    `normalized_driver_waveform` between its rows, so the library's own rows and every off-grid slew
    carry one edge; below the first and above the last rule slew with a choice, that choice's edge
    scaled in time. A rule slew where no member reached has no choice (the fastest slews below 1.80 V:
    the members' own fastest edges are slower).
  `char/edge_rule.csv` holds, per corner, rule slew and edge, every candidate's worst error, the
  chosen one marked, and beside them (reported, never chosen) `inv_1_chain`, the chain edge above,
  whose tail is longer than every member's (samples/edge_shapes.md). A flagged member edge or sample
  point flags every edge of its corner, never a default. samples/edge_rule.md has the choices at
  1.80, 0.90, 0.60 and 0.45 V. The rule costs 12 edge-family decks and two sample decks per corner
  (at 1.80 V about 420 s of ngspice CPU for 15 slews, at 0.35 V about 180 s), which is why it is a
  choice of configuration and not run when the chain is declared.
- **The edge is kept** as the times at which the node completes 0.1, 1, 2, 5, 10, 20, …, 90, 95, 98,
  99 and 99.9 % of its swing (dense at the ends: the tail near the rail is what slows the next
  stage), written as levels 0 … 1 (a 0.1 % clip at either end), and replayed through the deck's
  PWL source at the cell's pin; delays are measured from the pin's own 50 % crossing, slews by the
  header's thresholds as always.
- **The library declares it**: `normalized_driver_waveform` groups `wudel_driver_rise` and
  `wudel_driver_fall` (index_1 the corner's slews, index_2 normalized voltage, values in the
  library's time unit) and `driver_waveform_rise` / `driver_waveform_fall` on every input pin; a
  comment in each group names the rule's choice at every rule slew and its worst delay error.
  OpenSTA reads them (its NLDM delay calculation still takes the slew alone; write_path_spice uses
  the waveform), and the path gates drive a path's input with exactly that edge.
- `input_waveform: ramp` measures with the ideal ramp (into the configured load) and declares the
  kit's `"ramp"` group. The shipped-corner comparison always runs the kit's index with ramps into
  capacitors (the kit's own tables: like with like, `char/shipped_compare.csv`, the gate); with driver
  edges or receiving gates on the grid, the grid's own values at the kit's points go beside it in
  `char/shipped_compare_<kind>.csv` (driver_capacitor, driver or ramp_gates).
- Off-grid runs (wudel verify) use the configuration's edge and load: in driver mode the edge the
  library declares, read at the off-grid slew as OpenSTA reads it (linear between rows: the rule's
  own edge there), and so does `wudel mc`; with `load_model: gates` the receivers' unit is measured by
  the same job as char's (the library's own grid), so it is the same value.

## Load model (load_model)

Liberty's index_2 is total_output_net_capacitance: a net of gate pins and a net that is mostly wire
with the same total. Below threshold a cell drives the two differently (the gates' Miller charge
comes late in the edge), so one table cannot be right for both; `load_model` says which one the
tables are measured into, in char, the off-grid runs and the independent check alike:

- `gates` (the default): kit inv_1 receivers scaled to the index (section above). Internal power
  holds the receivers' input charge, Miller charge included.
- `capacitor`: a lumped capacitor of the index value. Internal power holds no receiver's charge.

Every written library says which one it holds in a comment line after its first,
`/* load_model : gates -- ... */` (src/wudel/liberty/LoadModelNote.h), and a second line says
what its pin capacitances are (`/* pin_capacitance : delay_equivalent -- ... */`: rise_capacitance
and fall_capacitance delay-equivalent, `capacitance` their mean). The independent check reads the
load from that statement, not from the configuration (a library that states none is not checked:
its rows fail; the independent LVF check builds its copies' load from it too); `wudel verify`
refuses a library whose statement differs from the configuration's `load_model`. The Monte Carlo
samples (the NLDM decks with local mismatch) take the configuration's load like char.

**Paths.** The path gates (nets of gate pins) and a wire-dominated path, `chain_wire4`: the path
gates' four-cell chain with each internal net also carrying a capacitor of 4x the library
`capacitance` of the gate pins on it (set_load on the net in OpenSTA, sta/path_net.tcl with
`WUDEL_NET_LOADS`; the same capacitors in ngspice; src/wudel/verify/WirePath.h), at fanout 1, 2, 4
(verify times chain_wire4 at 2 and 4 since 0cc124c),
both input edges; worst |STA − SPICE| / SPICE per path and corner, by `wudel char` and `wudel verify`
at add0e76 on configs/ci.yaml's grids with its path cells (inv_1, nand3_2, nor4_1, buf_8) and each
`load_model` (the runs `bash bench/load_model_study.sh` makes; tt, 25 °C):

| path | corner | gates | capacitor |
|---|---|---|---|
| chain (gate nets) | 1.80 V | 3.4 % (fo1 fall) | 5.9 % (fo4 fall) |
| five inv_1 (gate nets) | 1.80 V | 6.7 % (fo4 rise) | 8.1 % (fo4 rise) |
| chain_wire4 (wire nets) | 1.80 V | 11.0 % (fo4 fall) | 2.5 % (fo4 rise) |
| chain (gate nets) | 0.35 V | 3.4 % (fo4 fall) | 9.8 % (fo4 fall) |
| five inv_1 (gate nets) | 0.35 V | 5.6 % (fo2 rise) | 8.0 % (fo4 rise) |
| chain_wire4 (wire nets) | 0.35 V | 21.2 % (fo4 fall) | 5.8 % (fo1 rise) |

On paths alone capacitor tables would be the default: their worst over both kinds of net, 9.8 %, is
within the path gate's 10 %, and the gates model's, 21.2 %, is twice it (gate tables time a wire net
slow: STA 21 % late on the wire chain at 0.35 V, its output slew 46 % long; capacitor tables time a
gate net fast by up to 9.8 %, the Miller charge a lumped capacitance leaves out). The default stays
`gates` because with capacitor tables the whole CI proof does not pass: `./build/wudel all --config
configs/ci.yaml --jobs 2` with `load_model: capacitor` at 374ef3d passed every check but one, the
independent Monte Carlo check of inv_1's LVF at 1.80 V, an accuracy gate: the late sigma of
rise_transition at 1.5 ns and 15.6 fF, 7.34 ps in the library against the check's 5.11 ps and an
interval up to 6.87 ps (library over check 1.13–1.44, median 1.33, for that statistic at all nine
points; 1.17 median, 0.96–1.26, with gate tables in the same proof at 6ccc373, where every check passes). Until that is understood the tables hold gates, the
wire-dominated chain is timed at fanout 2 and 4 and printed in `verify/paths.csv` (and by `wudel
verify`'s output) but is no gate, and both models' misses stand on UNMET.md (the path goal is 5 %).
Its four decks cost 37.8 s of ngspice CPU over both corners with gate tables (29.7 s with capacitor
tables) in the runs above (OUT/calls.csv, labels `paths ... chain_wire4_fo<F>`); fanout 1 is left out
of verify because its 0.35 V deck took 410 s with gate tables at add0e76 (its settling loop doubled
its window 7 times, to 0.81 s).

**Power.** OpenSTA adds switching power C·V² per cycle for the net's capacitance on top of the
table's internal power, C being, per net, the larger of its rise and fall sums of the pins'
rise_capacitance / fall_capacitance plus any set_load (checked on the installed OpenSTA: an inv_1
driving an inv_1, with rise_capacitance, fall_capacitance and capacitance made 10x in turn, moved
the switching power only for rise_capacitance, the larger; `capacitance` is not read when the other
two are written). tests/net_energy_test.cpp holds internal + C·V² per input cycle of a driving
inv_1 against its own supply energy in ngspice, by decks of its own (templates/verify/net_energy.sp,
sta/net_power.tcl), for a gate net (four inv_1, each into four inv_1) and a capacitor net (the
same C), at both CI corners (`ctest --test-dir build -R NetEnergy`, at 3a63538):

| library | net | 1.80 V | 0.35 V |
|---|---|---|---|
| capacitor (tests/cases/load_model/) | capacitor | −0.04 % | −0.01 % |
| capacitor | gates | −6.38 % | −15.19 % |
| gates (samples/, tests/cases/independent/) | gates | +0.05 % | +0.85 % |
| gates | capacitor | +6.83 % | +18.90 % |

Each library is within the test's 2 % on the kind of net its tables were measured into (asserted);
across kinds the miss is the receivers' charge beyond their delay-equivalent capacitance, which the
capacitor tables leave out and OpenSTA does not add (UNMET.md).

## The kit's shipped corners

The kit ships sky130_fd_sc_hd Liberty at sixteen corners (tt at 25 and 100 C, 1.80 V; ss at
100 C, 1.40 and 1.60 V and at −40 C, 1.28 … 1.76 V; ff at 100 C, 1.65 and 1.95 V and at −40 C,
1.56 … 1.95 V). A configuration names them with `corners:` or `shipped_corners: all`. The library
of a shipped corner is written with that file's own header (its operating_conditions, its
`define(clk_width, ...)` where ss has one); every other corner takes tt_025C_1v80's. The tables are
measured by one header's thresholds and slew derate, which is right because the sixteen agree on
them and on the units (tests/shipped_corners_test.cpp reads each). The floor search runs one deck
per cell and (process, temperature) on the VDDs the corners give that pair.
`JOBS=N bash bench/shipped_corners.sh` runs the first set at all sixteen (configs/shipped_corners.yaml,
ramp inputs on the kit's inv_1 index) and writes samples/report_shipped_corners.md: per corner the
worst cell's worst-arc median against the bound, per corner and cell the worst table, and the kit's
tables that fall with load where ours do not.

## Every combinational cell of sky130_fd_sc_hd (configs/hd_comb.yaml)

`cells: all_combinational` asks for every cell the kit's shipped tt_025C_1v80 library times without
state (345 of its 428 cells: 69 hold state, 14 have no timing), resolved by `wudel` from that library
(src/wudel/kit/ShippedCells.h) and the kit's netlist (src/wudel/logic/CellSupport.h): 313 are taken;
the 32 others (13 tristate cells, 11 with a KAPWR supply pin, 7 with a body on a supply of their own,
fah_1) are left out by name with their netlist's reason, never stopping the run for the rest, and
stand on UNMET.md. configs/hd_comb.yaml runs them at tt, 25 °C: 1.80 V on the kit's inv_1 7 × 7 index
(the shipped comparison then needs no interpolation for the cells on that index) and 0.60 and 0.35 V
on the same index scaled by the fanout-of-one delay. A cell whose shipped-corner median misses the
plain-netlist bound is withheld from every library (the char row above).
`JOBS=3 bash bench/hd_comb.sh` runs `wudel logic` on all of them, then `wudel char` in chunks of 20
cells (bench/hd_comb_chunks.py: each family's smallest cell first, one result cache), then `wudel char`
on the whole configuration from that cache; `FINAL_ONLY=1 bash bench/hd_comb.sh OUT` after a run
stopped early takes the finished chunks alone; `python3 bench/hd_comb_table.py OUT COMMAND COMMIT`
writes samples/report_hd_comb.md.

What it costs, measured at 7fbbf5d (16a50a1 with `cells: all_combinational`, before the NLDM decks'
settled-stretch step of 6599caa) on a machine shared with four other runs (load average 15–27 on 8
cores), 3 workers: `wudel logic` on all 313 cells, 231 s wall, 124 s of ngspice CPU (313 decks);
`wudel char` on the first two chunks (40 cells, 132 arcs: the smallest cell of each family from a2111o
to clkinvlp), 3841 + 1611 s wall, 3086 + 1564 s of ngspice CPU: NLDM 2784 s over 29,046 points
(0.096 s per point), the delay-equivalent pin capacitance 1810 s (122 decks, 15 s each, as much as 66 s
for a222oi_1 at 0.60 V: 0.65 of the NLDM decks' CPU on this 7 × 7 grid), floors, driver edges and fo4
decks 56 s; 58 s of ngspice CPU per cell and corner. The whole set by arithmetic from these, not a
run: NLDM 1106 arcs / 132 × 2784 s ≈ 23,300 s, pin capacitance 313 / 40 × 1810 s ≈ 14,200 s, the rest
≈ 600 s: about 38,000 s of ngspice CPU (10.6 CPU hours), about 5.3 h wall on 2 idle workers, 3.5 h on
3, 1.3 h on 8; at the loaded machine's pace of the two chunks (40 cells in 5452 s on 3 workers) about
12 h on 3.
samples/report_hd_comb.md states what the committed run covered.

The CI set (configs/ci.yaml) holds a clock buffer (clkbuf_1) beside the path cells. The delay cell
dlygate4sd3_1 was in it too until the limits merged: the clean-clone `.ci/run` at 9fa46bd withheld it
from the 0.35 V library ("pin X max_capacitance: A fall_transition: the table's row at the largest
slew gives no load for max_transition", char/left_out.txt), its held-out, independent and
energy-figure rows failed as not in the library, and it is out of the set (UNMET.md, "The CI set
with one cell of each kind"). The figures below are of the nine-cell set. Measured at 7fbbf5d on the shared machine with `./build/wudel all --config
configs/ci.yaml --out OUT --jobs 2`: the seven cells before, cold, 5777 s wall and 2978 s of ngspice
CPU; the two add 259 s of ngspice CPU (+8.7 %: dlygate4sd3_1 207 s, clkbuf_1 52 s, the decks that name
them, in a run warm from the seven's cache; the device sweeps and energy-figure decks of the new set,
60.5 s, take the place of the seven's own), about 2 minutes of wall on 2 idle cores; that nine-cell
run fails no check UNMET.md does not list (scripts/unmet_check.sh). Three kinds tried
beside them miss a gate and stay out (UNMET.md, "The CI set with one cell of each kind"): a2111oi_0's
off-grid runs (6.02 % at 1.80 V), mux2_1's shipped median (cell_fall 26.2 %) and ha_1's two outputs,
which the independent check and the energy figures do not take; with them the five would have added
1626 s (+55 %).

## Real pre-drivers in the path gates (the `paths_predriver` rows)

The path gates above drive a with the library's own declared edge, so by construction they cannot
see an error of that edge's shape: below threshold the receiving gate's delay follows its input's
tail, which the 20–80 % slew does not carry. `wudel verify` therefore times every path gate a second
time with a real pre-driver at a (templates/path_predriver.sp, src/wudel/verify/PreDriver.h): two
like stages of the path's first cell (inv_1), each node at the path's fanout (the second drives the
path's first cell and F − 1 more inv_1, the first drives the second and F − 1 more), only the first
on an ideal ramp. The ramp is searched (at most 16 transients per edge: the fastest ramp, growth ×4
to a bracket, Illinois regula falsi) until a's 20–80 % time is the path gate's input slew within
1 %; a pre-driver whose fastest edge is slower keeps that edge (`reached` 0). OpenSTA is given the
slews measured at a, rising and falling apart (sta/path_net.tcl, `WUDEL_SLEW_RISE` /
`WUDEL_SLEW_FALL`); the row's worst |error| is judged by the spec's path bound (10 %). Beside each,
the same cell at fanout 1 (the lightest: the slowest ramp for a slew) and at fanout 8 (the heaviest)
are timed and reported, not gated: report.md states, per corner, the gate's worst and the whole
family's, with where each lies. The deck's first window is four path delays of the declared-edge
run's ngspice (not OpenSTA's), so a planted fault in the tables reuses the clean run's pre-driver
results.

## Wires (the `wire_paths`, `wire_spef` and `wire_sdf` rows)

Wires are a domain of their own (src/wudel/wire/), as OpenSTA keeps parasitics apart from Liberty.
A wire is a layer, a width (the layer's default unless given), a length and an RC corner (min, nom,
max); configs/spec.yaml pairs the RC corners with Liberty processes as flows do (`wires.rc_corner`:
ff with min, tt with nom, ss with max). Its R and C per µm are read at run time from the kit's tech
LEF of that corner (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__<rc>.tlef, LayerRc.h):
R = RPERSQ / width, C = CPERSQDIST · width + 2 · EDGECAPACITANCE (both long edges; the ends left
out); no value of the kit is written in the project. In those files only RPERSQ differs between
the corners; the capacitance is the same in all three. The OpenRCX rules
(libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre), whose capacitance does differ by corner and
by the neighbour's spacing, are not read: no document of their columns' units is on this machine
(UNMET.md).

The wire is an N-segment π ladder (RcLadder.h): each segment R/N with C/2N at both ends. N is the
convergence count of the spec: N = 1, 2, 4, … until doubling N changes the wire's 50 % delay by
less than `wires.ladder_convergence` (0.2 %), that delay from an ideal step into the wire with no
load (the case where the ladder's coarseness shows most), integrated in C++; no N up to
`wires.ladder_max_segments` (256) reaching it is an error. The same ladder is written as ngspice
lines and as SPEF (`*DESIGN_FLOW "PIN_CAP NONE"`: the receivers' pins come from Liberty).

`wudel verify` times one wire path per corner (WirePathGate.h): a → buf_8 → 1 mm of met1 (the
spec's `wires.path_layer`, `wires.path_length_um`) → inv_1 → y → one inv_1. OpenSTA reads the
Verilog, our library of the corner and the SPEF of the paired RC corner (sta/wire_path.tcl), times
both input edges, writes the path's SDF (write_sdf) and reads it back (read_sdf) and times again;
ngspice runs the same cells with the same ladder between buf_8's X and inv_1's A
(templates/path_net.sp, the path gates' deck and input edge: the library's declared edge at inv_1's
between-index slew). Rows: `wire_paths_<corner>_<path>_fo1_worst_abs_rel_error` (the spec's path
bound, 10 %), and `wire_spef_<corner>_<path>_read_problems`, `wire_sdf_<corner>_<path>_write_problems`,
`wire_sdf_<corner>_<path>_read_problems` (every Warning or Error line of that step; a step OpenSTA
never reached counts 1). `verify/wire_paths.csv` holds every figure, the SDF's arrival beside the
SPEF's. Measured (`./build/wudel char --config configs/ci.yaml --out OUT --jobs 2 && ./build/wudel
wires --config configs/ci.yaml --out OUT --jobs 2` at 254e06f): the ladder has 8 segments; the path
within −0.9 % / −0.1 % of ngspice at 1.80 V (rising / falling input), +2.8 % / −1.2 % at 0.35 V; no
problem line in any OpenSTA step; the check adds 2 ngspice decks (1.6 s of ngspice CPU, 2 s wall
with 2 workers) and two OpenSTA runs to `wudel verify`. The driver is buf_8, not inv_1: inv_1 into
the same wire misses by −15.3 % at 0.35 V (UNMET.md, "inv_1 as the wire path's driver"). `wudel wires --config C --out DIR` runs this check alone
(`verify/wires_summary.csv`).

## The family of real drivers (`wudel edges`)

`wudel edges` (a study, not part of `wudel all`; bench/edge_shapes.sh) measures, per corner with a
library, the edges of kit cells inv_1, inv_4, buf_1, nand2_1 (A; B = 1) and nor2_1 (A; B = 0) at
fanouts 1, 2, 4 and 8, each driven by an edge of its own kind (templates/edge_family.sp: two like
stages, each node loaded by the fanout's inputs of the same cell, the ramp into the first searched to
every fourth slew of the corner's inv_1 index, its first and last among them), and the library's declared edge at the same slews.
Each edge's shape is the time from 1 to 20 %, from 80 to 99 % and from 99 to 99.9 % of its swing
(between the node's own DC levels) over its 20–80 % time: `edges/shapes.csv`; samples/edge_shapes.md
holds the spread per VDD with its command and commit.

## Off-grid points (the `heldout` rows)

`wudel verify` runs each arc directly at off-grid slews and loads, at every corner (the kit's shipped
ones too: the shipped-corner comparison looks our tables up at the kit's index points only), and
holds the library's interpolated value to 5 % of that run (`verify/heldout.csv`; rows
`heldout_<corner>_<cell>_worst_abs_rel_error`; the report's "Held-out points" section). The points
follow a fixed rule on each arc's own index in the written library (src/wudel/verify/HeldOutRule.h),
never a draw:

- with S slews and L loads (s = S − 1 slew intervals, l = L − 1 load intervals, n = max(s, l)), for
  k = 0 … n − 1 the slew interval is i = ⌊k·s/n⌋ and the load interval j = ⌊k·l/n⌋; one point sits
  in intervals (i, j) (the diagonal), one in (i, l − 1 − j) (the anti-diagonal);
- each at the geometric midpoint of its intervals, √(x_i·x_i+1) in slew and in load;
- so every slew interval and every load interval is visited on each diagonal, and the last
  interval of each axis is judged with both the first and the last interval of the other (the four
  corner cells of the grid); a cell both diagonals reach is run once.

In driver mode the same points run a second time with a member of the family of real drivers in
place of the declared edge (src/wudel/verify/HeldOutMember.h): each direct run is driven by the
member's own edge at the point's slew (templates/edge_family.sp, scaled in time to the slew exactly;
a point whose slew the member's rising or falling edge cannot reach is left out), against the same
lookups. The member is inv_1 at fanout 4 with the chain edge declared (the chain's own cell and
fanout, its loads' outputs open), and with the rule's edge the member the rule never chose at that
corner whose worst delay error as a candidate is the largest. Its worst per cell is printed beside
the declared edge's and goes to report.md ("Held-out points with a family member's edge") and
`verify/heldout_member.csv`: reported, not gated; a member run that cannot run, or runs beside a
declared-edge run that measured nothing, fails its row `heldout_member_<corner>_not_run`.
Measured by `./build/wudel all --config configs/ci.yaml --jobs 2` at b327725 (this branch before its
rebase onto 6645b90; the chain declared), worst |error| per cell, declared edge against inv_1_fo4
(288 direct points per corner left out, the member's edge not reaching the fastest slews): at 1.80 V
2.45–4.61 % against 30.9–78.7 %, at 0.35 V 1.29–2.29 % against 91.7–128 %. The member's largest
errors are output transitions at slow inputs and light loads (buf_8's rise_transition at 0.35 V,
529 µs, 1.0 fF: 17.0 µs direct against the table's 38.9 µs); its delays are off by up to 78.7 % at 1.80 V (xor2_1 B→X cell_rise, 1.22 ns, 0.64 fF: 50.2 ps direct, 92.6 ps table, judged against its 54.0 ps transition) and 91.8 % at 0.35 V (a21oi_2 B1→Y cell_fall, 687 µs, 0.16 pF: 320 µs direct, 613 µs table): at equal
20–80 % slew the chain's edge and this member's differ most in the tail, and the tables carry the
chain's. It added 151 s of ngspice CPU to that run (edge-family decks 77 s, held-out decks 74 s),
about 100 s of its 3004 s wall on a shared machine; the off-grid runs no longer capture edges of
their own (the library's are read), 28 s less.

On the CI grid (15 slews × 17 loads) that is 32 points per arc. Each arc's points run in one block
of its cell's deck, each slew with its own load only (a paired request, NldmCharacteriser.h).

The error of a point is (table − direct) / reference (`verify/heldout.csv`, columns `reference_ns`
and `rel_error`): the reference of a transition is its direct value; that of a delay (cell_rise,
cell_fall) the larger of |direct delay| and the direct output transition of the same edge at the
same point, as the independent check judges delays. A slow input into a light load crosses the
output's threshold around the input's own, where the delay is near zero or negative (1.80 V, 1.22 ns
into 0.64 fF: nand2_1's cell_fall −4.8 ps, 40 % off as a ratio to itself, 1.5 % of its 131 ps transition;
`wudel verify` on configs/ci.yaml at 93cad42), and a ratio to it says nothing of the timing.

The tables never saw these points, but they are not held out from every choice: the
configurations' grids were chosen from direct-run misses (the comments in configs/ci.yaml), so the
check judges interpolation on a grid picked to meet such runs. configs/first_set.yaml keeps the
13 × 13 grid its committed report was measured on (UNMET.md).
- The Monte Carlo decks (LVF) are the NLDM decks of their corner, with the same load (load_model):
  a capacitor, or the same receiving gates, which are nominal devices in every section (templates/receiver_load.inc wraps them in a subckt
  whose parameter MC_MM_SWITCH=0 shadows the section's), since a receiver scaled by m carries one
  mismatch draw for all m copies (the kit's mismatch term does not see `m`), which would put the
  load's variation into the cell's sigma (`ctest --test-dir build -R McDeck.ReceiversStayNominal`).

`bash bench/input_waveform_cost.sh` measures, in one run, the ngspice CPU per table point of the
NLDM decks in both modes and of the capture decks.

## The delay-law comparison (`wudel device`, `wudel compare`)

How well the square law, the alpha-power law and the thesis's subthreshold model (the thesis,
Subthreshold Circuit Design and Optimization, sections 5.2, 5.3 and 5.6) track sky130 cell chains
from 1.8 V into subthreshold, each law judged on what it claims and beside a floor that no law of
the current can pass.

- **One threshold.** Every region of the study (device/fits.csv's rows, the compare VDD regions,
  the playback's, report.md) is bounded by one Vth per device: the constant-current threshold
  (100 nA × W/L) on the device's Vgs = Vds sweep, `vth_v` in device/params.csv (src/wudel/device/BiasRegion.h):
  sub below it, near up to 0.2 V above it, super above that. Why this one: a switching stage's
  device starts its edge with VDD on gate and drain, so the threshold that says whether a chain
  at VDD runs in weak or strong inversion is the one on that bias line; the constant-current
  criterion reads it off the measured current, with no tangent drawn and no law assumed (max gm
  extrapolates a strong-inversion tangent at Vds = 0.05 V, a bias no stage has). tt, 25 °C:
  nfet_01v8 0.638 V, pfet_01v8_hvt 0.817 V (max gm at 0.05 V: 0.739, 0.863 V, reported beside it,
  as are the constant-current values at 0.05 and 1.8 V). The Vth shifts of the PVT study are
  measured with the same definition.
- **Each law fitted on the data it describes** (device/fits.csv: a `fit` row per law with its
  window in words, its point count and the RMS of the residual it minimised): the square law and the
  alpha-power law's Id0, α and Vth on saturation on-currents, Id at Vgs = Vds in the super region
  (then the alpha-power law's VD0 alone on the Id-Vds curves at gate biases in that region, row
  `fit_vd0`); the subthreshold law on Vgs below Vth at every drain bias from 0.1 V up to Vth (the
  Id-Vgs curves at 0.1, 0.2, 0.3, 0.45, 0.6 V and the Vgs = Vds sweep), above the leakage floor,
  100 × the current at Vgs = 0 (a few pA: the chains' lowest VDDs run there; the earlier floor,
  10⁻⁴ × the criterion current, 43–67 pA, cut the sub-region chains' own biases off the fit). The
  sub, near and super rows judge each law on the Vgs = Vds sweep, the bias the delay formulas take.
- **The models** (errors/summary.csv, model column): `shockley`, `alpha_power` (delay ∝ V/(V − Vth)^α),
  `subthreshold` (delay ∝ V / Isub(V, V)); `subthreshold_thesis`, the thesis's eq. 5.6 as written
  (delay ∝ exp(−λV/(2mVT)): its step from eq. 5.4 to eq. 5.5 holds the current It = μCox W/L (m−1)
  VT² exp((VGS − Vth)/(m VT)) constant though VGS = VDD); `thesis_restored`, eq. 5.4 with that
  dependence kept (our restoration, not the thesis's equation; no thesis figure belongs to it);
  `oracle` and `oracle_sub`, no law: delay ∝ C·V / Id(V, V) with the edge's device's own simulated
  current (the Vgs = Vds sweep), the floor any law of the current can reach. The thesis's own figures
  are quoted beside ours in report.md and errors/thesis.md, never used as pass marks.
- **Calibrated once, inside the law's region**: each model per chain and edge at the grid VDD
  nearest its reference, the square and alpha-power laws and `oracle` at 1.80 V (super), the
  subthreshold laws and `oracle_sub` at 0.30 V (sub); a reference that falls outside the law's own
  region calibrates nothing (each point says why). Every other VDD is predicted; report.md lists
  the calibration points.
- **Errors**: per point |rel_error| and |ln(predicted/measured)| (errors/points.csv `abs_log_error`:
  ×2 and ÷2 alike, 0.69); per model, edge and region the count of predicted points, the `undefined`
  points where the model has no value (the square and alpha-power laws at or below their Vth), left
  out of every statistic, median, mean and worst |rel_error|, worst factor, median and worst |ln|.
- **Plots**: `errors/delay_vdd_<chain>_<edge>.png`, measured delay and every prediction against VDD
  per chain and edge (scripts/plot_delay_vdd.py), linked from report.md.

On the CI sample (configs/ci.yaml, tt, 25 °C, nominal, 12 chains; median |rel_error|, in brackets
median |ln|, and the points without a value, left out), printed by `python3 scripts/compare_medians.py
BEFORE/errors/summary.csv OUT/errors/summary.csv` after `./build/wudel all --config configs/ci.yaml
--out OUT --jobs 2` at 5888f22 (before this branch's rebase onto 85a41f4; `wudel device` and `wudel
compare` at 09864cc write the same files); "before" is `wudel device` and `wudel compare` of abf4cc5 (whose
summary already left points without a value out of its medians) on the same 12-VDD grid, its
regions by the max-gm Vth, so a region's points differ where the two thresholds do (on its own
11-VDD grid abf4cc5 gave subthreshold fall / rise sub 11.2 % / 109 %):

| model | edge | super before → after | near before → after | sub before → after |
|---|---|---|---|---|
| oracle | fall | – → 61.6 % (0.957) | – → 85 % (1.89) | – → 70.3 % (1.21) |
| oracle | rise | – → 6.05 % (0.0609) | – → 20 % (0.183) | – → 31.2 % (0.271) |
| oracle_sub | fall | – → 57.4 % (0.546) | – → 54.3 % (0.782) | – → 13.5 % (0.145) |
| oracle_sub | rise | – → 27.6 % (0.323) | – → 17.4 % (0.191) | – → 7.79 % (0.0811) |
| shockley | fall | 45.2 % → 51.9 % (0.731) | 85.8 % → 88.5 % (2.16) | 82.4 %, undef. 36 → 483 % (1.76), undef. 36 |
| shockley | rise | 9.59 % → 16.3 % (0.151) | 14 % → 17.3 % (0.163) | 18.7 %, undef. 60 → 408 % (1.62), undef. 60 |
| alpha_power | fall | 47.8 % → 61.2 % (0.947) | 84.4 % → 75.5 % (1.41), undef. 12 | 84 %, undef. 48 → – (undef. 48) |
| alpha_power | rise | 6.67 % → 7.01 % (0.0678) | 13 % → 35.3 % (0.302), undef. 12 | 258 %, undef. 72 → – (undef. 72) |
| subthreshold | fall | 100 % → 99.9 % (7.92) | 92.5 % → 88.8 % (2.28) | 24.8 % → 6.22 % (0.0637) |
| subthreshold | rise | 99.9 % → 100 % (10.1) | 51.4 % → 86.8 % (2.02) | 158 % → 40.7 % (0.522) |
| subthreshold_thesis | fall | 4.4e7 % → 2.7e7 % (12.4) | 2.2e6 % → 9e5 % (8.95) | 3.4e4 % → 3.5e3 % (3.59) |
| subthreshold_thesis | rise | 7e7 % → 7e7 % (13.5) | 1.4e7 % → 1.2e7 % (11.7) | 2.6e5 % → 1e5 % (6.94) |
| thesis_restored | fall | – → 99.7 % (7.07) | – → 82.4 % (1.8) | – → 11 % (0.104) |
| thesis_restored | rise | – → 99.7 % (5.79) | – → 69.7 % (0.529) | – → 321 % (1.44) |

What the numbers say, in physics:

- **Falling outputs follow the pull-up, not the nfet.** tPHL × Ip(V, V)/V of pfet_01v8_hvt stays
  within a factor 1.44 from 1.80 to 0.30 V on the inv_1 chain (within 4 % from 1.80 to 0.45 V),
  while tPHL × In(V, V)/V of the nfet that discharges the node spans 6.8×: the nfet is 2–14× stronger
  than the pfet_01v8_hvt that makes the stage's rising input, so the input's ramp, not the nfet's
  discharge, sets the 50 %–50 % delay. No law of the nfet's current follows it, not even the nfet's
  own simulated current (`oracle` fall 62–85 %): the formulas assume a step input.
- **pfet_01v8_hvt leaves weak inversion about 0.4 V below its threshold.** d ln Id/dV on its
  Vgs = Vds sweep is 30 /V at 0.25–0.35 V, 27 /V at 0.45 V, 20 /V at 0.60 V and 16 /V at 0.75 V,
  all below Vth = 0.817 V; one exponential fitted over its sub region runs at (1 + η)/(n VT) =
  23.5 /V, so the subthreshold law misses the rising chain by a median 41 % (oracle_sub: 7.8 %).
  The nfet stays exponential (29–27 /V) up to 0.45 V, and the law tracks the falling chain's sub
  region within 6.2 %.
- **The square and alpha-power laws have no subthreshold.** Below their fitted Vth they carry no
  current (undefined), and just above it (V − Vth)^α → 0 sends the delay to infinity: the square
  law's Vth on Vgs = Vds is 0.595 V for the nfet, 5 mV under the 0.60 V point (483 %).
- **The thesis's eq. 5.4 has no DIBL in its exponent and takes m from the swing** (2.10 for
  pfet_01v8_hvt, extracted at Vds = 0.05 V between 0.67 and 67 nA, already in its bend): its slope
  1/(m VT) is 18.6 /V against the device's 30 /V at 0.30–0.45 V, so `thesis_restored` misses the
  rising chain by 321 % in sub; on the nfet (m 1.52, 25.6 /V against 29 /V) by 11 %. Eq. 5.6 as
  written predicts a delay that hardly changes with VDD (λ/(2mVT) is 0.68–0.70 /V against the
  chains' 20–30 /V): 3.5 × 10³ % (fall) and 10⁵ % (rise) off in sub.

## Device laws played back in ngspice (the `playback` rows)

The square law, the alpha-power law and the subthreshold law that `wudel device` fits are read by no
tool; `wudel compare` judges them as formulas (a stage's delay as VDD / Id(VDD)), and plays each back
in ngspice as a circuit element, so that a wrong sign, a unit slip or a parameter that works in the
delay ratio but not in a circuit shows:

- **The devices** (templates/playback/shockley.inc, alpha_power.inc, subthreshold.inc): a
  subcircuit `law_<law> d g s` holding one B source between drain and source whose current is the
  law's Id(Vgs, Vds) with the fitted parameters (the thesis, Subthreshold Circuit Design and
  Optimization, sections 5.2.1, 5.2.2 and 5.6), `pol=1` for an nfet and `-1` for a pfet, symmetric
  in drain and source (the kit's cells write them in either order). The square law carries its own
  linear branch below Vds = Vgs − Vth; the square and alpha-power laws, which have no current below
  Vth, carry a leak of 1e-15 S (the decks' gmin) so that no node floats; the subthreshold law takes
  VT = kT/q from the circuit's temperature in kelvin, its (1 − exp(−Vds/VT)) factor (the fit left
  out Vds < 0.1 V, where the factor is below 0.98; without it the device drives a node past its
  rail), and an exponential that runs on straight past an argument of 40 (limexp: a Newton trial
  step far past the rails overflowed to inf, and a chain at 0.80 V settled on a node at −491 V).
  templates/playback/law_iv.sp runs one device at listed biases with `ngspice -b`.
- **The devices at the transistors' biases** (`errors/playback_iv.csv`): each law's device, as an
  nfet and as its pfet mirror, at the Id-Vgs points (Vds = VDD) of the sweep of each inv_1 device,
  in the regions of its Vgs against the device's one threshold, against the current the law states,
  and the kit transistor's current beside both.
- **The chain** (`errors/playback.csv`): the thesis's workload, the five-stage inv_1 chain of
  templates/chain.sp over the compare VDD grid, with one network played by the law (the nfets for
  the falling output, the pfets for the rising one; the other network keeps the kit's transistors,
  so the played-back edge differs from the kit's by the law alone, as each edge's formula takes that
  edge's device alone). The law's devices carry current only: the replaced transistors'
  capacitances are not in the played cell. The square and alpha-power laws play where their formula
  has a value (VDD above the law's Vth), the subthreshold law in the sub and near regions (above them
  its current at 1.80 V is of amperes). Each played-back delay is calibrated as the formula is, at the
  grid VDD nearest the law's reference (1.80 V, 0.30 V): played-back prediction = kit(Vref) ×
  played(V) / played(Vref); error = (prediction − kit) / kit, beside the formula's on the same kit delay.
- **The gate** (`wudel verify`, src/wudel/verify/PlaybackGate.h, bounds in configs/spec.yaml's
  `playback`; `verify/playback.csv` holds every judged point): per law, edge and VDD region, the
  played-back and the formula's predicted delays within a factor of 1 + `delay_factor` (0.25: the
  factor the law's own drain-bias dependence opens between its one-bias formula and a step-driven
  stage, at most 0.205 on the CI grid with the earlier fits, the subthreshold law's DIBL term; with
  the law fitted on its own region that term opens 0.275 and 0.304 (configs/spec.yaml), and the
  bound stays), the two errors of one sign
  where both reach `sign_floor` (5 %), and a value in both or neither
  (`playback_<law>_<edge>_<region>_worst_delay_factor`, `_sign_disagreements`,
  `_points_without_value`); per law, device and region the device's current within
  `current_factor` (1e-3) of its law's (`playback_<law>_<device>_iv_<region>_worst_current_factor`).
  A law and edge with no judged point, or a missing or garbled file, is a failing row. The report's
  section "Device laws played back in ngspice" gives per law, edge and region the formula's and the
  played-back median |error| and the histograms `errors/hist_playback_<law>.png`
  (samples/playback_ci.md). On the CI set the playback is 12 decks, 9.9 s of ngspice CPU (the six
  chain decks 9.5 s; OUT/calls.csv, labels `playback`, `./build/wudel all --config configs/ci.yaml` at 9456abb).

## Limits, footprints and state-dependent power (what a flow reads besides the tables)

A placement or resizing flow reads more of a library than its delay tables. What each written
library states, and by which rule (configs/spec.yaml, section `limits`):

- **max_transition**, on every input pin and every output pin, and the header's
  **default_max_transition**: the corner's largest index slew (with `index_scaling: delay`, the
  configured largest slew times the corner's fo4 ratio; at the reference 1.80 V, tt, 1.5 ns, the
  kit's own default). An output may hand on no slower edge than any input accepts.
- **max_capacitance**, per output pin: the load at which the pin's slowest output transition, over
  its arcs and both output edges with the largest index slew at the input, reaches max_transition
  (src/wudel/char/OutputLimits.h). It is measured, not extrapolated: each (arc, output edge) starts
  from its own table row at the largest slew (interpolated where the row crosses max_transition,
  else extrapolated from its last two loads), then its arc's NLDM deck runs at that one load (the
  tables' own input edge and load model: the `load_model` the library states) and the load moves by
  the secant through its two latest points until the measured transition is within the spec's
  `max_capacitance_search_tolerance` (0.5 %) of max_transition, at most
  `max_capacitance_search_passes` (4) passes. The pin's limit is the least of its arcs' and edges'
  loads; one that does not converge leaves the pin without a limit, flagged in a comment (and the
  cell out of the merged library, as any flagged entry). Every step is in `char/limits.csv`.
- **cell_footprint**: the cell's function family, the same for every drive strength of one
  function, as the header's `in_place_swap_mode : match_footprint` asks: the cell's name less its
  drive-strength suffix (sky130_fd_sc_hd__a21oi_2 → sky130_fd_sc_hd__a21oi; liberty/CellFootprint.h).
  The writer refuses a library in which one footprint holds cells of different functions. The kit
  groups a few families further (bufbuf, clkdlybuf4s*, dlygate4sd* under buf; bufinv, clkinvlp under
  inv); none is in the first set, whose footprints are the kit's (`ctest --test-dir build -R
  CellFootprint`).
- **when on internal_power** where the related pin is non-unate in the function (xor2_1, mux2i_4's
  S, fa_1): one group per sense, each with the `when` of the states its sense holds in (xor2_1 A:
  `!B` for the rising output, `B` for the falling), so that OpenSTA takes each state's power from
  the group measured in it. Input-pin internal power and related_pg_pin are not written (UNMET.md;
  the kit's header names no related_pg_pin).

What the CI set's rule gives, beside the kit's shipped tt_025C_1v80 values (read as the reference,
never written; `wudel all --config configs/ci.yaml --jobs 2` at c5232f9 (this branch before its rebase onto 6212c0f), `char/limits.csv` and
`verify/limits.csv`):

| cell | ours 1.80 V (pF) | ours 0.35 V (pF) | kit 1.80 V max_capacitance (pF) | set by (ours) |
|---|---|---|---|---|
| inv_1 | 0.1127 | 0.0551 | 0.1813 | A, rising output |
| nand2_1 | 0.1120 | 0.0546 | 0.1666 | B, rising |
| nand3_2 | 0.1774 | 0.1082 | 0.2600 | A falling (1.80 V), C rising (0.35 V) |
| xor2_1 | 0.0572 | 0.0242 | 0.0769 | A, rising |
| a21oi_2 | 0.1114 | 0.0474 | 0.1282 | B1, rising |
| buf_8 | 0.9680 | 0.4520 | 5.0000 | A, rising |
| nor4_1 | 0.0269 | 0.0105 | 0.0366 | D, rising |

The kit's max_capacitance is the largest load of each cell's own index, and for most cells that is
where its rising transition at the largest slew reaches 1.5 ns (inv_1 1.498 ns at 0.1813 pF): the
same rule. Ours come out lower where our tables are slower than the kit's: they are measured with a
real driver's edge into real receiving gates (`input_waveform: driver`, `load_model: gates`),
whose late Miller charge and slow tail lengthen the output edge. buf_8 and buf_16 are the kit's
exceptions: indexes to 5 pF and 5 ns, max_capacitance 5 pF with a 7.65 ns output transition there;
in the kit's own buf_8 table the rising transition at 1.5 ns input reaches 1.5 ns at 0.964 pF, 5.3×
its inv_1's 0.1815 pF by the same reading. buf_8's limit over inv_1's is a gate
(`limits_<corner>_max_capacitance_buf_8_over_inv_1`, at least the spec's 10): by this rule it is 8.59
at 1.80 V and 8.21 at 0.35 V, and stands on UNMET.md.

What it costs on the CI set (`wudel all --config configs/ci.yaml --jobs 2` at c5232f9 on this
shared machine): the search 34 decks, 48 s of ngspice CPU, 38 s of wall after the tables
(OUT/calls.csv, labels `limits ...`), 2 to 4 passes per edge; the independent check's runs at the
limits about 3 s of CPU in its arc decks (43.7 s against 40.6 s with the limits stripped from the
libraries, measured on this branch before its rebase onto the merged-finger netlists); OpenROAD's
repair_design about 1 s per corner. On extracted netlists with ramp inputs
(configs/ci_extracted.yaml, `wudel char` at c5232f9) the limits come out 16–22 % higher (inv_1
0.1378 pF, buf_8 1.1286 pF: 8.19×).

The tables' load axis is still the corner's one grid for every cell (inv_1's shipped index and its
midpoints): past a cell's last load (buf_8: 0.18 pF against its 0.97 pF limit) STA extrapolates its
tables; inside it (nor4_1: a limit of 0.027 pF on a grid to 0.18 pF) the grid spends points on loads
the cell may not drive (UNMET.md, the per-cell load index).

The resizer reads them: `wudel mult` runs OpenROAD's `repair_design` (sta/repair_design.tcl, the
kit's technology LEF of the corner's RC rule and its cell LEF) on the 16×16 multiplier mapped onto
each corner's merged library. OpenROAD repairs in silence when a library writes no limits (checked
on the kit's library with its limits stripped: `ctest --test-dir build -R RepairDesign`), so the row
`openroad_repair_design_<corner>_mult16_limit_problems` counts its warnings that speak of a limit,
each limit OpenROAD does not find (its max slew and max capacitance limits at the pin of least
slack, infinite when no pin has one), and a run that does not finish; bound 0. The log is
`mult/<corner>_mult16_repair_design.log`. On the CI set (`wudel all --config configs/ci.yaml
--jobs 2` at c5232f9) both corners' rows are 0; at 1.80 V nothing needed repair, at 0.35 V 30 nets
keep a max_slew and a max_capacitance violation after it (resized 0, buffers 0): xor2_1 outputs
(limit 0.0242 pF) driving the multiplier's output ports under the script's output load (0.0254 pF,
the middle of the corner's inv_1 grid), nets `repair_design` leaves to the ports' own buffering.

The independent check judges all four (section below): max_capacitance by a run of its own at the
written limits, max_transition by its rule, cell_footprint against the cells' measured truth
tables, and each internal_power group by the vector its `when` holds in. On the CI set (same run)
the slowest transition of its runs at each written max_capacitance is within 0.34 % of
max_transition (xor2_1 at 1.80 V; the others within 0.21 %; bound 3 %), every footprint and `when`
row is 0, and xor2_1's rise_power and fall_power, each taken from the group whose `when` holds,
are within 0.95 % of its runs.

## The independent check (the `independent` rows)

`wudel verify` holds every timing, power, capacitance and leakage entry of each configured cell at
each corner against runs of decks of its own (templates/verify/, src/wudel/verify/independent/),
which share no deck and no measuring code with the characteriser (src/wudel/char/, arc_nldm.sp,
arc_block.inc): a mistake there cannot hide by being measured the same way twice. The library is
read for what it declares and nothing else; timing values come from OpenSTA's own lookup
(sta/independent_dcalc.tcl: report_dcalc of a one-instance netlist at each point), internal power
from a bilinear lookup of the verify domain's own. Rows
`independent_<corner>_<cell>_<entry>_worst_abs_rel_error` per entry type, bounds in
src/wudel/verify/independent/Tolerances.h; detail in `verify/independent.csv`.

- **Arcs and vectors** from the library's `function`: every assignment of the other inputs under
  which the related pin switches the output, per sense. A timing group without `when` stands for all
  of them and is held against the slowest; a group no vector sensitises (a swapped sense, a wrong
  function) and an arc the library lacks are failing counts.
- **Points**: six per arc, between index points (log slew and log load, at shares other than ½ of
  a grid cell: the four corner cells and two inside), both input edges.
- **The edge**: the library's `normalized_driver_waveform` for the pin, rows either side of the
  slew interpolated linearly in slew, the time axis scaled to the exact slew, replayed as a PWL.
- **The load**: what the library states its load index holds (its `/* load_model : ... */` line,
  never the configuration). `capacitor`: a capacitor of C on the output. `gates`: inv_1 pins: a load C is C / (inv_1 A's
  written rise_capacitance, or fall_capacitance for a falling output) kit inv_1, each driving four
  inv_1. One such receiver sees a copy of the output (a VCVS) on its own supply, and a CCCS draws its
  input current times that count from the output: exactly that many receivers, set per run by
  `alter @flc[gain]`. The unit is the library's own statement (STA loads k inv_1 pins with k × that
  value), and the pin-capacitance rows check that statement independently.
- **Delay and transition**: `.meas` from the input's threshold crossing to the output's last
  crossing of its threshold; transition between the slew thresholds over the derate. A delay's
  error is of the larger of the delay and the output transition (a slow input into a light load
  has a delay near zero or below it).
- **Internal power**: the supply charge over the window the library states for it (from the input
  edge's start to four times the output's time to come within 1 % of VDD of its new level, at least
  twice the input edge; the energy of a series stack is not settled by then, so the window is part
  of the figure's definition), less the DC leakage of the
  state before the output's threshold crossing and of the state after it, less ½ C VDD²; error
  over the larger of the run's value and ½ C VDD²; the sign judged where the run is at least a
  tenth of ½ C VDD².
- **Pin capacitance**, delay-equivalent: a kit inv_1 driven by the library's declared edge at the
  middle of its slew index drives four copies of the cell on the pin (the other inputs
  sensitising, each output into four inv_1); a twin driver drives a capacitor that a secant search
  (six transients) moves until the twin's delay is the real one's within 0.2 %; a quarter of it
  is one pin. `capacitance` against the mean of the two.
- **Leakage**: every input state an operating point of the cell on its own supply; `when` against
  the state(s) it holds in, `cell_leakage_power` against the mean over states.

- **function and timing_sense** from the cell's own DC truth table (the leakage states' output
  levels): each state against the written function, and the senses the table implies against the
  timing groups'. **max_transition** on every timed pin and the header's default_max_transition
  against their rule (the largest slew of the cell's tables). **max_capacitance** by runs of its own
  in the arc deck: every arc, sensitising vector and input edge with the input pin's max_transition
  as its slew (the declared edge) into the output's max_capacitance (the stated load model); the
  slowest output transition there against the output's max_transition, within the spec's
  `max_capacitance_transition_rel_error` (3 %): a limit ×2 or ½, or a faster edge's load written for
  the slower's, moves it by tens of percent (`independent_<corner>_<cell>_max_capacitance_worst_abs_rel_error`;
  a timed pin without its limits: `_limits_not_written`). **cell_footprint** against its rule (the
  name less its drive strength) and against the cells: two cells of one footprint must have the
  same pins and the same measured truth table (`independent_<corner>_cell_footprint_*`, and the
  same footprint at every corner: `independent_cell_footprint_corner_differences`; detail in
  `verify/footprints.csv`). **internal_power `when`**: each run's power is taken from the group
  whose `when` holds in the run's vector, and every sensitising vector must be held by exactly one
  group of its pin (`_internal_power_when_differences`).
- **LVF** (inv_1, at each Monte Carlo corner; `independent_lvf_<corner>_inv_1_<statistic>_outside_ci`,
  `verify/independent_lvf.csv`): 400 samples in twenty decks of 20 copies of the cell
  (templates/verify/lvf_check.sp: the kit draws its local mismatch per device instance when the
  netlist is read, so each copy is a chip instance of its own; seeds 7919 + 104729 k, none of the
  Monte Carlo's 1 … 100; small decks because a transient's cost grows faster than its copies:
  with receivers 50 copies took 3.6 s of CPU a run and 200 took 40 s), each copy driven by the
  declared edge into the load the library states its index holds (a capacitor per copy, or a kit
  inv_1 receiver loaded by four inv_1, scaled to load / inv_1 A's written rise or fall capacitance,
  nominal devices as in the tables' decks) at every point of the LVF groups of the written `lib/<corner>.lib`, beside a nominal deck
  (section tt). Each statistic as the library defines it (section "LVF" below: early/late sigma
  from Harrell–Davis quantiles at 5 / 50 / 95 %, the sample standard deviation, the mean less the
  nominal, the adjusted Fisher–Pearson skewness). A library value passes when it lies within
  k·√(se_run² + se_library²) of the run's value: se_run the bootstrap standard error of the run's
  400 samples, se_library that of a 100-sample estimate (resamples of the library's sample count,
  configs' monte_carlo.samples, drawn from the run's samples: what the library's own sampling
  spread is, estimated without anything the library states), k = Φ⁻¹(1 − 0.025/m) for the m
  points and quantities of the row (Bonferroni: a correct library fails a row with probability 5 %
  at most). The 400-sample run's own interval alone is no judge of a 100-sample estimate: correct
  libraries fall outside it far more often than 5 % (`ctest --test-dir build -R
  IndependentLvf.TheLibrarysOwnSpread`), which is why every point of inv_1 "missed" before.
  What the check resolves is what 100 samples know: a factor 2 or ½ on a sigma, early and late
  swapped, a min written for a max, the skewness's sign (`ctest --test-dir build -R
  IndependentLvf`), not a few percent.

One arc deck and one statics deck per cell and corner, and 21 LVF decks per Monte Carlo corner.
Their ngspice CPU on configs/ci.yaml, both corners together (OUT/calls.csv, labels `independent
...`, as run at 998e285 on this 8-core machine beside other jobs): arcs 22 s, statics 89 s; the
LVF decks, since they load their copies with receivers, 608 s (`./build/wudel all --config
configs/ci.yaml --jobs 2` at 4858933; 165 s at 998e285 with capacitors in two decks of 200).
tests/independent_test.cpp plants a factor of 2, a rise/fall swap, a swapped sense and a min written
for a max into copies of the written inv_1 libraries (samples/, tests/cases/independent/) and shows
each entry type's row fail (function, limits and LVF too: LVF on made-up lognormal samples), and
runs the decks on inv_1 at 0.35 V against the sample library.

## LVF (wudel mc) and what OpenSTA makes of it

- **The samples.** Each Monte Carlo sample of a cell at a corner is the cell's NLDM deck
  (templates/arc_nldm.sp, one arc_block.inc per arc) on the LVF subgrid — the first, middle and last
  slew and load of the corner's grid, 3 × 3 — in section `<process>_mm` with `.option seed=N`, N =
  monte_carlo.seed + i: the same captured input edges, the same nominal receiving gates, the same
  measurements as the tables. The kit draws the cell's local mismatch once per device instance when
  the netlist is read, so every point of a sample's deck is one chip. 100 samples in CI (the spec's
  monte_carlo.ci_samples), 200 in the main job (configs/first_set.yaml).
- **The nominal sample** is the same deck in section `<process>`, run with the NLDM deck's own
  stop-time search: it is the NLDM deck, and `wudel verify` holds it to the written tables
  (`lvf_nominal_<corner>_<cell>_worst_abs_rel_error`, the spec's lvf_nominal, 0.5 %;
  `mc/nominal.csv`, `verify/lvf_nominal.csv`). The samples run on 4 × that window (16 × for a
  sample still not settled), and the mean shift is taken against the nominal on their window.
- **One-sided sigmas**: early = (Q50 − Q5) / z, late = (Q95 − Q50) / z at z = Φ⁻¹(0.95), the quantile
  the statistical path gate judges (sta.pocv_checked_quantile_z), each quantile by the
  Harrell–Davis estimator (a weighted mean of every order statistic, src/wudel/util/HarrellDavis.h).
  The 1 % / 99 % quantiles of 100 samples are the extreme samples; over 200 normal samples of 100
  the one-sided sigmas scatter by 11.9 % (root mean square) this way, 15.2 % from the 1 % / 99 %
  quantiles and 20.8 % from a shifted lognormal through the 15.87 / 50 / 84.13 % quantiles
  extrapolated to z (`ctest --test-dir build -R McStatistics.OneSided`, which prints the three).
  ocv_std_dev is the sample standard deviation, ocv_mean_shift the mean less the nominal, and
  ocv_skewness that of the shifted lognormal through the same three quantiles: the third moment of
  100 samples of a heavy tail is its top sample's (inv_1's cell_rise at 0.35 V: seed 18 at 3 × the
  median gave a third-moment skewness of 2.1 where the independent check's 400 chips give 1.2; over
  200 lognormal samples of 100 the fit's error is 0.60 against the third moment's 0.69,
  `ctest --test-dir build -R McStatistics.FittedSkewness`).
- **Intervals**: every statistic with its 95 % percentile-bootstrap interval (1000 resamples, fixed
  seed) in `mc/lvf_ci.csv`.
- **Outliers**: a sample further from its point's median than twice the median's scale (a
  transition's median; for a delay the larger of its median and its edge's median transition) is
  run again at a quarter of the truncation-error tolerance and reltol 1e-4; a value the tighter run
  gives again within 1 % of that scale stays ("confirmed"), one it does not is replaced, and a
  sample the tighter run cannot measure is flagged, which leaves the point's LVF out. All are listed
  in `mc/outliers.csv`. inv_1 at 0.35 V (`./build/wudel all --config configs/ci.yaml --jobs 2` at 4858933): 96
  values of 15 samples, all fall_transition and its delay's tail (a slow nfet), 94 confirmed, 2 replaced.
- **Written**: the groups go into the cell's timing groups of `lib/<corner>/<cell>.lib` and
  `lib/<corner>.lib` for the cells the independent check judges (one-input cells), and OpenSTA times
  each merged library in its three modes with no warning (`sta_pocv_modes_<corner>_problems`).
  Every other cell's groups are withheld with a comment and go to `mc/lvf_lib/<corner>.lib` only.

**What OpenSTA 3.1 makes of it** (five inv_1, `verify/pocv_path.csv`; `./build/wudel all --config
configs/ci.yaml --jobs 2` at 4858933, 100 Monte Carlo chains per corner): with
ocv_std_dev present, normal mode takes it for both sides and leaves the mean shift out (early =
nominal − z σ, late = nominal + z σ, σ summed in quadrature); skew_normal adds the shift and the
skew term with the late sign on both sides, so a right skew pushes early down too. Error against
the ngspice chain, (rising input / falling input):

| corner | mode | mean | late 95 % | early 5 % | late 99.865 % | early 0.135 % |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | skew_normal | −0.0 / −0.8 % | +0.1 / −0.4 % | +0.1 / −1.3 % | +2.0 / +0.1 % | −1.4 / −2.1 % |
| tt_025C_1v80 | normal | (none) | +0.2 / −0.4 % | +0.4 / −1.1 % | +1.6 / −0.3 % | −0.7 / −1.5 % |
| tt_025C_0v35 | skew_normal | −1.1 / −7.7 % | −5.2 / −4.7 % | −7.5 / −15.2 % | −7.7 / −11.0 % | −60.9 / −62.6 % |
| tt_025C_0v35 | normal | (none) | −12.5 / −11.7 % | −7.1 / −14.5 % | −23.2 / −25.6 % | −26.1 / −36.0 % |

The gate (`pocv_inv5_<corner>_<edge>_{mean,late_q95}_abs_rel_error`, the spec's pocv bound, 10 %)
judges skew_normal, the spec's sta.pocv_mode, at every Monte Carlo corner; no early arrival may be
negative at any reported quantile in either mode (`..._negative_early_arrivals`). The early
arrivals are reported and not gated: at 0.35 V neither mode gives them (the falling input's 5 %
arrival −15.2 % in skew_normal, whose skew term moves early the wrong way, −14.5 % in normal, which
drops the mean shift and uses the standard deviation for the early side); UNMET.md holds the row.
The 99 % and 99.865 % quantiles of 100 chains are their last one or two samples and are reported
only. Neither mode can be made right for early arrivals by what one library writes: normal mode
would read the early/late sigmas only without ocv_std_dev, which skew_normal needs.

Cost on configs/ci.yaml (inv_1, both corners; ngspice CPU from OUT/calls.csv of the run above, 2
workers on this 8-core machine beside other jobs): the Monte Carlo 143.7 s over 219 decks and 1973
points, 0.073 s a point (100 samples, 2 nominal decks and the outliers' 15 tighter runs per corner
among them); the independent LVF check 607.9 s (42 decks of 20 copies); the statistical path's
chains 85.4 s (202 decks). The whole `wudel all` took 2484 s of ngspice CPU, where a run of main's
CI check on the same machine took 2161 s (its Monte Carlo 82 s, LVF check and chains at one corner).

## The report's figures against decks of their own (the `independent_figure` rows)

`wudel verify` holds figures that report.md prints (the energy study's and the path gates') against
ngspice runs of decks of their own (templates/verify/energy_figure.sp,
energy_figure_leakage.sp, path_figure.sp; src/wudel/verify/figures/), which share no deck and no
measuring code with src/wudel/energy or the path gates: the written files are read as the report
reads them (`energy/energy.csv`, `energy/min_energy.csv`, `verify/paths.csv`, the path gates' summary
rows, `verify/path4.csv`), the libraries only for what they declare. Bounds in configs/spec.yaml, section `independent`;
every item in `verify/figures.csv`; a digest in report.md. `wudel energy` runs before `wudel verify`
in `wudel all` so that the figures exist when they are judged; without them each row fails as a
count (`..._energy_no_figure`, `..._min_energy_no_figure`, `..._no_figure`).

- **The energy study** (per cell and corner, rows `independent_figure_<corner>_<cell>_<figure>_abs_rel_error`):
  its stated point is rebuilt from its definition (load four times the cell's mean input
  `capacitance`, from the library; the stated slew; activity 0.1 and 20 delays per cycle, constants
  of the verify domain's own). One deck per corner holds every cell: per timing group and per input
  vector that sensitises it, a copy of the cell on its own supply goes through a full cycle of the
  declared edge (rise, then fall) into the stated load as the library's load index means it (inv_1
  pins: one kit inv_1 receiver driving four inv_1, copied and scaled by a behavioural source, the
  count switched between the halves for inv_1 A's rise and fall capacitance). The whole cycle's
  supply charge less each state's leakage over its time (the second deck: every input state an
  operating point) is two output edges' energy, with no window cutting a tail. Per group the vector
  of the largest mean delay (a group without `when` holds the slowest), then the means over groups:
  energy per edge, delay (input to output thresholds), output transition, and with the mean leakage
  the energy per operation. Rows: `energy_per_edge` and `energy_per_op` (bound 3 %), `delay` and
  `slew` (the stated slew against the rule that defines it, the run's own mean output transition
  held inside the slew index; 5 %).
- **The minimum-energy VDD** per cell, process and temperature
  (`independent_figure_<process>_<temp>_<cell>_min_energy_vdd_difference_v`, bound 0 V): the VDD of
  the runs' least energy per operation over every corner measured (a corner without its run fails
  the row), and `min_energy_per_op`, `ref_energy_per_op` (3 %) at the runs' own minimum and highest VDD.
- **Path delays** (per corner, path and fanout, `independent_figure_<corner>_paths_<path>_fo<F>_...`,
  and `independent_figure_<corner>_path4_...`): the path gates' two paths described again in the
  verify domain (a → inv_1 → nand3_2 (A) → nor4_1 (A) → buf_8 with the spec's 20 fF, five inv_1;
  internal nodes loaded by F − 1 more inv_1), driven by inv_1 A's declared edge at the path gates'
  stated slew, and path4 (nand3_2 → xor2_1 → a21oi_2 → buf_8, two more inv_1 on each internal node)
  driven by an ideal ramp of the slew into the load `verify/path4.csv` states (the path check writes
  its STA and SPICE delays there), all in one deck per corner through a full cycle.
  `spice_delay_worst_abs_rel_error` holds the reported SPICE delays of both input edges,
  `error_figure_difference` the summary's figure (|STA − SPICE| / SPICE, the worst edge's for the
  path gates, each edge's for path4) recomputed with these delays (bound 2 % each).

Time steps: truncation-error control at trtol 1 with the NLDM decks' abstol and chgtol (against
trtol 0.1 at 0.35 V every measure moved 0.36 % at most at a third of the CPU). Three decks per
corner; their ngspice CPU on configs/ci.yaml (OUT/calls.csv, labels `figures ...`, `./build/wudel
all --config configs/ci.yaml --jobs 2` at 34a9a78, this branch on main's 02bab8f before its rebase onto b3d4859, on this 8-core machine beside other jobs): energy
cycles 7.3 s (1.80 V) and 6.8 s (0.35 V), leakage 0.4 and 0.5 s, paths 3.8 and 3.3 s: 22.1 s in all. Worst error of that run per figure (1.80 V / 0.35 V; `verify/figures.csv`):
energy per edge 0.39 % (xor2_1) / 0.25 % (a21oi_2), energy per operation 0.39 % / 0.18 %, delay
1.06 % (nor4_1) / 0.38 % (inv_1), stated slew 0.56 % (xor2_1) / 0.51 % (nor4_1), the path gates'
SPICE delays 0.63 % / 0.080 % (chain fo1, falling input), their error figures 0.65 / 0.042 points
(chain fo1 / fo4), path4's SPICE delays 0.006 % / 0.020 %, its error figures 0.006 / 0.021 points;
the minimum-energy VDD the runs' own for every cell (0.35 V), the energy per operation there 0.18 %
(a21oi_2) and at 1.80 V 0.39 % (xor2_1). What no deck of its
own checks yet (the statistical path, the multiplier, the Monte Carlo quantiles, the devices and
fits, the chain delays, the functional floor) is a row of UNMET.md.
tests/figures_test.cpp feeds each judgement figures just inside and just past its bound on both
sides, garbled and missing files, a factor of 2 in one cell's energy among seven (only that row
fails), the minimum-energy VDD written as the maximum, rise and fall swapped in one path's rows of a
copy of `verify/paths.csv` and the best edge's error written for the worst; and runs the energy
decks on inv_1 against the sample libraries. A factor of 2 and a min for a max are caught by every
row that holds them; a rise/fall swap cannot change the energy study's figures (each is the mean of
both edges) and is caught in the path delays, wherever the two edges differ by more than the bound.

## Simulator settings every deck shares

`.option gmin=1e-15` on every rung of the retry ladder: ngspice's default 1e-12 S across every
junction competes with subthreshold currents (nor4_1's high level at 0.30 V: 77 % of VDD at 1e-12 S,
98.9 % at 1e-15 S, held within 3 and 1 points by `ctest --test-dir build -R FunctionalFloor.Nor4`).

Time steps of the NLDM, Monte Carlo and POCV-chain decks are ngspice's own truncation-error control, with
tolerances from src/wudel/spice/StepControl.h on a second `.option` line: trtol 0.3 / 0.1 / 0.02,
abstol 1e-14 / 1e-16 / 1e-17 A at 1.80 / 0.35 / 0.25 V (log-linear between), chgtol 2e-18 C × VDD/1.8.
ngspice's defaults are far too loose for femtofarad nodes (chgtol 1e-14 C is more than a 0.5 fF
node's whole charge at 1.8 V, so no step is ever cut for it), and abstol
1e-12 A is a large part of a subthreshold edge's current. The maxstep (a 100th of the window) only
keeps the settled stretch sampled. Each NLDM point runs each output edge on its own from the cell's
DC state, over the window the stop-time search found at the grid's slowest point.
tests/step_accuracy_test.cpp holds the tables to within 0.5 % of a reference run at a fixed maxstep
of 1/200 of each run's own output transition (every CI cell, 1.80 and 0.35 V, rows and columns 0, 6,
12 of the grid; a delay's 0.5 % is of the larger of the delay and its output transition, an energy's of
the larger of the energy and ½ C_load VDD²): worst 0.39 % (transitions), 0.10 % (delays), 0.30 %
(energies), as committed at 74b7423 (`ctest --test-dir build -R StepAccuracy`). The deck's
`.lib FILE SECTION` line is replaced by that section's own lines before ngspice runs (spice/LibrarySection.h): ngspice's `.lib` reads every section's includes of the kit's
combined library (19 sections, each including the 2 MB models_fet.spice, as read in the installed
kit with `grep -ci '^\s*\.lib ' $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`). Vectors a `.control` loop sets after `destroy all` are made before the first analysis
(the const plot): made inside the loop they die with the plot.
`WUDEL_KEEP_WORK=1` keeps every deck's folder (deck.sp, .spiceinit, ngspice.log) under OUT/work,
where the deck runs alone with `ngspice -b`.

Sanity checks on every table: delays and transitions must rise with load. A transition that falls
with load is listed apart, not failed, only where the input ramp sets it (table slew ≥ 2× the
transition: a heavier load delays the output to where the ramp drives the gate harder); the kit's
own libraries show the same in that regime.

## Internal power (how rise_power / fall_power are measured)

The arc deck (templates/arc_nldm.sp) integrates the charge through the VDD source (VPWR and VPB)
in each edge's run, from the input edge's start to 4× the time the output took to come within 1 % of
VDD of its new level (at least twice the input edge; the rest of the window is leakage, which over
the slowest point's window can outweigh a fast point's switching charge), in the same run that
measures the delays. The charge is the trapezoid of the current (`integ`) read at both ends:
ngspice's `meas integ` is off on unevenly spaced steps. Per output edge:
internal energy = VDD × charge − leakage × window − ½ C_load VDD². The leakage (DC current of
the state before the edge until the output crosses its delay threshold, of the state after from
then on) is taken out because at subthreshold VDD the settled window is long enough for leakage
to rival the switching energy. ½ C_load VDD² is taken out of *both* edges because that is what
STA adds back per output edge as switching energy; rise_power is therefore about +½ C VDD² plus
short-circuit energy and fall_power about −½ C VDD² plus short-circuit energy, as in the kit's own
tables, and their sum is what a full cycle costs beyond C VDD². Units: the capacitive load unit ×
1 V² (pJ). Energy drawn from the input's driver is not counted. Input-pin internal power (an input
toggling with no output change) is not measured: the pins carry none (UNMET.md). A pin non-unate
in its function has one group per sense, each with its `when` (section "Limits, footprints and
state-dependent power"). tests/cases/decks/rc_energy.sp
checks the integration on a known capacitor (C VDD² from the supply within 1 %).

## How a deck is run

Deck templates are files under templates/ with `{{NAME}}` placeholders; a filled-in deck runs alone
with `ngspice -b deck.sp` (with the kit's combined/spinit copied beside it as .spiceinit).
One deck holds many points (a `.control` loop with `alter`), because loading the model library costs
seconds per process. Each point reports `@@ <point> <quantity> <value>` lines. A point whose
measurement fails is retried on a ladder of tighter options (gear integration, smaller maxstep,
tighter reltol) and then flagged with the simulator's reason; a flagged point never gets a value.

**Limits by count, never by seconds.** No clock ends a deck, a tool run (sta, yosys, the plot
scripts) or a test, so a slower or busier machine measures the same tables. What bounds a deck:
- every analysis stops after `max_timepoints` written time (or sweep) points: each template's
  `.control` begins with `stop after {{MAX_TIMEPOINTS}}` (2,000,000, `kMaxTimePoints` in
  src/wudel/spice/RetryPolicy.h; the engine refuses a template without it). The largest analysis of
  a run of the CI sample (configs/ci.yaml) at 56c7777 wrote 36,482 points (an NLDM point's
  fixed-step fine run, before truncation-error step control), so the retry rungs' maxstep ÷ 16
  still fits; a cut analysis's points are flagged `time-point limit max_timepoints=N reached`;
- ngspice's own counts: `itl1` (100 Newton iterations per operating point), `itl2` (50 per DC sweep
  point), `itl4` (10 per time point, then the step is cut; 100 on the last rung), and its minimum
  step (1e-11 × maxstep, "timestep too small");
- the decks' loops: the stop-time and fo4 searches double their window at most 32 times
  (`max_doublings`, 100 ps × 2^32 = 0.43 s) and bisect 3 times; the compare chains (templates/chain.sp)
  double at most 40 times, the path, Monte Carlo chain and multiplier path decks 8 times; a deck that
  runs out says which count in its flagged reason;
- the engine's retry ladder: 3 rungs.

**Digits.** Times go into a deck whole: C++ writes every deck value as the shortest text that reads
back as the same double (`deckNumber`, up to 17 digits), and a `.control` loop passes the input's
PWL breakpoints as a vector (`alter @vin[pwl] = wave`) and measurement windows by vector name
(`td=th`), never through `$&`, which prints 6 digits: at 0.25 V a 5 ms window with 1 ps edges made
td and td + 1 ps the same breakpoint ("non-increasing PWL time points") and the fo4 deck failed
(`ctest --test-dir build -R Nldm.AFiveMillisecondWindow` holds that deck now).

The NLDM deck of a cell (templates/arc_nldm.sp) holds every arc into one output at one corner, on
every grid asked for there (the configured grid and, where it does not hold them, the kit's shipped
index points): one templates/arc_block.inc per arc and grid sets the other inputs' PWL sources to
their sensitising levels, composes its grid, searches that arc's stop time, then runs its slew × load
loop (tables.csv bit-identical to one deck per arc). Independent phases run at once on the engine's shared ngspice slots, at most `--jobs` processes:
the floor search beside the fo4 decks, and the NLDM decks of the reference VDD (whose grid is the
configured one, src/wudel/char/IndexGrid.h) as soon as the floors are known, beside the fo4 decks
that scale the other corners' grids.
NLDM decks start longest first (grid points of all their arcs): a freed slot goes to the earliest
unstarted deck, its batch in start order and then its place in the batch. A one-output cell's pin capacitance and leakage
at a corner run at the end of its first NLDM deck there (the block sets the load capacitor to its own
value first); a cell with more outputs (fa_1) keeps templates/pin_cap.sp, which loads every output, as
a few-second *filler* deck (DeckJob::filler): it takes a slot only once every NLDM deck in flight has
one, so it fills the tail instead of delaying the long decks' start. The functional floor of a cell
at a process and temperature is one deck (templates/floor.sp): its operating points, then the
noise-margin sweeps of the sensitising vectors, which the deck picks from its own 1.8 V levels (the
caller checks it picked what the levels give): 11 cells × 2 temperatures × 18 VDDs are 22 floor
decks, 44 before 346faa3 put each one's operating points and noise-margin sweeps into one deck
(floor.csv identical, as that commit says).

ngspice runs with Debian's jemalloc preloaded (`LD_PRELOAD`, where libjemalloc2 is installed): the
model library's load spends much of its time in glibc's malloc/free, and with jemalloc the same load
took 4.8 s CPU instead of 8.8 s on this machine (`bash bench/run.sh` at 05c7f8b prints both), with
bit-identical tables. `WUDEL_NGSPICE_MALLOC=system` keeps glibc's.
