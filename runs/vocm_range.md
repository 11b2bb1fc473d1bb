# Rows over the vocm level

Written by `python3 scripts/vocm_range.py` (`make vocm-range`), which runs, for each bench, corner and level of the fixture's `vocm_dc`,

```
signoff sim signoff/driver.toml BENCH --corner CORNER --samples 0 -j 1 --at vocm_dc=LEVEL --out build/vocm_range/CORNER/BENCH_LEVEL
```

for the benches settle, loop_diff, loop_test, loop_cm, swing, function (the distortion run at `--at vout_pp=1.6`), and reads signoff's own status of each row from the table that the run leaves. The rows are the datasheet's closed-loop, stability and full-scale rows without mismatch. Every AC and swing bench refuses its operating point when an output sits more than 50 mV from vocm, so such a level gives no figure there. CI does not run this record.

## Range at each corner

| Corner | vocm_dc over which every row is met (V) | Rows missed or without a figure outside it |
|---|---|---|
| tt | 0.7 to 0.95 | 1 V: swing_full_scale; 1.05 V: swing_full_scale; 1.1 V: swing_full_scale |
| ss_hot | 0.7 to 1.05 | 1.1 V: thd_full_scale |
| ss_cold | 0.8 to 1 | 0.7 V: cm_error, pm_diff, stable_diff, pm_test, stable_test, pm_cm, stable_cm, pm_cm_test, swing_full_scale, cm_peak; 0.75 V: cm_peak; 1.05 V: pm_test, stable_test, swing_full_scale, thd_full_scale; 1.1 V: swing_full_scale, cm_peak, thd_full_scale |
| ff_cold | 0.7 to 1.1 |  |

Every row is met at the four corners for vocm_dc from 0.8 to 0.95 V.

## Rows at each level

### tt

| Row | 0.7 V | 0.75 V | 0.8 V | 0.85 V | 0.9 V | 0.95 V | 1 V | 1.05 V | 1.1 V |
|---|---|---|---|---|---|---|---|---|---|
| settling | 28.591 | 28.555 | 28.514 | 28.474 | 28.438 | 28.403 | 28.371 | 28.341 | 28.314 |
| gain | 1.9966 | 1.9966 | 1.9966 | 1.9966 | 1.9966 | 1.9966 | 1.9966 | 1.9966 | 1.9965 |
| cm_error | 28.794 | 13.427 | 7.0961 | 3.6418 | 1.3173 | -0.4624 | -1.9393 | -3.2313 | -4.4046 |
| pm_diff | 67.297 | 67.426 | 67.59 | 67.761 | 67.934 | 68.104 | 68.27 | 68.433 | 68.592 |
| stable_diff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_test | 56.315 | 56.586 | 56.938 | 57.319 | 57.716 | 58.128 | 58.561 | 59.033 | 59.584 |
| stable_test | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm | 67.377 | 68.09 | 68.243 | 68.298 | 68.348 | 68.405 | 68.468 | 68.533 | 68.591 |
| stable_cm | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm_test | 67.377 | 68.09 | 68.243 | 68.298 | 68.348 | 68.405 | 68.468 | 68.533 | 68.591 |
| swing_full_scale | 2.5755 | 2.6226 | 2.6984 | 2.778 | 2.8564 | 2.9336 | **no figure** | **no figure** | **no figure** |
| cm_peak | 38.963 | 19.862 | 10.487 | -7.7623 | -11.467 | -14.505 | -17.162 | -19.573 | -21.803 |
| thd_full_scale | -89.031 | -87.898 | -87.468 | -87.153 | -86.786 | -86.333 | -85.776 | -85.082 | -84.172 |

### ss_hot

| Row | 0.7 V | 0.75 V | 0.8 V | 0.85 V | 0.9 V | 0.95 V | 1 V | 1.05 V | 1.1 V |
|---|---|---|---|---|---|---|---|---|---|
| settling | 37.289 | 37.215 | 37.133 | 37.051 | 36.97 | 36.892 | 36.817 | 36.747 | 36.685 |
| gain | 1.9957 | 1.9957 | 1.9957 | 1.9956 | 1.9956 | 1.9955 | 1.9954 | 1.9952 | 1.995 |
| cm_error | 29.424 | 18.492 | 13.052 | 9.6997 | 7.3026 | 5.4193 | 3.8495 | 2.4952 | 1.3267 |
| pm_diff | 69.806 | 69.93 | 70.07 | 70.215 | 70.36 | 70.505 | 70.645 | 70.784 | 70.924 |
| stable_diff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_test | 60.168 | 60.462 | 60.811 | 61.188 | 61.589 | 62.022 | 62.493 | 63.019 | 63.548 |
| stable_test | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm | 71.937 | 72.322 | 72.426 | 72.474 | 72.512 | 72.547 | 72.558 | 72.499 | 72.245 |
| stable_cm | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm_test | 71.937 | 72.322 | 72.426 | 72.474 | 72.512 | 72.547 | 72.558 | 72.499 | 72.245 |
| swing_full_scale | 2.5548 | 2.6783 | 2.7847 | 2.6627 | 2.4837 | 2.2869 | 2.0808 | 1.8679 | 1.6473 |
| cm_peak | 34.134 | 21.53 | 14.75 | 10.273 | 6.8906 | -4.7454 | -6.6532 | -8.3724 | -10.224 |
| thd_full_scale | -84.963 | -85.572 | -85.831 | -85.436 | -84.253 | -82.067 | -78.071 | -70.716 | **missed -59.701** |

### ss_cold

| Row | 0.7 V | 0.75 V | 0.8 V | 0.85 V | 0.9 V | 0.95 V | 1 V | 1.05 V | 1.1 V |
|---|---|---|---|---|---|---|---|---|---|
| settling | 30.162 | 30.154 | 30.099 | 30.042 | 29.996 | 29.965 | 29.955 | 29.977 | 30.037 |
| gain | 1.9967 | 1.9967 | 1.9966 | 1.9965 | 1.9963 | 1.9961 | 1.9958 | 1.9954 | 1.9948 |
| cm_error | **missed 74.813** | 28.884 | 13.708 | 8.0465 | 5.1124 | 3.2112 | 1.917 | 1.8236 | 5.1246 |
| pm_diff | **no figure** | 69.933 | 70.004 | 70.094 | 70.186 | 70.265 | 70.331 | 70.377 | 70.395 |
| stable_diff | **no figure** | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_test | **no figure** | 62 | 62.193 | 62.456 | 62.727 | 62.994 | 64.58 | **no figure** | 64.293 |
| stable_test | **no figure** | 0 | 0 | 0 | 0 | 0 | 0 | **no figure** | 0 |
| pm_cm | **no figure** | 70.941 | 71.632 | 71.744 | 71.731 | 71.564 | 70.951 | 69.553 | 74.535 |
| stable_cm | **no figure** | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm_test | **no figure** | 70.941 | 71.632 | 71.744 | 71.731 | 71.564 | 70.951 | 69.553 | 74.535 |
| swing_full_scale | **no figure** | 2.471 | 2.4556 | 2.3964 | 2.2998 | 2.1438 | 1.8779 | **missed 1.4143** | **missed 0.81396** |
| cm_peak | **missed 110.39** | **missed 58.237** | 36.567 | 26.07 | 19.496 | 15.393 | 16.959 | 37.166 | **missed 58.593** |
| thd_full_scale | -78.812 | -81.427 | -84.121 | -85.773 | -86.08 | -84.122 | -78.054 | **missed -65.243** | **missed -44.595** |

### ff_cold

| Row | 0.7 V | 0.75 V | 0.8 V | 0.85 V | 0.9 V | 0.95 V | 1 V | 1.05 V | 1.1 V |
|---|---|---|---|---|---|---|---|---|---|
| settling | 27.093 | 26.559 | 22.434 | 22.387 | 22.345 | 22.307 | 22.273 | 22.242 | 22.213 |
| gain | 1.997 | 1.997 | 1.997 | 1.997 | 1.997 | 1.9971 | 1.9971 | 1.9971 | 1.9971 |
| cm_error | 31.031 | 10.544 | 3.3088 | -0.24888 | -2.5315 | -4.2501 | -5.6737 | -6.9251 | -8.0683 |
| pm_diff | 65.156 | 65.272 | 65.445 | 65.63 | 65.817 | 66.001 | 66.181 | 66.354 | 66.521 |
| stable_diff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_test | 53.152 | 53.374 | 53.717 | 54.094 | 54.479 | 54.864 | 55.25 | 55.639 | 56.033 |
| stable_test | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm | 62.993 | 64.12 | 64.345 | 64.418 | 64.482 | 64.548 | 64.614 | 64.682 | 64.753 |
| stable_cm | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm_test | 62.993 | 64.12 | 64.345 | 64.418 | 64.482 | 64.548 | 64.614 | 64.682 | 64.753 |
| swing_full_scale | 2.5122 | 2.4823 | 2.5158 | 2.5709 | 2.6363 | 2.7076 | 2.7828 | 2.8609 | 2.9412 |
| cm_peak | 49.629 | 22.081 | 9.2175 | -14.734 | -19.883 | -24.133 | -27.877 | -31.305 | -34.518 |
| thd_full_scale | -91.853 | -88.428 | -87.003 | -86.243 | -85.704 | -85.251 | -84.833 | -84.428 | -84.025 |
