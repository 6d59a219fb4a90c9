<!-- The CI set's report as `./build/wudel all --config configs/ci.yaml --out OUT --jobs 2` wrote it
(the code and configuration of 7e4e979, on an 8-core machine shared with other runs; OUT/cache held
the cache of an earlier run of this configuration, whence the 168 cache hits). Its plots stay in
that run's OUT folder. -->

# WUDEL report

Configuration `configs/ci.yaml`; 7 cells, 2 corners; ngspice-45 : Circuit level simulation program.
This run: 1650 s wall, 659 decks, 491 ngspice calls, 168 cache hits, 0 flagged points, 1430 s of ngspice CPU.
Every figure below was measured by this project's own ngspice runs; shipped Liberty files are only the reference. Each section is a digest; the CSV named there holds every row.

## At a glance

Checks passed: 393 of 393 (verify/summary.csv).

Flagged table points (never given a value): 0. Cells left out of a merged library: none.

## Devices (extracted; the cells' main widths)

| device | process | temp_c | w_um | vth_cc_low_v | vth_cc_high_v | vth_gm_v | swing_mv_per_dec | m | dibl_v_per_v |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | tt | 25 | 0.65 | 0.693789 | 0.598048 | 0.73881 | 90.0321 | 1.52186 | 0.054709 |
| sky130_fd_pr__nfet_01v8 | tt | -40 | 0.65 | 0.74647 | 0.654476 | 0.791168 | 74.2357 | 1.60468 | 0.0525679 |
| sky130_fd_pr__nfet_01v8 | tt | 125 | 0.65 | 0.62633 | 0.516666 | 0.673324 | 117.891 | 1.49226 | 0.0626651 |
| sky130_fd_pr__pfet_01v8 | tt | 25 | 1 | 0.766306 | 0.520022 | 0.743447 | 161.24 | 2.72552 | 0.140734 |
| sky130_fd_pr__pfet_01v8 | tt | -40 | 1 | 0.918944 | 0.681602 | 0.886241 | 131.028 | 2.83231 | 0.135624 |
| sky130_fd_pr__pfet_01v8 | tt | 125 | 1 | 0.538962 | 0.272485 | 0.54483 | 183.517 | 2.32295 | 0.152272 |
| sky130_fd_pr__pfet_01v8_hvt | tt | 25 | 1 | 0.897088 | 0.769475 | 0.862669 | 124.093 | 2.09761 | 0.0729216 |
| sky130_fd_pr__pfet_01v8_hvt | tt | -40 | 1 | 1.03069 | 0.92019 | 0.990948 | 113.913 | 2.46234 | 0.0631442 |
| sky130_fd_pr__pfet_01v8_hvt | tt | 125 | 1 | 0.699029 | 0.54716 | 0.678606 | 134.009 | 1.69628 | 0.0867823 |

## Model fits to the I-V sweeps at 25 C (relative current error; other temperatures in device/fits.csv)

| device | model | region | median_rel_err | worst_rel_err |
|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | shockley | sub | 1 | 1 |
| sky130_fd_pr__nfet_01v8 | shockley | near | 0.823042 | 1 |
| sky130_fd_pr__nfet_01v8 | shockley | super | 0.125204 | 0.242522 |
| sky130_fd_pr__nfet_01v8 | shockley | fit | 0.125204 | 0.242522 |
| sky130_fd_pr__nfet_01v8 | alpha_power | sub | 1 | 1 |
| sky130_fd_pr__nfet_01v8 | alpha_power | near | 1 | 1 |
| sky130_fd_pr__nfet_01v8 | alpha_power | super | 0.232506 | 0.546382 |
| sky130_fd_pr__nfet_01v8 | alpha_power | fit | 0.121686 | 0.75897 |
| sky130_fd_pr__nfet_01v8 | subthreshold | sub | 0.100486 | 0.136585 |
| sky130_fd_pr__nfet_01v8 | subthreshold | near | 0.399173 | 1.47303 |
| sky130_fd_pr__nfet_01v8 | subthreshold | super | 83918.8 | 4.48624e+10 |
| sky130_fd_pr__nfet_01v8 | subthreshold | fit | 0.122217 | 0.41155 |
| sky130_fd_pr__pfet_01v8 | shockley | sub | 1 | 1 |
| sky130_fd_pr__pfet_01v8 | shockley | near | 0.618331 | 1 |
| sky130_fd_pr__pfet_01v8 | shockley | super | 0.0270312 | 0.0837427 |
| sky130_fd_pr__pfet_01v8 | shockley | fit | 0.0270312 | 0.0837427 |
| sky130_fd_pr__pfet_01v8 | alpha_power | sub | 1 | 1 |
| sky130_fd_pr__pfet_01v8 | alpha_power | near | 0.957928 | 1 |
| sky130_fd_pr__pfet_01v8 | alpha_power | super | 0.302414 | 0.711416 |
| sky130_fd_pr__pfet_01v8 | alpha_power | fit | 0.168775 | 0.876328 |
| sky130_fd_pr__pfet_01v8 | subthreshold | sub | 0.045317 | 0.0894758 |
| sky130_fd_pr__pfet_01v8 | subthreshold | near | 0.0332269 | 0.212682 |
| sky130_fd_pr__pfet_01v8 | subthreshold | super | 316.732 | 650789 |
| sky130_fd_pr__pfet_01v8 | subthreshold | fit | 0.0522956 | 0.539263 |
| sky130_fd_pr__pfet_01v8_hvt | shockley | sub | 1 | 1 |
| sky130_fd_pr__pfet_01v8_hvt | shockley | near | 0.749081 | 1 |
| sky130_fd_pr__pfet_01v8_hvt | shockley | super | 0.0445606 | 0.122392 |
| sky130_fd_pr__pfet_01v8_hvt | shockley | fit | 0.0445606 | 0.122392 |
| sky130_fd_pr__pfet_01v8_hvt | alpha_power | sub | 1 | 1 |
| sky130_fd_pr__pfet_01v8_hvt | alpha_power | near | 1 | 1 |
| sky130_fd_pr__pfet_01v8_hvt | alpha_power | super | 0.174284 | 0.679076 |
| sky130_fd_pr__pfet_01v8_hvt | alpha_power | fit | 0.136659 | 0.832822 |
| sky130_fd_pr__pfet_01v8_hvt | subthreshold | sub | 0.215478 | 1.20963 |
| sky130_fd_pr__pfet_01v8_hvt | subthreshold | near | 0.623038 | 1.99695 |
| sky130_fd_pr__pfet_01v8_hvt | subthreshold | super | 1775.74 | 7.32398e+06 |
| sky130_fd_pr__pfet_01v8_hvt | subthreshold | fit | 0.228823 | 1.20963 |

## Delay models against measured chain delays

Nominal (no perturbation, reference temperature): |relative error| of predicted points only; `calib.` counts the points each model was calibrated on (they predict themselves and are left out), `undef.` the points where the model has no value (VDD at or below its Vth). `worst factor` is max(predicted/measured, measured/predicted): |error| cannot exceed 100 % for a prediction far below the measurement, the factor can. The thesis column quotes the thesis's own figures (on the thesis's process; its eq. 5.6 is subthreshold_thesis): never pass marks.

| model | edge | region | count | calib. | undef. | median | mean | worst | worst factor | thesis |
|---|---|---|---|---|---|---|---|---|---|---|
| shockley | fall | super | 48 | 12 | 0 | 45.2 % | 38.7 % | 78 % | 4.54 |  |
| shockley | fall | near | 24 | 0 | 0 | 85.8 % | 85.6 % | 92 % | 12.5 |  |
| shockley | fall | sub | 12 | 0 | 36 | 62.7 % | 62.5 % | 74.5 % | 3.92 |  |
| shockley | rise | super | 24 | 12 | 0 | 9.59 % | 8.65 % | 21.2 % | 1.21 |  |
| shockley | rise | near | 24 | 0 | 0 | 14 % | 15.5 % | 37.6 % | 1.6 |  |
| shockley | rise | sub | 24 | 0 | 48 | 18.7 % | 19.8 % | 52.8 % | 1.72 |  |
| alpha_power | fall | super | 48 | 12 | 0 | 47.8 % | 41.3 % | 78.6 % | 4.67 | < 5 % avg (sec. 5.8) |
| alpha_power | fall | near | 24 | 0 | 0 | 84.4 % | 84.3 % | 90.8 % | 10.9 |  |
| alpha_power | fall | sub | 0 | 0 | 48 |  |  |  |  | 21 % avg |
| alpha_power | rise | super | 24 | 12 | 0 | 6.67 % | 6.37 % | 17.8 % | 1.18 | < 5 % avg (sec. 5.8) |
| alpha_power | rise | near | 24 | 0 | 0 | 13 % | 13.7 % | 41.4 % | 1.41 |  |
| alpha_power | rise | sub | 12 | 0 | 60 | 258 % | 254 % | 378 % | 4.78 | 404 % avg |
| subthreshold_thesis | fall | super | 60 | 0 | 0 | 4.37e+07 % | 4.6e+07 % | 1.14e+08 % | 1.14e+06 |  |
| subthreshold_thesis | fall | near | 24 | 0 | 0 | 2.23e+06 % | 2.45e+06 % | 3.55e+06 % | 3.55e+04 |  |
| subthreshold_thesis | fall | sub | 36 | 12 | 0 | 3.53e+03 % | 2.72e+04 % | 9.11e+04 % | 912 | 15 % avg, 32 % max |
| subthreshold_thesis | rise | super | 36 | 0 | 0 | 7.02e+07 % | 7.04e+07 % | 1.2e+08 % | 1.2e+06 | 77 % max |
| subthreshold_thesis | rise | near | 24 | 0 | 0 | 1.35e+07 % | 1.41e+07 % | 1.75e+07 % | 1.75e+05 |  |
| subthreshold_thesis | rise | sub | 60 | 12 | 0 | 1.03e+05 % | 1.19e+06 % | 4.25e+06 % | 4.25e+04 | 15 % avg, 19 % max |
| subthreshold | fall | super | 60 | 0 | 0 | 100 % | 99.6 % | 100 % | 1.64e+10 |  |
| subthreshold | fall | near | 24 | 0 | 0 | 92.5 % | 91.9 % | 95.3 % | 21.1 |  |
| subthreshold | fall | sub | 36 | 12 | 0 | 11.2 % | 17.4 % | 46 % | 1.85 |  |
| subthreshold | rise | super | 36 | 0 | 0 | 99.9 % | 99.3 % | 100 % | 3.9e+06 |  |
| subthreshold | rise | near | 24 | 0 | 0 | 51.4 % | 48.4 % | 65.9 % | 2.93 |  |
| subthreshold | rise | sub | 60 | 12 | 0 | 109 % | 160 % | 392 % | 4.92 |  |

PVT (thesis section 5.7): median |relative error| fall / rise, per perturbation and region; `vdd`/`vth` perturb the inverter chains at the reference temperature and predict from the unperturbed twin, `temp A->B` predicts the chain at B from its twin at A, `temp B` calibrates each model at B itself. thesis_pvt is the thesis's analytic PVT expression. `-`: no predicted point.

| perturbation | region | shockley | alpha_power | subthreshold_thesis | subthreshold | thesis_pvt | thesis |
|---|---|---|---|---|---|---|---|
| temp -40C | sub | - / 25.1 % | - / 112 % | 1.04e+04 % / 1.99e+06 % | 8.78 % / 603 % | - / - |  |
| temp -40C | super | 44.1 % / 14.2 % | 55 % / 20.1 % | 3.3e+08 % / 5.65e+08 % | 100 % / 98.8 % | - / - |  |
| temp 125C | sub | 40.8 % / 25.3 % | 16.3 % / 9.03 % | 1e+03 % / 890 % | 13.5 % / 5.29 % | - / - |  |
| temp 125C | super | 10.5 % / 6.54 % | 17.7 % / 8.27 % | 2.84e+05 % / 1.91e+05 % | 100 % / 99.9 % | - / - |  |
| temp 25C->-40C | sub | - / 9.55 % | - / 117 % | 99 % / 93.8 % | 92 % / 91.8 % | 77.2 % / 69 % | max 3 % (5..25 C) |
| temp 25C->-40C | super | 16.8 % / 27.5 % | 27.1 % / 29.3 % | 31.8 % / 12 % | 94.7 % / 751 % | 89.7 % / 80.4 % |  |
| temp 25C->125C | sub | 31.1 % / - | - / - | 1.04e+04 % / 1.25e+04 % | 426 % / 56.1 % | 104 % / 311 % | max 3 % (5..25 C) |
| temp 25C->125C | super | 17.3 % / 28.4 % | 21.2 % / 42.5 % | 36.9 % / 33.2 % | 1.01e+03 % / 90.9 % | 358 % / 108 % |  |
| vdd+50mV | sub | 76.3 % / 28.1 % | - / - | 218 % / 216 % | 6.06 % / 27.3 % | 19.5 % / 25.6 % | max 26 % (+-50 mV) |
| vdd+50mV | super | 6.75 % / 1.19 % | 6.99 % / 0.392 % | 15.5 % / 7.08 % | 67.1 % / 59.8 % | 68 % / 57.7 % |  |
| vdd-50mV | sub | - / 257 % | - / - | 68.5 % / 65.4 % | 2.95 % / 31.9 % | 29 % / 22.4 % | max 26 % (+-50 mV) |
| vdd-50mV | super | 5.52 % / 1.83 % | 5.78 % / 0.52 % | 12 % / 7.81 % | 209 % / 145 % | 217 % / 134 % |  |
| vth+30mV | sub | - / 54.2 % | - / 1.13e+04 % | 59.7 % / 53 % | 13.3 % / 20.2 % | 13.3 % / 19.4 % | fig. 5.14 (no figure quoted) |
| vth+30mV | super | 3.45 % / 0.486 % | 3.61 % / 0.799 % | 11.4 % / 8.08 % | 90.6 % / 69.1 % | 90.7 % / 61.8 % |  |
| vth+60mV | sub | - / 1.33e+03 % | - / - | 84.1 % / 78.8 % | 26.2 % / 38.7 % | 26.1 % / 35.4 % | fig. 5.14 (no figure quoted) |
| vth+60mV | super | 7.55 % / 0.908 % | 7.84 % / 1.46 % | 22.5 % / 16.1 % | 259 % / 186 % | 260 % / 162 % |  |
| vth-30mV | sub | 67.1 % / 21.9 % | - / - | 141 % / 131 % | 15.3 % / 27 % | 15.3 % / 32.6 % | fig. 5.14 (no figure quoted) |
| vth-30mV | super | 4.16 % / 0.545 % | 4.29 % / 0.822 % | 14.4 % / 8.09 % | 46.8 % / 40.6 % | 46.8 % / 38 % |  |
| vth-60mV | sub | 76.3 % / 27.5 % | - / - | 462 % / 403 % | 30.7 % / 53.7 % | 30.7 % / 67.3 % | fig. 5.14 (no figure quoted) |
| vth-60mV | super | 7.6 % / 1.11 % | 7.91 % / 1.65 % | 29.3 % / 16.1 % | 72 % / 64.5 % | 72.1 % / 61.3 % |  |

Every point: errors/points.csv; every (perturbation, model, edge, region) row: errors/summary.csv.

![alpha_power delay error histogram](errors/hist_alpha_power.png)

![shockley delay error histogram](errors/hist_shockley.png)

![subthreshold delay error histogram](errors/hist_subthreshold.png)

![subthreshold_thesis delay error histogram](errors/hist_subthreshold_thesis.png)

## Cell netlists

Plain: the kit's schematic netlist (libs.ref/sky130_fd_sc_hd/spice), transistors only, no junction areas and no wiring.

## Shipped corners: median |error| of our tables against the kit's

| corner | cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | 19.0 A->Y slow | 10.8 A->Y fast | 16.3 A->Y slow | 6.7 A->Y fast |
| tt_025C_1v80 | nand2_1 | 10.3 A->Y slow | 5.4 B->Y fast | 12.1 A->Y slow | 5.4 A->Y slow |
| tt_025C_1v80 | nand3_2 | 6.5 C->Y slow | 15.6 C->Y fast | 10.6 C->Y fast | 11.1 A->Y fast |
| tt_025C_1v80 | xor2_1 | 14.4 B->X positive_unate fast | 15.0 A->X positive_unate fast | 10.6 B->X positive_unate fast | 19.4 A->X positive_unate fast |
| tt_025C_1v80 | a21oi_2 | 15.2 A1->Y fast | 7.6 A2->Y fast | 11.7 A1->Y fast | 7.6 A2->Y fast |
| tt_025C_1v80 | buf_8 | 16.8 A->X fast | 12.5 A->X fast | 15.4 A->X fast | 17.3 A->X fast |
| tt_025C_1v80 | nor4_1 | 8.5 B->Y fast | 14.9 D->Y fast | 10.4 A->Y fast | 12.8 A->Y fast |

Median |error| in % of each cell's worst arc (named; slow or fast: the sign of its median error), netlists plain, bound plain 25 % on every arc (configs/spec.yaml; the extracted one is a goal, UNMET.md, no gate yet); char/shipped_compare.csv has the median over all arcs' points beside it.

## Held-out points (every corner)

| corner | cell | points | flagged | median % | worst % | worst at |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | 128 | 0 | 0.3 | 2.7 | A->Y fall_transition at 0.0123217 ns, 0.13337 pF |
| tt_025C_1v80 | nand2_1 | 256 | 0 | 0.1 | 2.5 | A->Y fall_transition at 0.229117 ns, 0.0767566 pF |
| tt_025C_1v80 | nand3_2 | 384 | 0 | 0.2 | 2.8 | B->Y fall_transition at 0.0284022 ns, 0.104332 pF |
| tt_025C_1v80 | xor2_1 | 512 | 0 | 0.1 | 2.9 | B->X fall_transition at 0.937741 ns, 0.13337 pF |
| tt_025C_1v80 | a21oi_2 | 384 | 0 | 0.2 | 4.6 | A1->Y fall_transition at 0.0123217 ns, 0.160339 pF |
| tt_025C_1v80 | buf_8 | 128 | 0 | 0.1 | 1.3 | A->X cell_rise at 0.229117 ns, 0.00744773 pF |
| tt_025C_1v80 | nor4_1 | 512 | 0 | 0.1 | 2.9 | B->Y fall_transition at 0.0123217 ns, 0.13337 pF |
| tt_025C_0v35 | inv_1 | 128 | 0 | 0.2 | 2.9 | A->Y rise_transition at 129331 ns, 0.00744773 pF |
| tt_025C_0v35 | nand2_1 | 256 | 0 | 0.2 | 2.9 | B->Y rise_transition at 129331 ns, 0.00744773 pF |
| tt_025C_0v35 | nand3_2 | 384 | 0 | 0.2 | 2.6 | C->Y rise_transition at 129331 ns, 0.00744773 pF |
| tt_025C_0v35 | xor2_1 | 512 | 0 | 0.1 | 3.2 | A->X fall_transition at 298116 ns, 0.00278907 pF |
| tt_025C_0v35 | a21oi_2 | 384 | 0 | 0.2 | 2.4 | A2->Y rise_transition at 298116 ns, 0.00278907 pF |
| tt_025C_0v35 | buf_8 | 128 | 0 | 0.2 | 3.9 | A->X fall_transition at 298116 ns, 0.104332 pF |
| tt_025C_0v35 | nor4_1 | 512 | 0 | 0.2 | 2.3 | C->Y fall_transition at 6955.33 ns, 0.000639162 pF |

Direct ngspice runs at off-grid slews and loads (the interval midpoints on both diagonals of each arc's grid) against the library's bilinear lookup; bound 5 % worst (verify/heldout.csv has every point).

## Paths: OpenSTA with our libraries against transistor-level ngspice (bound 10 %; statistical path 10 %)

| check | figure | bound | pass |
|---|---|---|---|
| path4_tt_025C_1v80_rise_abs_rel_error | 0.007085100525841865 | 0.1 | true |
| path4_tt_025C_1v80_fall_abs_rel_error | 0.0076291621098125715 | 0.1 | true |
| path4_tt_025C_0v35_rise_abs_rel_error | 0.022147642801251956 | 0.1 | true |
| path4_tt_025C_0v35_fall_abs_rel_error | 0.009705046024829581 | 0.1 | true |
| paths_tt_025C_1v80_chain_fo1_worst_abs_rel_error | 0.03414054627037339 | 0.1 | true |
| paths_tt_025C_1v80_chain_fo2_worst_abs_rel_error | 0.007804885263601736 | 0.1 | true |
| paths_tt_025C_1v80_chain_fo4_worst_abs_rel_error | 0.02615392308846306 | 0.1 | true |
| paths_tt_025C_1v80_inv5_fo1_worst_abs_rel_error | 0.01498959712502365 | 0.1 | true |
| paths_tt_025C_1v80_inv5_fo2_worst_abs_rel_error | 0.04715388326097433 | 0.1 | true |
| paths_tt_025C_1v80_inv5_fo4_worst_abs_rel_error | 0.06745010269388552 | 0.1 | true |
| paths_tt_025C_0v35_chain_fo1_worst_abs_rel_error | 0.02575297289512666 | 0.1 | true |
| paths_tt_025C_0v35_chain_fo2_worst_abs_rel_error | 0.023881126534708013 | 0.1 | true |
| paths_tt_025C_0v35_chain_fo4_worst_abs_rel_error | 0.03365573529899113 | 0.1 | true |
| paths_tt_025C_0v35_inv5_fo1_worst_abs_rel_error | 0.0348373735250935 | 0.1 | true |
| paths_tt_025C_0v35_inv5_fo2_worst_abs_rel_error | 0.05529810900216537 | 0.1 | true |
| paths_tt_025C_0v35_inv5_fo4_worst_abs_rel_error | 0.0517058749451584 | 0.1 | true |

Statistical path, OpenSTA skew-normal POCV against a SPICE Monte Carlo of five inv_1 (rel_error = (sta - spice) / spice; checked: mean and 95 % quantile):

| corner | mode | a_edge | y_edge | slew_ns | load_pf | samples | flagged | quantity | p | z | spice_ns | spice_ci_lo | spice_ci_hi | sta_ns | rel_error | gated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | nominal |  |  | 0.125504 |  |  | 0.125356 | -0.00117925 | false |
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | mean |  |  | 0.125242 |  |  | 0.125187 | -0.000442901 | true |
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | sigma |  |  | 0.00232467 |  |  | 0.00222958 | -0.0409049 | false |
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 0.128831 | 0.128017 | 0.130028 | 0.128993 | 0.00125552 | true |
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 0.129816 | 0.129077 |  | 0.130732 | 0.00705505 | false |
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 0.129999 | 0.129814 |  | 0.132527 | 0.0194432 | false |
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.05 | 1.64485 | 0.121226 | 0.11948 | 0.121683 | 0.121379 | 0.00125839 | false |
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.01 | 2.32635 | 0.119578 |  | 0.121157 | 0.11964 | 0.000518406 | false |
| tt_025C_1v80 | skew_normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.0013499 | 3 | 0.119493 |  | 0.119579 | 0.117846 | -0.0137851 | false |
| tt_025C_1v80 | normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 0.128831 | 0.128017 | 0.130028 | 0.129023 | 0.00148838 | false |
| tt_025C_1v80 | normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 0.129816 | 0.129077 |  | 0.130543 | 0.00559915 | false |
| tt_025C_1v80 | normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 0.129999 | 0.129814 |  | 0.132045 | 0.0157354 | false |
| tt_025C_1v80 | normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.05 | 1.64485 | 0.121226 | 0.11948 | 0.121683 | 0.121688 | 0.00380734 | false |
| tt_025C_1v80 | normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.01 | 2.32635 | 0.119578 |  | 0.121157 | 0.120168 | 0.00493393 | false |
| tt_025C_1v80 | normal | rise | fall | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.0013499 | 3 | 0.119493 |  | 0.119579 | 0.118666 | -0.00692282 | false |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | nominal |  |  | 0.140603 |  |  | 0.139946 | -0.00467273 | false |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | mean |  |  | 0.140914 |  |  | 0.13979 | -0.00797495 | true |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | sigma |  |  | 0.00189614 |  |  | 0.00203518 | 0.0733298 | false |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 0.143854 | 0.143307 | 0.146759 | 0.143276 | -0.00401796 | true |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 0.144768 | 0.144292 |  | 0.144881 | 0.000779799 | false |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 0.14649 | 0.144748 |  | 0.146541 | 0.000346438 | false |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.05 | 1.64485 | 0.138115 | 0.135699 | 0.138533 | 0.136306 | -0.0130999 | false |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.01 | 2.32635 | 0.136702 |  | 0.137808 | 0.134701 | -0.0146367 | false |
| tt_025C_1v80 | skew_normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.0013499 | 3 | 0.135834 |  | 0.136712 | 0.133041 | -0.0205646 | false |
| tt_025C_1v80 | normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 0.143854 | 0.143307 | 0.146759 | 0.143293 | -0.00389979 | false |
| tt_025C_1v80 | normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 0.144768 | 0.144292 |  | 0.144679 | -0.000615536 | false |
| tt_025C_1v80 | normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 0.14649 | 0.144748 |  | 0.14605 | -0.00300532 | false |
| tt_025C_1v80 | normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.05 | 1.64485 | 0.138115 | 0.135699 | 0.138533 | 0.136599 | -0.0109785 | false |
| tt_025C_1v80 | normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.01 | 2.32635 | 0.136702 |  | 0.137808 | 0.135212 | -0.0108987 | false |
| tt_025C_1v80 | normal | fall | rise | 0.0284022 | 0.00170677 | 100 | 0 | early_quantile | 0.0013499 | 3 | 0.135834 |  | 0.136712 | 0.133841 | -0.0146751 | false |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | nominal |  |  | 86974.3 |  |  | 87532.5 | 0.00641838 | false |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | mean |  |  | 93201.1 |  |  | 92242.5 | -0.0102847 | true |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | sigma |  |  | 22269.3 |  |  | 16329.2 | -0.266738 | false |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 130622 | 119283 | 180712 | 123925 | -0.0512715 | true |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 156333 | 143405 |  | 142706 | -0.0871649 | false |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 177421 | 156087 |  | 163854 | -0.0764706 | false |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.05 | 1.64485 | 65461.1 | 52171.6 | 69023.6 | 60560.2 | -0.074867 | false |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.01 | 2.32635 | 54247.2 |  | 57740.4 | 41778.6 | -0.229849 | false |
| tt_025C_0v35 | skew_normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.0013499 | 3 | 52451.8 |  | 54268.2 | 20631.4 | -0.606659 | false |
| tt_025C_0v35 | normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 130622 | 119283 | 180712 | 114392 | -0.124254 | false |
| tt_025C_0v35 | normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 156333 | 143405 |  | 125520 | -0.1971 | false |
| tt_025C_0v35 | normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 177421 | 156087 |  | 136520 | -0.23053 | false |
| tt_025C_0v35 | normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.05 | 1.64485 | 65461.1 | 52171.6 | 69023.6 | 60673.4 | -0.0731383 | false |
| tt_025C_0v35 | normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.01 | 2.32635 | 54247.2 |  | 57740.4 | 49545.1 | -0.08668 | false |
| tt_025C_0v35 | normal | rise | fall | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.0013499 | 3 | 52451.8 |  | 54268.2 | 38544.9 | -0.265137 | false |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | nominal |  |  | 106724 |  |  | 105207 | -0.0142104 | false |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | mean |  |  | 119310 |  |  | 110263 | -0.0758288 | true |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | sigma |  |  | 22947.8 |  |  | 18090.4 | -0.211672 | false |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 152508 | 145658 | 219055 | 145656 | -0.04493 | true |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 180273 | 161636 |  | 166929 | -0.0740197 | false |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 213820 | 179881 |  | 190974 | -0.106844 | false |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.05 | 1.64485 | 88462.2 | 79788.2 | 92072.6 | 74870.1 | -0.153649 | false |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.01 | 2.32635 | 82655.7 |  | 86279.9 | 53597 | -0.351563 | false |
| tt_025C_0v35 | skew_normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.0013499 | 3 | 80175.3 |  | 82684.7 | 29551.7 | -0.631412 | false |
| tt_025C_0v35 | normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 152508 | 145658 | 219055 | 134964 | -0.115041 | false |
| tt_025C_0v35 | normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 180273 | 161636 |  | 147292 | -0.182949 | false |
| tt_025C_0v35 | normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 213820 | 179881 |  | 159479 | -0.254145 | false |
| tt_025C_0v35 | normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.05 | 1.64485 | 88462.2 | 79788.2 | 92072.6 | 75451.3 | -0.147079 | false |
| tt_025C_0v35 | normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.01 | 2.32635 | 82655.7 |  | 86279.9 | 63122.8 | -0.236317 | false |
| tt_025C_0v35 | normal | fall | rise | 16032.4 | 0.00170677 | 100 | 0 | early_quantile | 0.0013499 | 3 | 80175.3 |  | 82684.7 | 50936.1 | -0.36469 | false |

## Written functions and timing senses against the kit's

| check | figure | bound | pass |
|---|---|---|---|
| senses_tt_025C_1v80_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_1v80_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_1v80_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_1v80_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v35_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v35_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v35_nor4_1_differences | 0 | 0 | true |

## Monte Carlo delay distributions

| cell | corner | arc | quantity | slew ns | load pF | n | nominal ns | mean ns | sigma ns (95 % CI) | skew | q1 ns | q50 ns | q99 ns | q99/q50 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A->Y negative_unate | cell_fall | 0.1225 | 0.02542 | 100 | 0.1519 | 0.1517 | 0.007285 (0.006102 .. 0.008446) | 0.4519 | 0.1359 | 0.1507 | 0.1689 | 1.12 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A->Y negative_unate | cell_rise | 0.1225 | 0.02542 | 100 | 0.2795 | 0.2792 | 0.006158 (0.005193 .. 0.007089) | 0.6669 | 0.2682 | 0.2784 | 0.2936 | 1.05 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v35 | A->Y negative_unate | cell_fall | 6.913e+04 | 0.02542 | 100 | 9.663e+04 | 1.046e+05 | 5.464e+04 (2.901e+04 .. 8.11e+04) | 4.826 | 4.424e+04 | 9.223e+04 | 2.56e+05 | 2.78 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v35 | A->Y negative_unate | cell_rise | 6.913e+04 | 0.02542 | 100 | 2.492e+05 | 2.643e+05 | 1.073e+05 (7.783e+04 .. 1.389e+05) | 2.287 | 1.39e+05 | 2.353e+05 | 5.611e+05 | 2.38 |

Every grid point, transition and quantile with its confidence interval: mc/quantiles.csv.

![Monte Carlo delay distributions](mc/delay_distributions.png)

## Minimum-energy VDD (energy per operation = 0.1 x energy per output edge + leakage x 20 delays; fanout of four, the cell's own slew; ref: the highest VDD)

| cell | process | temp_c | min_energy_vdd | energy_per_op_fj | ref_vdd | ref_energy_per_op_fj | min_at_lowest_vdd |
|---|---|---|---|---|---|---|---|
| inv_1 | tt | 25 | 0.35 | 0.0468416 | 1.8 | 1.39543 | true |
| nand2_1 | tt | 25 | 0.35 | 0.0558417 | 1.8 | 1.49492 | true |
| nand3_2 | tt | 25 | 0.35 | 0.128786 | 1.8 | 3.21303 | true |
| xor2_1 | tt | 25 | 0.35 | 0.201016 | 1.8 | 2.8832 | true |
| a21oi_2 | tt | 25 | 0.35 | 0.149953 | 1.8 | 3.30822 | true |
| buf_8 | tt | 25 | 0.35 | 0.324139 | 1.8 | 8.15869 | true |
| nor4_1 | tt | 25 | 0.35 | 0.103178 | 1.8 | 1.73983 | true |

![energy per operation against VDD](energy/energy.png)

## 16x16 multiplier against VDD (Yosys, OpenSTA, report_power)

Our array multiplier (designs/mult.v) mapped by Yosys onto each corner's merged library and timed by OpenSTA; power from report_power with every input at activity 0.1 (duty 0.5) per clock period of 1.25 x the critical path; input slew and output load at the middle of the corner's inv_1 grid. Energy per operation = total power x period; power x delay = total power x critical path.

| corner | cells | critical_ns | total_w | leakage_w | energy_per_op_fj | power_delay_fj | flag |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1653 | 7.58599 | 0.00969162 | 3.53295e-09 | 91900.7 | 73520.5 |  |
| tt_025C_0v35 | 1653 | 6.8907e+06 | 3.21948e-10 | 2.27823e-11 | 2773.06 | 2218.45 |  |

Minimum over the VDD grid:

| design | process | temp_c | min_energy_vdd | energy_per_op_fj | critical_ns | min_pdp_vdd | power_delay_fj | vdd_points | min_at_lowest_vdd |
|---|---|---|---|---|---|---|---|---|---|
| mult16 | tt | 25 | 0.35 | 2773.06 | 6.8907e+06 | 0.35 | 2218.45 | 2 | true |
| mult4 | tt | 25 | 0.35 | 12.8759 | 1.67395e+06 | 0.35 | 10.3007 | 2 | true |

4x4 check: the worst STA path that a held vector sensitises (path_rank 1 = the critical path), OpenSTA against ngspice of the whole mapped netlist at transistor level (bound 10 %; a side input within 10 % of VDD):

| corner | edge | path_rank | sta_critical_ns | spice_ns | sta_ns | rel_error | flag |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 3 | 1.71311 | 1.55578 | 1.63239 | 0.0492448 |  |
| tt_025C_1v80 | fall | 3 | 1.71311 | 0.956216 | 0.98238 | 0.027362 |  |
| tt_025C_0v35 | rise | 9 | 1.67395e+06 | 1.48567e+06 | 1.56759e+06 | 0.0551433 |  |
| tt_025C_0v35 | fall | 9 | 1.67395e+06 | 672428 | 694569 | 0.0329269 |  |

The reference documents' c6288 (other processes and simulators: the trend is compared, the numbers never pass marks):

| source | VDD (V) | power (uW) | delay (ns) | power x delay |
|---|---|---|---|---|
| thesis Table 3.2 (the thesis's process) | 1.00 | 640 | 0.07 | 44.8 |
| | 0.80 | 110 | 0.18 | 19.8 |
| | 0.60 | 6.00 | 1.60 | 9.60 |
| | 0.55 | 1.80 | 4 | 7.20 (its minimum) |
| | 0.45 | 0.60 | 41 | 24.6 |
| | 0.40 | 0.15 | 120 | 18.0 |
| | 0.20 | 0.05 | 4700 | 235 |
| paper Table 2 (the paper's process) | 1.5 | 32.8 | 0.148 | 4.839 fJ |
| | 1.1 | 14.7 | 0.290 | 4.244 fJ |
| | 0.6 | 1.50 | 1.50 | 2.239 fJ |
| | 0.4 | 4.06e-3 | 49.5 | 0.2006 fJ (its minimum) |
| | 0.2 | 1.41e-3 | 4017 | 5.63 fJ |

## Functional floor

| cell | process | temp | floor_vdd | worst_vector | flag |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt | 25 | 0.35 | !A -> Y |  |
| sky130_fd_sc_hd__nand2_1 | tt | 25 | 0.35 | A&!B -> Y |  |
| sky130_fd_sc_hd__nand3_2 | tt | 25 | 0.35 | A&B&!C -> Y |  |
| sky130_fd_sc_hd__xor2_1 | tt | 25 | 0.35 | !A&B -> X |  |
| sky130_fd_sc_hd__a21oi_2 | tt | 25 | 0.35 | A1&!A2&!B1 -> Y |  |
| sky130_fd_sc_hd__buf_8 | tt | 25 | 0.35 | A -> X |  |
| sky130_fd_sc_hd__nor4_1 | tt | 25 | 0.35 | !A&!B&!C&!D -> Y |  |

## Logic (functions from the netlists, proved by exhaustive simulation)

| cell | pin | function | vectors_checked | pass | low_vdd | low_vdd_full_swing | low_vdd_min_high | low_vdd_max_low | shipped_match |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | (!A) | 2 | 1 | 0.35 | 1 | 0.9999 | 8.57e-06 | 1 |
| sky130_fd_sc_hd__nand2_1 | Y | (!A) \| (!B) | 4 | 1 | 0.35 | 1 | 0.9998 | 3.428e-05 | 1 |
| sky130_fd_sc_hd__nand3_2 | Y | (!A) \| (!B) \| (!C) | 8 | 1 | 0.35 | 1 | 0.9997 | 7.712e-05 | 1 |
| sky130_fd_sc_hd__xor2_1 | X | (A&!B) \| (!A&B) | 4 | 1 | 0.35 | 1 | 0.9992 | 6.406e-05 | 1 |
| sky130_fd_sc_hd__a21oi_2 | Y | (!A1&!B1) \| (!A2&!B1) | 8 | 1 | 0.35 | 1 | 0.9992 | 6.407e-05 | 1 |
| sky130_fd_sc_hd__buf_8 | X | (A) | 2 | 1 | 0.35 | 1 | 0.9999 | 8.583e-06 | 1 |
| sky130_fd_sc_hd__nor4_1 | Y | (!A&!B&!C&!D) | 16 | 1 | 0.35 | 1 | 0.9976 | 5.418e-05 | 1 |

## Flagged points (never given a value; first 20)

(none)

## Cells left out of merged libraries

(none)
