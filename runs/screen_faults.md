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
| sink_weak | output sinks of 15 fingers instead of 25 | loop | both | `tests/defects/sink_weak.patch` |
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
| sink_weak | 12 | 4 | 0 | 8 | 0 | 0 |
| rz_shorted | 12 | 6 | 0 | 6 | 0 | 0 |

Of 144 readings, 119 are decided rightly, 25 are misses and 0 could not be judged.

Misses:

- good at tt with 10 pF: fails a good die (the mapped margin of 51.97 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- good at tt with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- good at ss_hot with 10 pF: fails a good die (the mapped margin of 53.69 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- good at ss_hot with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- good at ss_cold with 10 pF: fails a good die (the mapped margin of 56.90 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- good at ss_cold with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- good at ff_cold with 10 pF: fails a good die (the mapped margin of 50.53 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- good at ff_cold with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- gain_p_gate at ss_hot with 1 pF: fails a good die (reading refused: the pin step of 161 mV is +8.2% off the expected 148.8 mV, beyond 5%. The die fails.)
- gain_p_gate at ss_hot with 10 pF: fails a good die (reading refused: the pin step of 161 mV is +8.2% off the expected 148.8 mV, beyond 5%. The die fails.)
- gain_p_gate at ss_hot with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- sink_weak at tt with 1 pF: fails a good die (the mapped margin of 47.44 deg is under the 51.1 deg limit at 1 to 2 pF. The die fails.)
- sink_weak at tt with 10 pF: fails a good die (the mapped margin of 43.44 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- sink_weak at tt with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- sink_weak at ss_hot with 1 pF: fails a good die (the mapped margin of 50.73 deg is under the 51.1 deg limit at 1 to 2 pF. The die fails.)
- sink_weak at ss_hot with 10 pF: fails a good die (the mapped margin of 44.89 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- sink_weak at ss_hot with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- sink_weak at ss_cold with 10 pF: fails a good die (the mapped margin of 48.48 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- sink_weak at ss_cold with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- rz_shorted at ss_hot with 1 pF: fails a good die (the mapped margin of 47.46 deg is under the 51.1 deg limit at 1 to 2 pF. The die fails.)
- rz_shorted at ss_hot with 10 pF: fails a good die (the mapped margin of 45.36 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- rz_shorted at ss_hot with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)
- rz_shorted at ss_cold with 1 pF: fails a good die (the mapped margin of 46.24 deg is under the 51.1 deg limit at 1 to 2 pF. The die fails.)
- rz_shorted at ss_cold with 10 pF: fails a good die (the mapped margin of 47.35 deg is under the 62.5 deg limit at 5 to 10 pF. The die fails.)
- rz_shorted at ss_cold with 20 pF: fails a good die (no readable overshoot reaches the 84 deg limit at 10 to 20 pF, so the screen does not hold at this pin load. The die fails.)

## Readings

| Case | Corner | Pins (pF) | Margin at 1.8 V (deg) | Own margin, 1 pF (deg) | Good | Pin path p / n (Ohm) | Step error (%) | Overshoot (%) | Mapped (deg) | Limit (deg) | Basis | Decision | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| good | tt | 1 | 57.7 | 57.7 | yes | 235 / 235 | -0.14 | 9.609 | 59.0 | 51.1 | mapped | pass | right |
| good | tt | 10 | 50.0 | 57.7 | yes | 235 / 235 | -0.15 | 16.166 | 52.0 | 62.5 | mapped | fail | miss: fails a good die |
| good | tt | 20 | 52.9 | 57.7 | yes | 235 / 235 | -0.11 | 13.010 | 55.3 | 84 | closed | fail | miss: fails a good die |
| good | ss_hot | 1 | 61.3 | 61.6 | yes | 283 / 283 | -0.17 | 6.513 | 62.7 | 51.1 | mapped | pass | right |
| good | ss_hot | 10 | 52.3 | 61.6 | yes | 283 / 283 | -0.17 | 14.506 | 53.7 | 62.5 | mapped | fail | miss: fails a good die |
| good | ss_hot | 20 | 54.2 | 61.6 | yes | 283 / 283 | -0.20 | 12.417 | 55.9 | 84 | closed | fail | miss: fails a good die |
| good | ss_cold | 1 | 62.6 | 62.7 | yes | 254 / 254 | -0.09 | 5.151 | 64.4 | 51.1 | mapped | pass | right |
| good | ss_cold | 10 | 55.2 | 62.7 | yes | 254 / 254 | -0.09 | 11.516 | 56.9 | 62.5 | mapped | fail | miss: fails a good die |
| good | ss_cold | 20 | 58.3 | 62.7 | yes | 254 / 254 | -0.08 | 8.552 | 60.3 | 84 | closed | fail | miss: fails a good die |
| good | ff_cold | 1 | 54.6 | 54.5 | yes | 196 / 196 | -0.14 | 12.403 | 55.9 | 51.1 | mapped | pass | right |
| good | ff_cold | 10 | 48.1 | 54.5 | yes | 196 / 196 | -0.14 | 17.584 | 50.5 | 62.5 | mapped | fail | miss: fails a good die |
| good | ff_cold | 20 | 51.8 | 54.5 | yes | 196 / 196 | -0.15 | 13.586 | 54.7 | 84 | closed | fail | miss: fails a good die |
| pin_gate | tt | 1 | 61.9 | 61.9 | no | 3225 / 235 | 2.81 | 0.007 |  | 51.1 | refused | fail | right |
| pin_gate | tt | 10 | 62.2 | 61.9 | no | 3225 / 235 | -7.43 | 0.000 |  | 62.5 | refused | fail | right |
| pin_gate | tt | 20 | 66.8 | 61.9 | no | 3225 / 235 | -16.72 | 0.000 |  | 84 | refused | fail | right |
| pin_gate | ss_hot | 1 | 63.6 | 63.6 | no | 1653 / 283 | 0.32 | 3.301 |  | 51.1 | refused | fail | right |
| pin_gate | ss_hot | 10 | 62.7 | 63.6 | no | 1653 / 283 | -0.74 | 0.047 |  | 62.5 | refused | fail | right |
| pin_gate | ss_hot | 20 | 67.0 | 63.6 | no | 1653 / 283 | -4.66 | 0.000 |  | 84 | refused | fail | right |
| pin_gate | ss_cold | 1 | 66.2 | 66.0 | no | 34278 / 254 | -9.11 | 0.000 |  | 51.1 | refused | fail | right |
| pin_gate | ss_cold | 10 | 65.7 | 66.0 | no | 34278 / 254 | -43.41 | 0.000 |  | 62.5 | refused | fail | right |
| pin_gate | ss_cold | 20 | 69.6 | 66.0 | no | 34278 / 254 | -46.69 | 5.851 |  | 84 | refused | fail | right |
| pin_gate | ff_cold | 1 | 58.8 | 58.7 | no | 6937 / 196 | 7.72 | 0.000 |  | 51.1 | refused | fail | right |
| pin_gate | ff_cold | 10 | 60.2 | 58.7 | no | 6937 / 196 | -29.10 | 0.000 |  | 62.5 | refused | fail | right |
| pin_gate | ff_cold | 20 | 64.8 | 58.7 | no | 6937 / 196 | -38.57 | 0.000 |  | 84 | refused | fail | right |
| cc_to_vdd | tt | 1 | -17.8 | -17.8 | no | 235 / 235 | 9.65 | 283.713 |  | 51.1 | refused | fail | right |
| cc_to_vdd | tt | 10 | 10.8 | -17.8 | no | 235 / 235 | -7.04 | 79.920 |  | 62.5 | refused | fail | right |
| cc_to_vdd | tt | 20 | 25.0 | -17.8 | no | 235 / 235 | -0.18 | 5.671 | 63.8 | 84 | closed | fail | right |
| cc_to_vdd | ss_hot | 1 | -16.6 | -15.8 | no | 283 / 283 | -24.91 | 495.642 |  | 51.1 | refused | fail | right |
| cc_to_vdd | ss_hot | 10 | 11.5 | -15.8 | no | 283 / 283 | -0.26 | 54.633 |  | 62.5 | refused | fail | right |
| cc_to_vdd | ss_hot | 20 | 25.3 | -15.8 | no | 283 / 283 | -0.19 | 6.543 | 62.7 | 84 | closed | fail | right |
| cc_to_vdd | ss_cold | 1 | -22.6 | -20.9 | no | 254 / 254 | -43.81 | 680.796 |  | 51.1 | refused | fail | right |
| cc_to_vdd | ss_cold | 10 | 7.4 | -20.9 | no | 254 / 254 | -12.31 | 86.375 |  | 62.5 | refused | fail | right |
| cc_to_vdd | ss_cold | 20 | 18.8 | -20.9 | no | 254 / 254 | -0.08 | 4.024 | 65.9 | 84 | closed | fail | right |
| cc_to_vdd | ff_cold | 1 | -18.8 | -19.1 | no | 196 / 196 | 18.31 | 333.050 |  | 51.1 | refused | fail | right |
| cc_to_vdd | ff_cold | 10 | 10.4 | -19.1 | no | 196 / 196 | -9.35 | 125.804 |  | 62.5 | refused | fail | right |
| cc_to_vdd | ff_cold | 20 | 25.0 | -19.1 | no | 196 / 196 | 0.02 | 3.666 | 66.4 | 84 | closed | fail | right |
| cc_half_area | tt | 1 | 31.4 | 31.4 | no | 235 / 235 | -0.14 | 38.328 | 32.4 | 51.1 | mapped | fail | right |
| cc_half_area | tt | 10 | 36.8 | 31.4 | no | 235 / 235 | -0.15 | 26.296 | 42.3 | 62.5 | mapped | fail | right |
| cc_half_area | tt | 20 | 45.7 | 31.4 | no | 235 / 235 | -0.14 | 14.235 | 54.0 | 84 | closed | fail | right |
| cc_half_area | ss_hot | 1 | 35.8 | 36.3 | no | 283 / 283 | -0.17 | 33.424 | 36.3 | 51.1 | mapped | fail | right |
| cc_half_area | ss_hot | 10 | 38.9 | 36.3 | no | 283 / 283 | -0.15 | 24.750 | 43.7 | 62.5 | mapped | fail | right |
| cc_half_area | ss_hot | 20 | 47.0 | 36.3 | no | 283 / 283 | -0.17 | 14.035 | 54.2 | 84 | closed | fail | right |
| cc_half_area | ss_cold | 1 | 34.4 | 35.1 | no | 254 / 254 | -0.09 | 34.325 | 35.5 | 51.1 | mapped | fail | right |
| cc_half_area | ss_cold | 10 | 40.2 | 35.1 | no | 254 / 254 | -0.09 | 21.006 | 47.2 | 62.5 | mapped | fail | right |
| cc_half_area | ss_cold | 20 | 49.1 | 35.1 | no | 254 / 254 | -0.09 | 8.812 | 60.0 | 84 | closed | fail | right |
| cc_half_area | ff_cold | 1 | 28.0 | 27.8 | no | 196 / 196 | -0.14 | 42.169 | 29.6 | 51.1 | mapped | fail | right |
| cc_half_area | ff_cold | 10 | 35.1 | 27.8 | no | 196 / 196 | -0.14 | 27.606 | 41.1 | 62.5 | mapped | fail | right |
| cc_half_area | ff_cold | 20 | 44.6 | 27.8 | no | 196 / 196 | -0.14 | 14.485 | 53.7 | 84 | closed | fail | right |
| pair_gates_crossed | tt | 1 | no loop | no loop | no | 3138 / 3138 | -105.05 | 0.000 |  | 51.1 | refused | fail | right |
| pair_gates_crossed | tt | 10 | no loop | no loop | no | 3138 / 3138 | -104.89 | 0.000 |  | 62.5 | refused | fail | right |
| pair_gates_crossed | tt | 20 | no loop | no loop | no | 3138 / 3138 | -104.72 | 0.000 |  | 84 | refused | fail | right |
| pair_gates_crossed | ss_hot | 1 | no loop | no loop | no | 3737 / 3737 | -104.74 | 0.000 |  | 51.1 | refused | fail | right |
| pair_gates_crossed | ss_hot | 10 | no loop | no loop | no | 3737 / 3737 | -104.59 | 0.000 |  | 62.5 | refused | fail | right |
| pair_gates_crossed | ss_hot | 20 | no loop | no loop | no | 3737 / 3737 | -104.42 | 0.000 |  | 84 | refused | fail | right |
| pair_gates_crossed | ss_cold | 1 | no loop | no loop | no | 3213 / 3213 | -103.76 | 0.000 |  | 51.1 | refused | fail | right |
| pair_gates_crossed | ss_cold | 10 | no loop | no loop | no | 3213 / 3213 | -103.66 | 0.000 |  | 62.5 | refused | fail | right |
| pair_gates_crossed | ss_cold | 20 | no loop | no loop | no | 3213 / 3213 | -103.54 | 0.000 |  | 84 | refused | fail | right |
| pair_gates_crossed | ff_cold | 1 | no loop | no loop | no | 2631 / 2631 | -105.48 | 0.000 |  | 51.1 | refused | fail | right |
| pair_gates_crossed | ff_cold | 10 | no loop | no loop | no | 2631 / 2631 | -105.30 | 0.000 |  | 62.5 | refused | fail | right |
| pair_gates_crossed | ff_cold | 20 | no loop | no loop | no | 2631 / 2631 | -105.12 | 0.000 |  | 84 | refused | fail | right |
| pin_n_gate | tt | 1 | 61.8 | 61.8 | no | 235 / 3236 | 2.94 | 0.000 |  | 51.1 | refused | fail | right |
| pin_n_gate | tt | 10 | 62.1 | 61.8 | no | 235 / 3236 | -5.75 | 0.000 |  | 62.5 | refused | fail | right |
| pin_n_gate | tt | 20 | 66.8 | 61.8 | no | 235 / 3236 | -19.72 | 0.000 |  | 84 | refused | fail | right |
| pin_n_gate | ss_hot | 1 | 63.6 | 63.6 | no | 283 / 1653 | 0.32 | 0.894 |  | 51.1 | refused | fail | right |
| pin_n_gate | ss_hot | 10 | 62.7 | 63.6 | no | 283 / 1653 | 0.07 | 0.000 |  | 62.5 | refused | fail | right |
| pin_n_gate | ss_hot | 20 | 67.0 | 63.6 | no | 283 / 1653 | -3.32 | 0.000 |  | 84 | refused | fail | right |
| pin_n_gate | ss_cold | 1 | 66.2 | 66.0 | no | 254 / 34278 | -30.93 | 0.000 |  | 51.1 | refused | fail | right |
| pin_n_gate | ss_cold | 10 | 65.6 | 66.0 | no | 254 / 34278 | -47.49 | 1.480 |  | 62.5 | refused | fail | right |
| pin_n_gate | ss_cold | 20 | 69.6 | 66.0 | no | 254 / 34278 | -48.89 | 4.415 |  | 84 | refused | fail | right |
| pin_n_gate | ff_cold | 1 | 58.8 | 58.7 | no | 196 / 6937 | 11.92 | 0.000 |  | 51.1 | refused | fail | right |
| pin_n_gate | ff_cold | 10 | 60.2 | 58.7 | no | 196 / 6937 | -37.40 | 0.000 |  | 62.5 | refused | fail | right |
| pin_n_gate | ff_cold | 20 | 64.9 | 58.7 | no | 196 / 6937 | -44.07 | 0.000 |  | 84 | refused | fail | right |
| pin_gates_both | tt | 1 | 65.4 | 65.4 | no | 3236 / 3236 | 5.89 | 0.000 |  | 51.1 | refused | fail | right |
| pin_gates_both | tt | 10 | 66.9 | 65.4 | no | 3236 / 3236 | -12.81 | 0.000 |  | 62.5 | refused | fail | right |
| pin_gates_both | tt | 20 | 67.0 | 65.4 | no | 3236 / 3236 | -35.48 | 0.000 |  | 84 | refused | fail | right |
| pin_gates_both | ss_hot | 1 | 64.9 | 64.5 | no | 1653 / 1653 | 0.81 | 1.832 |  | 51.1 | refused | fail | right |
| pin_gates_both | ss_hot | 10 | 70.8 | 64.5 | no | 1653 / 1653 | -0.26 | 0.000 |  | 62.5 | refused | fail | right |
| pin_gates_both | ss_hot | 20 | 72.4 | 64.5 | no | 1653 / 1653 | -6.95 | 0.000 |  | 84 | refused | fail | right |
| pin_gates_both | ss_cold | 1 | 69.2 | 68.7 | no | 34278 / 34278 | -39.69 | 0.000 |  | 51.1 | refused | fail | right |
| pin_gates_both | ss_cold | 10 | 69.2 | 68.7 | no | 34278 / 34278 | -90.74 | 0.000 |  | 62.5 | refused | fail | right |
| pin_gates_both | ss_cold | 20 | 69.2 | 68.7 | no | 34278 / 34278 | -95.23 | 0.000 |  | 84 | refused | fail | right |
| pin_gates_both | ff_cold | 1 | 62.1 | 62.0 | no | 6937 / 6937 | 20.03 | 0.000 |  | 51.1 | refused | fail | right |
| pin_gates_both | ff_cold | 10 | 62.2 | 62.0 | no | 6937 / 6937 | -66.35 | 0.000 |  | 62.5 | refused | fail | right |
| pin_gates_both | ff_cold | 20 | 62.2 | 62.0 | no | 6937 / 6937 | -82.34 | 0.000 |  | 84 | refused | fail | right |
| isolate_p_narrow | tt | 1 | 57.8 | 57.8 | no | 437 / 235 | -0.15 | 9.548 |  | 51.1 | refused | fail | right |
| isolate_p_narrow | tt | 10 | 53.6 | 57.8 | no | 437 / 235 | -0.16 | 12.138 |  | 62.5 | refused | fail | right |
| isolate_p_narrow | tt | 20 | 58.3 | 57.8 | no | 437 / 235 | -0.09 | 7.550 |  | 84 | refused | fail | right |
| isolate_p_narrow | ss_hot | 1 | 61.4 | 61.7 | no | 521 / 283 | -0.18 | 6.477 |  | 51.1 | refused | fail | right |
| isolate_p_narrow | ss_hot | 10 | 55.6 | 61.7 | no | 521 / 283 | -0.15 | 10.930 |  | 62.5 | refused | fail | right |
| isolate_p_narrow | ss_hot | 20 | 59.3 | 61.7 | no | 521 / 283 | -0.24 | 7.227 |  | 84 | refused | fail | right |
| isolate_p_narrow | ss_cold | 1 | 62.8 | 62.8 | no | 478 / 254 | -0.10 | 5.115 |  | 51.1 | refused | fail | right |
| isolate_p_narrow | ss_cold | 10 | 58.7 | 62.8 | no | 478 / 254 | -0.10 | 7.666 |  | 62.5 | refused | fail | right |
| isolate_p_narrow | ss_cold | 20 | 63.2 | 62.8 | no | 478 / 254 | -0.06 | 3.612 |  | 84 | refused | fail | right |
| isolate_p_narrow | ff_cold | 1 | 54.7 | 54.6 | no | 367 / 196 | -0.15 | 12.321 |  | 51.1 | refused | fail | right |
| isolate_p_narrow | ff_cold | 10 | 51.9 | 54.6 | no | 367 / 196 | -0.16 | 13.199 |  | 62.5 | refused | fail | right |
| isolate_p_narrow | ff_cold | 20 | 57.3 | 54.6 | no | 367 / 196 | -0.12 | 7.924 |  | 84 | refused | fail | right |
| isolate_both_narrow | tt | 1 | 58.0 | 58.0 | no | 437 / 437 | -0.16 | 9.316 |  | 51.1 | refused | fail | right |
| isolate_both_narrow | tt | 10 | 57.2 | 58.0 | no | 437 / 437 | -0.17 | 7.482 |  | 62.5 | refused | fail | right |
| isolate_both_narrow | tt | 20 | 63.1 | 58.0 | no | 437 / 437 | -0.17 | 2.132 |  | 84 | refused | fail | right |
| isolate_both_narrow | ss_hot | 1 | 61.5 | 61.8 | no | 521 / 521 | -0.19 | 6.345 |  | 51.1 | refused | fail | right |
| isolate_both_narrow | ss_hot | 10 | 58.9 | 61.8 | no | 521 / 521 | -0.18 | 7.099 |  | 62.5 | refused | fail | right |
| isolate_both_narrow | ss_hot | 20 | 64.1 | 61.8 | no | 521 / 521 | -0.21 | 2.538 |  | 84 | refused | fail | right |
| isolate_both_narrow | ss_cold | 1 | 62.9 | 63.0 | no | 478 / 478 | -0.11 | 4.954 |  | 51.1 | refused | fail | right |
| isolate_both_narrow | ss_cold | 10 | 62.3 | 63.0 | no | 478 / 478 | -0.11 | 3.817 |  | 62.5 | refused | fail | right |
| isolate_both_narrow | ss_cold | 20 | 67.6 | 63.0 | no | 478 / 478 | -0.11 | 0.323 |  | 84 | refused | fail | right |
| isolate_both_narrow | ff_cold | 1 | 54.9 | 54.8 | no | 367 / 367 | -0.16 | 12.002 |  | 51.1 | refused | fail | right |
| isolate_both_narrow | ff_cold | 10 | 55.7 | 54.8 | no | 367 / 367 | -0.16 | 7.867 |  | 62.5 | refused | fail | right |
| isolate_both_narrow | ff_cold | 20 | 62.1 | 54.8 | no | 367 / 367 | -0.16 | 1.866 |  | 84 | refused | fail | right |
| gain_p_gate | tt | 1 | no loop | no loop | no | 235 / 236 | 19.70 | 8.018 |  | 51.1 | refused | fail | right |
| gain_p_gate | tt | 10 | no loop | no loop | no | 235 / 236 | 19.66 | 16.031 |  | 62.5 | refused | fail | right |
| gain_p_gate | tt | 20 | no loop | no loop | no | 235 / 236 | 19.72 | 13.746 |  | 84 | closed | fail | right |
| gain_p_gate | ss_hot | 1 | 62.5 | 62.5 | yes | 284 / 284 | 8.21 | 5.952 |  | 51.1 | refused | fail | miss: fails a good die |
| gain_p_gate | ss_hot | 10 | 52.9 | 62.5 | yes | 284 / 284 | 8.24 | 14.419 |  | 62.5 | refused | fail | miss: fails a good die |
| gain_p_gate | ss_hot | 20 | 54.4 | 62.5 | yes | 284 / 284 | 8.13 | 12.674 |  | 84 | closed | fail | miss: fails a good die |
| gain_p_gate | ss_cold | 1 | no loop | no loop | no | 253 / 257 | 37.95 | 2.605 |  | 51.1 | refused | fail | right |
| gain_p_gate | ss_cold | 10 | no loop | no loop | no | 253 / 257 | 37.93 | 11.536 |  | 62.5 | refused | fail | right |
| gain_p_gate | ss_cold | 20 | no loop | no loop | no | 253 / 257 | 37.92 | 10.309 |  | 84 | closed | fail | right |
| gain_p_gate | ff_cold | 1 | no loop | no loop | no | 196 / 197 | 31.84 | 9.743 |  | 51.1 | refused | fail | right |
| gain_p_gate | ff_cold | 10 | no loop | no loop | no | 196 / 197 | 31.84 | 17.929 |  | 62.5 | refused | fail | right |
| gain_p_gate | ff_cold | 20 | no loop | no loop | no | 196 / 197 | 31.74 | 15.498 |  | 84 | closed | fail | right |
| sink_weak | tt | 1 | 47.0 | 47.0 | yes | 240 / 240 | -0.22 | 20.729 | 47.4 | 51.1 | mapped | fail | miss: fails a good die |
| sink_weak | tt | 10 | 41.2 | 47.0 | yes | 240 / 240 | -0.35 | 25.030 | 43.4 | 62.5 | mapped | fail | miss: fails a good die |
| sink_weak | tt | 20 | 44.8 | 47.0 | yes | 240 / 240 | 0.10 | 20.419 | 47.7 | 84 | closed | fail | miss: fails a good die |
| sink_weak | ss_hot | 1 | 50.3 | 50.7 | yes | 292 / 292 | -0.26 | 17.384 | 50.7 | 51.1 | mapped | fail | miss: fails a good die |
| sink_weak | ss_hot | 10 | 43.0 | 50.7 | yes | 292 / 292 | 0.11 | 23.444 | 44.9 | 62.5 | mapped | fail | miss: fails a good die |
| sink_weak | ss_hot | 20 | 45.7 | 50.7 | yes | 292 / 292 | -1.05 | 20.266 | 47.9 | 84 | closed | fail | miss: fails a good die |
| sink_weak | ss_cold | 1 | 52.8 | 53.2 | yes | 258 / 258 | -0.13 | 14.855 | 53.3 | 51.1 | mapped | pass | right |
| sink_weak | ss_cold | 10 | 46.7 | 53.2 | yes | 258 / 258 | -0.16 | 19.661 | 48.5 | 62.5 | mapped | fail | miss: fails a good die |
| sink_weak | ss_cold | 20 | 50.6 | 53.2 | yes | 258 / 258 | -0.05 | 15.524 | 52.6 | 84 | closed | fail | miss: fails a good die |
| sink_weak | ff_cold | 1 | 44.7 | 44.5 | no | 200 / 200 | -0.21 | 22.903 | 45.4 | 51.1 | mapped | fail | right |
| sink_weak | ff_cold | 10 | 40.1 | 44.5 | no | 200 / 200 | -0.18 | 25.562 | 43.0 | 62.5 | mapped | fail | right |
| sink_weak | ff_cold | 20 | 44.4 | 44.5 | no | 200 / 200 | -0.26 | 20.435 | 47.7 | 84 | closed | fail | right |
| rz_shorted | tt | 1 | 44.3 | 44.3 | no | 235 / 235 | -0.14 | 23.748 | 44.6 | 51.1 | mapped | fail | right |
| rz_shorted | tt | 10 | 40.6 | 44.3 | no | 235 / 235 | -0.12 | 24.169 | 44.2 | 62.5 | mapped | fail | right |
| rz_shorted | tt | 20 | 45.2 | 44.3 | no | 235 / 235 | -0.13 | 17.381 | 50.7 | 84 | closed | fail | right |
| rz_shorted | ss_hot | 1 | 47.2 | 47.5 | yes | 283 / 283 | -0.17 | 20.717 | 47.5 | 51.1 | mapped | fail | miss: fails a good die |
| rz_shorted | ss_hot | 10 | 42.2 | 47.5 | yes | 283 / 283 | -0.25 | 22.930 | 45.4 | 62.5 | mapped | fail | miss: fails a good die |
| rz_shorted | ss_hot | 20 | 45.9 | 47.5 | yes | 283 / 283 | -0.02 | 17.126 | 51.0 | 84 | closed | fail | miss: fails a good die |
| rz_shorted | ss_cold | 1 | 45.5 | 45.7 | yes | 254 / 254 | -0.09 | 21.995 | 46.2 | 51.1 | mapped | fail | miss: fails a good die |
| rz_shorted | ss_cold | 10 | 42.6 | 45.7 | yes | 254 / 254 | -0.08 | 20.825 | 47.4 | 62.5 | mapped | fail | miss: fails a good die |
| rz_shorted | ss_cold | 20 | 47.6 | 45.7 | yes | 254 / 254 | -0.09 | 13.117 | 55.2 | 84 | closed | fail | miss: fails a good die |
| rz_shorted | ff_cold | 1 | 42.3 | 42.2 | no | 196 / 196 | -0.14 | 25.608 | 42.9 | 51.1 | mapped | fail | right |
| rz_shorted | ff_cold | 10 | 39.6 | 42.2 | no | 196 / 196 | -0.15 | 24.888 | 43.6 | 62.5 | mapped | fail | right |
| rz_shorted | ff_cold | 20 | 44.8 | 42.2 | no | 196 / 196 | -0.15 | 17.494 | 50.6 | 84 | closed | fail | right |

Where a cell reads no loop, the loop post of `loop_test` refused the loop:

- pair_gates_crossed at tt, own condition: |T| = 5.62e-08 at 10 Hz, need more than 10
- pair_gates_crossed at tt, 1.8 V, 1 pF: |T| = 5.62e-08 at 10 Hz, need more than 10
- pair_gates_crossed at tt, 1.8 V, 10 pF: |T| = 5.62e-08 at 10 Hz, need more than 10
- pair_gates_crossed at tt, 1.8 V, 20 pF: |T| = 5.62e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_hot, own condition: |T| = 5.2e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_hot, 1.8 V, 1 pF: |T| = 6.01e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_hot, 1.8 V, 10 pF: |T| = 6.01e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_hot, 1.8 V, 20 pF: |T| = 6.01e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_cold, own condition: |T| = 4.86e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_cold, 1.8 V, 1 pF: |T| = 6.55e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_cold, 1.8 V, 10 pF: |T| = 6.55e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ss_cold, 1.8 V, 20 pF: |T| = 6.55e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ff_cold, own condition: |T| = 5.59e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ff_cold, 1.8 V, 1 pF: |T| = 5.08e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ff_cold, 1.8 V, 10 pF: |T| = 5.08e-08 at 10 Hz, need more than 10
- pair_gates_crossed at ff_cold, 1.8 V, 20 pF: |T| = 5.08e-08 at 10 Hz, need more than 10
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
