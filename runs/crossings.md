# Crossings of the specified ranges

Every bench of the driver was run once at the crossings of the specified supply, temperature and source common-mode ranges, with tt alongside for reference. The crossings are defined in `crossings/driver.toml`, which includes `signoff/driver.toml`, so the benches and rows are the sign-off ones. CI does not run this record. All but the findings at the end was written by

```
python3 scripts/crossings.py
```

which runs, for each bench and corner,

```
signoff sim crossings/driver.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH
```

with `--schematic` added for detector and headroom, whose probes name devices and nets inside the core. signoff notes for each run which cells it simulated from SPICE:

- Schematic of bias, feedback, test_mux: function, hold_cm, hold_diff, loop_cm, loop_diff, loop_test, noise, openloop, sample, screen, settle, startup, swing, well
- Schematic of bias, core, feedback, test_mux: headroom
- Schematic of feedback, test_mux: switch
- Schematic of bias, cmfb: detector

A run whose note leaves the core out simulated the core's extraction.

## Corners

| Corner | Transistors | vdd (V) | Temperature (C) | Resistors and capacitors | vcm_src (V) |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical | 1.05 |
| slow_cold_low_cm | ss | 1.62 | -40 | high | 1.0 |
| slow_cold_high_cm | ss | 1.62 | -40 | high | 1.1 |
| fast_hot_low_cm | ff | 1.62 | 125 | low | 1.0 |
| fast_hot_high_cm | ff | 1.62 | 125 | low | 1.1 |
| slow_low_passives | ss | 1.62 | 125 | low | 1.1 |
| fast_high_passives | ff | 1.98 | -40 | high | 1.0 |

## Rows

Each figure is signoff's own reading against the row's limit. The rows that the configuration holds at fewer corners (thd, supply_current, ugb, pm_test_high_cm, thd_high_cm) are read against the same limit here for information. A row with a setting of its own (at) is run once more at each crossing with that setting. Misses are in bold.

| Row | Limit | tt | slow_cold_low_cm | slow_cold_high_cm | fast_hot_low_cm | fast_hot_high_cm | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|---|
| settling | at most 80 ns | 28.438 | 29.996 | 29.841 | 28.673 | 28.433 | 29.076 | 28.912 |
| gain | 1.98 to 2.02 V/V | 1.9966 | 1.9963 | 1.9951 | 1.9948 | 1.9944 | 1.9947 | 1.9975 |
| thd | at most -60 dB | -99.547 | -105.04 | -95.768 | -92.565 | -93.367 | -94.179 | -96.477 |
| supply_current | at most 2 mA | 0.66474 | 0.66453 | 0.65484 | 0.6757 | 0.66295 | 0.65594 | 0.6736 |
| pm_diff | at least 55 deg | 67.934 | 70.186 | 69.592 | 66.622 | 66.165 | 65.924 | 70.62 |
| stable_diff | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_test | at least 45 deg | 57.716 | 62.727 | 61.421 | 55.017 | 54.099 | 54.24 | 62.574 |
| stable_test | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm | at least 45 deg | 68.348 | 71.731 | 71.663 | 66.49 | 66.273 | 65.941 | 72.548 |
| stable_cm | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | at most 10 us | 1.0118 | 1.5576 | 1.54 | 1.0129 | 1.0128 | 1.013 | 1.012 |
| dc_gain | at least 60 dB | 66.838 | 65.949 | 63.365 | 63.157 | 62.599 | 63.059 | 69.294 |
| noise | at most 450 uV | 360.26 | 319.31 | 318.28 | 410.73 | 411.51 | 408.49 | 325.66 |
| ugb | at least 60 MHz (stretch) | 88.502 | 99.742 | 99.487 | 78.217 | 78.188 | 76.143 | 105.43 |
| pm_screen | at most 3 deg (stretch) | 1.3209 | 1.9107 | 1.8767 | 1.0644 | 0.98193 | 1.0079 | 1.7929 |
| pm_cm_test | at least 45 deg | 68.348 | 71.731 | 71.663 | 66.49 | 66.273 | 65.941 | 72.548 |
| pm_test_high_cm | at least 45 deg, at vcm_src = 1.1 | 57.283 | 61.421 | 61.421 | 54.099 | 54.099 | 54.24 | 61.79 |
| thd_high_cm | at most -60 dB, at vcm_src = 1.1 | -101.68 | -95.768 | -95.768 | -93.367 | -93.367 | -94.179 | -103.23 |
| cm_error | -50 to 50 mV | 1.3173 | 5.1124 | 10.357 | -2.0642 | 2.636 | 8.5211 | -3.497 |
| pm_test_pins | at least 45 deg, at cpin = 10p | 50.038 | 59.909 | 59.511 | 47.859 | 47.227 | 48.048 | 54.809 |
| screen_pins | at most 3 deg, at cpin = 10p | 1.93 | **4.0388 missed** | **4.728 missed** | 2.0787 | 2.1174 | 2.3479 | 1.656 |
| screen_step | -5 to 5 % | -0.14452 | -0.139 | -2.079 | -0.14784 | -0.26964 | -0.2974 | -0.12765 |
| well_test | -20 to 20 mV, at vcm_src = [1.0, 1.1] | -1.944e-06 | -1.4636e-05 | -1.4636e-05 | -0.00030337 | -0.00030337 | -6.5135e-05 | -7.8497e-07 |
| idd_test | -30 to 30 uA, at vcm_src = [1.0, 1.1] | -12.181 | -10.418 | -10.418 | -13.692 | -13.692 | -13.187 | -11.077 |
| cm_peak | -50 to 50 mV, at vout_pp = 1.6, vcm_src = [1.0, 1.1] | -11.467 | 19.496 | 19.496 | -9.6305 | -9.6305 | 9.2794 | -22.42 |
| thd_full_scale | at most -66 dB, at vout_pp = 1.6, vcm_src = [1.0, 1.1] | -86.786 | -86.08 | -86.08 | -82.492 | -82.492 | -83.168 | -84.114 |
| swing_full_scale | at least 1.6 V, at vcm_src = [1.0, 1.1] | 2.8564 | 2.2998 | 2.2998 | 2.5338 | 2.5338 | 2.442 | 2.6285 |
| sample_recovery | at most 80 ns | 28.75 | 27.314 | 27.7 | 31.085 | 31.297 | 32.114 | 25.994 |
| pm_hold | at least 55 deg | 75.508 | 76.614 | 76.176 | 75.024 | 74.759 | 74.438 | 77.121 |
| pm_cm_hold | at least 45 deg | 71.112 | 74.063 | 74.073 | 69.386 | 69.259 | 68.965 | 74.922 |

## Saturation margins

From `headroom`, |Vds| - Vdsat in mV. Each cell gives the least margin of the group at rest, then the least over the group at the two peaks of the 1.6 V peak-to-peak full scale (0.2 V per side at the input, held at DC). A negative margin is in triode and is in bold. The last line gives the output common mode above vocm in mV, at rest and the larger of the two peaks.

| Device | tt | slow_cold_low_cm | slow_cold_high_cm | fast_hot_low_cm | fast_hot_high_cm | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|
| input pair | 406.3 / 389 | 173.1 / 157 | 118.1 / 97 | 372.4 / 350 | 317.6 / 293 | 297.8 / 272 | 553.4 / 544 |
| input tail | 182 / 180 | 129.3 / 129 | 184.5 / 188 | 180.3 / 178 | 236.1 / 235 | 208.7 / 209 | 156.7 / 151 |
| first-stage load | 763 / 741 | 934.6 / 917 | 931.9 / 915 | 534.5 / 507 | 531.1 / 503 | 563.5 / 536 | 898.5 / 880 |
| output drive | 790.5 / 391 | 619.1 / 215 | 615.3 / 198 | 593.9 / 194 | 590.7 / 187 | 583 / 174 | 991 / 608 |
| output sink | 807.1 / 405 | 828.8 / 432 | 833.4 / 450 | 778.9 / 377 | 783.3 / 386 | 786.5 / 393 | 822.6 / 405 |
| CMFB sense | 375.5 / 311 | 150.3 / 83 | 148 / 78 | 265.3 / 203 | 263.3 / 200 | 230.2 / 165 | 547.4 / 485 |
| CMFB reference | 376.8 / 325 | 154 / 99 | 155.2 / 97 | 264.5 / 217 | 265.5 / 217 | 235.8 / 187 | 545.7 / 493 |
| CMFB tail | 175.4 / 153 | 134.9 / 115 | 135.4 / 115 | 220.7 / 196 | 221.2 / 196 | 192.4 / 167 | 165.6 / 145 |
| CMFB diode and its copy | 850.1 / 850 | 992.8 / 993 | 992.5 / 993 | 661.4 / 661 | 661.2 / 661 | 709.9 / 710 | 934.9 / 935 |
| CMFB lift sinks | 501.9 / 502 | 236.7 / 237 | 235.1 / 235 | 453.5 / 453 | 452.8 / 453 | 408.8 / 409 | 632.9 / 632 |
| output common mode above vocm | 1.666 / -5.151 | 4.728 / 3.174 | 9.277 / 20.7 | -1.114 / -8.567 | 3.26 / 0.1209 | 8.026 / 9.071 | -2.264 / -23.25 |

## Other figures

Figures that no row reads, from the same runs.

| Figure | tt | slow_cold_low_cm | slow_cold_high_cm | fast_hot_low_cm | fast_hot_high_cm | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|
| settle.vout_low_v | -0.2471 | -0.2473 | -0.2471 | -0.2466 | -0.2466 | -0.2466 | -0.2475 |
| settle.vout_high_v | 0.2471 | 0.2473 | 0.2471 | 0.2466 | 0.2466 | 0.2466 | 0.2475 |
| settle.vin_low_v | 0.1238 | 0.1239 | 0.1239 | 0.1236 | 0.1236 | 0.1236 | 0.1239 |
| settle.vin_high_v | -0.1238 | -0.1239 | -0.1239 | -0.1236 | -0.1236 | -0.1236 | -0.1239 |
| settle.overshoot_pct | 1.72 | 1.1 | 1.354 | 2.148 | 2.45 | 2.67 | 0.8857 |
| loop_diff.beta | 0.3355 | 0.3353 | 0.3353 | 0.3358 | 0.3358 | 0.3358 | 0.3353 |
| loop_diff.crossover_mhz | 29.09 | 29.12 | 29.14 | 27.55 | 27.68 | 27.07 | 30.2 |
| loop_diff.gm_db | 22.24 | 23.22 | 23.05 | 20.19 | 19.9 | 20.13 | 22.94 |
| loop_test.beta | 0.5024 | 0.506 | 0.5151 | 0.5026 | 0.5031 | 0.5037 | 0.5022 |
| loop_test.crossover_mhz | 40.85 | 42.71 | 43.29 | 37.64 | 37.56 | 36.86 | 44.02 |
| loop_test.gm_db | 17.54 | 18.59 | 18.28 | 16.73 | 16.44 | 16.53 | 17.94 |
| loop_cm.crossover_mhz | 10.99 | 10.99 | 11.07 | 9.879 | 9.895 | 9.829 | 11.53 |
| loop_cm.gm_db | 23.73 | 26.43 | 27.16 | 21.72 | 21.81 | 20.91 | 26.24 |
| loop_cm.pm_deg_normal | 71.3 | 74.21 | 74.23 | 69.32 | 69.22 | 68.87 | 75.24 |
| loop_cm.conditional_normal | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_cm.crossover_mhz_normal | 11.34 | 11.34 | 11.4 | 10.25 | 10.27 | 10.22 | 11.85 |
| loop_cm.gm_db_normal | 25.69 | 27.85 | 28.57 | 23.49 | 23.55 | 22.84 | 27.28 |
| loop_cm.conditional_test | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_cm.crossover_mhz_test | 10.99 | 10.99 | 11.07 | 9.879 | 9.895 | 9.829 | 11.53 |
| loop_cm.gm_db_test | 23.73 | 26.43 | 27.16 | 21.72 | 21.81 | 20.91 | 26.24 |
| function.fundamental_vpp | 0.9982 | 0.999 | 0.9983 | 0.9963 | 0.9961 | 0.9962 | 0.9996 |
| function.cm_peak_high_mv | -0.1717 | 5.242 | 13.14 | -4.075 | 1.717 | 8.844 | -7.639 |
| function.cm_peak_low_mv | -0.1996 | 5.209 | 13.11 | -4.103 | 1.69 | 8.816 | -7.669 |
| startup.settle_us_normal | 1.012 | 1.008 | 0.9842 | 1.012 | 1.012 | 1.013 | 1.012 |
| startup.settle_us_test | 1.012 | 1.558 | 1.54 | 1.013 | 1.013 | 1.013 | 1.012 |
| startup.settle_us_held_test | 0.04891 | 0.07511 | 0.07326 | 0.04948 | 0.05252 | 0.05635 | 0.05623 |
| startup.settle_us_held | 0.046 | 0.07114 | 0.06988 | 0.0502 | 0.05227 | 0.0568 | 0.05509 |
| screen.end_slope_mv_per_us | 7.169e-07 | -1.831e-05 | -9.401e-06 | 9.775e-06 | 1.352e-05 | 2.313e-05 | -6.59e-06 |
| screen.end_slope_bound_mv_per_us | 17.93 | 17.95 | 17.95 | 17.91 | 17.91 | 17.91 | 17.95 |
| screen.pm_overshoot_deg | 59.04 | 64.64 | 63.3 | 56.08 | 55.08 | 55.25 | 64.37 |
| screen.pm_loop_deg | 57.72 | 62.73 | 61.42 | 55.01 | 54.1 | 54.24 | 62.57 |
| screen.overshoot_pct | 9.609 | 4.991 | 6.035 | 12.27 | 13.19 | 13.04 | 5.199 |
| swing.swing_high_v@vcm_src_1.0 | 1.428 | 1.413 | 1.413 | 1.327 | 1.327 | 1.28 | 1.314 |
| swing.swing_low_v@vcm_src_1.0 | 1.428 | 1.414 | 1.414 | 1.326 | 1.326 | 1.279 | 1.314 |
| swing.gain@vcm_src_1.0 | 1.997 | 1.996 | 1.996 | 1.995 | 1.995 | 1.995 | 1.998 |
| swing.swing_high_v@vcm_src_1.1 | 1.527 | 1.15 | 1.15 | 1.268 | 1.268 | 1.222 | 1.392 |
| swing.swing_low_v@vcm_src_1.1 | 1.527 | 1.15 | 1.15 | 1.267 | 1.267 | 1.221 | 1.392 |
| swing.gain@vcm_src_1.1 | 1.997 | 1.995 | 1.995 | 1.994 | 1.994 | 1.995 | 1.997 |
| well.idd_normal_ua@vcm_src_1.0 | 670.5 | 664.6 | 664.6 | 675.9 | 675.9 | 668.7 | 673.9 |
| well.idd_test_mode_ua@vcm_src_1.0 | 665 | 660.1 | 660.1 | 669.5 | 669.5 | 662.8 | 668.9 |
| well.well_normal_p_mv@vcm_src_1.0 | 2.607e-06 | 2.322e-06 | 2.322e-06 | 0.001277 | 0.001277 | 0.001642 | 1.471e-06 |
| well.well_normal_n_mv@vcm_src_1.0 | 2.607e-06 | 2.322e-06 | 2.322e-06 | 0.001277 | 0.001277 | 0.001642 | 1.471e-06 |
| well.well_test_p_mv@vcm_src_1.0 | -1.721e-06 | -1.219e-05 | -1.219e-05 | -0.0003034 | -0.0003034 | -6.513e-05 | -6.842e-07 |
| well.well_test_n_mv@vcm_src_1.0 | -1.722e-06 | -1.219e-05 | -1.219e-05 | -0.0003034 | -0.0003034 | -6.513e-05 | -6.844e-07 |
| well.entry_p_s@vcm_src_1.0 | 2.044e-07 | 2.082e-07 | 2.082e-07 | 2.053e-07 | 2.053e-07 | 2.071e-07 | 2.031e-07 |
| well.entry_n_s@vcm_src_1.0 | 2.044e-07 | 2.082e-07 | 2.082e-07 | 2.053e-07 | 2.053e-07 | 2.071e-07 | 2.031e-07 |
| well.well_entry_ns@vcm_src_1.0 | 4.389 | 8.193 | 8.193 | 5.328 | 5.328 | 7.08 | 3.131 |
| well.idd_normal_ua@vcm_src_1.1 | 659.2 | 654.7 | 654.7 | 663.1 | 663.1 | 656 | 663.9 |
| well.idd_test_mode_ua@vcm_src_1.1 | 647 | 644.3 | 644.3 | 649.4 | 649.4 | 642.8 | 652.8 |
| well.well_normal_p_mv@vcm_src_1.1 | 2.67e-06 | 2.373e-06 | 2.373e-06 | 0.001277 | 0.001277 | 0.001642 | 1.512e-06 |
| well.well_normal_n_mv@vcm_src_1.1 | 2.67e-06 | 2.373e-06 | 2.373e-06 | 0.001277 | 0.001277 | 0.001642 | 1.512e-06 |
| well.well_test_p_mv@vcm_src_1.1 | -1.944e-06 | -1.463e-05 | -1.463e-05 | -0.0003023 | -0.0003023 | -4.487e-05 | -7.847e-07 |
| well.well_test_n_mv@vcm_src_1.1 | -1.944e-06 | -1.464e-05 | -1.464e-05 | -0.0003023 | -0.0003023 | -4.487e-05 | -7.85e-07 |
| well.entry_p_s@vcm_src_1.1 | 2.044e-07 | 2.084e-07 | 2.084e-07 | 2.054e-07 | 2.054e-07 | 2.072e-07 | 2.031e-07 |
| well.entry_n_s@vcm_src_1.1 | 2.044e-07 | 2.084e-07 | 2.084e-07 | 2.054e-07 | 2.054e-07 | 2.072e-07 | 2.031e-07 |
| well.well_entry_ns@vcm_src_1.1 | 4.412 | 8.383 | 8.383 | 5.38 | 5.38 | 7.168 | 3.144 |
| sample.cm_error_mv_800mv | -5.152 | 4.083 | 21.58 | -9.344 | -0.6498 | 9.763 | -24.21 |
| sample.cm_error_mv_400mv | 0.6674 | 5.29 | 11.81 | -3.01 | 2.233 | 8.742 | -5.374 |
| sample.cm_error_mv_200mv | 1.449 | 5.061 | 10.04 | -1.86 | 2.722 | 8.47 | -3.124 |
| sample.recovery_ns_800mv | 28.75 | 27.31 | 27.7 | 31.09 | 31.3 | 32.11 | 25.99 |
| sample.held_v_800mv | 0.7907 | 0.7913 | 0.7907 | 0.7892 | 0.789 | 0.7891 | 0.7919 |
| sample.recovery_ns_400mv | 26.41 | 23.85 | 25.16 | 29.09 | 29.31 | 30.16 | 17.45 |
| sample.held_v_400mv | 0.3954 | 0.3957 | 0.3954 | 0.3946 | 0.3945 | 0.3946 | 0.3959 |
| sample.recovery_ns_200mv | 25.81 | 18.03 | 24.27 | 28.61 | 28.82 | 29.68 | 17.06 |
| sample.held_v_200mv | 0.1977 | 0.1978 | 0.1977 | 0.1973 | 0.1973 | 0.1973 | 0.198 |
| sample.switch_recovery_ns | 1.564 | 1.845 | 1.843 | 2.566 | 2.565 | 2.71 | 0.9365 |
| sample.switch_recovery_ns_800mv | 1.564 | 1.845 | 1.843 | 2.566 | 2.565 | 2.71 | 0.9365 |
| sample.switch_recovery_ns_400mv | 1.512 | 1.778 | 1.778 | 2.531 | 2.531 | 2.666 | 0.8917 |
| sample.switch_recovery_ns_200mv | 1.523 | 1.753 | 1.753 | 2.533 | 2.534 | 2.643 | 0.8594 |
| hold_diff.beta | 0.3355 | 0.3353 | 0.3353 | 0.3358 | 0.3358 | 0.3358 | 0.3353 |
| hold_diff.conditional | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_diff.crossover_mhz | 29.53 | 29.43 | 29.51 | 28.15 | 28.31 | 27.69 | 30.47 |
| hold_diff.gm_db | 26.69 | 25.78 | 25.72 | 26.34 | 26.08 | 26.05 | 25.67 |
| hold_cm.conditional | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_cm.crossover_mhz | 11.04 | 11.02 | 11.11 | 9.943 | 9.964 | 9.896 | 11.57 |
| hold_cm.gm_db | 26.63 | 29.54 | 30.69 | 24.13 | 24.29 | 23.35 | 28.86 |
| hold_cm.pm_deg_normal | 74.22 | 76.67 | 76.75 | 72.44 | 72.41 | 72.11 | 77.72 |
| hold_cm.conditional_normal | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_cm.crossover_mhz_normal | 11.38 | 11.36 | 11.42 | 10.29 | 10.32 | 10.26 | 11.88 |
| hold_cm.gm_db_normal | 31.39 | 32.29 | 33.66 | 28.28 | 28.44 | 27.59 | 31.32 |
| hold_cm.pm_deg_test | 71.11 | 74.06 | 74.07 | 69.39 | 69.26 | 68.96 | 74.92 |
| hold_cm.conditional_test | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_cm.crossover_mhz_test | 11.04 | 11.02 | 11.11 | 9.943 | 9.964 | 9.896 | 11.57 |
| hold_cm.gm_db_test | 26.63 | 29.54 | 30.69 | 24.13 | 24.29 | 23.35 | 28.86 |
| switch.unit_kohm | 5 | 5.511 | 5.511 | 4.538 | 4.538 | 4.503 | 5.554 |
| switch.roff_gain_mohm | 4.094e+05 | 2.129e+05 | 2.984e+05 | 138.8 | 277.6 | 277.6 | 1.403e+06 |
| switch.beta_normal | 0.3333 | 0.3333 | 0.3333 | 0.3333 | 0.3333 | 0.3333 | 0.3333 |
| switch.gain_normal | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| switch.ileak_gain_na | 0.0002442 | 0.0003131 | 0.0004468 | 0.4802 | 0.4804 | 0.4803 | 4.752e-05 |
| switch.ileak_pin_na | 0.02967 | 0.003664 | 0.003664 | 9.754 | 9.754 | 3.797 | 0.02104 |
| switch.ron_gain_kohm | 0.02006 | 0.3059 | 0.3059 | 0.05118 | 0.05118 | 0.07539 | 0.006282 |
| switch.ron_pin_ohm | 226.7 | 364.1 | 364.1 | 236.3 | 236.3 | 255.5 | 236.4 |
| switch.beta_test | 0.4999 | 0.5036 | 0.5111 | 0.4998 | 0.5004 | 0.5009 | 0.4999 |
| switch.gain_test | 1.001 | 0.9998 | 0.9853 | 1.002 | 1.001 | 1 | 1 |
| detector.threshold_v | 0.4755 | 0.5453 | 0.5453 | 0.3421 | 0.3421 | 0.3615 | 0.5477 |
| detector.pull_low_ua | 36.84 | 35.97 | 35.97 | 26.25 | 26.25 | 19.3 | 64.61 |
| detector.pull_off_ua | 5.772e-07 | 5.002e-07 | 5.002e-07 | 2.212e-05 | 2.212e-05 | 1.483e-05 | 5.006e-07 |

## Runs without a figure

Every run gave its figures.

## Findings

### Choice of crossings

The slow and cold crossing with vcm_src = 1.0 V is the locked ss_cold corner itself, and is kept so that the two source common modes sit side by side. For passives against transistors we chose the supply and temperature that work against each pairing:
- slow_low_passives runs slow transistors at 125 C, where gm2 is lowest, so the zero of the low Rz sits nearest p2 while the low Cc raises the unity-gain frequency. The low Rf + Ri loads the output stage hardest, and 1.62 V with vcm_src = 1.1 V leaves the least room above o1.
- fast_high_passives runs fast transistors at -40 C and 1.98 V, where gm1 is highest, while the high Ri, Rf and Rz pull the input pole and the compensation zero down toward the crossover.

### This run

This run has the CMFB over the converter's full scale (each sense gate behind a divider of four, `circuits/cmfb.spice`) and the gain-switch wells switched with the mode (`circuits/test_mux.spice`). Every row holds at every crossing but `screen_pins`, which misses at both slow and cold crossings (4.04 deg at slow_cold_low_cm and 4.73 deg at slow_cold_high_cm against 3), as it does at the locked ss_cold corner, because the pin switch is in weak inversion there and the pin pole with 10 pF hides the overshoot (`signoff/pending`, `doc/failures.rst`). The thinnest figures of the rows that hold are the test-mode margin at fast_hot_high_cm (54.1 deg against 45, and 47.2 deg with 10 pF pins), the DC gain at fast_hot_high_cm (62.6 dB against 60), the noise at fast_hot_high_cm (412 uV against 450), the common mode at the full-scale peaks at fast_high_passives (-22.4 mV against 50) and the full-scale distortion at fast_hot_low_cm (-82.5 dB against -66). The converter's rows hold everywhere with room: the sampling recovery is 32.1 ns at worst (slow_low_passives, against 80), the hold-phase margins 74.4 and 69.0 deg at worst, and the well and test-mode supply rows stay far inside their bounds.

At the full-scale peaks (0.2 V per side at the input, `headroom`) every device keeps 78 mV or more above saturation, the CMFB sense device at slow_cold_high_cm being the least, and the output common mode stays within 23.3 mV of vocm. Before the CMFB was rebuilt the sense device went 155 mV into triode at the 1 V peak-to-peak peaks at slow_cold_high_cm and the common mode rose 113 mV there, which set the distortion at -66.2 dB (previous version of this record). Now the distortion at that crossing is -95.8 dB at 1 V and -86.1 dB at full scale.

The test-mode start-up at the slow and cold crossings takes 1.54 to 1.56 us against about 1.01 us elsewhere, against the 10 us row. The held starts take 75 ns or less.

### Earlier runs

- With the gain switches as first drawn (51/0.15, nf=6), loop_test gave no figure at slow_cold_high_cm, because its measured feedback factor was 0.5535, more than 10% from 1/2. At ss, -40 C and 1.62 V the NMOS half is in weak inversion and the DC current through Rt, which vcm_src = 1.1 V doubles, makes it follow its gate-source voltage. Both gain switches are now 153/0.15 with nf=18, and this run reads a feedback factor of 0.515 there and a margin of 61.4 deg.
- The wider gain switches cost distortion while their wells sat on the outputs (-88.8 dB at tt against -97.7 dB). With the wells now at vss in normal mode the distortion at tt is -99.5 dB.
