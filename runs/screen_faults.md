# Screen against defective dies

Written by `scripts/screen_faults.py` (`make screen-faults`) against the limit table `runs/screen_limits.toml`, whose pin-path limit is 350 Ohm. Each case is its patch applied to its own copy of the tracked tree, with the core redrawn by `layout/core.py` in the copy and every driver bench on the extracted core. In each copy and at each corner the script ran, one after another and each with 4 ngspice runs at most, these commands (shown for tt; each other corner names its own temperature, source common mode and, for its own run, its own supply),

```
signoff sim signoff/driver.toml loop_test --corner tt --samples 0 -j 4 --out build/runs/tt_own --at cpin=1p --at temp=27 --at vcm_src=1.05 --at vdd=1.8
signoff sim signoff/driver.toml loop_test --corner tt --samples 0 -j 4 --out build/runs/tt_loop --at temp=27 --at vcm_src=1.05 --at vdd=1.8 --at cpin=1p,10p,20p
signoff sim signoff/driver.toml pin_path --corner tt --samples 0 -j 4 --out build/runs/tt_pins --at temp=27 --at vcm_src=1.05 --at vdd=1.8
signoff sim signoff/driver.toml screen --corner tt --samples 0 -j 4 --out build/runs/tt_screen --at temp=27 --at vcm_src=1.05 --at vdd=1.8 --at cpin=1p,10p,20p
```

The test-mode margin and the screen are taken at the tester's condition, 1.8 V at the corner's process and temperature, with 1, 10 and 20 pF and 1 MOhm on each test pin, and the pin path by `pin_path` at 1.8 V. A die counts as good at a corner when its case leaves both pin paths intact and its test-mode margin with 1 pF pins at the corner's own condition is at least 45 deg (`loop_test`), and not good where the loop post of `loop_test` refuses its loop there (no loop gain, or a feedback factor more than 10% off one half). The decision is `decide` of `firmloop/reading.py` on the screen record, with the worse pin's path against the table, and the screen post (without the pin path) is checked to agree with it. A wrong decision is listed as a miss.

| Case | Defect | Part | Sides | Patch |
|---|---|---|---|---|
| good | no defect |  |  |  |
| pin_gate | p pin's NMOS switch gated by test_b (planted fault) | pin path | one | `tests/faults/pin_gate.patch` |
| cc_to_vdd | compensation returned to vdd (planted fault) | loop | both | `tests/faults/cc_to_vdd.patch` |
| cc_half_area | half the Miller capacitance (planted fault) | loop | both | `tests/faults/cc_half_area.patch` |
| pair_gates_crossed | input pair gate straps crossed in one row (planted fault) | loop | both | `tests/faults/pair_gates_crossed.patch` |
| pin_n_gate | n pin's NMOS switch gated by test_b | pin path | one | `tests/defects/pin_n_gate.patch` |
| pin_gates_both | both pin NMOS switches gated by test_b | pin path | both | `tests/defects/pin_gates_both.patch` |
| isolate_p_narrow | p isolation resistor at 2.85 um wide | pin path | one | `tests/defects/isolate_p_narrow.patch` |
| isolate_both_narrow | both isolation resistors at 2.85 um wide | pin path | both | `tests/defects/isolate_both_narrow.patch` |
| gain_p_gate | p gain-switch NMOS gated by test_b | loop | one | `tests/defects/gain_p_gate.patch` |
| sink_weak | output sinks of 6 um fingers instead of 10 um | loop | both | `tests/defects/sink_weak.patch` |
| rz_shorted | Rz shorted by a met1 strap | loop | both | `tests/defects/rz_shorted.patch` |

## Decisions

A die of a pin-path case is a bad die whatever its loop, because its test path is broken and its reading cannot show the loop. The column of pin paths over the limit counts the good dies that the pin-path check alone failed.

| Case | Readings | Right | Passes a bad die | Fails a good die | Of these, pin path over the limit | Unknown |
|---|---|---|---|---|---|---|
| good | 12 | 4 | 0 | 8 | 0 | 0 |
| pin_gate | 12 | 12 | 0 | 0 | 0 | 0 |
| cc_to_vdd | 12 | 12 | 0 | 0 | 0 | 0 |
| cc_half_area | 12 | 12 | 0 | 0 | 0 | 0 |
| pair_gates_crossed | 12 | 12 | 0 | 0 | 0 | 0 |
| pin_n_gate | 12 | 12 | 0 | 0 | 0 | 0 |
| pin_gates_both | 12 | 12 | 0 | 0 | 0 | 0 |
| isolate_p_narrow | 12 | 12 | 0 | 0 | 0 | 0 |
| isolate_both_narrow | 12 | 12 | 0 | 0 | 0 | 0 |
| gain_p_gate | 12 | 9 | 0 | 3 | 0 | 0 |
| sink_weak | 12 | 3 | 0 | 9 | 0 | 0 |
| rz_shorted | 12 | 6 | 0 | 6 | 0 | 0 |

Of 144 readings, 118 are decided rightly, 26 are misses and 0 could not be judged.

Misses:

- good at tt with 10 pF: fails a good die (the mapped margin of 51.84 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- good at tt with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- good at ss_hot with 10 pF: fails a good die (the mapped margin of 53.57 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- good at ss_hot with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- good at ss_cold with 10 pF: fails a good die (the mapped margin of 56.75 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- good at ss_cold with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- good at ff_cold with 10 pF: fails a good die (the mapped margin of 50.41 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- good at ff_cold with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- gain_p_gate at ss_hot with 1 pF: fails a good die (reading refused: the pin step of 161 mV is +8.2% off the expected 148.8 mV, beyond 5%. The die fails.)
- gain_p_gate at ss_hot with 10 pF: fails a good die (reading refused: the pin step of 161 mV is +8.2% off the expected 148.8 mV, beyond 5%. The die fails.)
- gain_p_gate at ss_hot with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- sink_weak at tt with 1 pF: fails a good die (the mapped margin of 46.63 deg is under the 53 deg limit at 1 to 2 pF. The die fails.)
- sink_weak at tt with 10 pF: fails a good die (the mapped margin of 42.92 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- sink_weak at tt with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- sink_weak at ss_hot with 1 pF: fails a good die (the mapped margin of 49.89 deg is under the 53 deg limit at 1 to 2 pF. The die fails.)
- sink_weak at ss_hot with 10 pF: fails a good die (the mapped margin of 44.36 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- sink_weak at ss_hot with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- sink_weak at ss_cold with 1 pF: fails a good die (the mapped margin of 51.93 deg is under the 53 deg limit at 1 to 2 pF. The die fails.)
- sink_weak at ss_cold with 10 pF: fails a good die (the mapped margin of 47.53 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- sink_weak at ss_cold with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- rz_shorted at ss_hot with 1 pF: fails a good die (the mapped margin of 47.25 deg is under the 53 deg limit at 1 to 2 pF. The die fails.)
- rz_shorted at ss_hot with 10 pF: fails a good die (the mapped margin of 45.25 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- rz_shorted at ss_hot with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- rz_shorted at ss_cold with 1 pF: fails a good die (the mapped margin of 46.02 deg is under the 53 deg limit at 1 to 2 pF. The die fails.)
- rz_shorted at ss_cold with 10 pF: fails a good die (the mapped margin of 47.21 deg is under the 64.5 deg limit at 5 to 10 pF. The die fails.)
- rz_shorted at ss_cold with 20 pF: fails a good die (no readable overshoot reaches the 87.2 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)

## Readings

| Case | Corner | Pins (pF) | Margin at 1.8 V (deg) | Own margin, 1 pF (deg) | Good | Pin path p / n (Ohm) | Step error (%) | Overshoot (%) | Mapped (deg) | Limit (deg) | Basis | Decision | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| good | tt | 1 | 57.5 | 57.5 | yes | 235 / 235 | -0.14 | 9.857 | 58.8 | 53 | mapped | pass | right |
| good | tt | 10 | 49.9 | 57.5 | yes | 235 / 235 | -0.15 | 16.287 | 51.8 | 64.5 | mapped | fail | miss: fails a good die |
| good | tt | 20 | 52.8 | 57.5 | yes | 235 / 235 | -0.11 | 13.091 | 55.2 | 87.2 | closed | fail | miss: fails a good die |
| good | ss_hot | 1 | 61.0 | 61.3 | yes | 283 / 283 | -0.17 | 6.750 | 62.4 | 53 | mapped | pass | right |
| good | ss_hot | 10 | 52.1 | 61.3 | yes | 283 / 283 | -0.17 | 14.623 | 53.6 | 64.5 | mapped | fail | miss: fails a good die |
| good | ss_hot | 20 | 54.1 | 61.3 | yes | 283 / 283 | -0.20 | 12.495 | 55.8 | 87.2 | closed | fail | miss: fails a good die |
| good | ss_cold | 1 | 62.3 | 62.5 | yes | 254 / 254 | -0.09 | 5.427 | 64.1 | 53 | mapped | pass | right |
| good | ss_cold | 10 | 55.0 | 62.5 | yes | 254 / 254 | -0.09 | 11.650 | 56.8 | 64.5 | mapped | fail | miss: fails a good die |
| good | ss_cold | 20 | 58.1 | 62.5 | yes | 254 / 254 | -0.08 | 8.632 | 60.2 | 87.2 | closed | fail | miss: fails a good die |
| good | ff_cold | 1 | 54.4 | 54.3 | yes | 196 / 196 | -0.14 | 12.637 | 55.7 | 53 | mapped | pass | right |
| good | ff_cold | 10 | 48.0 | 54.3 | yes | 196 / 196 | -0.14 | 17.703 | 50.4 | 64.5 | mapped | fail | miss: fails a good die |
| good | ff_cold | 20 | 51.7 | 54.3 | yes | 196 / 196 | -0.15 | 13.671 | 54.6 | 87.2 | closed | fail | miss: fails a good die |
| pin_gate | tt | 1 | 61.6 | 61.6 | no | 3225 / 235 | 2.80 | 0.007 |  | 53 | refused | fail | right |
| pin_gate | tt | 10 | 61.9 | 61.6 | no | 3225 / 235 | -7.43 | 0.000 |  | 64.5 | refused | fail | right |
| pin_gate | tt | 20 | 66.5 | 61.6 | no | 3225 / 235 | -16.73 | 0.000 |  | 87.2 | refused | fail | right |
| pin_gate | ss_hot | 1 | 63.3 | 63.3 | no | 1653 / 283 | 0.32 | 3.494 |  | 53 | refused | fail | right |
| pin_gate | ss_hot | 10 | 62.5 | 63.3 | no | 1653 / 283 | -0.74 | 0.046 |  | 64.5 | refused | fail | right |
| pin_gate | ss_hot | 20 | 66.9 | 63.3 | no | 1653 / 283 | -4.66 | 0.000 |  | 87.2 | refused | fail | right |
| pin_gate | ss_cold | 1 | 65.9 | 65.7 | no | 34239 / 254 | -9.13 | 0.000 |  | 53 | refused | fail | right |
| pin_gate | ss_cold | 10 | 65.4 | 65.7 | no | 34239 / 254 | -43.42 | 0.000 |  | 64.5 | refused | fail | right |
| pin_gate | ss_cold | 20 | 69.4 | 65.7 | no | 34239 / 254 | -46.69 | 5.928 |  | 87.2 | refused | fail | right |
| pin_gate | ff_cold | 1 | 58.6 | 58.5 | no | 6937 / 196 | 7.71 | 0.000 |  | 53 | refused | fail | right |
| pin_gate | ff_cold | 10 | 60.0 | 58.5 | no | 6937 / 196 | -29.11 | 0.000 |  | 64.5 | refused | fail | right |
| pin_gate | ff_cold | 20 | 64.6 | 58.5 | no | 6937 / 196 | -38.58 | 0.000 |  | 87.2 | refused | fail | right |
| cc_to_vdd | tt | 1 | -17.6 | -17.6 | no | 235 / 235 | 2.27 | 304.294 |  | 53 | refused | fail | right |
| cc_to_vdd | tt | 10 | 10.8 | -17.6 | no | 235 / 235 | -3.47 | 75.183 |  | 64.5 | refused | fail | right |
| cc_to_vdd | tt | 20 | 24.9 | -17.6 | no | 235 / 235 | -0.18 | 6.132 | 63.2 | 87.2 | closed | fail | right |
| cc_to_vdd | ss_hot | 1 | -16.4 | -15.4 | no | 283 / 283 | -35.98 | 580.025 |  | 53 | refused | fail | right |
| cc_to_vdd | ss_hot | 10 | 11.4 | -15.4 | no | 283 / 283 | -0.84 | 55.372 |  | 64.5 | refused | fail | right |
| cc_to_vdd | ss_hot | 20 | 25.3 | -15.4 | no | 283 / 283 | -0.19 | 6.787 | 62.4 | 87.2 | closed | fail | right |
| cc_to_vdd | ss_cold | 1 | -22.3 | -19.6 | no | 254 / 254 | -45.72 | 688.274 |  | 53 | refused | fail | right |
| cc_to_vdd | ss_cold | 10 | 7.3 | -19.6 | no | 254 / 254 | -11.30 | 80.850 |  | 64.5 | refused | fail | right |
| cc_to_vdd | ss_cold | 20 | 18.7 | -19.6 | no | 254 / 254 | -0.08 | 3.959 | 66.0 | 87.2 | closed | fail | right |
| cc_to_vdd | ff_cold | 1 | -18.5 | -18.9 | no | 196 / 196 | 14.08 | 341.163 |  | 53 | refused | fail | right |
| cc_to_vdd | ff_cold | 10 | 10.3 | -18.9 | no | 196 / 196 | -5.78 | 113.698 |  | 64.5 | refused | fail | right |
| cc_to_vdd | ff_cold | 20 | 24.9 | -18.9 | no | 196 / 196 | 0.01 | 3.984 | 66.0 | 87.2 | closed | fail | right |
| cc_half_area | tt | 1 | 31.2 | 31.2 | no | 235 / 235 | -0.14 | 38.587 | 32.2 | 53 | mapped | fail | right |
| cc_half_area | tt | 10 | 36.7 | 31.2 | no | 235 / 235 | -0.15 | 26.477 | 42.1 | 64.5 | mapped | fail | right |
| cc_half_area | tt | 20 | 45.6 | 31.2 | no | 235 / 235 | -0.14 | 14.355 | 53.8 | 87.2 | closed | fail | right |
| cc_half_area | ss_hot | 1 | 35.5 | 36.1 | no | 283 / 283 | -0.17 | 33.715 | 36.0 | 53 | mapped | fail | right |
| cc_half_area | ss_hot | 10 | 38.8 | 36.1 | no | 283 / 283 | -0.15 | 24.932 | 43.5 | 64.5 | mapped | fail | right |
| cc_half_area | ss_hot | 20 | 46.8 | 36.1 | no | 283 / 283 | -0.17 | 14.148 | 54.1 | 87.2 | closed | fail | right |
| cc_half_area | ss_cold | 1 | 34.1 | 35.7 | no | 254 / 254 | -0.09 | 34.644 | 35.3 | 53 | mapped | fail | right |
| cc_half_area | ss_cold | 10 | 40.0 | 35.7 | no | 254 / 254 | -0.09 | 21.229 | 47.0 | 64.5 | mapped | fail | right |
| cc_half_area | ss_cold | 20 | 49.0 | 35.7 | no | 254 / 254 | -0.09 | 8.939 | 59.8 | 87.2 | closed | fail | right |
| cc_half_area | ff_cold | 1 | 27.8 | 27.6 | no | 196 / 196 | -0.14 | 42.395 | 29.5 | 53 | mapped | fail | right |
| cc_half_area | ff_cold | 10 | 35.0 | 27.6 | no | 196 / 196 | -0.14 | 27.777 | 41.0 | 64.5 | mapped | fail | right |
| cc_half_area | ff_cold | 20 | 44.4 | 27.6 | no | 196 / 196 | -0.14 | 14.605 | 53.6 | 87.2 | closed | fail | right |
| pair_gates_crossed | tt | 1 | no loop | no loop | no | 3138 / 3138 | -105.04 | 0.000 |  | 53 | refused | fail | right |
| pair_gates_crossed | tt | 10 | no loop | no loop | no | 3138 / 3138 | -104.88 | 0.000 |  | 64.5 | refused | fail | right |
| pair_gates_crossed | tt | 20 | no loop | no loop | no | 3138 / 3138 | -104.71 | 0.000 |  | 87.2 | refused | fail | right |
| pair_gates_crossed | ss_hot | 1 | no loop | no loop | no | 3738 / 3738 | -104.74 | 0.000 |  | 53 | refused | fail | right |
| pair_gates_crossed | ss_hot | 10 | no loop | no loop | no | 3738 / 3738 | -104.58 | 0.000 |  | 64.5 | refused | fail | right |
| pair_gates_crossed | ss_hot | 20 | no loop | no loop | no | 3738 / 3738 | -104.41 | 0.000 |  | 87.2 | refused | fail | right |
| pair_gates_crossed | ss_cold | 1 | no loop | no loop | no | 3213 / 3213 | -103.76 | 0.000 |  | 53 | refused | fail | right |
| pair_gates_crossed | ss_cold | 10 | no loop | no loop | no | 3213 / 3213 | -103.65 | 0.000 |  | 64.5 | refused | fail | right |
| pair_gates_crossed | ss_cold | 20 | no loop | no loop | no | 3213 / 3213 | -103.54 | 0.000 |  | 87.2 | refused | fail | right |
| pair_gates_crossed | ff_cold | 1 | no loop | no loop | no | 2631 / 2631 | -105.47 | 0.000 |  | 53 | refused | fail | right |
| pair_gates_crossed | ff_cold | 10 | no loop | no loop | no | 2631 / 2631 | -105.30 | 0.000 |  | 64.5 | refused | fail | right |
| pair_gates_crossed | ff_cold | 20 | no loop | no loop | no | 2631 / 2631 | -105.11 | 0.000 |  | 87.2 | refused | fail | right |
| pin_n_gate | tt | 1 | 61.6 | 61.6 | no | 235 / 3225 | 2.94 | 0.000 |  | 53 | refused | fail | right |
| pin_n_gate | tt | 10 | 61.9 | 61.6 | no | 235 / 3225 | -5.74 | 0.000 |  | 64.5 | refused | fail | right |
| pin_n_gate | tt | 20 | 66.5 | 61.6 | no | 235 / 3225 | -19.71 | 0.000 |  | 87.2 | refused | fail | right |
| pin_n_gate | ss_hot | 1 | 63.3 | 63.3 | no | 283 / 1653 | 0.32 | 1.021 |  | 53 | refused | fail | right |
| pin_n_gate | ss_hot | 10 | 62.5 | 63.3 | no | 283 / 1653 | 0.07 | 0.000 |  | 64.5 | refused | fail | right |
| pin_n_gate | ss_hot | 20 | 66.8 | 63.3 | no | 283 / 1653 | -3.31 | 0.000 |  | 87.2 | refused | fail | right |
| pin_n_gate | ss_cold | 1 | 65.9 | 65.7 | no | 254 / 34239 | -30.93 | 0.000 |  | 53 | refused | fail | right |
| pin_n_gate | ss_cold | 10 | 65.4 | 65.7 | no | 254 / 34239 | -47.49 | 1.344 |  | 64.5 | refused | fail | right |
| pin_n_gate | ss_cold | 20 | 69.4 | 65.7 | no | 254 / 34239 | -48.89 | 4.314 |  | 87.2 | refused | fail | right |
| pin_n_gate | ff_cold | 1 | 58.6 | 58.5 | no | 196 / 6937 | 11.92 | 0.000 |  | 53 | refused | fail | right |
| pin_n_gate | ff_cold | 10 | 59.9 | 58.5 | no | 196 / 6937 | -37.40 | 0.000 |  | 64.5 | refused | fail | right |
| pin_n_gate | ff_cold | 20 | 64.6 | 58.5 | no | 196 / 6937 | -44.07 | 0.000 |  | 87.2 | refused | fail | right |
| pin_gates_both | tt | 1 | 65.1 | 65.1 | no | 3225 / 3225 | 5.89 | 0.000 |  | 53 | refused | fail | right |
| pin_gates_both | tt | 10 | 66.6 | 65.1 | no | 3225 / 3225 | -12.81 | 0.000 |  | 64.5 | refused | fail | right |
| pin_gates_both | tt | 20 | 66.7 | 65.1 | no | 3225 / 3225 | -35.48 | 0.000 |  | 87.2 | refused | fail | right |
| pin_gates_both | ss_hot | 1 | 64.6 | 64.1 | no | 1653 / 1653 | 0.81 | 1.939 |  | 53 | refused | fail | right |
| pin_gates_both | ss_hot | 10 | 70.6 | 64.1 | no | 1653 / 1653 | -0.27 | 0.000 |  | 64.5 | refused | fail | right |
| pin_gates_both | ss_hot | 20 | 72.1 | 64.1 | no | 1653 / 1653 | -6.95 | 0.000 |  | 87.2 | refused | fail | right |
| pin_gates_both | ss_cold | 1 | 68.8 | 68.4 | no | 34239 / 34239 | -39.71 | 0.000 |  | 53 | refused | fail | right |
| pin_gates_both | ss_cold | 10 | 68.8 | 68.4 | no | 34239 / 34239 | -90.75 | 0.000 |  | 64.5 | refused | fail | right |
| pin_gates_both | ss_cold | 20 | 68.8 | 68.4 | no | 34239 / 34239 | -95.23 | 0.000 |  | 87.2 | refused | fail | right |
| pin_gates_both | ff_cold | 1 | 61.8 | 61.8 | no | 6937 / 6937 | 20.03 | 0.000 |  | 53 | refused | fail | right |
| pin_gates_both | ff_cold | 10 | 61.9 | 61.8 | no | 6937 / 6937 | -66.36 | 0.000 |  | 64.5 | refused | fail | right |
| pin_gates_both | ff_cold | 20 | 61.9 | 61.8 | no | 6937 / 6937 | -82.34 | 0.000 |  | 87.2 | refused | fail | right |
| isolate_p_narrow | tt | 1 | 57.6 | 57.6 | no | 437 / 235 | -0.15 | 9.795 |  | 53 | refused | fail | right |
| isolate_p_narrow | tt | 10 | 53.5 | 57.6 | no | 437 / 235 | -0.16 | 12.263 |  | 64.5 | refused | fail | right |
| isolate_p_narrow | tt | 20 | 58.1 | 57.6 | no | 437 / 235 | -0.09 | 7.622 |  | 87.2 | refused | fail | right |
| isolate_p_narrow | ss_hot | 1 | 61.1 | 61.4 | no | 521 / 283 | -0.18 | 6.715 |  | 53 | refused | fail | right |
| isolate_p_narrow | ss_hot | 10 | 55.4 | 61.4 | no | 521 / 283 | -0.15 | 11.047 |  | 64.5 | refused | fail | right |
| isolate_p_narrow | ss_hot | 20 | 59.2 | 61.4 | no | 521 / 283 | -0.24 | 7.293 |  | 87.2 | refused | fail | right |
| isolate_p_narrow | ss_cold | 1 | 62.5 | 62.7 | no | 478 / 254 | -0.10 | 5.391 |  | 53 | refused | fail | right |
| isolate_p_narrow | ss_cold | 10 | 58.5 | 62.7 | no | 478 / 254 | -0.10 | 7.789 |  | 64.5 | refused | fail | right |
| isolate_p_narrow | ss_cold | 20 | 63.1 | 62.7 | no | 478 / 254 | -0.06 | 3.668 |  | 87.2 | refused | fail | right |
| isolate_p_narrow | ff_cold | 1 | 54.5 | 54.4 | no | 367 / 196 | -0.15 | 12.557 |  | 53 | refused | fail | right |
| isolate_p_narrow | ff_cold | 10 | 51.8 | 54.4 | no | 367 / 196 | -0.16 | 13.330 |  | 64.5 | refused | fail | right |
| isolate_p_narrow | ff_cold | 20 | 57.2 | 54.4 | no | 367 / 196 | -0.12 | 8.002 |  | 87.2 | refused | fail | right |
| isolate_both_narrow | tt | 1 | 57.7 | 57.7 | no | 437 / 437 | -0.16 | 9.561 |  | 53 | refused | fail | right |
| isolate_both_narrow | tt | 10 | 57.0 | 57.7 | no | 437 / 437 | -0.17 | 7.577 |  | 64.5 | refused | fail | right |
| isolate_both_narrow | tt | 20 | 63.0 | 57.7 | no | 437 / 437 | -0.17 | 2.161 |  | 87.2 | refused | fail | right |
| isolate_both_narrow | ss_hot | 1 | 61.2 | 61.5 | no | 521 / 521 | -0.19 | 6.578 |  | 53 | refused | fail | right |
| isolate_both_narrow | ss_hot | 10 | 58.7 | 61.5 | no | 521 / 521 | -0.18 | 7.186 |  | 64.5 | refused | fail | right |
| isolate_both_narrow | ss_hot | 20 | 64.0 | 61.5 | no | 521 / 521 | -0.21 | 2.568 |  | 87.2 | refused | fail | right |
| isolate_both_narrow | ss_cold | 1 | 62.6 | 62.8 | no | 478 / 478 | -0.11 | 5.222 |  | 53 | refused | fail | right |
| isolate_both_narrow | ss_cold | 10 | 62.1 | 62.8 | no | 478 / 478 | -0.11 | 3.889 |  | 64.5 | refused | fail | right |
| isolate_both_narrow | ss_cold | 20 | 67.4 | 62.8 | no | 478 / 478 | -0.11 | 0.329 |  | 87.2 | refused | fail | right |
| isolate_both_narrow | ff_cold | 1 | 54.7 | 54.6 | no | 367 / 367 | -0.16 | 12.237 |  | 53 | refused | fail | right |
| isolate_both_narrow | ff_cold | 10 | 55.5 | 54.6 | no | 367 / 367 | -0.16 | 7.966 |  | 64.5 | refused | fail | right |
| isolate_both_narrow | ff_cold | 20 | 61.9 | 54.6 | no | 367 / 367 | -0.16 | 1.896 |  | 87.2 | refused | fail | right |
| gain_p_gate | tt | 1 | no loop | no loop | no | 235 / 236 | 19.70 | 8.241 |  | 53 | refused | fail | right |
| gain_p_gate | tt | 10 | no loop | no loop | no | 235 / 236 | 19.66 | 16.140 |  | 64.5 | refused | fail | right |
| gain_p_gate | tt | 20 | no loop | no loop | no | 235 / 236 | 19.72 | 13.820 |  | 87.2 | closed | fail | right |
| gain_p_gate | ss_hot | 1 | 62.2 | 62.2 | yes | 284 / 284 | 8.21 | 6.177 |  | 53 | refused | fail | miss: fails a good die |
| gain_p_gate | ss_hot | 10 | 52.7 | 62.2 | yes | 284 / 284 | 8.24 | 14.530 |  | 64.5 | refused | fail | miss: fails a good die |
| gain_p_gate | ss_hot | 20 | 54.2 | 62.2 | yes | 284 / 284 | 8.13 | 12.748 |  | 87.2 | closed | fail | miss: fails a good die |
| gain_p_gate | ss_cold | 1 | no loop | no loop | no | 253 / 257 | 37.95 | 2.785 |  | 53 | refused | fail | right |
| gain_p_gate | ss_cold | 10 | no loop | no loop | no | 253 / 257 | 37.93 | 11.647 |  | 64.5 | refused | fail | right |
| gain_p_gate | ss_cold | 20 | no loop | no loop | no | 253 / 257 | 37.92 | 10.380 |  | 87.2 | closed | fail | right |
| gain_p_gate | ff_cold | 1 | no loop | no loop | no | 196 / 197 | 31.84 | 9.945 |  | 53 | refused | fail | right |
| gain_p_gate | ff_cold | 10 | no loop | no loop | no | 196 / 197 | 31.84 | 18.031 |  | 64.5 | refused | fail | right |
| gain_p_gate | ff_cold | 20 | no loop | no loop | no | 196 / 197 | 31.74 | 15.571 |  | 87.2 | closed | fail | right |
| sink_weak | tt | 1 | 46.2 | 46.2 | yes | 241 / 241 | -0.23 | 21.587 | 46.6 | 53 | mapped | fail | miss: fails a good die |
| sink_weak | tt | 10 | 40.6 | 46.2 | yes | 241 / 241 | -0.38 | 25.607 | 42.9 | 64.5 | mapped | fail | miss: fails a good die |
| sink_weak | tt | 20 | 44.3 | 46.2 | yes | 241 / 241 | 0.13 | 20.862 | 47.3 | 87.2 | closed | fail | miss: fails a good die |
| sink_weak | ss_hot | 1 | 49.5 | 49.9 | yes | 293 / 293 | -0.26 | 18.228 | 49.9 | 53 | mapped | fail | miss: fails a good die |
| sink_weak | ss_hot | 10 | 42.4 | 49.9 | yes | 293 / 293 | 0.16 | 24.017 | 44.4 | 64.5 | mapped | fail | miss: fails a good die |
| sink_weak | ss_hot | 20 | 45.2 | 49.9 | yes | 293 / 293 | -1.17 | 20.774 | 47.4 | 87.2 | closed | fail | miss: fails a good die |
| sink_weak | ss_cold | 1 | 51.5 | 52.0 | yes | 258 / 258 | -0.14 | 16.203 | 51.9 | 53 | mapped | fail | miss: fails a good die |
| sink_weak | ss_cold | 10 | 45.7 | 52.0 | yes | 258 / 258 | -0.18 | 20.642 | 47.5 | 64.5 | mapped | fail | miss: fails a good die |
| sink_weak | ss_cold | 20 | 49.7 | 52.0 | yes | 258 / 258 | -0.03 | 16.334 | 51.8 | 87.2 | closed | fail | miss: fails a good die |
| sink_weak | ff_cold | 1 | 44.0 | 43.8 | no | 200 / 200 | -0.22 | 23.674 | 44.7 | 53 | mapped | fail | right |
| sink_weak | ff_cold | 10 | 39.6 | 43.8 | no | 200 / 200 | -0.18 | 26.037 | 42.5 | 64.5 | mapped | fail | right |
| sink_weak | ff_cold | 20 | 43.9 | 43.8 | no | 200 / 200 | -0.26 | 20.797 | 47.4 | 87.2 | closed | fail | right |
| rz_shorted | tt | 1 | 44.1 | 44.1 | no | 235 / 235 | -0.14 | 23.946 | 44.4 | 53 | mapped | fail | right |
| rz_shorted | tt | 10 | 40.5 | 44.1 | no | 235 / 235 | -0.12 | 24.288 | 44.1 | 64.5 | mapped | fail | right |
| rz_shorted | tt | 20 | 45.1 | 44.1 | no | 235 / 235 | -0.13 | 17.471 | 50.6 | 87.2 | closed | fail | right |
| rz_shorted | ss_hot | 1 | 47.0 | 47.3 | yes | 283 / 283 | -0.17 | 20.930 | 47.3 | 53 | mapped | fail | miss: fails a good die |
| rz_shorted | ss_hot | 10 | 42.1 | 47.3 | yes | 283 / 283 | -0.25 | 23.050 | 45.3 | 64.5 | mapped | fail | miss: fails a good die |
| rz_shorted | ss_hot | 20 | 45.8 | 47.3 | yes | 283 / 283 | -0.02 | 17.214 | 50.9 | 87.2 | closed | fail | miss: fails a good die |
| rz_shorted | ss_cold | 1 | 45.3 | 45.8 | yes | 254 / 254 | -0.09 | 22.229 | 46.0 | 53 | mapped | fail | miss: fails a good die |
| rz_shorted | ss_cold | 10 | 42.5 | 45.8 | yes | 254 / 254 | -0.08 | 20.973 | 47.2 | 64.5 | mapped | fail | miss: fails a good die |
| rz_shorted | ss_cold | 20 | 47.5 | 45.8 | yes | 254 / 254 | -0.09 | 13.223 | 55.0 | 87.2 | closed | fail | miss: fails a good die |
| rz_shorted | ff_cold | 1 | 42.2 | 42.0 | no | 196 / 196 | -0.14 | 25.784 | 42.8 | 53 | mapped | fail | right |
| rz_shorted | ff_cold | 10 | 39.6 | 42.0 | no | 196 / 196 | -0.15 | 24.999 | 43.5 | 64.5 | mapped | fail | right |
| rz_shorted | ff_cold | 20 | 44.7 | 42.0 | no | 196 / 196 | -0.15 | 17.585 | 50.5 | 87.2 | closed | fail | right |

Where a cell reads no loop, the loop post of `loop_test` refused the loop:

- pair_gates_crossed at tt, own condition: |T| = 5.47e-08 at 10 Hz, need more than 10
- pair_gates_crossed at tt, 1.8 V, 1 pF: |T| = 5.47e-08 at 10 Hz, need more than 10
- pair_gates_crossed at tt, 1.8 V, 10 pF: |T| = 5.47e-08 at 10 Hz, need more than 10
- pair_gates_crossed at tt, 1.8 V, 20 pF: |T| = 5.47e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_hot, own condition: |T| = 4.99e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_hot, 1.8 V, 1 pF: |T| = 5.83e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_hot, 1.8 V, 10 pF: |T| = 5.83e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_hot, 1.8 V, 20 pF: |T| = 5.83e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_cold, own condition: |T| = 4.07e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_cold, 1.8 V, 1 pF: |T| = 6.34e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_cold, 1.8 V, 10 pF: |T| = 6.34e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_cold, 1.8 V, 20 pF: |T| = 6.34e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ff_cold, own condition: |T| = 5.46e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ff_cold, 1.8 V, 1 pF: |T| = 4.95e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ff_cold, 1.8 V, 10 pF: |T| = 4.95e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ff_cold, 1.8 V, 20 pF: |T| = 4.95e-08 at 10 Hz, need more than 10
- gain_p_gate at tt, own condition: feedback factor 0.441 is more than 10% from the expected 0.5
- gain_p_gate at tt, 1.8 V, 1 pF: feedback factor 0.441 is more than 10% from the expected 0.5
- gain_p_gate at tt, 1.8 V, 10 pF: feedback factor 0.441 is more than 10% from the expected 0.5
- gain_p_gate at tt, 1.8 V, 20 pF: feedback factor 0.441 is more than 10% from the expected 0.5
- gain_p_gate at ss_cold, own condition: feedback factor 0.4186 is more than 10% from the expected 0.5
- gain_p_gate at ss_cold, 1.8 V, 1 pF: feedback factor 0.4171 is more than 10% from the expected 0.5
- gain_p_gate at ss_cold, 1.8 V, 10 pF: feedback factor 0.4171 is more than 10% from the expected 0.5
- gain_p_gate at ss_cold, 1.8 V, 20 pF: feedback factor 0.4171 is more than 10% from the expected 0.5
- gain_p_gate at ff_cold, own condition: feedback factor 0.4165 is more than 10% from the expected 0.5
- gain_p_gate at ff_cold, 1.8 V, 1 pF: feedback factor 0.4171 is more than 10% from the expected 0.5
- gain_p_gate at ff_cold, 1.8 V, 10 pF: feedback factor 0.4171 is more than 10% from the expected 0.5
- gain_p_gate at ff_cold, 1.8 V, 20 pF: feedback factor 0.4171 is more than 10% from the expected 0.5
