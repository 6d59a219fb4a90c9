<!-- The main job's report as `bash scripts/run.sh --jobs 8` wrote it (wudel all on configs/first_set.yaml,
a clean clone at a82ae17, 8 workers on a shared 8-core machine: 4259 s from set-up to the end,
4226 s of it in `wudel all`). Its plots (errors/*.png, mc/*.png, energy/*.png) stay in that run's
out/ folder and are not committed. The failing checks below stand on UNMET.md by name. -->

# WUDEL report

Configuration `configs/first_set.yaml`; 11 cells, 18 corners; ngspice-45 : Circuit level simulation program.
This run: 4226 s wall, 2364 decks, 2336 ngspice calls, 29 cache hits, 0 flagged points, 17590 s of ngspice CPU.
Every figure below was measured by this project's own ngspice runs; shipped Liberty files are only the reference. Each section is a digest; the CSV named there holds every row.

## At a glance

Checks passed: 704 of 733 (verify/summary.csv).

Failing (never widened; reasons in the sections below):

| check | figure | bound |
|---|---|---|
| char_transition_rises_with_load_violations | 13 | 0 |
| char_shipped_tt_025C_1v80_mux2i_4_cell_rise | 0.3732560803171324 | 0.25 |
| char_shipped_tt_025C_1v80_mux2i_4_cell_fall | 0.26544136338785457 | 0.25 |
| char_shipped_tt_025C_1v80_mux2i_4_rise_transition | 0.3934616217730628 | 0.25 |
| char_shipped_tt_025C_1v80_mux2i_4_fall_transition | 0.2836636774873189 | 0.25 |
| char_shipped_tt_025C_1v80_fa_1_cell_rise | 0.2646992874415432 | 0.25 |
| char_shipped_tt_025C_1v80_fa_1_cell_fall | 0.32963730478739695 | 0.25 |
| char_shipped_tt_025C_1v80_maj3_1_cell_fall | 0.31076123862929717 | 0.25 |
| heldout_tt_025C_1v60_nand3_2_worst_abs_rel_error | 0.05061478507513679 | 0.05 |
| heldout_tt_025C_1v40_o2bb2ai_1_worst_abs_rel_error | 0.06265476746097232 | 0.05 |
| heldout_tt_025C_1v40_xor2_1_worst_abs_rel_error | 0.05005057418889677 | 0.05 |
| heldout_tt_025C_1v20_a21oi_2_worst_abs_rel_error | 0.11410253352955428 | 0.05 |
| heldout_tt_025C_0v90_mux2i_4_worst_abs_rel_error | 0.08140968281685391 | 0.05 |
| heldout_tt_025C_0v90_buf_8_worst_abs_rel_error | 0.1118003186084492 | 0.05 |
| heldout_tt_025C_0v70_mux2i_4_worst_abs_rel_error | 0.054324912184269006 | 0.05 |
| heldout_tt_025C_0v65_mux2i_4_worst_abs_rel_error | 0.052428525850784696 | 0.05 |
| heldout_tt_025C_0v40_inv_1_worst_abs_rel_error | 0.06634562335995028 | 0.05 |
| heldout_tt_025C_0v35_mux2i_4_worst_abs_rel_error | 0.07412894734836871 | 0.05 |
| heldout_tt_025C_0v35_buf_8_worst_abs_rel_error | 0.06025322768930879 | 0.05 |
| heldout_tt_025C_0v275_inv_1_worst_abs_rel_error | 1.4540466441751847 | 0.05 |
| heldout_tt_025C_0v275_nand3_2_worst_abs_rel_error | 0.13815132488818627 | 0.05 |
| heldout_tt_025C_0v275_nor4_1_worst_abs_rel_error | 0.11616661637629104 | 0.05 |
| heldout_tt_025C_0v25_inv_1_worst_abs_rel_error | 0.22943502447947206 | 0.05 |
| heldout_tt_025C_0v25_nand3_2_worst_abs_rel_error | 0.050000558541751325 | 0.05 |
| heldout_tt_025C_0v25_nor4_1_worst_abs_rel_error | 8.028494066267287 | 0.05 |
| heldout_tt_025C_0v25_a21oi_2_worst_abs_rel_error | 0.10492974585298658 | 0.05 |
| heldout_tt_025C_0v25_o2bb2ai_1_worst_abs_rel_error | 0.050526085583295986 | 0.05 |
| heldout_tt_025C_0v25_xor2_1_worst_abs_rel_error | 0.06722163400993378 | 0.05 |
| heldout_tt_025C_0v25_mux2i_4_worst_abs_rel_error | 0.6405828511184748 | 0.05 |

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
| shockley | fall | super | 80 | 20 | 0 | 16.2 % | 22.4 % | 70.9 % | 3.44 |  |
| shockley | fall | near | 40 | 0 | 0 | 83.5 % | 80.9 % | 92 % | 12.5 |  |
| shockley | fall | sub | 60 | 0 | 160 | 89.6 % | 78 % | 94.8 % | 19.2 |  |
| shockley | rise | super | 60 | 20 | 0 | 6.88 % | 7.59 % | 21.2 % | 1.21 |  |
| shockley | rise | near | 40 | 0 | 0 | 17 % | 17 % | 42.5 % | 1.74 |  |
| shockley | rise | sub | 20 | 0 | 220 | 13 % | 25 % | 86.2 % | 1.86 |  |
| alpha_power | fall | super | 80 | 20 | 0 | 20.5 % | 25.4 % | 72.1 % | 3.59 | < 5 % avg (sec. 5.8) |
| alpha_power | fall | near | 40 | 0 | 0 | 81.1 % | 79.9 % | 90.8 % | 10.9 |  |
| alpha_power | fall | sub | 36 | 0 | 184 | 85.5 % | 202 % | 550 % | 8.94 | 21 % avg |
| alpha_power | rise | super | 60 | 20 | 0 | 4.38 % | 5.05 % | 17.8 % | 1.18 | < 5 % avg (sec. 5.8) |
| alpha_power | rise | near | 40 | 0 | 0 | 15.5 % | 21.5 % | 83.5 % | 1.83 |  |
| alpha_power | rise | sub | 4 | 0 | 236 | 4.06e+04 % | 4.16e+04 % | 4.77e+04 % | 478 | 404 % avg |
| subthreshold_thesis | fall | super | 100 | 0 | 0 | 5.36e+07 % | 5.46e+07 % | 1.14e+08 % | 1.14e+06 |  |
| subthreshold_thesis | fall | near | 40 | 0 | 0 | 2.61e+06 % | 3.56e+06 % | 6.75e+06 % | 6.75e+04 |  |
| subthreshold_thesis | fall | sub | 200 | 20 | 0 | 6.48e+03 % | 6.71e+04 % | 4.72e+05 % | 4.72e+03 | 15 % avg, 32 % max |
| subthreshold_thesis | rise | super | 80 | 0 | 0 | 7.87e+07 % | 7.87e+07 % | 1.42e+08 % | 1.42e+06 | 77 % max |
| subthreshold_thesis | rise | near | 40 | 0 | 0 | 1.09e+07 % | 1.23e+07 % | 2.43e+07 % | 2.43e+05 |  |
| subthreshold_thesis | rise | sub | 220 | 20 | 0 | 1.45e+04 % | 2.71e+05 % | 2.97e+06 % | 2.97e+04 | 15 % avg, 19 % max |
| subthreshold | fall | super | 100 | 0 | 0 | 100 % | 99.9 % | 100 % | 1.15e+11 |  |
| subthreshold | fall | near | 40 | 0 | 0 | 96.3 % | 94 % | 99 % | 105 |  |
| subthreshold | fall | sub | 200 | 20 | 0 | 11.2 % | 23.9 % | 99.8 % | 7.85 |  |
| subthreshold | rise | super | 80 | 0 | 0 | 100 % | 99.4 % | 100 % | 3.9e+06 |  |
| subthreshold | rise | near | 40 | 0 | 0 | 44.5 % | 38.5 % | 114 % | 2.93 |  |
| subthreshold | rise | sub | 220 | 20 | 0 | 226 % | 206 % | 560 % | 6.6 |  |

PVT (thesis section 5.7): median |relative error| fall / rise, per perturbation and region; `vdd`/`vth` perturb the inverter chains at the reference temperature and predict from the unperturbed twin, `temp A->B` predicts the chain at B from its twin at A, `temp B` calibrates each model at B itself. thesis_pvt is the thesis's analytic PVT expression. `-`: no predicted point.

| perturbation | region | shockley | alpha_power | subthreshold_thesis | subthreshold | thesis_pvt | thesis |
|---|---|---|---|---|---|---|---|
| temp -40C | sub | 98.6 % / 93.7 % | - / - | 1.04e+04 % / 5.36e+04 % | 14.8 % / 578 % | - / - |  |
| temp -40C | super | 29 % / 11.2 % | 40.7 % / 19.7 % | 4.43e+08 % / 6.69e+08 % | 100 % / 99.4 % | - / - |  |
| temp 125C | sub | 47.4 % / 40.5 % | 49.2 % / 57.6 % | 1e+03 % / 890 % | 13.5 % / 6.96 % | - / - |  |
| temp 125C | super | 3.63 % / 4.39 % | 10.4 % / 6.31 % | 3.32e+05 % / 2.17e+05 % | 100 % / 100 % | - / - |  |
| temp 25C->-40C | sub | 81.3 % / 204 % | - / - | 98.7 % / 98 % | 90.7 % / 67.8 % | 73.7 % / 75.1 % | max 3 % (5..25 C) |
| temp 25C->-40C | super | 13.4 % / 28.6 % | 24.9 % / 25.8 % | 22.7 % / 7.25 % | 97.2 % / 646 % | 95 % / 86.4 % |  |
| temp 25C->125C | sub | 190 % / - | 90.7 % / - | 7.96e+03 % / 8.75e+03 % | 401 % / 68.8 % | 94.8 % / 246 % | max 3 % (5..25 C) |
| temp 25C->125C | super | 16.5 % / 28.8 % | 20.5 % / 41.9 % | 27 % / 21.3 % | 2.12e+03 % / 88.7 % | 824 % / 224 % |  |
| vdd+50mV | sub | 46.1 % / 28.1 % | 96.3 % / - | 207 % / 199 % | 6.06 % / 26.5 % | 23.9 % / 23.7 % | max 26 % (+-50 mV) |
| vdd+50mV | super | 4.43 % / 1.32 % | 4.79 % / 0.651 % | 11.3 % / 5.19 % | 68.4 % / 60.6 % | 69.1 % / 58.4 % |  |
| vdd-50mV | sub | 170 % / 238 % | 2.59e+03 % / 153 % | 65.1 % / 68.4 % | 7.4 % / 29.3 % | 37.5 % / 20.4 % | max 26 % (+-50 mV) |
| vdd-50mV | super | 2.8 % / 1.59 % | 3.23 % / 0.672 % | 7.93 % / 5.84 % | 225 % / 151 % | 231 % / 138 % |  |
| vth+30mV | sub | 30.7 % / 94.7 % | 127 % / - | 58.6 % / 57.4 % | 14.2 % / 21.6 % | 14.1 % / 24.9 % | fig. 5.14 (no figure quoted) |
| vth+30mV | super | 1.91 % / 0.641 % | 2.17 % / 0.636 % | 8.94 % / 7.11 % | 96 % / 70.8 % | 96.1 % / 63.5 % |  |
| vth+60mV | sub | 493 % / 1.3e+03 % | - / 349 % | 83.4 % / 81.6 % | 27.8 % / 44 % | 27.6 % / 42.4 % | fig. 5.14 (no figure quoted) |
| vth+60mV | super | 4.21 % / 1.22 % | 4.72 % / 1.18 % | 17.7 % / 14.2 % | 281 % / 193 % | 282 % / 168 % |  |
| vth-30mV | sub | 11.7 % / 21.9 % | 56.8 % / - | 131 % / 122 % | 16.8 % / 21.8 % | 16.7 % / 27.1 % | fig. 5.14 (no figure quoted) |
| vth-30mV | super | 1.56 % / 0.681 % | 1.85 % / 0.655 % | 9.11 % / 7.11 % | 49.3 % / 41.1 % | 49.3 % / 38.6 % |  |
| vth-60mV | sub | 42.3 % / 27.5 % | 96.5 % / - | 439 % / 362 % | 30.7 % / 41.2 % | 30.7 % / 53.7 % | fig. 5.14 (no figure quoted) |
| vth-60mV | super | 5.22 % / 1.37 % | 5.67 % / 1.32 % | 23.9 % / 14.2 % | 73.2 % / 65.1 % | 73.2 % / 62 % |  |

Every point: errors/points.csv; every (perturbation, model, edge, region) row: errors/summary.csv.

![alpha_power delay error histogram](errors/hist_alpha_power.png)

![shockley delay error histogram](errors/hist_shockley.png)

![subthreshold delay error histogram](errors/hist_subthreshold.png)

![subthreshold_thesis delay error histogram](errors/hist_subthreshold_thesis.png)

## Shipped corners: median |error| of our tables against the kit's

| corner | cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | 19.0 A->Y | 10.8 A->Y | 16.3 A->Y | 6.7 A->Y |
| tt_025C_1v80 | nand3_2 | 6.5 C->Y | 15.6 C->Y | 10.6 C->Y | 11.1 A->Y |
| tt_025C_1v80 | nor4_1 | 8.5 B->Y | 14.9 D->Y | 10.4 A->Y | 12.8 A->Y |
| tt_025C_1v80 | a21oi_2 | 15.2 A1->Y | 7.6 A2->Y | 11.7 A1->Y | 7.6 A2->Y |
| tt_025C_1v80 | o2bb2ai_1 | 16.6 A2_N->Y | 14.4 A2_N->Y | 8.5 B2->Y | 14.2 A2_N->Y |
| tt_025C_1v80 | xor2_1 | 14.4 B->X positive_unate | 15.0 A->X positive_unate | 10.6 B->X positive_unate | 19.4 A->X positive_unate |
| tt_025C_1v80 | mux2i_4 | 37.3 A0->Y (fails) | 26.5 A1->Y (fails) | 39.3 S->Y positive_unate (fails) | 28.4 A1->Y (fails) |
| tt_025C_1v80 | fa_1 | 26.5 B->SUM negative_unate (fails) | 33.0 B->SUM negative_unate (fails) | 10.6 A->COUT | 23.0 CIN->SUM negative_unate |
| tt_025C_1v80 | maj3_1 | 20.9 C->X | 31.1 C->X (fails) | 9.8 A->X | 15.1 B->X |
| tt_025C_1v80 | buf_8 | 16.8 A->X | 12.5 A->X | 15.4 A->X | 17.3 A->X |
| tt_025C_1v80 | nand2_1 | 10.3 A->Y | 5.4 B->Y | 12.1 A->Y | 5.4 A->Y |

Median |error| in % of each cell's worst arc (named), bound 25 % on every arc (configs/spec.yaml); char/shipped_compare.csv has the median over all arcs' points beside it.

## Held-out points (corners without a shipped library)

| corner | cell | points | flagged | median % | worst % | worst at |
|---|---|---|---|---|---|---|
| tt_025C_1v60 | inv_1 | 16 | 0 | 0.4 | 2.2 | A->Y cell_fall at 1.26422 ns, 0.00517577 pF |
| tt_025C_1v60 | nand3_2 | 48 | 0 | 0.3 | 5.1 | C->Y fall_transition at 0.116792 ns, 0.126638 pF |
| tt_025C_1v60 | nor4_1 | 64 | 0 | 0.2 | 2.6 | B->Y cell_fall at 0.901272 ns, 0.0164762 pF |
| tt_025C_1v60 | a21oi_2 | 48 | 0 | 0.1 | 1.4 | B1->Y cell_fall at 0.256141 ns, 0.00232765 pF |
| tt_025C_1v60 | o2bb2ai_1 | 64 | 0 | 0.1 | 3.3 | B1->Y fall_transition at 0.986857 ns, 0.0070069 pF |
| tt_025C_1v60 | xor2_1 | 64 | 0 | 0.1 | 3.3 | B->X rise_transition at 0.609496 ns, 0.00405833 pF |
| tt_025C_1v60 | mux2i_4 | 64 | 0 | 0.2 | 1.2 | S->Y fall_transition at 0.544899 ns, 0.00244033 pF |
| tt_025C_1v60 | fa_1 | 144 | 0 | 0.1 | 2.2 | B->SUM rise_transition at 1.29391 ns, 0.0188971 pF |
| tt_025C_1v60 | maj3_1 | 48 | 0 | 0.1 | 2.2 | A->X fall_transition at 1.30381 ns, 0.000671407 pF |
| tt_025C_1v60 | buf_8 | 16 | 0 | 0.3 | 2.5 | A->X fall_transition at 0.115672 ns, 0.000952365 pF |
| tt_025C_1v60 | nand2_1 | 32 | 0 | 0.2 | 0.6 | A->Y cell_fall at 0.151239 ns, 0.00761726 pF |
| tt_025C_1v40 | inv_1 | 16 | 0 | 0.3 | 2.7 | A->Y fall_transition at 1.67536 ns, 0.00517577 pF |
| tt_025C_1v40 | nand3_2 | 48 | 0 | 0.3 | 1.7 | B->Y rise_transition at 0.144468 ns, 0.0116612 pF |
| tt_025C_1v40 | nor4_1 | 64 | 0 | 0.2 | 3.4 | A->Y rise_transition at 0.874283 ns, 0.00086394 pF |
| tt_025C_1v40 | a21oi_2 | 48 | 0 | 0.1 | 0.9 | B1->Y fall_transition at 0.339441 ns, 0.140319 pF |
| tt_025C_1v40 | o2bb2ai_1 | 64 | 0 | 0.2 | 6.3 | A1_N->Y fall_transition at 0.0498298 ns, 0.134968 pF |
| tt_025C_1v40 | xor2_1 | 64 | 0 | 0.2 | 5.0 | B->X fall_transition at 0.807712 ns, 0.128676 pF |
| tt_025C_1v40 | mux2i_4 | 64 | 0 | 0.2 | 1.9 | A1->Y rise_transition at 0.752193 ns, 0.0326352 pF |
| tt_025C_1v40 | fa_1 | 144 | 0 | 0.1 | 1.5 | A->SUM cell_rise at 0.920301 ns, 0.0185244 pF |
| tt_025C_1v40 | maj3_1 | 48 | 0 | 0.1 | 3.8 | A->X rise_transition at 1.72783 ns, 0.000671407 pF |
| tt_025C_1v40 | buf_8 | 16 | 0 | 0.5 | 1.8 | A->X fall_transition at 0.15329 ns, 0.000952365 pF |
| tt_025C_1v40 | nand2_1 | 32 | 0 | 0.1 | 0.6 | A->Y rise_transition at 0.200424 ns, 0.00761726 pF |
| tt_025C_1v20 | inv_1 | 16 | 0 | 0.4 | 1.8 | A->Y fall_transition at 2.80788 ns, 0.00517577 pF |
| tt_025C_1v20 | nand3_2 | 48 | 0 | 0.3 | 2.3 | B->Y rise_transition at 0.363507 ns, 0.0116612 pF |
| tt_025C_1v20 | nor4_1 | 64 | 0 | 0.2 | 4.0 | B->Y rise_transition at 2.00176 ns, 0.000708919 pF |
| tt_025C_1v20 | a21oi_2 | 48 | 0 | 0.2 | 11.4 | A2->Y rise_transition at 2.42585 ns, 0.00291104 pF |
| tt_025C_1v20 | o2bb2ai_1 | 64 | 0 | 0.2 | 3.8 | B1->Y rise_transition at 2.19184 ns, 0.0070069 pF |
| tt_025C_1v20 | xor2_1 | 64 | 0 | 0.2 | 4.7 | B->X fall_transition at 2.17234 ns, 0.000772383 pF |
| tt_025C_1v20 | mux2i_4 | 64 | 0 | 0.2 | 2.4 | S->Y rise_transition at 0.415701 ns, 0.00809502 pF |
| tt_025C_1v20 | fa_1 | 144 | 0 | 0.1 | 0.8 | B->COUT rise_transition at 0.191189 ns, 0.0100873 pF |
| tt_025C_1v20 | maj3_1 | 48 | 0 | 0.1 | 0.9 | A->X fall_transition at 2.89581 ns, 0.000671407 pF |
| tt_025C_1v20 | buf_8 | 16 | 0 | 0.2 | 0.6 | A->X fall_transition at 1.19805 ns, 0.000952365 pF |
| tt_025C_1v20 | nand2_1 | 32 | 0 | 0.2 | 1.6 | B->Y rise_transition at 1.20811 ns, 0.000774509 pF |
| tt_025C_1v00 | inv_1 | 16 | 0 | 0.8 | 2.7 | A->Y rise_transition at 8.08076 ns, 0.00201008 pF |
| tt_025C_1v00 | nand3_2 | 48 | 0 | 0.3 | 2.7 | A->Y rise_transition at 8.20239 ns, 0.00316781 pF |
| tt_025C_1v00 | nor4_1 | 64 | 0 | 0.2 | 3.7 | B->Y rise_transition at 5.76083 ns, 0.000708919 pF |
| tt_025C_1v00 | a21oi_2 | 48 | 0 | 0.3 | 1.7 | A2->Y rise_transition at 6.98133 ns, 0.00291104 pF |
| tt_025C_1v00 | o2bb2ai_1 | 64 | 0 | 0.2 | 2.3 | A1_N->Y rise_transition at 1.09384 ns, 0.0120942 pF |
| tt_025C_1v00 | xor2_1 | 64 | 0 | 0.1 | 2.6 | B->X fall_transition at 6.25176 ns, 0.000772383 pF |
| tt_025C_1v00 | mux2i_4 | 64 | 0 | 0.2 | 1.0 | S->Y rise_transition at 1.19634 ns, 0.00809502 pF |
| tt_025C_1v00 | fa_1 | 144 | 0 | 0.1 | 1.8 | B->SUM rise_transition at 0.162855 ns, 0.0501541 pF |
| tt_025C_1v00 | maj3_1 | 48 | 0 | 0.1 | 0.8 | C->X rise_transition at 1.97251 ns, 0.0605337 pF |
| tt_025C_1v00 | buf_8 | 16 | 0 | 0.3 | 0.9 | A->X cell_rise at 0.739364 ns, 0.000952365 pF |
| tt_025C_1v00 | nand2_1 | 32 | 0 | 0.3 | 1.5 | B->Y rise_transition at 0.146537 ns, 0.00175161 pF |
| tt_025C_0v90 | inv_1 | 16 | 0 | 0.4 | 3.8 | A->Y rise_transition at 21.3079 ns, 0.00517577 pF |
| tt_025C_0v90 | nand3_2 | 48 | 0 | 0.2 | 1.6 | B->Y fall_transition at 1.8374 ns, 0.00193441 pF |
| tt_025C_0v90 | nor4_1 | 64 | 0 | 0.3 | 1.6 | C->Y fall_transition at 0.850101 ns, 0.00115534 pF |
| tt_025C_0v90 | a21oi_2 | 48 | 0 | 0.2 | 1.9 | B1->Y rise_transition at 4.31714 ns, 0.00232765 pF |
| tt_025C_0v90 | o2bb2ai_1 | 64 | 0 | 0.2 | 2.4 | A1_N->Y rise_transition at 2.88431 ns, 0.0120942 pF |
| tt_025C_0v90 | xor2_1 | 64 | 0 | 0.1 | 3.7 | B->X rise_transition at 10.2728 ns, 0.00405833 pF |
| tt_025C_0v90 | mux2i_4 | 64 | 0 | 0.2 | 8.1 | S->Y fall_transition at 9.18403 ns, 0.00244033 pF |
| tt_025C_0v90 | fa_1 | 144 | 0 | 0.1 | 1.3 | A->SUM rise_transition at 0.642087 ns, 0.0143878 pF |
| tt_025C_0v90 | maj3_1 | 48 | 0 | 0.2 | 3.2 | A->X fall_transition at 21.9752 ns, 0.000671407 pF |
| tt_025C_0v90 | buf_8 | 16 | 0 | 0.7 | 11.2 | A->X fall_transition at 9.09156 ns, 0.0114847 pF |
| tt_025C_0v90 | nand2_1 | 32 | 0 | 0.4 | 1.7 | B->Y rise_transition at 9.16789 ns, 0.00175161 pF |
| tt_025C_0v80 | inv_1 | 16 | 0 | 0.4 | 1.5 | A->Y rise_transition at 80.2543 ns, 0.00517577 pF |
| tt_025C_0v80 | nand3_2 | 48 | 0 | 0.3 | 1.6 | B->Y fall_transition at 6.92042 ns, 0.00193441 pF |
| tt_025C_0v80 | nor4_1 | 64 | 0 | 0.3 | 3.0 | B->Y rise_transition at 57.2139 ns, 0.000708919 pF |
| tt_025C_0v80 | a21oi_2 | 48 | 0 | 0.2 | 1.6 | A2->Y rise_transition at 69.3353 ns, 0.00291104 pF |
| tt_025C_0v80 | o2bb2ai_1 | 64 | 0 | 0.3 | 2.2 | A1_N->Y rise_transition at 10.8635 ns, 0.0120942 pF |
| tt_025C_0v80 | xor2_1 | 64 | 0 | 0.3 | 1.8 | A->X rise_transition at 23.828 ns, 0.00402567 pF |
| tt_025C_0v80 | mux2i_4 | 64 | 0 | 0.2 | 2.2 | A0->Y fall_transition at 5.03066 ns, 0.00295304 pF |
| tt_025C_0v80 | fa_1 | 144 | 0 | 0.1 | 1.4 | B->SUM rise_transition at 1.6174 ns, 0.0501541 pF |
| tt_025C_0v80 | maj3_1 | 48 | 0 | 0.1 | 0.9 | A->X cell_fall at 4.81681 ns, 0.000671407 pF |
| tt_025C_0v80 | buf_8 | 16 | 0 | 0.3 | 1.2 | A->X rise_transition at 34.2426 ns, 0.000952365 pF |
| tt_025C_0v80 | nand2_1 | 32 | 0 | 0.3 | 1.7 | A->Y fall_transition at 9.60084 ns, 0.00761726 pF |
| tt_025C_0v70 | inv_1 | 16 | 0 | 0.5 | 1.1 | A->Y rise_transition at 356.174 ns, 0.00517577 pF |
| tt_025C_0v70 | nand3_2 | 48 | 0 | 0.6 | 2.8 | B->Y rise_transition at 30.7133 ns, 0.0116612 pF |
| tt_025C_0v70 | nor4_1 | 64 | 0 | 0.4 | 2.3 | B->Y rise_transition at 253.919 ns, 0.000708919 pF |
| tt_025C_0v70 | a21oi_2 | 48 | 0 | 0.3 | 1.3 | B1->Y fall_transition at 56.7295 ns, 0.140319 pF |
| tt_025C_0v70 | o2bb2ai_1 | 64 | 0 | 0.3 | 2.1 | A1_N->Y rise_transition at 10.5936 ns, 0.0120942 pF |
| tt_025C_0v70 | xor2_1 | 64 | 0 | 0.2 | 1.8 | B->X rise_transition at 171.716 ns, 0.00405833 pF |
| tt_025C_0v70 | mux2i_4 | 64 | 0 | 0.4 | 5.4 | S->Y fall_transition at 153.517 ns, 0.00244033 pF |
| tt_025C_0v70 | fa_1 | 144 | 0 | 0.1 | 1.4 | B->SUM rise_transition at 364.539 ns, 0.0501541 pF |
| tt_025C_0v70 | maj3_1 | 48 | 0 | 0.1 | 2.7 | C->X fall_transition at 149.536 ns, 0.000631736 pF |
| tt_025C_0v70 | buf_8 | 16 | 0 | 1.0 | 3.2 | A->X fall_transition at 32.5888 ns, 0.000952365 pF |
| tt_025C_0v70 | nand2_1 | 32 | 0 | 0.3 | 1.4 | A->Y fall_transition at 42.6092 ns, 0.00761726 pF |
| tt_025C_0v65 | inv_1 | 16 | 0 | 0.4 | 1.8 | A->Y rise_transition at 785.154 ns, 0.00517577 pF |
| tt_025C_0v65 | nand3_2 | 48 | 0 | 0.3 | 2.4 | C->Y rise_transition at 63.5133 ns, 0.126638 pF |
| tt_025C_0v65 | nor4_1 | 64 | 0 | 0.4 | 2.4 | D->Y fall_transition at 8.70934 ns, 0.0069311 pF |
| tt_025C_0v65 | a21oi_2 | 48 | 0 | 0.2 | 1.6 | B1->Y fall_transition at 125.055 ns, 0.140319 pF |
| tt_025C_0v65 | o2bb2ai_1 | 64 | 0 | 0.3 | 2.1 | A2_N->Y rise_transition at 339.931 ns, 0.0533384 pF |
| tt_025C_0v65 | xor2_1 | 64 | 0 | 0.2 | 2.1 | A->X fall_transition at 233.117 ns, 0.00402567 pF |
| tt_025C_0v65 | mux2i_4 | 64 | 0 | 0.3 | 5.2 | S->Y fall_transition at 338.414 ns, 0.00244033 pF |
| tt_025C_0v65 | fa_1 | 144 | 0 | 0.1 | 1.7 | B->SUM rise_transition at 15.8235 ns, 0.0501541 pF |
| tt_025C_0v65 | maj3_1 | 48 | 0 | 0.1 | 2.8 | C->X fall_transition at 329.638 ns, 0.000631736 pF |
| tt_025C_0v65 | buf_8 | 16 | 0 | 0.4 | 2.1 | A->X fall_transition at 335.007 ns, 0.0114847 pF |
| tt_025C_0v65 | nand2_1 | 32 | 0 | 0.3 | 1.0 | A->Y fall_transition at 93.9282 ns, 0.00178198 pF |
| tt_025C_0v60 | inv_1 | 16 | 0 | 0.4 | 2.1 | A->Y rise_transition at 1836.61 ns, 0.00517577 pF |
| tt_025C_0v60 | nand3_2 | 48 | 0 | 0.3 | 2.0 | B->Y fall_transition at 237.767 ns, 0.00193441 pF |
| tt_025C_0v60 | nor4_1 | 64 | 0 | 0.3 | 2.5 | D->Y fall_transition at 20.3726 ns, 0.00290359 pF |
| tt_025C_0v60 | a21oi_2 | 48 | 0 | 0.3 | 1.6 | B1->Y fall_transition at 372.111 ns, 0.140319 pF |
| tt_025C_0v60 | o2bb2ai_1 | 64 | 0 | 0.2 | 2.1 | A2_N->Y rise_transition at 795.156 ns, 0.0533384 pF |
| tt_025C_0v60 | xor2_1 | 64 | 0 | 0.3 | 1.6 | B->X fall_transition at 102.455 ns, 0.000772383 pF |
| tt_025C_0v60 | mux2i_4 | 64 | 0 | 0.2 | 2.1 | S->Y fall_transition at 271.907 ns, 0.00809502 pF |
| tt_025C_0v60 | fa_1 | 144 | 0 | 0.1 | 1.6 | B->SUM rise_transition at 1879.74 ns, 0.0188971 pF |
| tt_025C_0v60 | maj3_1 | 48 | 0 | 0.1 | 3.8 | A->X fall_transition at 1894.13 ns, 0.000671407 pF |
| tt_025C_0v60 | buf_8 | 16 | 0 | 0.2 | 0.8 | A->X fall_transition at 783.638 ns, 0.0114847 pF |
| tt_025C_0v60 | nand2_1 | 32 | 0 | 0.3 | 1.3 | A->Y fall_transition at 219.714 ns, 0.00178198 pF |
| tt_025C_0v55 | inv_1 | 16 | 0 | 0.5 | 2.2 | A->Y rise_transition at 4732.11 ns, 0.00517577 pF |
| tt_025C_0v55 | nand3_2 | 48 | 0 | 0.1 | 2.2 | B->Y fall_transition at 408.055 ns, 0.00193441 pF |
| tt_025C_0v55 | nor4_1 | 64 | 0 | 0.2 | 2.7 | D->Y fall_transition at 52.491 ns, 0.00290359 pF |
| tt_025C_0v55 | a21oi_2 | 48 | 0 | 0.2 | 1.6 | B1->Y fall_transition at 958.762 ns, 0.140319 pF |
| tt_025C_0v55 | o2bb2ai_1 | 64 | 0 | 0.2 | 1.9 | A2_N->Y rise_transition at 2048.76 ns, 0.0533384 pF |
| tt_025C_0v55 | xor2_1 | 64 | 0 | 0.2 | 2.6 | B->X rise_transition at 2281.41 ns, 0.00405833 pF |
| tt_025C_0v55 | mux2i_4 | 64 | 0 | 0.2 | 2.5 | S->Y fall_transition at 700.581 ns, 0.00154975 pF |
| tt_025C_0v55 | fa_1 | 144 | 0 | 0.1 | 1.6 | B->SUM rise_transition at 95.3682 ns, 0.0188971 pF |
| tt_025C_0v55 | maj3_1 | 48 | 0 | 0.2 | 3.8 | A->X fall_transition at 4880.31 ns, 0.000671407 pF |
| tt_025C_0v55 | buf_8 | 16 | 0 | 0.2 | 1.6 | A->X fall_transition at 2019.08 ns, 0.0114847 pF |
| tt_025C_0v55 | nand2_1 | 32 | 0 | 0.3 | 1.5 | A->Y fall_transition at 566.103 ns, 0.00178198 pF |
| tt_025C_0v50 | inv_1 | 16 | 0 | 0.5 | 2.1 | A->Y rise_transition at 13742.4 ns, 0.00517577 pF |
| tt_025C_0v50 | nand3_2 | 48 | 0 | 0.2 | 1.9 | C->Y rise_transition at 1269.55 ns, 0.126638 pF |
| tt_025C_0v50 | nor4_1 | 64 | 0 | 0.4 | 2.7 | D->Y fall_transition at 152.438 ns, 0.00290359 pF |
| tt_025C_0v50 | a21oi_2 | 48 | 0 | 0.3 | 1.5 | B1->Y fall_transition at 2784.31 ns, 0.140319 pF |
| tt_025C_0v50 | o2bb2ai_1 | 64 | 0 | 0.2 | 1.9 | A2_N->Y rise_transition at 5949.73 ns, 0.0533384 pF |
| tt_025C_0v50 | xor2_1 | 64 | 0 | 0.2 | 2.6 | B->X rise_transition at 6625.37 ns, 0.00405833 pF |
| tt_025C_0v50 | mux2i_4 | 64 | 0 | 0.2 | 2.5 | S->Y fall_transition at 2034.54 ns, 0.00154975 pF |
| tt_025C_0v50 | fa_1 | 144 | 0 | 0.1 | 1.5 | B->SUM rise_transition at 276.956 ns, 0.0501541 pF |
| tt_025C_0v50 | maj3_1 | 48 | 0 | 0.2 | 2.5 | A->X fall_transition at 14172.8 ns, 0.000671407 pF |
| tt_025C_0v50 | buf_8 | 16 | 0 | 0.2 | 1.3 | A->X fall_transition at 5863.55 ns, 0.0114847 pF |
| tt_025C_0v50 | nand2_1 | 32 | 0 | 0.4 | 1.5 | A->Y fall_transition at 1644 ns, 0.00178198 pF |
| tt_025C_0v45 | inv_1 | 16 | 0 | 0.7 | 1.6 | A->Y rise_transition at 44893.3 ns, 0.00517577 pF |
| tt_025C_0v45 | nand3_2 | 48 | 0 | 0.2 | 1.9 | B->Y fall_transition at 5811.88 ns, 0.00193441 pF |
| tt_025C_0v45 | nor4_1 | 64 | 0 | 0.2 | 2.5 | D->Y fall_transition at 497.98 ns, 0.00290359 pF |
| tt_025C_0v45 | a21oi_2 | 48 | 0 | 0.3 | 1.3 | B1->Y fall_transition at 9095.73 ns, 0.140319 pF |
| tt_025C_0v45 | o2bb2ai_1 | 64 | 0 | 0.3 | 1.7 | B2->Y rise_transition at 36662.4 ns, 0.0233592 pF |
| tt_025C_0v45 | xor2_1 | 64 | 0 | 0.2 | 1.6 | B->X cell_rise at 21643.6 ns, 0.00405833 pF |
| tt_025C_0v45 | mux2i_4 | 64 | 0 | 0.2 | 2.1 | S->Y fall_transition at 6646.38 ns, 0.00154975 pF |
| tt_025C_0v45 | fa_1 | 144 | 0 | 0.1 | 0.7 | B->SUM rise_transition at 45947.6 ns, 0.0501541 pF |
| tt_025C_0v45 | maj3_1 | 48 | 0 | 0.1 | 1.3 | A->X fall_transition at 46299.2 ns, 0.039388 pF |
| tt_025C_0v45 | buf_8 | 16 | 0 | 0.2 | 1.0 | A->X fall_transition at 19154.9 ns, 0.0114847 pF |
| tt_025C_0v45 | nand2_1 | 32 | 0 | 0.4 | 1.2 | A->Y fall_transition at 5370.59 ns, 0.00178198 pF |
| tt_025C_0v40 | inv_1 | 16 | 0 | 0.6 | 6.6 | A->Y rise_transition at 160167 ns, 0.00517577 pF |
| tt_025C_0v40 | nand3_2 | 48 | 0 | 0.2 | 1.5 | A->Y cell_rise at 162578 ns, 0.0732841 pF |
| tt_025C_0v40 | nor4_1 | 64 | 0 | 0.3 | 2.4 | D->Y fall_transition at 1776.66 ns, 0.00290359 pF |
| tt_025C_0v40 | a21oi_2 | 48 | 0 | 0.3 | 1.2 | A1->Y rise_transition at 4556.24 ns, 0.000881277 pF |
| tt_025C_0v40 | o2bb2ai_1 | 64 | 0 | 0.2 | 1.2 | A2_N->Y fall_transition at 69344 ns, 0.00114077 pF |
| tt_025C_0v40 | xor2_1 | 64 | 0 | 0.2 | 2.2 | A->X rise_transition at 38442 ns, 0.00402567 pF |
| tt_025C_0v40 | mux2i_4 | 64 | 0 | 0.2 | 2.2 | S->Y fall_transition at 69034.6 ns, 0.00244033 pF |
| tt_025C_0v40 | fa_1 | 144 | 0 | 0.1 | 1.9 | CIN->SUM fall_transition at 39729.4 ns, 0.00107424 pF |
| tt_025C_0v40 | maj3_1 | 48 | 0 | 0.2 | 3.0 | A->X fall_transition at 165183 ns, 0.000671407 pF |
| tt_025C_0v40 | buf_8 | 16 | 0 | 0.3 | 0.8 | A->X rise_transition at 14654.8 ns, 0.000952365 pF |
| tt_025C_0v40 | nand2_1 | 32 | 0 | 0.4 | 1.4 | B->Y fall_transition at 68913.3 ns, 0.00175161 pF |
| tt_025C_0v35 | inv_1 | 16 | 0 | 0.5 | 1.3 | A->Y cell_fall at 603916 ns, 0.00517577 pF |
| tt_025C_0v35 | nand3_2 | 48 | 0 | 0.3 | 1.3 | B->Y fall_transition at 52076.4 ns, 0.00193441 pF |
| tt_025C_0v35 | nor4_1 | 64 | 0 | 0.3 | 2.4 | B->Y rise_transition at 430536 ns, 0.000708919 pF |
| tt_025C_0v35 | a21oi_2 | 48 | 0 | 0.4 | 1.2 | A1->Y rise_transition at 17179.5 ns, 0.00794208 pF |
| tt_025C_0v35 | o2bb2ai_1 | 64 | 0 | 0.2 | 2.0 | B1->Y rise_transition at 471421 ns, 0.0070069 pF |
| tt_025C_0v35 | xor2_1 | 64 | 0 | 0.2 | 1.9 | B->X fall_transition at 467226 ns, 0.000535594 pF |
| tt_025C_0v35 | mux2i_4 | 64 | 0 | 0.2 | 7.4 | S->Y fall_transition at 260298 ns, 0.00244033 pF |
| tt_025C_0v35 | fa_1 | 144 | 0 | 0.1 | 0.9 | CIN->COUT cell_rise at 9416.78 ns, 0.149834 pF |
| tt_025C_0v35 | maj3_1 | 48 | 0 | 0.2 | 2.4 | C->X fall_transition at 253547 ns, 0.000631736 pF |
| tt_025C_0v35 | buf_8 | 16 | 0 | 0.4 | 6.0 | A->X fall_transition at 257677 ns, 0.0114847 pF |
| tt_025C_0v35 | nand2_1 | 32 | 0 | 0.4 | 1.1 | A->Y rise_transition at 11733.5 ns, 0.00761726 pF |
| tt_025C_0v30 | inv_1 | 16 | 0 | 0.5 | 4.1 | A->Y cell_fall at 2.34418e+06 ns, 0.00201008 pF |
| tt_025C_0v30 | nand3_2 | 48 | 0 | 0.3 | 3.6 | A->Y cell_fall at 2.37947e+06 ns, 0.00316781 pF |
| tt_025C_0v30 | nor4_1 | 64 | 0 | 0.4 | 3.6 | B->Y cell_fall at 1.67118e+06 ns, 0.000708919 pF |
| tt_025C_0v30 | a21oi_2 | 48 | 0 | 0.3 | 1.7 | A2->Y cell_fall at 2.02524e+06 ns, 0.00291104 pF |
| tt_025C_0v30 | o2bb2ai_1 | 64 | 0 | 0.2 | 1.5 | B1->Y cell_fall at 1.82988e+06 ns, 0.0070069 pF |
| tt_025C_0v30 | xor2_1 | 64 | 0 | 0.2 | 1.8 | B->X cell_rise at 30204.9 ns, 0.128676 pF |
| tt_025C_0v30 | mux2i_4 | 64 | 0 | 0.2 | 1.4 | A1->Y cell_fall at 1.05248e+06 ns, 0.00052726 pF |
| tt_025C_0v30 | fa_1 | 144 | 0 | 0.2 | 1.4 | B->SUM cell_fall at 2.39923e+06 ns, 0.0188971 pF |
| tt_025C_0v30 | maj3_1 | 48 | 0 | 0.2 | 1.9 | A->X cell_rise at 2.41759e+06 ns, 0.000671407 pF |
| tt_025C_0v30 | buf_8 | 16 | 0 | 0.5 | 0.9 | A->X fall_transition at 1.00021e+06 ns, 0.0114847 pF |
| tt_025C_0v30 | nand2_1 | 32 | 0 | 0.3 | 1.1 | B->Y cell_fall at 1.0086e+06 ns, 0.00175161 pF |
| tt_025C_0v275 | inv_1 | 16 | 0 | 0.4 | 145.4 | A->Y cell_fall at 4.6805e+06 ns, 0.00201008 pF |
| tt_025C_0v275 | nand3_2 | 48 | 0 | 0.3 | 13.8 | A->Y cell_fall at 4.75095e+06 ns, 0.00316781 pF |
| tt_025C_0v275 | nor4_1 | 64 | 0 | 0.4 | 11.6 | B->Y cell_fall at 3.33676e+06 ns, 0.000708919 pF |
| tt_025C_0v275 | a21oi_2 | 48 | 0 | 0.3 | 4.1 | A2->Y cell_fall at 4.04369e+06 ns, 0.00291104 pF |
| tt_025C_0v275 | o2bb2ai_1 | 64 | 0 | 0.3 | 3.3 | B1->Y cell_fall at 3.65362e+06 ns, 0.0070069 pF |
| tt_025C_0v275 | xor2_1 | 64 | 0 | 0.2 | 3.0 | B->X cell_rise at 3.62111e+06 ns, 0.000535594 pF |
| tt_025C_0v275 | mux2i_4 | 64 | 0 | 0.2 | 3.4 | A1->Y cell_fall at 2.10142e+06 ns, 0.00052726 pF |
| tt_025C_0v275 | fa_1 | 144 | 0 | 0.2 | 3.1 | CIN->COUT cell_rise at 72982.3 ns, 0.149834 pF |
| tt_025C_0v275 | maj3_1 | 48 | 0 | 0.2 | 2.1 | A->X fall_transition at 4.82708e+06 ns, 0.039388 pF |
| tt_025C_0v275 | buf_8 | 16 | 0 | 0.3 | 1.0 | A->X fall_transition at 1.99706e+06 ns, 0.0114847 pF |
| tt_025C_0v275 | nand2_1 | 32 | 0 | 0.3 | 1.7 | B->Y cell_fall at 2.01382e+06 ns, 0.000774509 pF |
| tt_025C_0v25 | inv_1 | 16 | 0 | 0.3 | 22.9 | A->Y cell_fall at 9.4525e+06 ns, 0.00517577 pF |
| tt_025C_0v25 | nand3_2 | 48 | 0 | 0.4 | 5.0 | A->Y cell_fall at 9.59478e+06 ns, 0.00316781 pF |
| tt_025C_0v25 | nor4_1 | 64 | 0 | 0.3 | 802.8 | A->Y cell_fall at 4.93276e+06 ns, 0.00086394 pF |
| tt_025C_0v25 | a21oi_2 | 48 | 0 | 0.2 | 10.5 | A2->Y cell_fall at 8.16644e+06 ns, 0.00291104 pF |
| tt_025C_0v25 | o2bb2ai_1 | 64 | 0 | 0.2 | 5.1 | B1->Y cell_fall at 7.37868e+06 ns, 0.0070069 pF |
| tt_025C_0v25 | xor2_1 | 64 | 0 | 0.3 | 6.7 | B->X cell_rise at 7.31303e+06 ns, 0.000535594 pF |
| tt_025C_0v25 | mux2i_4 | 64 | 0 | 0.2 | 64.1 | A1->Y cell_fall at 4.24393e+06 ns, 0.00052726 pF |
| tt_025C_0v25 | fa_1 | 144 | 0 | 0.2 | 1.0 | CIN->SUM rise_transition at 2.34469e+06 ns, 0.00283368 pF |
| tt_025C_0v25 | maj3_1 | 48 | 0 | 0.2 | 2.0 | B->X cell_rise at 245991 ns, 0.0965072 pF |
| tt_025C_0v25 | buf_8 | 16 | 0 | 0.4 | 0.9 | A->X cell_rise at 4.03316e+06 ns, 0.000952365 pF |
| tt_025C_0v25 | nand2_1 | 32 | 0 | 0.4 | 4.5 | B->Y cell_fall at 4.06702e+06 ns, 0.000774509 pF |

Direct ngspice runs at off-grid slews and loads against the library's bilinear lookup; bound 5 % worst (verify/heldout.csv has every point).

## Paths: OpenSTA with our libraries against transistor-level ngspice (bound 10 %; statistical path 10 %)

| check | figure | bound | pass |
|---|---|---|---|
| path4_tt_025C_1v80_rise_abs_rel_error | 0.007789644601839366 | 0.1 | true |
| path4_tt_025C_1v80_fall_abs_rel_error | 0.007260221627818181 | 0.1 | true |
| path4_tt_025C_1v60_rise_abs_rel_error | 0.006290732492891377 | 0.1 | true |
| path4_tt_025C_1v60_fall_abs_rel_error | 0.011382790022660324 | 0.1 | true |
| path4_tt_025C_1v40_rise_abs_rel_error | 0.0063233621767398406 | 0.1 | true |
| path4_tt_025C_1v40_fall_abs_rel_error | 0.013695920260799804 | 0.1 | true |
| path4_tt_025C_1v20_rise_abs_rel_error | 0.004685707425095421 | 0.1 | true |
| path4_tt_025C_1v20_fall_abs_rel_error | 0.015220331831776035 | 0.1 | true |
| path4_tt_025C_1v00_rise_abs_rel_error | 0.015414824364206024 | 0.1 | true |
| path4_tt_025C_1v00_fall_abs_rel_error | 0.014846953755107022 | 0.1 | true |
| path4_tt_025C_0v90_rise_abs_rel_error | 0.025427694729824275 | 0.1 | true |
| path4_tt_025C_0v90_fall_abs_rel_error | 0.02035077113413665 | 0.1 | true |
| path4_tt_025C_0v80_rise_abs_rel_error | 0.02835171035875825 | 0.1 | true |
| path4_tt_025C_0v80_fall_abs_rel_error | 0.022491961324571697 | 0.1 | true |
| path4_tt_025C_0v70_rise_abs_rel_error | 0.038609167198805486 | 0.1 | true |
| path4_tt_025C_0v70_fall_abs_rel_error | 0.02210776475183966 | 0.1 | true |
| path4_tt_025C_0v65_rise_abs_rel_error | 0.04372764704414447 | 0.1 | true |
| path4_tt_025C_0v65_fall_abs_rel_error | 0.027644168151394085 | 0.1 | true |
| path4_tt_025C_0v60_rise_abs_rel_error | 0.04764745874209891 | 0.1 | true |
| path4_tt_025C_0v60_fall_abs_rel_error | 0.028758230547172303 | 0.1 | true |
| path4_tt_025C_0v55_rise_abs_rel_error | 0.049781595207636524 | 0.1 | true |
| path4_tt_025C_0v55_fall_abs_rel_error | 0.02847968855122694 | 0.1 | true |
| path4_tt_025C_0v50_rise_abs_rel_error | 0.04668096163263689 | 0.1 | true |
| path4_tt_025C_0v50_fall_abs_rel_error | 0.024710988669296656 | 0.1 | true |
| path4_tt_025C_0v45_rise_abs_rel_error | 0.044244894258445695 | 0.1 | true |
| path4_tt_025C_0v45_fall_abs_rel_error | 0.02032121421456483 | 0.1 | true |
| path4_tt_025C_0v40_rise_abs_rel_error | 0.033518836603762876 | 0.1 | true |
| path4_tt_025C_0v40_fall_abs_rel_error | 0.016149590264487954 | 0.1 | true |
| path4_tt_025C_0v35_rise_abs_rel_error | 0.02220134826171762 | 0.1 | true |
| path4_tt_025C_0v35_fall_abs_rel_error | 0.009604324427951467 | 0.1 | true |
| path4_tt_025C_0v30_rise_abs_rel_error | 0.015403112042064068 | 0.1 | true |
| path4_tt_025C_0v30_fall_abs_rel_error | 0.000304624096348536 | 0.1 | true |
| path4_tt_025C_0v275_rise_abs_rel_error | 0.013526078182157777 | 0.1 | true |
| path4_tt_025C_0v275_fall_abs_rel_error | 0.004028960956460834 | 0.1 | true |
| path4_tt_025C_0v25_rise_abs_rel_error | 0.011257190866132603 | 0.1 | true |
| path4_tt_025C_0v25_fall_abs_rel_error | 0.00884286466099465 | 0.1 | true |
| paths_tt_025C_1v80_chain_fo1_worst_abs_rel_error | 0.03414054627037339 | 0.1 | true |
| paths_tt_025C_1v80_chain_fo2_worst_abs_rel_error | 0.0044319156903970215 | 0.1 | true |
| paths_tt_025C_1v80_chain_fo4_worst_abs_rel_error | 0.026625868880331877 | 0.1 | true |
| paths_tt_025C_1v80_inv5_fo1_worst_abs_rel_error | 0.01498959712502365 | 0.1 | true |
| paths_tt_025C_1v80_inv5_fo2_worst_abs_rel_error | 0.04715388326097433 | 0.1 | true |
| paths_tt_025C_1v80_inv5_fo4_worst_abs_rel_error | 0.06745010269388552 | 0.1 | true |
| paths_tt_025C_1v60_chain_fo1_worst_abs_rel_error | 0.023513627734435476 | 0.1 | true |
| paths_tt_025C_1v60_chain_fo2_worst_abs_rel_error | 0.0025089300901512627 | 0.1 | true |
| paths_tt_025C_1v60_chain_fo4_worst_abs_rel_error | 0.026765250137973713 | 0.1 | true |
| paths_tt_025C_1v60_inv5_fo1_worst_abs_rel_error | 0.01405705289200419 | 0.1 | true |
| paths_tt_025C_1v60_inv5_fo2_worst_abs_rel_error | 0.046244086311011984 | 0.1 | true |
| paths_tt_025C_1v60_inv5_fo4_worst_abs_rel_error | 0.06410108983135064 | 0.1 | true |
| paths_tt_025C_1v40_chain_fo1_worst_abs_rel_error | 0.024174363218552587 | 0.1 | true |
| paths_tt_025C_1v40_chain_fo2_worst_abs_rel_error | 0.006953591667942981 | 0.1 | true |
| paths_tt_025C_1v40_chain_fo4_worst_abs_rel_error | 0.030188948332669108 | 0.1 | true |
| paths_tt_025C_1v40_inv5_fo1_worst_abs_rel_error | 0.013341034040358055 | 0.1 | true |
| paths_tt_025C_1v40_inv5_fo2_worst_abs_rel_error | 0.044110660281019384 | 0.1 | true |
| paths_tt_025C_1v40_inv5_fo4_worst_abs_rel_error | 0.05954713981002707 | 0.1 | true |
| paths_tt_025C_1v20_chain_fo1_worst_abs_rel_error | 0.020994769794780665 | 0.1 | true |
| paths_tt_025C_1v20_chain_fo2_worst_abs_rel_error | 0.012087698183144107 | 0.1 | true |
| paths_tt_025C_1v20_chain_fo4_worst_abs_rel_error | 0.035928079415443855 | 0.1 | true |
| paths_tt_025C_1v20_inv5_fo1_worst_abs_rel_error | 0.012427936867970826 | 0.1 | true |
| paths_tt_025C_1v20_inv5_fo2_worst_abs_rel_error | 0.038628263322185385 | 0.1 | true |
| paths_tt_025C_1v20_inv5_fo4_worst_abs_rel_error | 0.055563180770381214 | 0.1 | true |
| paths_tt_025C_1v00_chain_fo1_worst_abs_rel_error | 0.03535381738202803 | 0.1 | true |
| paths_tt_025C_1v00_chain_fo2_worst_abs_rel_error | 0.011268103030016746 | 0.1 | true |
| paths_tt_025C_1v00_chain_fo4_worst_abs_rel_error | 0.027548496187628065 | 0.1 | true |
| paths_tt_025C_1v00_inv5_fo1_worst_abs_rel_error | 0.029294409099513575 | 0.1 | true |
| paths_tt_025C_1v00_inv5_fo2_worst_abs_rel_error | 0.04232286490086575 | 0.1 | true |
| paths_tt_025C_1v00_inv5_fo4_worst_abs_rel_error | 0.04226846244765131 | 0.1 | true |
| paths_tt_025C_0v90_chain_fo1_worst_abs_rel_error | 0.04287864080014302 | 0.1 | true |
| paths_tt_025C_0v90_chain_fo2_worst_abs_rel_error | 0.024910988470974702 | 0.1 | true |
| paths_tt_025C_0v90_chain_fo4_worst_abs_rel_error | 0.025754029684301634 | 0.1 | true |
| paths_tt_025C_0v90_inv5_fo1_worst_abs_rel_error | 0.03361706953733715 | 0.1 | true |
| paths_tt_025C_0v90_inv5_fo2_worst_abs_rel_error | 0.05264895426741555 | 0.1 | true |
| paths_tt_025C_0v90_inv5_fo4_worst_abs_rel_error | 0.04346186413078871 | 0.1 | true |
| paths_tt_025C_0v80_chain_fo1_worst_abs_rel_error | 0.049363323562805136 | 0.1 | true |
| paths_tt_025C_0v80_chain_fo2_worst_abs_rel_error | 0.035194007197238655 | 0.1 | true |
| paths_tt_025C_0v80_chain_fo4_worst_abs_rel_error | 0.034929003673658685 | 0.1 | true |
| paths_tt_025C_0v80_inv5_fo1_worst_abs_rel_error | 0.02846569643230041 | 0.1 | true |
| paths_tt_025C_0v80_inv5_fo2_worst_abs_rel_error | 0.050865342868407055 | 0.1 | true |
| paths_tt_025C_0v80_inv5_fo4_worst_abs_rel_error | 0.0534481600400784 | 0.1 | true |
| paths_tt_025C_0v70_chain_fo1_worst_abs_rel_error | 0.047017314881616194 | 0.1 | true |
| paths_tt_025C_0v70_chain_fo2_worst_abs_rel_error | 0.03700257959183695 | 0.1 | true |
| paths_tt_025C_0v70_chain_fo4_worst_abs_rel_error | 0.03650471560525045 | 0.1 | true |
| paths_tt_025C_0v70_inv5_fo1_worst_abs_rel_error | 0.03148160265140857 | 0.1 | true |
| paths_tt_025C_0v70_inv5_fo2_worst_abs_rel_error | 0.053086910151971436 | 0.1 | true |
| paths_tt_025C_0v70_inv5_fo4_worst_abs_rel_error | 0.047827162214381186 | 0.1 | true |
| paths_tt_025C_0v65_chain_fo1_worst_abs_rel_error | 0.04479612572176216 | 0.1 | true |
| paths_tt_025C_0v65_chain_fo2_worst_abs_rel_error | 0.03486503981880624 | 0.1 | true |
| paths_tt_025C_0v65_chain_fo4_worst_abs_rel_error | 0.029607039468480575 | 0.1 | true |
| paths_tt_025C_0v65_inv5_fo1_worst_abs_rel_error | 0.03300182992120937 | 0.1 | true |
| paths_tt_025C_0v65_inv5_fo2_worst_abs_rel_error | 0.05759684088571042 | 0.1 | true |
| paths_tt_025C_0v65_inv5_fo4_worst_abs_rel_error | 0.044875669790210876 | 0.1 | true |
| paths_tt_025C_0v60_chain_fo1_worst_abs_rel_error | 0.0350234467732233 | 0.1 | true |
| paths_tt_025C_0v60_chain_fo2_worst_abs_rel_error | 0.030714021188920415 | 0.1 | true |
| paths_tt_025C_0v60_chain_fo4_worst_abs_rel_error | 0.02198036077661335 | 0.1 | true |
| paths_tt_025C_0v60_inv5_fo1_worst_abs_rel_error | 0.0346343769358098 | 0.1 | true |
| paths_tt_025C_0v60_inv5_fo2_worst_abs_rel_error | 0.06114500634979185 | 0.1 | true |
| paths_tt_025C_0v60_inv5_fo4_worst_abs_rel_error | 0.04597648019679236 | 0.1 | true |
| paths_tt_025C_0v55_chain_fo1_worst_abs_rel_error | 0.02950425884705521 | 0.1 | true |
| paths_tt_025C_0v55_chain_fo2_worst_abs_rel_error | 0.024810378472195135 | 0.1 | true |
| paths_tt_025C_0v55_chain_fo4_worst_abs_rel_error | 0.018863140966908436 | 0.1 | true |
| paths_tt_025C_0v55_inv5_fo1_worst_abs_rel_error | 0.03784564315678246 | 0.1 | true |
| paths_tt_025C_0v55_inv5_fo2_worst_abs_rel_error | 0.061718378839870656 | 0.1 | true |
| paths_tt_025C_0v55_inv5_fo4_worst_abs_rel_error | 0.043790282085851465 | 0.1 | true |
| paths_tt_025C_0v50_chain_fo1_worst_abs_rel_error | 0.030788235399109274 | 0.1 | true |
| paths_tt_025C_0v50_chain_fo2_worst_abs_rel_error | 0.018838216327500705 | 0.1 | true |
| paths_tt_025C_0v50_chain_fo4_worst_abs_rel_error | 0.013818502408388849 | 0.1 | true |
| paths_tt_025C_0v50_inv5_fo1_worst_abs_rel_error | 0.04090369666577886 | 0.1 | true |
| paths_tt_025C_0v50_inv5_fo2_worst_abs_rel_error | 0.060908441899484085 | 0.1 | true |
| paths_tt_025C_0v50_inv5_fo4_worst_abs_rel_error | 0.045930489335825476 | 0.1 | true |
| paths_tt_025C_0v45_chain_fo1_worst_abs_rel_error | 0.023014422248298486 | 0.1 | true |
| paths_tt_025C_0v45_chain_fo2_worst_abs_rel_error | 0.023015204870458696 | 0.1 | true |
| paths_tt_025C_0v45_chain_fo4_worst_abs_rel_error | 0.022830490425817758 | 0.1 | true |
| paths_tt_025C_0v45_inv5_fo1_worst_abs_rel_error | 0.041344755894390586 | 0.1 | true |
| paths_tt_025C_0v45_inv5_fo2_worst_abs_rel_error | 0.058875808683374324 | 0.1 | true |
| paths_tt_025C_0v45_inv5_fo4_worst_abs_rel_error | 0.04290832599275588 | 0.1 | true |
| paths_tt_025C_0v40_chain_fo1_worst_abs_rel_error | 0.02362764475785569 | 0.1 | true |
| paths_tt_025C_0v40_chain_fo2_worst_abs_rel_error | 0.023160996286923776 | 0.1 | true |
| paths_tt_025C_0v40_chain_fo4_worst_abs_rel_error | 0.032901299372817515 | 0.1 | true |
| paths_tt_025C_0v40_inv5_fo1_worst_abs_rel_error | 0.038944403964823446 | 0.1 | true |
| paths_tt_025C_0v40_inv5_fo2_worst_abs_rel_error | 0.05757962330273874 | 0.1 | true |
| paths_tt_025C_0v40_inv5_fo4_worst_abs_rel_error | 0.045330513575870354 | 0.1 | true |
| paths_tt_025C_0v35_chain_fo1_worst_abs_rel_error | 0.02575297289512666 | 0.1 | true |
| paths_tt_025C_0v35_chain_fo2_worst_abs_rel_error | 0.023901212189779107 | 0.1 | true |
| paths_tt_025C_0v35_chain_fo4_worst_abs_rel_error | 0.03392551319196883 | 0.1 | true |
| paths_tt_025C_0v35_inv5_fo1_worst_abs_rel_error | 0.0348373735250935 | 0.1 | true |
| paths_tt_025C_0v35_inv5_fo2_worst_abs_rel_error | 0.05644333282783041 | 0.1 | true |
| paths_tt_025C_0v35_inv5_fo4_worst_abs_rel_error | 0.0517058749451584 | 0.1 | true |
| paths_tt_025C_0v30_chain_fo1_worst_abs_rel_error | 0.032092085213105255 | 0.1 | true |
| paths_tt_025C_0v30_chain_fo2_worst_abs_rel_error | 0.02778180434506898 | 0.1 | true |
| paths_tt_025C_0v30_chain_fo4_worst_abs_rel_error | 0.03829090507297556 | 0.1 | true |
| paths_tt_025C_0v30_inv5_fo1_worst_abs_rel_error | 0.0316691119691118 | 0.1 | true |
| paths_tt_025C_0v30_inv5_fo2_worst_abs_rel_error | 0.05753921865035531 | 0.1 | true |
| paths_tt_025C_0v30_inv5_fo4_worst_abs_rel_error | 0.057658863830363144 | 0.1 | true |
| paths_tt_025C_0v275_chain_fo1_worst_abs_rel_error | 0.035706097272350745 | 0.1 | true |
| paths_tt_025C_0v275_chain_fo2_worst_abs_rel_error | 0.030384244326690475 | 0.1 | true |
| paths_tt_025C_0v275_chain_fo4_worst_abs_rel_error | 0.03917163607882213 | 0.1 | true |
| paths_tt_025C_0v275_inv5_fo1_worst_abs_rel_error | 0.031021424040984766 | 0.1 | true |
| paths_tt_025C_0v275_inv5_fo2_worst_abs_rel_error | 0.05882305364037 | 0.1 | true |
| paths_tt_025C_0v275_inv5_fo4_worst_abs_rel_error | 0.05996982687356798 | 0.1 | true |
| paths_tt_025C_0v25_chain_fo1_worst_abs_rel_error | 0.04022833272558315 | 0.1 | true |
| paths_tt_025C_0v25_chain_fo2_worst_abs_rel_error | 0.03401443483724116 | 0.1 | true |
| paths_tt_025C_0v25_chain_fo4_worst_abs_rel_error | 0.049324791273650984 | 0.1 | true |
| paths_tt_025C_0v25_inv5_fo1_worst_abs_rel_error | 0.032185940694565575 | 0.1 | true |
| paths_tt_025C_0v25_inv5_fo2_worst_abs_rel_error | 0.060131628647911724 | 0.1 | true |
| paths_tt_025C_0v25_inv5_fo4_worst_abs_rel_error | 0.06438089535537933 | 0.1 | true |

Statistical path, OpenSTA skew-normal POCV against a SPICE Monte Carlo of five inv_1 (rel_error = (sta - spice) / spice; checked: mean and 95 % quantile):

| corner | a_edge | y_edge | slew_ns | load_pf | samples | flagged | quantity | p | z | spice_ns | spice_ci_lo | spice_ci_hi | sta_ns | rel_error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v30 | rise | fall | 62232 | 0.00170677 | 200 | 0 | nominal |  |  | 317803 |  |  | 318782 | 0.00308111 |
| tt_025C_0v30 | rise | fall | 62232 | 0.00170677 | 200 | 0 | mean |  |  | 339191 |  |  | 334797 | -0.0129532 |
| tt_025C_0v30 | rise | fall | 62232 | 0.00170677 | 200 | 0 | sigma |  |  | 86343.9 |  |  | 61201.9 | -0.291184 |
| tt_025C_0v30 | rise | fall | 62232 | 0.00170677 | 200 | 0 | quantile | 0.95 | 1.64485 | 491651 | 461393 | 612893 | 461154 | -0.0620291 |
| tt_025C_0v30 | rise | fall | 62232 | 0.00170677 | 200 | 0 | quantile | 0.99 | 2.32635 | 626229 | 554765 |  | 543626 | -0.131905 |
| tt_025C_0v30 | rise | fall | 62232 | 0.00170677 | 200 | 0 | quantile | 0.99865 | 3 | 714187 | 625837 |  | 638899 | -0.105417 |
| tt_025C_0v30 | fall | rise | 62232 | 0.00170677 | 200 | 0 | nominal |  |  | 395616 |  |  | 388772 | -0.0172995 |
| tt_025C_0v30 | fall | rise | 62232 | 0.00170677 | 200 | 0 | mean |  |  | 432727 |  |  | 406273 | -0.0611336 |
| tt_025C_0v30 | fall | rise | 62232 | 0.00170677 | 200 | 0 | sigma |  |  | 87025.3 |  |  | 66064.5 | -0.240858 |
| tt_025C_0v30 | fall | rise | 62232 | 0.00170677 | 200 | 0 | quantile | 0.95 | 1.64485 | 567140 | 541499 | 637479 | 536119 | -0.0546983 |
| tt_025C_0v30 | fall | rise | 62232 | 0.00170677 | 200 | 0 | quantile | 0.99 | 2.32635 | 666979 | 599116 |  | 614748 | -0.0783102 |
| tt_025C_0v30 | fall | rise | 62232 | 0.00170677 | 200 | 0 | quantile | 0.99865 | 3 | 842721 | 665487 |  | 703808 | -0.164838 |

## Written functions and timing senses against the kit's

| check | figure | bound | pass |
|---|---|---|---|
| senses_tt_025C_1v80_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_1v80_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_1v80_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_1v80_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_1v80_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_1v80_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v60_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_1v60_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_1v60_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_1v60_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_1v60_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_1v60_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v60_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_1v60_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_1v60_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_1v60_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_1v60_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v40_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_1v40_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_1v40_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_1v40_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_1v40_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_1v40_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v40_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_1v40_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_1v40_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_1v40_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_1v40_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v20_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_1v20_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_1v20_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_1v20_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_1v20_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_1v20_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v20_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_1v20_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_1v20_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_1v20_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_1v20_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v00_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_1v00_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_1v00_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_1v00_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_1v00_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_1v00_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_1v00_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_1v00_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_1v00_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_1v00_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_1v00_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v90_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v90_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v90_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v90_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v90_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v90_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v90_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v90_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v90_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v90_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v90_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v80_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v80_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v80_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v80_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v80_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v80_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v80_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v80_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v80_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v80_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v80_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v70_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v70_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v70_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v70_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v70_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v70_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v70_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v70_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v70_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v70_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v70_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v65_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v65_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v65_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v65_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v65_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v65_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v65_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v65_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v65_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v65_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v65_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v60_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v60_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v60_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v60_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v60_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v60_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v60_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v60_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v60_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v60_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v60_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v55_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v55_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v55_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v55_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v55_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v55_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v55_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v55_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v55_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v55_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v55_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v50_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v50_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v50_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v50_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v50_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v50_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v50_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v50_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v50_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v50_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v50_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v45_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v45_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v45_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v45_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v45_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v45_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v45_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v45_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v45_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v45_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v45_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v40_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v40_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v40_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v40_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v40_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v40_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v40_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v40_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v40_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v40_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v40_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v35_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v35_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v35_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v35_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v35_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v30_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v30_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v30_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v30_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v30_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v30_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v30_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v30_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v30_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v30_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v30_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v275_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v275_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v275_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v275_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v275_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v275_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v275_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v275_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v275_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v275_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v275_nand2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v25_inv_1_differences | 0 | 0 | true |
| senses_tt_025C_0v25_nand3_2_differences | 0 | 0 | true |
| senses_tt_025C_0v25_nor4_1_differences | 0 | 0 | true |
| senses_tt_025C_0v25_a21oi_2_differences | 0 | 0 | true |
| senses_tt_025C_0v25_o2bb2ai_1_differences | 0 | 0 | true |
| senses_tt_025C_0v25_xor2_1_differences | 0 | 0 | true |
| senses_tt_025C_0v25_mux2i_4_differences | 0 | 0 | true |
| senses_tt_025C_0v25_fa_1_differences | 0 | 0 | true |
| senses_tt_025C_0v25_maj3_1_differences | 0 | 0 | true |
| senses_tt_025C_0v25_buf_8_differences | 0 | 0 | true |
| senses_tt_025C_0v25_nand2_1_differences | 0 | 0 | true |

## Monte Carlo delay distributions

| cell | corner | arc | quantity | slew ns | load pF | n | nominal ns | mean ns | sigma ns (95 % CI) | skew | q1 ns | q50 ns | q99 ns | q99/q50 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A->Y negative_unate | cell_fall | 0.1225 | 0.009521 | 200 | 0.08415 | 0.08392 | 0.00518 (0.00455 .. 0.005781) | 0.4396 | 0.07295 | 0.08354 | 0.09618 | 1.15 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A->Y negative_unate | cell_rise | 0.1225 | 0.009521 | 200 | 0.1444 | 0.1443 | 0.002754 (0.002462 .. 0.003021) | 0.4988 | 0.1391 | 0.1439 | 0.1507 | 1.05 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_1v80 | A->Y negative_unate | cell_fall | 0.1225 | 0.009521 | 200 | 0.09635 | 0.09605 | 0.003442 (0.003037 .. 0.003817) | 0.3884 | 0.08939 | 0.09606 | 0.104 | 1.08 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_1v80 | A->Y negative_unate | cell_rise | 0.1225 | 0.009521 | 200 | 0.1087 | 0.1087 | 0.001337 (0.00122 .. 0.001439) | 0.1243 | 0.106 | 0.1085 | 0.1115 | 1.03 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_1v80 | B->Y negative_unate | cell_fall | 0.1225 | 0.009521 | 200 | 0.09816 | 0.09808 | 0.003757 (0.003353 .. 0.004105) | 0.1196 | 0.08996 | 0.09797 | 0.1076 | 1.10 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_1v80 | B->Y negative_unate | cell_rise | 0.1225 | 0.009521 | 200 | 0.1187 | 0.1187 | 0.001503 (0.001346 .. 0.001644) | 0.02586 | 0.1154 | 0.1187 | 0.1219 | 1.03 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_1v80 | C->Y negative_unate | cell_fall | 0.1225 | 0.009521 | 200 | 0.0944 | 0.09405 | 0.003664 (0.003276 .. 0.004018) | 0.1593 | 0.08606 | 0.09409 | 0.103 | 1.10 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_1v80 | C->Y negative_unate | cell_rise | 0.1225 | 0.009521 | 200 | 0.1268 | 0.1267 | 0.001809 (0.001612 .. 0.001988) | -0.004079 | 0.1224 | 0.1266 | 0.1311 | 1.04 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v55 | A->Y negative_unate | cell_fall | 541.7 | 0.009521 | 200 | 671.8 | 679.3 | 195.1 (145.6 .. 244.8) | 2.451 | 366.8 | 652.9 | 1157 | 1.77 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v55 | A->Y negative_unate | cell_rise | 541.7 | 0.009521 | 200 | 976.7 | 994.7 | 198.4 (168.6 .. 229.7) | 1.353 | 703.7 | 947.9 | 1535 | 1.62 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v55 | A->Y negative_unate | cell_fall | 541.7 | 0.009521 | 200 | 676.1 | 657.5 | 109.4 (94.93 .. 123.5) | 0.7932 | 466.9 | 648.3 | 955.9 | 1.47 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v55 | A->Y negative_unate | cell_rise | 541.7 | 0.009521 | 200 | 717.6 | 716.9 | 75.76 (68.63 .. 82.37) | 0.4632 | 583.2 | 702.3 | 885.8 | 1.26 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v55 | B->Y negative_unate | cell_fall | 541.7 | 0.009521 | 200 | 792.5 | 775 | 135.4 (119.7 .. 149.5) | 0.4927 | 516.6 | 769.6 | 1149 | 1.49 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v55 | B->Y negative_unate | cell_rise | 541.7 | 0.009521 | 200 | 746.2 | 744.8 | 87.24 (76.62 .. 97.46) | 0.637 | 581.2 | 741.9 | 968.8 | 1.31 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v55 | C->Y negative_unate | cell_fall | 541.7 | 0.009521 | 200 | 818.4 | 794.4 | 136.7 (122.7 .. 149.6) | 0.4766 | 560.3 | 782.8 | 1135 | 1.45 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v55 | C->Y negative_unate | cell_rise | 541.7 | 0.009521 | 200 | 768.4 | 767.7 | 96.9 (85.19 .. 108.2) | 0.6249 | 581.2 | 754.8 | 1038 | 1.38 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | A->Y negative_unate | cell_fall | 2.684e+05 | 0.009521 | 200 | 2.354e+05 | 2.432e+05 | 1.11e+05 (7.844e+04 .. 1.437e+05) | 3.086 | 8.218e+04 | 2.25e+05 | 5.195e+05 | 2.31 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | A->Y negative_unate | cell_rise | 2.684e+05 | 0.009521 | 200 | 4.774e+05 | 4.967e+05 | 1.478e+05 (1.219e+05 .. 1.752e+05) | 1.721 | 3.005e+05 | 4.566e+05 | 9.193e+05 | 2.01 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v30 | A->Y negative_unate | cell_fall | 2.684e+05 | 0.009521 | 200 | 2.319e+05 | 2.216e+05 | 5.703e+04 (4.907e+04 .. 6.5e+04) | 0.9269 | 1.272e+05 | 2.171e+05 | 3.755e+05 | 1.73 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v30 | A->Y negative_unate | cell_rise | 2.684e+05 | 0.009521 | 200 | 3.468e+05 | 3.455e+05 | 5.217e+04 (4.7e+04 .. 5.688e+04) | 0.5727 | 2.538e+05 | 3.347e+05 | 4.596e+05 | 1.37 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v30 | B->Y negative_unate | cell_fall | 2.684e+05 | 0.009521 | 200 | 2.686e+05 | 2.593e+05 | 6.839e+04 (6.073e+04 .. 7.533e+04) | 0.5122 | 1.326e+05 | 2.55e+05 | 4.467e+05 | 1.75 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v30 | B->Y negative_unate | cell_rise | 2.684e+05 | 0.009521 | 200 | 3.638e+05 | 3.619e+05 | 6.218e+04 (5.382e+04 .. 7.036e+04) | 0.861 | 2.525e+05 | 3.592e+05 | 5.366e+05 | 1.49 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v30 | C->Y negative_unate | cell_fall | 2.684e+05 | 0.009521 | 200 | 2.779e+05 | 2.645e+05 | 6.774e+04 (6.087e+04 .. 7.401e+04) | 0.4797 | 1.467e+05 | 2.583e+05 | 4.328e+05 | 1.68 |
| sky130_fd_sc_hd__nand3_2 | tt_025C_0v30 | C->Y negative_unate | cell_rise | 2.684e+05 | 0.009521 | 200 | 3.774e+05 | 3.76e+05 | 6.901e+04 (5.998e+04 .. 7.788e+04) | 0.8554 | 2.545e+05 | 3.668e+05 | 5.746e+05 | 1.57 |

Every grid point, transition and quantile with its confidence interval: mc/quantiles.csv.

![Monte Carlo delay distributions](mc/delay_distributions.png)

## Minimum-energy VDD (energy per operation = 0.1 x energy per output edge + leakage x 20 delays; fanout of four, the cell's own slew; ref: the highest VDD)

| cell | process | temp_c | min_energy_vdd | energy_per_op_fj | ref_vdd | ref_energy_per_op_fj | min_at_lowest_vdd |
|---|---|---|---|---|---|---|---|
| inv_1 | tt | 25 | 0.35 | 0.0468375 | 1.8 | 1.3956 | false |
| nand3_2 | tt | 25 | 0.35 | 0.128786 | 1.8 | 3.21303 | false |
| nor4_1 | tt | 25 | 0.4 | 0.0801421 | 1.8 | 1.73983 | false |
| a21oi_2 | tt | 25 | 0.4 | 0.136157 | 1.8 | 3.30822 | false |
| o2bb2ai_1 | tt | 25 | 0.4 | 0.085038 | 1.8 | 1.92873 | false |
| xor2_1 | tt | 25 | 0.4 | 0.143847 | 1.8 | 2.8832 | false |
| mux2i_4 | tt | 25 | 0.4 | 0.35187 | 1.8 | 7.9659 | false |
| fa_1 | tt | 25 | 0.4 | 0.198254 | 1.8 | 3.86106 | false |
| maj3_1 | tt | 25 | 0.4 | 0.0951733 | 1.8 | 2.05355 | false |
| buf_8 | tt | 25 | 0.35 | 0.324139 | 1.8 | 8.15869 | false |
| nand2_1 | tt | 25 | 0.35 | 0.0558417 | 1.8 | 1.49492 | false |

![energy per operation against VDD](energy/energy.png)

## 16x16 multiplier against VDD (Yosys, OpenSTA, report_power)

Our array multiplier (designs/mult.v) mapped by Yosys onto each corner's merged library and timed by OpenSTA; power from report_power with every input at activity 0.1 (duty 0.5) per clock period of 1.25 x the critical path; input slew and output load at the middle of the corner's inv_1 grid. Energy per operation = total power x period; power x delay = total power x critical path.

| corner | cells | critical_ns | total_w | leakage_w | energy_per_op_fj | power_delay_fj | flag |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1172 | 8.10858 | 0.00751695 | 3.42801e-09 | 76189.7 | 60951.8 |  |
| tt_025C_1v60 | 1172 | 10.6307 | 0.00443257 | 8.72295e-10 | 58901.4 | 47121.2 |  |
| tt_025C_1v40 | 1172 | 15.899 | 0.00221251 | 2.68033e-10 | 43970.7 | 35176.6 |  |
| tt_025C_1v20 | 1172 | 30.1693 | 0.00082773 | 1.41745e-10 | 31215 | 24972 |  |
| tt_025C_1v00 | 1172 | 98.0717 | 0.000167685 | 9.83777e-11 | 20556.5 | 16445.2 |  |
| tt_025C_0v90 | 1172 | 263.783 | 4.86239e-05 | 8.24556e-11 | 16032.7 | 12826.2 |  |
| tt_025C_0v80 | 1172 | 964.433 | 1.00948e-05 | 6.84594e-11 | 12169.7 | 9735.76 |  |
| tt_025C_0v70 | 1172 | 4208.22 | 1.72442e-06 | 5.58315e-11 | 9070.9 | 7256.72 |  |
| tt_025C_0v65 | 1172 | 9221.6 | 6.71909e-07 | 5.00814e-11 | 7745.09 | 6196.07 |  |
| tt_025C_0v60 | 1172 | 21441.8 | 2.4389e-07 | 4.46352e-11 | 6536.81 | 5229.45 |  |
| tt_025C_0v55 | 1172 | 54695.5 | 7.93879e-08 | 3.95076e-11 | 5427.7 | 4342.16 |  |
| tt_025C_0v50 | 1172 | 154804 | 2.28624e-08 | 3.46848e-11 | 4424 | 3539.2 |  |
| tt_025C_0v45 | 1172 | 496765 | 5.70923e-09 | 3.01227e-11 | 3545.18 | 2836.15 |  |
| tt_025C_0v40 | 1172 | 1.71674e+06 | 1.30567e-09 | 2.58529e-11 | 2801.88 | 2241.5 |  |
| tt_025C_0v35 | 1172 | 6.14507e+06 | 2.92044e-10 | 2.18176e-11 | 2243.29 | 1794.63 |  |
| tt_025C_0v30 | 1172 | 2.20451e+07 | 7.19498e-11 | 1.80111e-11 | 1982.68 | 1586.14 |  |
| tt_025C_0v275 | 1172 | 4.15661e+07 | 3.98007e-11 | 1.61825e-11 | 2067.95 | 1654.36 |  |
| tt_025C_0v25 | 1172 | 7.79669e+07 | 2.44775e-11 | 1.43897e-11 | 2385.55 | 1908.44 |  |

Minimum over the VDD grid:

| design | process | temp_c | min_energy_vdd | energy_per_op_fj | critical_ns | min_pdp_vdd | power_delay_fj | vdd_points | min_at_lowest_vdd |
|---|---|---|---|---|---|---|---|---|---|
| mult16 | tt | 25 | 0.3 | 1982.68 | 2.20451e+07 | 0.3 | 1586.14 | 18 | false |
| mult4 | tt | 25 | 0.35 | 7.11537 | 1.20067e+06 | 0.35 | 5.69229 | 18 | false |

4x4 check: the worst STA path that a held vector sensitises (path_rank 1 = the critical path), OpenSTA against ngspice of the whole mapped netlist at transistor level (bound 10 %; a side input within 10 % of VDD):

| corner | edge | path_rank | sta_critical_ns | spice_ns | sta_ns | rel_error | flag |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 5 | 1.41696 | 1.20242 | 1.22819 | 0.0214359 |  |
| tt_025C_1v80 | fall | 5 | 1.41696 | 0.849987 | 0.904662 | 0.0643245 |  |
| tt_025C_0v25 | rise | 17 | 1.54392e+07 | 1.17463e+07 | 1.23657e+07 | 0.0527316 |  |
| tt_025C_0v25 | fall | 17 | 1.54392e+07 | 8.27021e+06 | 8.82684e+06 | 0.0673048 |  |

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
| sky130_fd_sc_hd__inv_1 | tt | 25 | 0.25 | !A -> Y |  |
| sky130_fd_sc_hd__nand3_2 | tt | 25 | 0.25 | A&B&!C -> Y |  |
| sky130_fd_sc_hd__nor4_1 | tt | 25 | 0.25 | !A&!B&!C&!D -> Y |  |
| sky130_fd_sc_hd__a21oi_2 | tt | 25 | 0.25 | A1&!A2&!B1 -> Y |  |
| sky130_fd_sc_hd__o2bb2ai_1 | tt | 25 | 0.25 | !A1_N&!A2_N&!B1&!B2 -> Y |  |
| sky130_fd_sc_hd__xor2_1 | tt | 25 | 0.25 | !A&B -> X |  |
| sky130_fd_sc_hd__mux2i_4 | tt | 25 | 0.25 | A0&!A1&S -> Y |  |
| sky130_fd_sc_hd__fa_1 | tt | 25 | 0.25 | A&B&CIN -> SUM |  |
| sky130_fd_sc_hd__maj3_1 | tt | 25 | 0.25 | A&!B&C -> X |  |
| sky130_fd_sc_hd__buf_8 | tt | 25 | 0.25 | A -> X |  |
| sky130_fd_sc_hd__nand2_1 | tt | 25 | 0.25 | A&!B -> Y |  |

## Logic (functions from the netlists, proved by exhaustive simulation)

| cell | pin | function | vectors_checked | pass | low_vdd | low_vdd_full_swing | low_vdd_min_high | low_vdd_max_low | shipped_match |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | (!A) | 2 | 1 | 0.25 | 1 | 0.9967 | 0.0001761 | 1 |
| sky130_fd_sc_hd__nand3_2 | Y | (!A) \| (!B) \| (!C) | 8 | 1 | 0.25 | 1 | 0.9919 | 0.001583 | 1 |
| sky130_fd_sc_hd__nor4_1 | Y | (!A&!B&!C&!D) | 16 | 1 | 0.25 | 1 | 0.9399 | 0.001014 | 1 |
| sky130_fd_sc_hd__a21oi_2 | Y | (!A1&!B1) \| (!A2&!B1) | 8 | 1 | 0.25 | 1 | 0.9814 | 0.001279 | 1 |
| sky130_fd_sc_hd__o2bb2ai_1 | Y | (A1_N&A2_N) \| (!B1&!B2) | 16 | 1 | 0.25 | 1 | 0.9829 | 0.001349 | 1 |
| sky130_fd_sc_hd__xor2_1 | X | (A&!B) \| (!A&B) | 4 | 1 | 0.25 | 1 | 0.9814 | 0.001279 | 1 |
| sky130_fd_sc_hd__mux2i_4 | Y | (!A0&!S) \| (!A1&S) | 8 | 1 | 0.25 | 1 | 0.9817 | 0.001333 | 1 |
| sky130_fd_sc_hd__fa_1 | COUT | (A&B) \| (A&CIN) \| (B&CIN) | 8 | 1 | 0.25 | 1 | 0.9965 | 0.0001949 | 1 |
| sky130_fd_sc_hd__fa_1 | SUM | (A&B&CIN) \| (A&!B&!CIN) \| (!A&B&!CIN) \| (!A&!B&CIN) | 8 | 1 | 0.25 | 1 | 0.9963 | 0.0002122 | 1 |
| sky130_fd_sc_hd__maj3_1 | X | (A&B) \| (A&C) \| (B&C) | 8 | 1 | 0.25 | 1 | 0.9964 | 0.0002021 | 1 |
| sky130_fd_sc_hd__buf_8 | X | (A) | 2 | 1 | 0.25 | 1 | 0.9966 | 0.0001804 | 1 |
| sky130_fd_sc_hd__nand2_1 | Y | (!A) \| (!B) | 4 | 1 | 0.25 | 1 | 0.9944 | 0.0007041 | 1 |

## Flagged points (never given a value; first 20)

(none)

## Cells left out of merged libraries

(none)
