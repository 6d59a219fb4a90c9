# Device laws played back in ngspice: the CI set

The report's section "Device laws played back in ngspice against the kit's transistors" from
`./build/wudel all --config configs/ci.yaml --out OUT --jobs 2` at 9456abb (the code of 22e81a2 before its rebase on
e5c2767), its report redrawn by `./build/wudel report` at the commit that holds this file. The histograms are
the run's errors/hist_playback_<law>.png, copied beside this file.


Each fitted law written as an ngspice device (templates/playback/: a B source between drain and source, both polarities) stands in for one network of the inv_1 chain (the nfets for the falling output, the pfets for the rising one; the other network keeps the kit's transistors), simulated over the compare VDD grid (templates/chain.sp) and calibrated at the formula's own reference VDD. Error = (played-back prediction - kit chain) / kit chain, beside the formula's error on the same kit chain delay. The gate (verify/playback.csv): played-back and formula predictions within a factor of 1 + 0.25, the same sign where both |errors| reach 0.05, and a value in both or in neither.

Medians over the judged points of each row (where the law is played back, calibration left out).

| law | edge | region | points | formula median \|error\| | played-back median \|error\| | worst factor - 1 | failing points |
|---|---|---|---|---|---|---|---|
| shockley | fall | super | 4 | 37.5 % | 12.4 % | 129 % | 2 |
| shockley | fall | near | 2 | 85.3 % | 20.6 % | 572 % | 2 |
| shockley | fall | sub | 1 | 62.7 % | 49.6 % | 301 % | 1 |
| shockley | rise | super | 2 | 10.5 % | 2.12 % | 9.76 % | 0 |
| shockley | rise | near | 2 | 10.4 % | 20.8 % | 13.7 % | 0 |
| shockley | rise | sub | 2 | 15.9 % | 21.7 % | 27.9 % | 1 |
| alpha_power | fall | super | 4 | 40.6 % | 12.5 % | 141 % | 2 |
| alpha_power | fall | near | 2 | 84 % | 13.8 % | 547 % | 2 |
| alpha_power | rise | super | 2 | 6.76 % | 2.3 % | 5.21 % | 0 |
| alpha_power | rise | near | 2 | 9.67 % | 1.5 % | 13.1 % | 0 |
| alpha_power | rise | sub | 1 | 258 % | 183 % | 26.6 % | 1 |
| subthreshold | fall | near | 2 | 91.8 % | 2.48 % | 1.54e+03 % | 2 |
| subthreshold | fall | sub | 3 | 11.2 % | 12.1 % | 76.1 % | 1 |
| subthreshold | rise | near | 2 | 46.6 % | 8.56 % | 130 % | 2 |
| subthreshold | rise | sub | 5 | 109 % | 118 % | 11.9 % | 0 |
| shockley | nfet_01v8_iv | near | 12 | 20.3 % | 20.3 % | 0 % | 0 |
| shockley | nfet_01v8_iv | super | 111 | 12.5 % | 12.5 % | 0 % | 0 |
| alpha_power | nfet_01v8_iv | near | 5 | 80.9 % | 80.9 % | 0 % | 0 |
| alpha_power | nfet_01v8_iv | super | 111 | 23.3 % | 23.3 % | 0 % | 0 |
| subthreshold | nfet_01v8_iv | sub | 27 | 10 % | 10 % | 0 % | 0 |
| subthreshold | nfet_01v8_iv | near | 20 | 39.9 % | 39.9 % | 0 % | 0 |
| shockley | pfet_01v8_hvt_iv | near | 13 | 38.2 % | 38.2 % | 0 % | 0 |
| shockley | pfet_01v8_hvt_iv | super | 94 | 4.46 % | 4.46 % | 0 % | 0 |
| alpha_power | pfet_01v8_hvt_iv | near | 5 | 89.3 % | 89.3 % | 0 % | 0 |
| alpha_power | pfet_01v8_hvt_iv | super | 94 | 17.4 % | 17.4 % | 0 % | 0 |
| subthreshold | pfet_01v8_hvt_iv | sub | 34 | 21.5 % | 21.5 % | 0 % | 0 |
| subthreshold | pfet_01v8_hvt_iv | near | 20 | 62.3 % | 62.3 % | 0 % | 0 |

Every judged chain point (the calibration points predict themselves and are left out; the devices' points are in verify/playback.csv):

| law | edge | region | VDD | formula error | played-back error | factor - 1 | pass |
|---|---|---|---|---|---|---|---|
| shockley | fall | super | 1.4 | -4.92 % | -2.75 % | +2.29 % | true |
| shockley | fall | super | 1.2 | -20.7 % | -7.81 % | +16.2 % | true |
| shockley | fall | super | 1 | -54.3 % | -17.1 % | +81.6 % | false |
| shockley | fall | super | 0.95 | -64.9 % | -19.5 % | +129 % | false |
| shockley | fall | near | 0.85 | -82.6 % | -21.6 % | +351 % | false |
| shockley | fall | near | 0.8 | -88.1 % | -19.7 % | +572 % | false |
| shockley | fall | sub | 0.6 | -62.7 % | +49.6 % | +301 % | false |
| shockley | rise | super | 1.4 | +11.2 % | +4.2 % | +6.74 % | true |
| shockley | rise | super | 1.2 | +9.72 % | -0.0396 % | +9.76 % | true |
| shockley | rise | near | 1 | -6.84 % | -17.3 % | +12.6 % | true |
| shockley | rise | near | 0.95 | -14 % | -24.3 % | +13.7 % | true |
| shockley | rise | sub | 0.85 | -18.8 % | -31.8 % | +19.2 % | true |
| shockley | rise | sub | 0.8 | +13 % | -11.6 % | +27.9 % | false |
| alpha_power | fall | super | 1.4 | -8.81 % | -3.89 % | +5.4 % | true |
| alpha_power | fall | super | 1.2 | -25 % | -8.81 % | +21.5 % | true |
| alpha_power | fall | super | 1 | -56.2 % | -16.2 % | +91.3 % | false |
| alpha_power | fall | super | 0.95 | -65.8 % | -17.6 % | +141 % | false |
| alpha_power | fall | near | 0.85 | -81.7 % | -16.1 % | +360 % | false |
| alpha_power | fall | near | 0.8 | -86.3 % | -11.5 % | +547 % | false |
| alpha_power | rise | super | 1.4 | +6.85 % | +3.2 % | +3.53 % | true |
| alpha_power | rise | super | 1.2 | +6.67 % | +1.39 % | +5.21 % | true |
| alpha_power | rise | near | 1 | +6.35 % | -2.91 % | +9.55 % | true |
| alpha_power | rise | near | 0.95 | +13 % | -0.0828 % | +13.1 % | true |
| alpha_power | rise | sub | 0.85 | +258 % | +183 % | +26.6 % | false |
| subthreshold | fall | near | 0.85 | -94 % | -2.14 % | +1.54e+03 % | false |
| subthreshold | fall | near | 0.8 | -89.7 % | +2.82 % | +894 % | false |
| subthreshold | fall | sub | 0.6 | -35.6 % | +13.4 % | +76.1 % | false |
| subthreshold | fall | sub | 0.45 | +11.2 % | +12.1 % | +0.869 % | true |
| subthreshold | fall | sub | 0.35 | +5.23 % | +5.92 % | +0.657 % | true |
| subthreshold | rise | near | 1 | -61.2 % | -10.6 % | +130 % | false |
| subthreshold | rise | near | 0.95 | -32 % | +6.49 % | +56.6 % | false |
| subthreshold | rise | sub | 0.85 | +55.2 % | +73.7 % | +11.9 % | true |
| subthreshold | rise | sub | 0.8 | +109 % | +118 % | +4.36 % | true |
| subthreshold | rise | sub | 0.6 | +366 % | +326 % | +9.46 % | true |
| subthreshold | rise | sub | 0.45 | +233 % | +201 % | +10.8 % | true |
| subthreshold | rise | sub | 0.35 | +57.2 % | +49.3 % | +5.23 % | true |

Delays as simulated (kit chain and played-back chain, before calibration): errors/playback.csv.

![alpha_power law played back: delay error histogram](playback/hist_playback_alpha_power.png)

![shockley law played back: delay error histogram](playback/hist_playback_shockley.png)

![subthreshold law played back: delay error histogram](playback/hist_playback_subthreshold.png)

