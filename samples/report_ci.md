# WUDEL report

Configuration `configs/ci.yaml`; 6 cells, 2 corners; ngspice-45 : Circuit level simulation program.
This run: 1546 s wall, 484 decks, 474 ngspice calls, 10 cache hits, 0 flagged points, 2954 s of ngspice CPU.
Every figure below was measured by this project's own ngspice runs; shipped Liberty files are only the reference. Each section is a digest; the CSV named there holds every row.

## At a glance

Checks passed: 61 of 61 (verify/summary.csv).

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

Nominal (no perturbation, reference temperature): |relative error| of predicted points only; `calib.` counts the points each model was calibrated on (they predict themselves and are left out), `undef.` the points where the model has no value (VDD at or below its Vth). `worst factor` is max(predicted/measured, measured/predicted): |error| cannot exceed 100 % for a prediction far below the measurement, the factor can. The thesis column quotes the thesis's own figures (45 nm PTM, HSPICE; its eq. 5.6 is subthreshold_thesis): a different process, never pass marks.

| model | edge | region | count | calib. | undef. | median | mean | worst | worst factor | thesis |
|---|---|---|---|---|---|---|---|---|---|---|
| shockley | fall | super | 44 | 11 | 0 | 40.2 % | 37.4 % | 71.4 % | 3.5 |  |
| shockley | fall | near | 22 | 0 | 0 | 85.1 % | 85.1 % | 89.8 % | 9.77 |  |
| shockley | fall | sub | 11 | 0 | 33 | 62.7 % | 61.4 % | 67.1 % | 3.04 |  |
| shockley | rise | super | 22 | 11 | 0 | 9.71 % | 9.05 % | 21.2 % | 1.21 |  |
| shockley | rise | near | 22 | 0 | 0 | 13.4 % | 13.8 % | 37.4 % | 1.6 |  |
| shockley | rise | sub | 22 | 0 | 44 | 18.7 % | 19.3 % | 52.8 % | 1.72 |  |
| alpha_power | fall | super | 44 | 11 | 0 | 43.1 % | 40.1 % | 72.2 % | 3.6 | < 5 % avg (sec. 5.8) |
| alpha_power | fall | near | 22 | 0 | 0 | 83.9 % | 83.8 % | 88.3 % | 8.52 |  |
| alpha_power | fall | sub | 0 | 0 | 44 |  |  |  |  | 21 % avg |
| alpha_power | rise | super | 22 | 11 | 0 | 6.67 % | 6.26 % | 17.8 % | 1.18 | < 5 % avg (sec. 5.8) |
| alpha_power | rise | near | 22 | 0 | 0 | 12.1 % | 13.2 % | 41.4 % | 1.41 |  |
| alpha_power | rise | sub | 11 | 0 | 55 | 258 % | 261 % | 378 % | 4.78 | 404 % avg |
| subthreshold_thesis | fall | super | 55 | 0 | 0 | 4.37e+07 % | 4.58e+07 % | 1.06e+08 % | 1.06e+06 |  |
| subthreshold_thesis | fall | near | 22 | 0 | 0 | 2.45e+06 % | 2.5e+06 % | 3.55e+06 % | 3.55e+04 |  |
| subthreshold_thesis | fall | sub | 33 | 11 | 0 | 3.53e+03 % | 2.76e+04 % | 9.11e+04 % | 912 | 15 % avg, 32 % max |
| subthreshold_thesis | rise | super | 33 | 0 | 0 | 7.02e+07 % | 6.93e+07 % | 1.12e+08 % | 1.12e+06 | 77 % max |
| subthreshold_thesis | rise | near | 22 | 0 | 0 | 1.35e+07 % | 1.41e+07 % | 1.75e+07 % | 1.75e+05 |  |
| subthreshold_thesis | rise | sub | 55 | 11 | 0 | 1.03e+05 % | 1.2e+06 % | 4.25e+06 % | 4.25e+04 | 15 % avg, 19 % max |
| subthreshold | fall | super | 55 | 0 | 0 | 100 % | 99.6 % | 100 % | 1.64e+10 |  |
| subthreshold | fall | near | 22 | 0 | 0 | 91.9 % | 91.8 % | 94.5 % | 18.1 |  |
| subthreshold | fall | sub | 33 | 11 | 0 | 11.2 % | 17.1 % | 37.2 % | 1.59 |  |
| subthreshold | rise | super | 33 | 0 | 0 | 99.9 % | 99.3 % | 100 % | 3.9e+06 |  |
| subthreshold | rise | near | 22 | 0 | 0 | 51.4 % | 48.2 % | 65.9 % | 2.93 |  |
| subthreshold | rise | sub | 55 | 11 | 0 | 109 % | 160 % | 392 % | 4.92 |  |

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

## Shipped corners: median |error| of our tables against the kit's

| corner | cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | 19.0 | 10.7 | 16.7 | 7.0 |
| tt_025C_1v80 | nand2_1 | 10.0 | 5.3 | 12.1 | 5.3 |
| tt_025C_1v80 | nand3_2 | 5.8 | 13.4 | 8.0 | 11.2 |
| tt_025C_1v80 | xor2_1 | 9.6 | 12.4 | 10.1 | 11.0 |
| tt_025C_1v80 | a21oi_2 | 10.9 | 6.5 | 9.5 | 6.4 |
| tt_025C_1v80 | buf_8 | 16.8 | 12.6 | 15.7 | 17.4 |

Median |error| in %, bound 25 %.

## Held-out points (corners without a shipped library)

| corner | cell | points | flagged | median % | worst % | worst at |
|---|---|---|---|---|---|---|
| tt_025C_0v35 | inv_1 | 16 | 0 | 0.4 | 1.6 | A->Y cell_fall at 603910 ns, 0.00201008 pF |
| tt_025C_0v35 | nand2_1 | 32 | 0 | 0.0 | 1.6 | A->Y cell_fall at 613000 ns, 0.00316781 pF |
| tt_025C_0v35 | nand3_2 | 48 | 0 | 0.1 | 1.7 | B->Y rise_transition at 315149 ns, 0.0105956 pF |
| tt_025C_0v35 | xor2_1 | 64 | 0 | 0.1 | 1.9 | A->X fall_transition at 128703 ns, 0.0069311 pF |
| tt_025C_0v35 | a21oi_2 | 48 | 0 | 0.0 | 1.9 | A2->Y fall_transition at 81747.6 ns, 0.0120942 pF |
| tt_025C_0v35 | buf_8 | 16 | 0 | 0.2 | 0.9 | A->X cell_rise at 471416 ns, 0.0070069 pF |

Direct ngspice runs at off-grid slews and loads against the library's bilinear lookup; bound 5 % worst (verify/heldout.csv has every point).

## Paths: OpenSTA with our libraries against transistor-level ngspice (bound 10 %)

| check | figure | bound | pass |
|---|---|---|---|
| path4_tt_025C_1v80_rise_abs_rel_error | 0.0148373 | 0.1 | true |
| path4_tt_025C_1v80_fall_abs_rel_error | 0.0348582 | 0.1 | true |
| path4_tt_025C_0v35_rise_abs_rel_error | 0.0342457 | 0.1 | true |
| path4_tt_025C_0v35_fall_abs_rel_error | 0.000664664 | 0.1 | true |

Statistical path, OpenSTA skew-normal POCV against a SPICE Monte Carlo of five inv_1 (rel_error = (sta - spice) / spice; checked: mean and 95 % quantile):

| corner | a_edge | y_edge | slew_ns | load_pf | samples | flagged | quantity | p | z | spice_ns | spice_ci_lo | spice_ci_hi | sta_ns | rel_error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v35 | rise | fall | 16032.3 | 0.00170677 | 100 | 0 | nominal |  |  | 87008.1 |  |  | 85850.4 | -0.0133058 |
| tt_025C_0v35 | rise | fall | 16032.3 | 0.00170677 | 100 | 0 | mean |  |  | 93224.5 |  |  | 89785.3 | -0.0368914 |
| tt_025C_0v35 | rise | fall | 16032.3 | 0.00170677 | 100 | 0 | sigma |  |  | 22270.2 |  |  | 16666.5 | -0.251624 |
| tt_025C_0v35 | rise | fall | 16032.3 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 130630 | 119289 | 180722 | 123470 | -0.0548113 |
| tt_025C_0v35 | rise | fall | 16032.3 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 156362 | 143427 |  | 144779 | -0.0740767 |
| tt_025C_0v35 | rise | fall | 16032.3 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 177434 | 156116 |  | 169200 | -0.0464064 |
| tt_025C_0v35 | fall | rise | 16032.3 | 0.00170677 | 100 | 0 | nominal |  |  | 106757 |  |  | 103943 | -0.0263627 |
| tt_025C_0v35 | fall | rise | 16032.3 | 0.00170677 | 100 | 0 | mean |  |  | 119338 |  |  | 108407 | -0.0915952 |
| tt_025C_0v35 | fall | rise | 16032.3 | 0.00170677 | 100 | 0 | sigma |  |  | 22948.4 |  |  | 18303.8 | -0.202392 |
| tt_025C_0v35 | fall | rise | 16032.3 | 0.00170677 | 100 | 0 | quantile | 0.95 | 1.64485 | 152524 | 145667 | 219089 | 144388 | -0.0533438 |
| tt_025C_0v35 | fall | rise | 16032.3 | 0.00170677 | 100 | 0 | quantile | 0.99 | 2.32635 | 180294 | 161659 |  | 166182 | -0.0782699 |
| tt_025C_0v35 | fall | rise | 16032.3 | 0.00170677 | 100 | 0 | quantile | 0.99865 | 3 | 213852 | 179902 |  | 190870 | -0.107468 |

## Planted faults (each must leave its tolerance)

| check | figure | bound | pass |
|---|---|---|---|
| fault_celsius_vt_inv_1_tt_025C_fall_caught_distance_outside_band | 0.643543 | 0 | true |
| fault_celsius_vt_inv_1_tt_025C_rise_caught_distance_outside_band | 1.55232 | 0 | true |
| fault_swap_rise_fall_a21oi_2_tt_025C_0v35_caught_worst_error | 10.5505 | 0.05 | true |
| fault_double_length_a21oi_2_A1_tt_025C_0v35_caught_worst_error | 16.2415 | 0.05 | true |
| fault_nand3_2_positive_unate_tt_025C_0v35_caught_differences | 6 | 0 | true |
| fault_load_unit_x1000_tt_025C_1v80_caught_worst_median | 0.943646 | 0.25 | true |

## Monte Carlo delay distributions

| cell | corner | arc | quantity | slew ns | load pF | n | nominal ns | mean ns | sigma ns (95 % CI) | skew | q1 ns | q50 ns | q99 ns | q99/q50 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A->Y negative_unate | cell_fall | 0.1225 | 0.009521 | 100 | 0.07909 | 0.07867 | 0.004568 (0.003898 .. 0.005179) | 0.1086 | 0.06823 | 0.07824 | 0.08841 | 1.13 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A->Y negative_unate | cell_rise | 0.1225 | 0.009521 | 100 | 0.1361 | 0.136 | 0.002508 (0.002124 .. 0.002877) | 0.6046 | 0.1314 | 0.1357 | 0.1418 | 1.05 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v35 | A->Y negative_unate | cell_fall | 6.913e+04 | 0.009521 | 100 | 5.063e+04 | 5.252e+04 | 2.285e+04 (1.343e+04 .. 3.314e+04) | 4.097 | 2.455e+04 | 4.876e+04 | 1.138e+05 | 2.33 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v35 | A->Y negative_unate | cell_rise | 6.913e+04 | 0.009521 | 100 | 1.201e+05 | 1.253e+05 | 3.943e+04 (2.908e+04 .. 5.041e+04) | 2.146 | 7.818e+04 | 1.147e+05 | 2.347e+05 | 2.05 |

Every grid point, transition and quantile with its confidence interval: mc/quantiles.csv.

## Minimum-energy VDD (energy per operation = 0.1 x energy per output edge + leakage x 20 delays; fanout of four, the cell's own slew; ref: the highest VDD)

| cell | process | temp_c | min_energy_vdd | energy_per_op_fj | ref_vdd | ref_energy_per_op_fj | min_at_lowest_vdd |
|---|---|---|---|---|---|---|---|
| inv_1 | tt | 25 | 0.35 | 0.043479 | 1.8 | 1.56421 | true |
| nand2_1 | tt | 25 | 0.35 | 0.0504578 | 1.8 | 1.62219 | true |
| nand3_2 | tt | 25 | 0.35 | 0.115936 | 1.8 | 3.34879 | true |
| xor2_1 | tt | 25 | 0.35 | 0.182138 | 1.8 | 2.88406 | true |
| a21oi_2 | tt | 25 | 0.35 | 0.138338 | 1.8 | 3.38549 | true |
| buf_8 | tt | 25 | 0.35 | 0.30189 | 1.8 | 8.15734 | true |

## 16x16 multiplier against VDD (Yosys, OpenSTA, report_power)

Our array multiplier (designs/mult.v) mapped by Yosys onto each corner's merged library and timed by OpenSTA; power from report_power with every input at activity 0.1 (duty 0.5) per clock period of 1.25 x the critical path; input slew and output load at the middle of the corner's inv_1 grid. Energy per operation = total power x period; power x delay = total power x critical path.

| corner | cells | critical_ns | total_w | leakage_w | energy_per_op_fj | power_delay_fj | flag |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1659 | 7.29218 | 0.00970107 | 3.54653e-09 | 88427.5 | 70742 |  |
| tt_025C_0v35 | 1659 | 6.24539e+06 | 3.21081e-10 | 2.30827e-11 | 2506.6 | 2005.28 |  |

Minimum over the VDD grid:

| design | process | temp_c | min_energy_vdd | energy_per_op_fj | critical_ns | min_pdp_vdd | power_delay_fj | vdd_points | min_at_lowest_vdd |
|---|---|---|---|---|---|---|---|---|---|
| mult16 | tt | 25 | 0.35 | 2506.6 | 6.24539e+06 | 0.35 | 2005.28 | 2 | true |
| mult4 | tt | 25 | 0.35 | 8.00216 | 1.20686e+06 | 0.35 | 6.40173 | 2 | true |

4x4 check: the worst STA path that a held vector sensitises (path_rank 1 = the critical path), OpenSTA against ngspice of the whole mapped netlist at transistor level (bound 10 %):

| corner | edge | path_rank | sta_critical_ns | spice_ns | sta_ns | rel_error | flag |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 9 | 1.38915 | 1.15534 | 1.22154 | 0.0572974 |  |
| tt_025C_1v80 | fall | 9 | 1.38915 | 0.830131 | 0.872682 | 0.0512582 |  |
| tt_025C_0v35 | rise | 5 | 1.20686e+06 | 1.02543e+06 | 1.04448e+06 | 0.0185758 |  |
| tt_025C_0v35 | fall | 5 | 1.20686e+06 | 612277 | 614477 | 0.00359355 |  |

The reference documents' c6288 (other processes and simulators: the trend is compared, the numbers never pass marks):

| source | VDD (V) | power (uW) | delay (ns) | power x delay |
|---|---|---|---|---|
| thesis Table 3.2 (32 nm PTM) | 1.00 | 640 | 0.07 | 44.8 |
| | 0.80 | 110 | 0.18 | 19.8 |
| | 0.60 | 6.00 | 1.60 | 9.60 |
| | 0.55 | 1.80 | 4 | 7.20 (its minimum) |
| | 0.45 | 0.60 | 41 | 24.6 |
| | 0.40 | 0.15 | 120 | 18.0 |
| | 0.20 | 0.05 | 4700 | 235 |
| project Table 2 (0.18 um) | 1.5 | 32.8 | 0.148 | 4.839 fJ |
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

## Logic (functions from the netlists, proved by exhaustive simulation)

| cell | pin | function | vectors_checked | pass | low_vdd | low_vdd_full_swing | low_vdd_min_high | low_vdd_max_low | shipped_match |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | (!A) | 2 | 1 | 0.35 | 1 | 0.9999 | 8.57e-06 | 1 |
| sky130_fd_sc_hd__nand2_1 | Y | (!A) \| (!B) | 4 | 1 | 0.35 | 1 | 0.9998 | 3.428e-05 | 1 |
| sky130_fd_sc_hd__nand3_2 | Y | (!A) \| (!B) \| (!C) | 8 | 1 | 0.35 | 1 | 0.9997 | 7.712e-05 | 1 |
| sky130_fd_sc_hd__xor2_1 | X | (A&!B) \| (!A&B) | 4 | 1 | 0.35 | 1 | 0.9992 | 6.406e-05 | 1 |
| sky130_fd_sc_hd__a21oi_2 | Y | (!A1&!B1) \| (!A2&!B1) | 8 | 1 | 0.35 | 1 | 0.9992 | 6.407e-05 | 1 |
| sky130_fd_sc_hd__buf_8 | X | (A) | 2 | 1 | 0.35 | 1 | 0.9999 | 8.583e-06 | 1 |

## Flagged points (never given a value; first 20)

(none)

## Cells left out of merged libraries

(none)
