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
| settling | at most 80 ns | 28.422 | 31.107 | 30.881 | 28.679 | 28.438 | 29.086 | 28.92 |
| gain | 1.98 to 2.02 V/V | 1.9966 | 1.9963 | 1.9951 | 1.9948 | 1.9944 | 1.9947 | 1.9975 |
| thd | at most -60 dB | -99.38 | -105.36 | -95.828 | -92.475 | -93.334 | -94.22 | -96.103 |
| supply_current | at most 2 mA | 0.66474 | 0.66453 | 0.65484 | 0.67563 | 0.66289 | 0.65594 | 0.67361 |
| pm_diff | at least 55 deg | 67.692 | 69.644 | 69.059 | 66.368 | 65.906 | 65.59 | 70.434 |
| stable_diff | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_test | at least 45 deg | 57.475 | 62.545 | 61.275 | 54.786 | 53.868 | 53.953 | 62.362 |
| stable_test | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm | at least 45 deg | 68.516 | 71.841 | 71.771 | 66.685 | 66.467 | 66.124 | 72.701 |
| stable_cm | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | at most 10 us | 1.0119 | 1.031 | 1.0393 | 1.013 | 1.0129 | 1.0132 | 1.012 |
| dc_gain | at least 60 dB | 66.837 | 65.949 | 63.365 | 63.157 | 62.599 | 63.058 | 69.294 |
| noise | at most 450 uV | 360.77 | 319 | 318.07 | 411.41 | 412.23 | 410 | 325.52 |
| ugb | at least 60 MHz (stretch) | 87.856 | 96.689 | 96.416 | 77.626 | 77.586 | 75.329 | 104.72 |
| pm_screen | at most 3 deg (stretch) | 1.2802 | 1.6093 | 1.5949 | 1.0285 | 0.9476 | 0.96019 | 1.7564 |
| pm_cm_test | at least 45 deg | 68.516 | 71.841 | 71.771 | 66.685 | 66.467 | 66.124 | 72.701 |
| pm_test_high_cm | at least 45 deg, at vcm_src = 1.1 | 57.04 | 61.275 | 61.275 | 53.868 | 53.868 | 53.953 | 61.577 |
| thd_high_cm | at most -60 dB, at vcm_src = 1.1 | -101.61 | -95.828 | -95.828 | -93.334 | -93.334 | -94.22 | -102.87 |
| cm_error | -50 to 50 mV | 1.3173 | 5.1124 | 10.357 | -2.0639 | 2.6361 | 8.5211 | -3.497 |
| pm_test_pins | at least 45 deg, at cpin = 10p | 49.914 | 59.621 | 59.224 | 47.741 | 47.108 | 47.894 | 54.695 |
| screen_pins | at most 3 deg, at cpin = 10p | 1.9301 | **3.9304 missed** | **4.6106 missed** | 2.0747 | 2.1124 | 2.3387 | 1.6677 |
| screen_step | -5 to 5 % | -0.14452 | -0.13901 | -2.079 | -0.14785 | -0.26965 | -0.2974 | -0.12765 |
| screen_tester | at most 3 deg, at vdd = 1.8, temp = [-40, 27, 125], cpin = ['10p', '20p'] | 2.6075 | 2.0225 | 2.0888 | 2.8838 | 2.8969 | 2.961 | 1.9757 |
| pm_test_tester | at least 45 deg, at vdd = 1.8, temp = [-40, 27, 125], cpin = 20p | 51.407 | 54.54 | 54.092 | 48.548 | 47.972 | 48.065 | 54.586 |
| well_test | -20 to 20 mV, at vcm_src = [1.0, 1.1] | -2.0235e-06 | -1.6023e-05 | -1.6023e-05 | -0.00030354 | -0.00030354 | -6.5411e-05 | -8.1373e-07 |
| idd_test | -30 to 30 uA, at vcm_src = [1.0, 1.1] | -12.182 | -10.419 | -10.419 | -13.693 | -13.693 | -13.188 | -11.078 |
| cm_peak | -50 to 50 mV, at vout_pp = 1.6, vcm_src = [1.0, 1.1] | -11.421 | 19.417 | 19.417 | -9.6002 | -9.6002 | 9.2427 | -22.346 |
| thd_full_scale | at most -66 dB, at vout_pp = 1.6, vcm_src = [1.0, 1.1] | -86.54 | -86.132 | -86.132 | -82.401 | -82.401 | -83.13 | -83.743 |
| swing_full_scale | at least 1.6 V, at vcm_src = [1.0, 1.1] | 2.8564 | 2.2998 | 2.2998 | 2.5338 | 2.5338 | 2.442 | 2.6285 |
| sample_recovery | at most 80 ns | 28.928 | 28.475 | 28.765 | 31.31 | 31.515 | 32.408 | 26.187 |
| pm_hold | at least 55 deg | 75.225 | 75.911 | 75.466 | 74.712 | 74.44 | 74.026 | 76.912 |
| pm_cm_hold | at least 45 deg | 71.27 | 74.159 | 74.165 | 69.57 | 69.441 | 69.134 | 75.068 |

## Saturation margins

From `headroom`, |Vds| - Vdsat in mV. Each cell gives the least margin of the group at rest, then the least over the group at the two peaks of the 1.6 V peak-to-peak full scale (0.2 V per side at the input, held at DC). A negative margin is in triode and is in bold. The last line gives the output common mode above vocm in mV, at rest and the larger of the two peaks.

| Device | tt | slow_cold_low_cm | slow_cold_high_cm | fast_hot_low_cm | fast_hot_high_cm | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|
| input pair | 406.3 / 389 | 173.1 / 157 | 118.1 / 97 | 372.4 / 349 | 317.6 / 293 | 297.8 / 272 | 553.4 / 544 |
| input tail | 182 / 180 | 129.3 / 129 | 184.5 / 188 | 180.3 / 178 | 236.1 / 235 | 208.7 / 209 | 156.7 / 151 |
| first-stage load | 763 / 741 | 934.5 / 917 | 931.9 / 915 | 534.6 / 507 | 531.1 / 504 | 563.5 / 536 | 898.5 / 881 |
| output drive | 790.5 / 391 | 619.1 / 215 | 615.3 / 198 | 593.9 / 194 | 590.7 / 187 | 583 / 174 | 991 / 608 |
| output sink | 807.1 / 405 | 828.8 / 432 | 833.4 / 450 | 778.9 / 377 | 783.3 / 386 | 786.5 / 393 | 822.6 / 405 |
| CMFB sense | 375.5 / 311 | 150.3 / 83 | 148 / 78 | 265.3 / 203 | 263.3 / 200 | 230.2 / 165 | 547.4 / 485 |
| CMFB reference | 376.8 / 325 | 154 / 99 | 155.2 / 97 | 264.5 / 217 | 265.5 / 217 | 235.8 / 187 | 545.7 / 493 |
| CMFB tail | 175.4 / 153 | 134.9 / 115 | 135.4 / 115 | 220.7 / 196 | 221.2 / 196 | 192.4 / 167 | 165.6 / 145 |
| CMFB diode and its copy | 850.1 / 850 | 992.8 / 993 | 992.5 / 993 | 661.4 / 661 | 661.2 / 661 | 709.9 / 710 | 934.9 / 935 |
| CMFB lift sinks | 501.9 / 502 | 236.7 / 237 | 235.1 / 235 | 453.5 / 453 | 452.8 / 453 | 408.8 / 409 | 632.9 / 632 |
| output common mode above vocm | 1.666 / -5.152 | 4.728 / 3.176 | 9.278 / 20.71 | -1.115 / -8.569 | 3.259 / 0.1188 | 8.027 / 9.073 | -2.265 / -23.25 |

## Other figures

Figures that no row reads, from the same runs.

| Figure | tt | slow_cold_low_cm | slow_cold_high_cm | fast_hot_low_cm | fast_hot_high_cm | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|
| settle.vout_low_v | -0.2471 | -0.2473 | -0.2471 | -0.2466 | -0.2466 | -0.2466 | -0.2475 |
| settle.vout_high_v | 0.2471 | 0.2473 | 0.2471 | 0.2466 | 0.2466 | 0.2466 | 0.2475 |
| settle.vin_low_v | 0.1238 | 0.1239 | 0.1239 | 0.1236 | 0.1236 | 0.1236 | 0.1239 |
| settle.vin_high_v | -0.1238 | -0.1239 | -0.1239 | -0.1236 | -0.1236 | -0.1236 | -0.1239 |
| settle.overshoot_pct | 1.841 | 1.503 | 1.79 | 2.307 | 2.622 | 2.912 | 0.9367 |
| loop_diff.beta | 0.3355 | 0.3353 | 0.3353 | 0.3358 | 0.3358 | 0.3358 | 0.3353 |
| loop_diff.crossover_mhz | 29.02 | 28.79 | 28.8 | 27.48 | 27.6 | 26.97 | 30.15 |
| loop_diff.gm_db | 22.18 | 23.73 | 23.57 | 20.12 | 19.83 | 20.14 | 22.9 |
| loop_test.beta | 0.5024 | 0.506 | 0.5151 | 0.5026 | 0.5031 | 0.5037 | 0.5022 |
| loop_test.crossover_mhz | 40.71 | 42.02 | 42.57 | 37.5 | 37.41 | 36.67 | 43.91 |
| loop_test.gm_db | 17.52 | 18.91 | 18.6 | 16.72 | 16.43 | 16.58 | 17.92 |
| loop_cm.crossover_mhz | 10.96 | 10.95 | 11.03 | 9.851 | 9.866 | 9.8 | 11.5 |
| loop_cm.gm_db | 24.22 | 26.5 | 27.35 | 22.16 | 22.27 | 21.3 | 26.81 |
| loop_cm.pm_deg_normal | 71.46 | 74.31 | 74.32 | 69.51 | 69.41 | 69.04 | 75.38 |
| loop_cm.conditional_normal | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_cm.crossover_mhz_normal | 11.31 | 11.3 | 11.36 | 10.22 | 10.24 | 10.19 | 11.83 |
| loop_cm.gm_db_normal | 26.35 | 28.36 | 29.21 | 24.05 | 24.12 | 23.33 | 27.99 |
| loop_cm.conditional_test | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_cm.crossover_mhz_test | 10.96 | 10.95 | 11.03 | 9.851 | 9.866 | 9.8 | 11.5 |
| loop_cm.gm_db_test | 24.22 | 26.5 | 27.35 | 22.16 | 22.27 | 21.3 | 26.81 |
| function.fundamental_vpp | 0.9982 | 0.999 | 0.9984 | 0.9963 | 0.9962 | 0.9962 | 0.9996 |
| function.cm_peak_high_mv | -0.1809 | 5.23 | 13.13 | -4.084 | 1.708 | 8.834 | -7.648 |
| function.cm_peak_low_mv | -0.1919 | 5.216 | 13.11 | -4.095 | 1.698 | 8.823 | -7.659 |
| startup.settle_us_normal | 1.012 | 1.031 | 1.037 | 1.013 | 1.012 | 1.013 | 1.012 |
| startup.settle_us_test | 1.012 | 1.007 | 1.039 | 1.013 | 1.013 | 1.013 | 1.012 |
| startup.settle_us_held_test | 0.04844 | 0.07467 | 0.07361 | 0.0495 | 0.0525 | 0.05612 | 0.05577 |
| startup.settle_us_held | 0.04557 | 0.07107 | 0.07098 | 0.05024 | 0.05223 | 0.05646 | 0.05466 |
| screen.end_slope_mv_per_us | 7.588e-06 | -2.037e-05 | 4.592e-06 | 2.063e-05 | 2.548e-05 | 3.666e-05 | -2.288e-06 |
| screen.end_slope_bound_mv_per_us | 16.81 | 16.82 | 16.82 | 16.79 | 16.79 | 16.79 | 16.82 |
| screen.pm_overshoot_deg | 58.76 | 64.15 | 62.87 | 55.81 | 54.81 | 54.91 | 64.12 |
| screen.pm_loop_deg | 57.47 | 62.54 | 61.28 | 54.78 | 53.86 | 53.95 | 62.36 |
| screen.overshoot_pct | 9.857 | 5.362 | 6.378 | 12.51 | 13.44 | 13.35 | 5.391 |
| screen.cpin_pf | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| screen.limit_deg | 53 | 53 | 53 | 53 | 53 | 53 | 53 |
| screen.decision | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| swing.swing_high_v@vcm_src_1.0 | 1.428 | 1.413 | 1.413 | 1.327 | 1.327 | 1.28 | 1.314 |
| swing.swing_low_v@vcm_src_1.0 | 1.428 | 1.414 | 1.414 | 1.326 | 1.326 | 1.279 | 1.314 |
| swing.gain@vcm_src_1.0 | 1.997 | 1.996 | 1.996 | 1.995 | 1.995 | 1.995 | 1.998 |
| swing.swing_high_v@vcm_src_1.1 | 1.527 | 1.15 | 1.15 | 1.268 | 1.268 | 1.222 | 1.392 |
| swing.swing_low_v@vcm_src_1.1 | 1.527 | 1.15 | 1.15 | 1.267 | 1.267 | 1.221 | 1.392 |
| swing.gain@vcm_src_1.1 | 1.997 | 1.995 | 1.995 | 1.994 | 1.994 | 1.995 | 1.997 |
| well.idd_normal_ua@vcm_src_1.0 | 670.5 | 664.6 | 664.6 | 675.8 | 675.8 | 668.7 | 673.9 |
| well.idd_test_mode_ua@vcm_src_1.0 | 665 | 660.1 | 660.1 | 669.4 | 669.4 | 662.8 | 668.9 |
| well.well_normal_p_mv@vcm_src_1.0 | 2.607e-06 | 2.323e-06 | 2.323e-06 | 0.001277 | 0.001277 | 0.001642 | 1.471e-06 |
| well.well_normal_n_mv@vcm_src_1.0 | 2.607e-06 | 2.323e-06 | 2.323e-06 | 0.001277 | 0.001277 | 0.001642 | 1.471e-06 |
| well.well_test_p_mv@vcm_src_1.0 | -1.769e-06 | -1.306e-05 | -1.306e-05 | -0.0003035 | -0.0003035 | -6.541e-05 | -7.012e-07 |
| well.well_test_n_mv@vcm_src_1.0 | -1.77e-06 | -1.306e-05 | -1.306e-05 | -0.0003035 | -0.0003035 | -6.541e-05 | -7.014e-07 |
| well.entry_p_s@vcm_src_1.0 | 2.044e-07 | 2.082e-07 | 2.082e-07 | 2.053e-07 | 2.053e-07 | 2.071e-07 | 2.031e-07 |
| well.entry_n_s@vcm_src_1.0 | 2.044e-07 | 2.082e-07 | 2.082e-07 | 2.053e-07 | 2.053e-07 | 2.071e-07 | 2.031e-07 |
| well.well_entry_ns@vcm_src_1.0 | 4.388 | 8.193 | 8.193 | 5.329 | 5.329 | 7.082 | 3.13 |
| well.idd_normal_ua@vcm_src_1.1 | 659.2 | 654.7 | 654.7 | 663 | 663 | 656 | 663.9 |
| well.idd_test_mode_ua@vcm_src_1.1 | 647 | 644.3 | 644.3 | 649.3 | 649.3 | 642.8 | 652.8 |
| well.well_normal_p_mv@vcm_src_1.1 | 2.67e-06 | 2.373e-06 | 2.373e-06 | 0.001277 | 0.001277 | 0.001642 | 1.512e-06 |
| well.well_normal_n_mv@vcm_src_1.1 | 2.67e-06 | 2.373e-06 | 2.373e-06 | 0.001277 | 0.001277 | 0.001642 | 1.512e-06 |
| well.well_test_p_mv@vcm_src_1.1 | -2.023e-06 | -1.602e-05 | -1.602e-05 | -0.0003026 | -0.0003026 | -4.533e-05 | -8.134e-07 |
| well.well_test_n_mv@vcm_src_1.1 | -2.024e-06 | -1.602e-05 | -1.602e-05 | -0.0003026 | -0.0003026 | -4.533e-05 | -8.137e-07 |
| well.entry_p_s@vcm_src_1.1 | 2.044e-07 | 2.084e-07 | 2.084e-07 | 2.054e-07 | 2.054e-07 | 2.072e-07 | 2.031e-07 |
| well.entry_n_s@vcm_src_1.1 | 2.044e-07 | 2.084e-07 | 2.084e-07 | 2.054e-07 | 2.054e-07 | 2.072e-07 | 2.031e-07 |
| well.well_entry_ns@vcm_src_1.1 | 4.412 | 8.383 | 8.383 | 5.38 | 5.38 | 7.169 | 3.142 |
| sample.cm_error_mv_800mv | -5.152 | 4.083 | 21.58 | -9.344 | -0.6496 | 9.763 | -24.21 |
| sample.cm_error_mv_400mv | 0.6674 | 5.289 | 11.81 | -3.01 | 2.233 | 8.742 | -5.374 |
| sample.cm_error_mv_200mv | 1.449 | 5.061 | 10.04 | -1.859 | 2.722 | 8.47 | -3.124 |
| sample.recovery_ns_800mv | 28.93 | 28.47 | 28.77 | 31.31 | 31.52 | 32.41 | 26.19 |
| sample.held_v_800mv | 0.7907 | 0.7913 | 0.7907 | 0.7892 | 0.789 | 0.7891 | 0.7919 |
| sample.recovery_ns_400mv | 26.63 | 25.54 | 26.39 | 29.33 | 29.54 | 30.47 | 17.42 |
| sample.held_v_400mv | 0.3954 | 0.3957 | 0.3954 | 0.3946 | 0.3945 | 0.3946 | 0.3959 |
| sample.recovery_ns_200mv | 26.05 | 24.48 | 25.6 | 28.85 | 29.05 | 30 | 17.03 |
| sample.held_v_200mv | 0.1977 | 0.1978 | 0.1977 | 0.1973 | 0.1973 | 0.1973 | 0.198 |
| sample.switch_recovery_ns | 1.561 | 1.839 | 1.844 | 2.567 | 2.568 | 2.711 | 0.9295 |
| sample.switch_recovery_ns_800mv | 1.561 | 1.839 | 1.844 | 2.567 | 2.568 | 2.711 | 0.9295 |
| sample.switch_recovery_ns_400mv | 1.506 | 1.775 | 1.777 | 2.531 | 2.53 | 2.665 | 0.8906 |
| sample.switch_recovery_ns_200mv | 1.519 | 1.748 | 1.752 | 2.534 | 2.534 | 2.641 | 0.8605 |
| hold_diff.beta | 0.3355 | 0.3353 | 0.3353 | 0.3358 | 0.3358 | 0.3358 | 0.3353 |
| hold_diff.conditional | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_diff.crossover_mhz | 29.48 | 29.13 | 29.2 | 28.09 | 28.25 | 27.62 | 30.44 |
| hold_diff.gm_db | 26.68 | 26.42 | 26.36 | 26.18 | 25.9 | 26.15 | 25.59 |
| hold_cm.conditional | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_cm.crossover_mhz | 11.02 | 10.99 | 11.07 | 9.915 | 9.935 | 9.867 | 11.55 |
| hold_cm.gm_db | 27.22 | 29.55 | 30.85 | 24.65 | 24.83 | 23.78 | 29.5 |
| hold_cm.pm_deg_normal | 74.37 | 76.75 | 76.82 | 72.62 | 72.59 | 72.27 | 77.86 |
| hold_cm.conditional_normal | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_cm.crossover_mhz_normal | 11.35 | 11.33 | 11.38 | 10.26 | 10.29 | 10.23 | 11.85 |
| hold_cm.gm_db_normal | 32.31 | 33.08 | 34.73 | 29.04 | 29.23 | 28.22 | 32.25 |
| hold_cm.pm_deg_test | 71.27 | 74.16 | 74.17 | 69.57 | 69.44 | 69.13 | 75.07 |
| hold_cm.conditional_test | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_cm.crossover_mhz_test | 11.02 | 10.99 | 11.07 | 9.915 | 9.935 | 9.867 | 11.55 |
| hold_cm.gm_db_test | 27.22 | 29.55 | 30.85 | 24.65 | 24.83 | 23.78 | 29.5 |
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

This run has the output trim at code 0 (each sink a fixed part and three units, `circuits/output_stage.spice`), the CMFB over the converter's full scale (each sense gate behind a divider of four, `circuits/cmfb.spice`) and the gain-switch wells switched with the mode (`circuits/test_mux.spice`). Every row holds at every crossing but `screen_pins`, which misses at both slow and cold crossings (3.93 deg at slow_cold_low_cm and 4.61 deg at slow_cold_high_cm against 3), as it does at the locked ss_cold corner, because the pin switch is in weak inversion there and the pin pole with 10 pF hides the overshoot (`signoff/pending`, `doc/failures.rst`). The trim's rows and the model rows come from command benches, which this script does not run. The thinnest figures of the rows that hold are the test-mode margin at fast_hot_high_cm (53.9 deg against 45, and 47.1 deg with 10 pF pins), the DC gain at fast_hot_high_cm (62.6 dB against 60), the noise at fast_hot_high_cm (412 uV against 450), the common mode at the full-scale peaks at fast_high_passives (-22.3 mV against 50) and the full-scale distortion at fast_hot_low_cm (-82.4 dB against -66). The converter's rows hold everywhere with room: the sampling recovery is 32.4 ns at worst (slow_low_passives, against 80), the hold-phase margins 74.0 and 69.1 deg at worst, and the well and test-mode supply rows stay far inside their bounds.

At the full-scale peaks (0.2 V per side at the input, `headroom`) every device keeps 78 mV or more above saturation, the CMFB sense device at slow_cold_high_cm being the least, and the output common mode stays within 23.3 mV of vocm. Before the CMFB was rebuilt the sense device went 155 mV into triode at the 1 V peak-to-peak peaks at slow_cold_high_cm and the common mode rose 113 mV there, which set the distortion at -66.2 dB (previous version of this record). Now the distortion at that crossing is -95.8 dB at 1 V and -86.1 dB at full scale.

The start-up takes 1.01 to 1.04 us in both modes at every crossing, against the 10 us row (the test-mode start-up at the slow and cold crossings took 1.54 to 1.56 us in the previous version of this record). The held starts take 75 ns or less.

### Earlier runs

- With the gain switches as first drawn (51/0.15, nf=6), loop_test gave no figure at slow_cold_high_cm, because its measured feedback factor was 0.5535, more than 10% from 1/2. At ss, -40 C and 1.62 V the NMOS half is in weak inversion and the DC current through Rt, which vcm_src = 1.1 V doubles, makes it follow its gate-source voltage. Both gain switches are now 153/0.15 with nf=18, and this run reads a feedback factor of 0.515 there and a margin of 61.3 deg.
- The wider gain switches cost distortion while their wells sat on the outputs (-88.8 dB at tt against -97.7 dB). With the wells now at vss in normal mode the distortion at tt is -99.4 dB.
