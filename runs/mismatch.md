# Mismatch spread at tt

The settling, loop, screening and start-up benches were run at tt with 8 seeded mismatch samples each, by

```
python3 scripts/mismatch.py
```

which runs, for each bench,

```
signoff sim signoff/driver.toml BENCH --corner tt --samples 8 -j 3 --out build/mismatch/BENCH
```

signoff notes for each bench which cells it simulated from SPICE, and a note that leaves the core out means that the core's extraction was simulated:

- Schematic of bias, feedback, test_mux: settle, loop_diff, loop_test, loop_cm, screen, startup

The nominal column is the run without mismatch. Sigma is the sample standard deviation over the 8 samples, as signoff prints it. The limit is that of the row that reads the figure, for comparison. Only the rows gain_mismatch, cm_error_mismatch, offset_mismatch hold their figures over samples.

| Figure | Nominal | Least | Greatest | Mean | Sigma | Limit |
|---|---|---|---|---|---|---|
| settle.cm_error_mv | 1.317 | -20.21 | 28.37 | 8.66 | 15.28 | -50 to 50 mV |
| settle.vout_low_v | -0.2471 | -0.2508 | -0.2407 | -0.246 | 0.003958 |  |
| settle.vout_high_v | 0.2471 | 0.2433 | 0.2541 | 0.2482 | 0.003939 |  |
| settle.vin_low_v | 0.1238 | 0.1238 | 0.1238 | 0.1238 | 1.377e-05 |  |
| settle.vin_high_v | -0.1238 | -0.1238 | -0.1237 | -0.1238 | 1.272e-05 |  |
| settle.offset_mv | 0 | -3.778 | 6.771 | 1.072 | 3.955 | -20 to 20 mV |
| settle.settle_ns | 28.44 | 28.1 | 29.21 | 28.7 | 0.3568 | at most 80 ns |
| settle.gain | 1.997 | 1.993 | 2.003 | 1.996 | 0.00321 | 1.98 to 2.02 V/V |
| settle.idd_ma | 0.6647 | 0.6474 | 0.6775 | 0.6615 | 0.01097 | at most 2 mA |
| settle.overshoot_pct | 1.72 | 1.6 | 1.877 | 1.723 | 0.09833 |  |
| loop_diff.beta | 0.3355 | 0.3348 | 0.336 | 0.3356 | 0.0003593 |  |
| loop_diff.pm_deg | 67.93 | 67.78 | 68.12 | 67.97 | 0.1163 | at least 55 deg |
| loop_diff.conditional | 0 | 0 | 0 | 0 | 0 | at most 0 crossings |
| loop_diff.crossover_mhz | 29.09 | 28.4 | 29.56 | 28.92 | 0.3654 |  |
| loop_diff.gm_db | 22.24 | 22.18 | 22.31 | 22.24 | 0.04043 |  |
| loop_test.beta | 0.5024 | 0.5018 | 0.5027 | 0.5024 | 0.0002656 |  |
| loop_test.pm_deg | 57.72 | 57.54 | 57.95 | 57.77 | 0.1278 | at least 45 deg |
| loop_test.conditional | 0 | 0 | 0 | 0 | 0 | at most 0 crossings |
| loop_test.crossover_mhz | 40.85 | 39.85 | 41.56 | 40.62 | 0.5535 |  |
| loop_test.gm_db | 17.54 | 17.47 | 17.6 | 17.55 | 0.04039 |  |
| loop_cm.pm_deg | 68.35 | 67.65 | 69.59 | 68.73 | 0.5316 | at least 45 deg |
| loop_cm.conditional | 0 | 0 | 0 | 0 | 0 | at most 0 crossings |
| loop_cm.crossover_mhz | 10.99 | 10.66 | 11.12 | 10.83 | 0.1708 |  |
| loop_cm.gm_db | 23.73 | 23.13 | 24.56 | 23.9 | 0.4169 |  |
| loop_cm.pm_deg_normal | 71.3 | 70.66 | 72.43 | 71.63 | 0.4849 |  |
| loop_cm.conditional_normal | 0 | 0 | 0 | 0 | 0 |  |
| loop_cm.crossover_mhz_normal | 11.34 | 10.99 | 11.5 | 11.18 | 0.1832 |  |
| loop_cm.gm_db_normal | 25.69 | 25.07 | 26.53 | 25.87 | 0.4303 |  |
| loop_cm.pm_deg_test | 68.35 | 67.65 | 69.59 | 68.73 | 0.5316 | at least 45 deg |
| loop_cm.conditional_test | 0 | 0 | 0 | 0 | 0 |  |
| loop_cm.crossover_mhz_test | 10.99 | 10.66 | 11.12 | 10.83 | 0.1708 |  |
| loop_cm.gm_db_test | 23.73 | 23.13 | 24.56 | 23.9 | 0.4169 |  |
| screen.step_error_pct | -0.1445 | -0.2373 | 0.09973 | -0.1402 | 0.1048 | -5 to 5 % |
| screen.end_slope_mv_per_us | 7.169e-07 | -0.0001913 | 0.0001879 | 4.438e-06 | 0.0001064 |  |
| screen.end_slope_bound_mv_per_us | 17.93 | 17.93 | 17.93 | 17.93 | 0.0001923 |  |
| screen.pm_overshoot_deg | 59.04 | 58.73 | 59.36 | 59.07 | 0.1868 |  |
| screen.pm_loop_deg | 57.72 | 57.54 | 57.96 | 57.76 | 0.1307 |  |
| screen.overshoot_pct | 9.609 | 9.326 | 9.88 | 9.579 | 0.1637 |  |
| screen.pm_error_deg | 1.321 | 1.194 | 1.44 | 1.314 | 0.09532 | at most 3 deg (stretch) |
| startup.settle_us | 1.012 | 1.011 | 1.013 | 1.012 | 0.0005242 | at most 10 us |
| startup.settle_us_normal | 1.012 | 1.011 | 1.013 | 1.012 | 0.0005433 |  |
| startup.settle_us_test | 1.012 | 1.011 | 1.013 | 1.012 | 0.0005242 |  |
| startup.settle_us_held_test | 0.04891 | 0.03961 | 0.0678 | 0.04854 | 0.008588 |  |
| startup.settle_us_held | 0.046 | 0.03823 | 0.06585 | 0.04629 | 0.008549 |  |

## Runs without a figure

Every run and every sample gave its figures.

## Findings

Mismatch moves none of the loop, screening or start-up figures by more than a fraction of their margin. Over the eight samples the margins stay within 1.3 deg of nominal (the common-mode margin spreads most, 67.7 to 69.6 deg), the gain stays within 1.993 to 2.003, and start-up does not move. The settling time spreads from 28.1 to 29.2 ns.

The screen is not blurred by mismatch. The overshoot of the 150 mV step spreads from 9.33% to 9.88%, but the margin read from it follows each sample's own loop margin, and their difference (pm_error_deg) has a sigma of 0.10 deg. The step at the pins stays within -0.24% to +0.10% of its expected size. A die's overshoot therefore reads its own margin, and the screen needs no row over samples. In the first run of this record two samples of the screen gave no figure, because the loop run's operating point failed to converge and ngspice's transient fallback took the step's first level for it (`doc/failures.rst`). The screen deck's sources now start at the balanced point, and every sample gave its figures.

Two figures matter to the converter, and the settling deck prints both from its idle outputs:
- The output common mode sits 1.3 mV above vocm at tt with no mismatch, and the samples spread it from -20.2 to +28.4 mV (sigma 15.3 mV, mean 8.7 mV). The CMFB senses each output through a divider of four, so every current error of its loop reaches the outputs four times larger. Runs with one group's mismatch switched off put most of it on the CMFB diode against the first-stage loads (`doc/failures.rst`). The 8 samples stay inside the 50 mV of `cm_error_mismatch`, but the sample mean plus three sigma reaches 55 mV, beyond the 50 mV within which every AC bench accepts its operating point. Eight samples are an early indication only. A larger sample run and the remedy that the runs point to (the diode and the loads at a longer channel together) are open.
- The differential output offset spreads from -3.8 to +6.8 mV (sigma 4.0 mV) and is exactly zero without mismatch. Nothing is trimmed, so the converter sees it whole.
