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
| settle.cm_error_mv | 17.41 | 7.569 | 19.59 | 12.17 | 3.517 | -50 to 50 mV |
| settle.vout_low | -0.2471 | -0.254 | -0.2424 | -0.2476 | 0.003767 |  |
| settle.vout_high | 0.2471 | 0.2414 | 0.2518 | 0.2465 | 0.003272 |  |
| settle.vin_low | 0.1238 | 0.1237 | 0.1238 | 0.1238 | 1.198e-05 |  |
| settle.vin_high | -0.1238 | -0.1238 | -0.1237 | -0.1238 | 1.257e-05 |  |
| settle.offset_mv | 0 | -6.311 | 4.69 | -0.6 | 3.526 | -20 to 20 mV |
| settle.settle_ns | 20.63 | 20.36 | 25.41 | 23.03 | 2.401 | at most 80 ns |
| settle.gain | 1.997 | 1.99 | 2.001 | 1.996 | 0.003522 | 1.98 to 2.02 V/V |
| settle.idd_ma | 0.667 | 0.6501 | 0.6788 | 0.6618 | 0.01142 | at most 2 mA |
| settle.overshoot_pct | 0.08841 | 0.07728 | 0.1081 | 0.09588 | 0.01134 |  |
| loop_diff.beta | 0.3355 | 0.335 | 0.3363 | 0.3356 | 0.0003941 |  |
| loop_diff.pm_deg | 72.93 | 72.76 | 73.01 | 72.88 | 0.1019 | at least 55 deg |
| loop_diff.conditional | 0 | 0 | 0 | 0 | 0 | at most 0 crossings |
| loop_diff.crossover_mhz | 29.78 | 29.15 | 30.25 | 29.66 | 0.4017 |  |
| loop_test.beta | 0.5024 | 0.5022 | 0.5031 | 0.5025 | 0.000309 |  |
| loop_test.pm_deg | 59.61 | 59.37 | 59.71 | 59.54 | 0.1494 | at least 45 deg |
| loop_test.conditional | 0 | 0 | 0 | 0 | 0 | at most 0 crossings |
| loop_test.crossover_mhz | 41.56 | 40.67 | 42.22 | 41.37 | 0.5717 |  |
| loop_cm.pm_deg | 78.63 | 78.08 | 78.91 | 78.46 | 0.2705 | at least 45 deg |
| loop_cm.conditional | 0 | 0 | 0 | 0 | 0 | at most 0 crossings |
| loop_cm.crossover_mhz | 18.72 | 18.63 | 18.97 | 18.8 | 0.09715 |  |
| loop_cm.pm_deg_normal | 81.94 | 81.48 | 82.19 | 81.81 | 0.2374 |  |
| loop_cm.conditional_normal | 0 | 0 | 0 | 0 | 0 |  |
| loop_cm.crossover_mhz_normal | 19.39 | 19.31 | 19.65 | 19.48 | 0.1006 |  |
| loop_cm.pm_deg_test | 78.63 | 78.08 | 78.91 | 78.46 | 0.2705 | at least 45 deg |
| loop_cm.conditional_test | 0 | 0 | 0 | 0 | 0 |  |
| loop_cm.crossover_mhz_test | 18.72 | 18.63 | 18.97 | 18.8 | 0.09715 |  |
| screen.pm_overshoot_deg | 60.91 | 60.63 | 61.02 | 60.83 | 0.167 |  |
| screen.pm_loop_deg | 59.61 | 59.37 | 59.71 | 59.54 | 0.1494 |  |
| screen.overshoot_pct | 8.001 | 7.901 | 8.231 | 8.066 | 0.1413 |  |
| screen.pm_error_deg | 1.298 | 1.26 | 1.318 | 1.291 | 0.01917 | at most 3 deg (stretch) |
| startup.settle_us | 1.007 | 1.007 | 1.007 | 1.007 | 6.908e-05 | at most 10 us |
| startup.settle_us_normal | 1.007 | 1.007 | 1.007 | 1.007 | 7.211e-05 |  |
| startup.settle_us_test | 1.007 | 1.007 | 1.007 | 1.007 | 6.908e-05 |  |
| startup.settle_us_held_test | 0.0647 | 0.06138 | 0.06529 | 0.06272 | 0.001311 |  |
| startup.settle_us_held | 0.06526 | 0.0622 | 0.06599 | 0.06349 | 0.001271 |  |

## Runs without a figure

Every run and every sample gave its figures.

## Findings

Mismatch moves none of the loop, screening or start-up figures by more than a fraction of their margin. Over the eight samples the margins stay within 0.4 deg of nominal, the gain stays within 1.990 to 2.001, and start-up does not move. The settling time spreads from 20.4 to 25.4 ns because the step overshoots by 0.08% to 0.11%, which straddles the 0.1% band, so the last entry into the band jumps by one ring in some samples. That is far from the 80 ns limit.

The screen is not blurred by mismatch. The overshoot spreads from 7.90% to 8.23%, but the margin read from it follows each sample's own loop margin, and their difference (pm_error_deg) has a sigma of 0.02 deg. A die's overshoot therefore reads its own margin, and the screen needs no row over samples.

Two figures do matter to the converter, and the settling deck now prints both from its idle outputs:
- The output common mode sits above vocm by 17.4 mV at tt with no mismatch, and the samples spread it from 7.6 to 19.6 mV (sigma 3.5 mV). We take the nominal part to come from the sense pairs of the CMFB, whose sense device has its drain on the cmfb node while its reference device has its drain at vdd, but no run has isolated it. The crossings raise it to 30.4 mV at slow_cold_high_cm, and three sigma of mismatch on top of that reaches about 41 mV, inside the 50 mV window in which every AC bench accepts its operating point.
- The differential output offset spreads from -6.3 to +4.7 mV (sigma 3.5 mV) and is exactly zero without mismatch. Nothing is trimmed, so the converter sees it whole.

The sample mean of the common-mode error (12.2 mV) sits 5 mV below the nominal run, further than its sigma over eight samples allows, so the mismatch draws are not centred on the nominal models for this figure. The rows over samples should be read against every sample, as they are, and not against the nominal run.
