# Loop model at the tester's condition, screening limits by pin load and settling records

Written by `scripts/spread.py` (`make spread`), which ran

```
signoff sim signoff/driver.toml model -j 7 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --out build/spread/model_tester
signoff sim signoff/driver.toml model -j 7 --samples 0 --at vdd=1.62 --at temp=125 --out build/spread/model_ss_hot
signoff sim signoff/driver.toml model -j 7 --samples 0 --at vdd=1.62 --at temp=-40 --out build/spread/model_ss_cold
signoff sim signoff/driver.toml model -j 7 --samples 0 --at vdd=1.98 --at temp=-40 --out build/spread/model_ff_cold
signoff sim signoff/driver.toml pin_path -j 7 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --out build/spread/pin_path
signoff sim signoff/driver.toml loop_test -j 7 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=2p,3p,5p --out build/spread/loop_test
signoff sim signoff/driver.toml noise_pins -j 7 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p,5p,10p,20p --out build/spread/noise_pins
signoff sim signoff/driver.toml screen -j 7 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p,5p,10p,20p --out build/spread/screen
signoff sim signoff/driver.toml settle -j 7 --samples 0 --out build/spread/settle
signoff sim signoff/driver.toml screen -j 7 --samples 0 --corner tt --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p --at code=1 --out build/spread/screen_tt_code1
signoff sim signoff/driver.toml screen -j 7 --samples 0 --corner ss_hot --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p --at code=7 --out build/spread/screen_ss_hot_code7
signoff sim signoff/driver.toml screen -j 7 --samples 0 --corner ff_cold --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p --at code=3 --out build/spread/screen_ff_cold_code3
signoff sim signoff/driver.toml screen -j 7 --samples 0 --corner ss_cold --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p --at code=6 --out build/spread/screen_ss_cold_code6
```

and then the model alone. Every margin, overshoot and settling time below is a model figure unless its column says transistors or Tian. The model was fitted at each condition by the model bench to the extracted core in its driver. signoff notes which cells it simulated from SPICE:

- Schematic of bias, feedback, test_mux; runs in build/spread/loop_test/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/model_ff_cold/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/model_ss_cold/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/model_ss_hot/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/model_tester/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/noise_pins/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/pin_path/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/screen/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/screen_ff_cold_code3/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/screen_ss_cold_code6/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/screen_ss_hot_code7/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/screen_tt_code1/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/settle/spec

## Fits at the corners

Both modes with 1 pF on each test pin, at each corner's own supply and temperature.

| Corner | Mode | A0 (dB) | fp1 (kHz) | fp2 (MHz) | fz (MHz) | b0 | Req (Ohm) | Csum (fF) | Model margin (deg) | Tian margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 66.84 | 41.5 | 155.4 | 394 | 0.3355 | 3355 | 450 | 68.29 | 67.69 |
| tt | test | 65.00 | 50.4 | 104.3 | 953 | 0.5024 | 2513 | 357 | 58.19 | 57.47 |
| ss_hot | normal | 64.42 | 41.2 | 114.9 | 226 | 0.3352 | 4028 | 456 | 70.61 | 70.07 |
| ss_hot | test | 62.80 | 48.7 | 89.0 | 565 | 0.5028 | 3013 | 357 | 62.00 | 61.29 |
| ff_cold | normal | 68.06 | 46.5 | 195.2 | 670 | 0.3360 | 2796 | 445 | 66.21 | 65.60 |
| ff_cold | test | 66.12 | 57.0 | 121.0 | 1612 | 0.5029 | 2093 | 359 | 54.98 | 54.28 |
| ss_cold | normal | 65.95 | 46.2 | 86.6 | 97 | 0.3353 | 3696 | 478 | 70.32 | 69.64 |
| ss_cold | test | 64.61 | 52.7 | 164.5 | 637 | 0.5060 | 2747 | 391 | 63.53 | 62.55 |

A negative fz is a right-half-plane zero. Where the zero cancels p2 the fit holds p2 at the top of the sweep, 10 GHz, and lumps the higher poles into a right-half-plane zero.

## Trim codes

The model bench fits the test-mode loop with 1 pF pins at each of the eight codes, each code from an open-loop run and a Tian run of its own. Model margin, Tian's in parentheses, in deg, with the codes in the order of the sink current (0.68 to 1.24 times 250 uA), at the tester's condition:

| Process | Temp (C) | Code 4 | Code 5 | Code 6 | Code 7 | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 50.94 (50.25) | 53.37 (52.63) | 55.43 (54.65) | 57.21 (56.43) | 58.73 (57.94) | 60.12 (59.33) | 61.32 (60.55) | 62.41 (61.65) |
| tt | 27 | 50.05 (49.46) | 52.55 (51.91) | 54.70 (54.03) | 56.59 (55.88) | 58.19 (57.47) | 59.65 (58.92) | 60.94 (60.21) | 62.11 (61.38) |
| tt | 125 | 50.25 (49.74) | 52.73 (52.17) | 54.87 (54.28) | 56.74 (56.13) | 58.36 (57.73) | 59.84 (59.19) | 61.14 (60.50) | 62.34 (61.68) |
| ss_hot | -40 | 54.52 (53.71) | 56.99 (56.16) | 59.06 (58.23) | 60.85 (60.03) | 62.32 (61.53) | 63.64 (62.91) | 64.78 (64.12) | 65.78 (65.22) |
| ss_hot | 27 | 53.43 (52.74) | 56.03 (55.30) | 58.22 (57.46) | 60.11 (59.34) | 61.71 (60.95) | 63.16 (62.41) | 64.42 (63.69) | 65.54 (64.84) |
| ss_hot | 125 | 53.44 (52.84) | 56.01 (55.38) | 58.20 (57.54) | 60.11 (59.42) | 61.73 (61.05) | 63.22 (62.52) | 64.51 (63.82) | 65.67 (64.99) |
| ff_cold | -40 | 47.52 (46.94) | 49.83 (49.20) | 51.82 (51.16) | 53.58 (52.88) | 55.08 (54.37) | 56.46 (55.73) | 57.68 (56.96) | 58.80 (58.06) |
| ff_cold | 27 | 46.86 (46.36) | 49.21 (48.68) | 51.27 (50.70) | 53.09 (52.49) | 54.67 (54.05) | 56.11 (55.47) | 57.40 (56.74) | 58.57 (57.90) |
| ff_cold | 125 | 47.24 (46.80) | 49.57 (49.11) | 51.63 (51.12) | 53.43 (52.90) | 55.01 (54.47) | 56.46 (55.89) | 57.76 (57.18) | 58.94 (58.35) |
| ss_cold | -40 | 55.83 (55.02) | 58.12 (57.29) | 60.05 (59.23) | 61.73 (60.92) | 63.10 (62.34) | 64.34 (63.65) | 65.40 (64.80) | 66.35 (65.84) |
| ss_cold | 27 | 54.71 (54.01) | 57.14 (56.40) | 59.19 (58.43) | 60.97 (60.21) | 62.47 (61.72) | 63.85 (63.11) | 65.04 (64.32) | 66.10 (65.43) |
| ss_cold | 125 | 54.63 (54.02) | 57.04 (56.40) | 59.11 (58.44) | 60.91 (60.23) | 62.45 (61.77) | 63.86 (63.17) | 65.10 (64.41) | 66.21 (65.54) |

At each corner's own supply and temperature:

| Corner | Code 4 | Code 5 | Code 6 | Code 7 | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|---|---|---|
| tt | 50.05 (49.46) | 52.55 (51.91) | 54.70 (54.03) | 56.59 (55.88) | 58.19 (57.47) | 59.65 (58.92) | 60.94 (60.21) | 62.11 (61.38) |
| ss_hot | 53.86 (53.24) | 56.40 (55.73) | 58.56 (57.86) | 60.43 (59.72) | 62.00 (61.29) | 63.46 (62.73) | 64.73 (64.00) | 65.87 (65.15) |
| ff_cold | 47.33 (46.76) | 49.66 (49.04) | 51.67 (51.02) | 53.45 (52.76) | 54.98 (54.28) | 56.37 (55.65) | 57.62 (56.89) | 58.75 (58.00) |
| ss_cold | 56.31 (55.37) | 58.48 (57.53) | 60.34 (59.38) | 61.94 (60.95) | 63.53 (62.55) | 64.69 (63.73) | 65.72 (64.77) | 66.60 (65.70) |

The model agrees with Tian within 1.03 deg at every code, anchor and operating condition (`model_pm_trim` bounds it by 4 deg).

## The model with heavy pins

Each output reaches its test pin through the pin switch and Riso, and the tester loads the pin with C and 1 MOhm. The output therefore drives one branch of admittance Y(C) = s C' / (1 + s Rpin C'), with C' = C + C0, through the amplifier's own output impedance Zout, and the open-loop gain at a load C is the fitted gain at the run's load times F(C_run) / F(C), with F = 1 + Zout Y. The model bench fits Rpin and C0 from the pin over the output of its Tian runs at 1 and 20 pF, and Zout = r0 / (1 + s / w0) near the crossover from the ratio of its two open-loop responses, so the loop at any load, and at any pin path, follows from the 1 pF fit and these four numbers. A Tian run at 10 pF checks the model where it interpolates. The step at the pins is the closed loop's step through g0 / (1 + s Rpin C').

At the tester's condition, each corner's process at 1.8 V (Tian less model, so a negative error is a model that reads high):

| Corner | Temp (C) | Rpin (Ohm) | C0 (fF) | Zout (Ohm) | Zout pole (MHz) | Zout fit, worst (deg) | Error at 1 pF (deg) | Error at 2 pF (deg) | Error at 3 pF (deg) | Error at 5 pF (deg) | Error at 10 pF (deg) | Error at 20 pF (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 219.7 | 48 | 315 | 152 | 0.98 | -0.78 | -0.72 | -0.66 | -0.54 | -0.30 | +0.00 |
| tt | 27 | 226.6 | 53 | 371 | 125 | 1.03 | -0.72 | -0.65 | -0.59 | -0.46 | -0.21 | +0.12 |
| tt | 125 | 239.8 | 59 | 439 | 103 | 1.12 | -0.63 | -0.57 | -0.50 | -0.36 | -0.09 | +0.29 |
| ss_hot | -40 | 249.1 | 49 | 315 | 157 | 0.91 | -0.79 | -0.74 | -0.68 | -0.56 | -0.33 | -0.04 |
| ss_hot | 27 | 256.4 | 52 | 371 | 128 | 0.93 | -0.76 | -0.71 | -0.65 | -0.54 | -0.30 | +0.01 |
| ss_hot | 125 | 271.1 | 58 | 438 | 105 | 1.01 | -0.68 | -0.63 | -0.57 | -0.45 | -0.20 | +0.15 |
| ff_cold | -40 | 189.6 | 49 | 316 | 148 | 1.08 | -0.71 | -0.64 | -0.57 | -0.43 | -0.18 | +0.15 |
| ff_cold | 27 | 195.8 | 55 | 372 | 122 | 1.13 | -0.62 | -0.55 | -0.48 | -0.34 | -0.07 | +0.28 |
| ff_cold | 125 | 207.4 | 61 | 439 | 101 | 1.25 | -0.54 | -0.47 | -0.40 | -0.25 | +0.05 | +0.46 |
| ss_cold | -40 | 248.6 | 48 | 307 | 163 | 0.85 | -0.76 | -0.71 | -0.65 | -0.54 | -0.32 | -0.04 |
| ss_cold | 27 | 256.0 | 52 | 362 | 132 | 0.88 | -0.75 | -0.70 | -0.65 | -0.54 | -0.31 | -0.01 |
| ss_cold | 125 | 270.7 | 57 | 427 | 108 | 0.96 | -0.68 | -0.63 | -0.58 | -0.46 | -0.21 | +0.13 |

Tian's margins at 2, 3, 5 pF come from the `loop_test` runs, the others from the model bench's own runs. At each corner's own supply and temperature, the model bench's figures:

| Corner | Error at 1 pF (deg) | At 10 pF | At 20 pF | Model at 20 pF (deg) | Tian at 20 pF (deg) |
|---|---|---|---|---|---|
| tt | 0.72 | 0.21 | 0.12 | 52.71 | 52.83 |
| ss_hot | 0.71 | 0.22 | 0.15 | 56.62 | 56.77 |
| ff_cold | 0.70 | 0.18 | 0.13 | 50.72 | 50.84 |
| ss_cold | 0.98 | 0.67 | 0.39 | 64.98 | 64.59 |

Test-mode margin and the overshoot at the pins against the load at the tester's condition:

| Corner | Temp (C) | 1 pF | 1.5 pF | 2 pF | 2.5 pF | 3 pF | 4 pF | 5 pF | 7 pF | 10 pF | 14 pF | 20 pF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 58.7 deg, 9.25% | 57.3 deg, 10.62% | 56.0 deg, 11.73% | 55.0 deg, 12.61% | 54.2 deg, 13.30% | 53.0 deg, 14.23% | 52.2 deg, 14.73% | 51.5 deg, 14.98% | 51.5 deg, 14.39% | 52.6 deg, 12.95% | 54.8 deg, 10.56% |
| tt | 27 | 58.2 deg, 9.77% | 56.7 deg, 11.18% | 55.4 deg, 12.35% | 54.4 deg, 13.29% | 53.5 deg, 14.06% | 52.2 deg, 15.15% | 51.3 deg, 15.82% | 50.3 deg, 16.36% | 50.1 deg, 16.12% | 50.9 deg, 15.00% | 52.7 deg, 12.88% |
| tt | 125 | 58.4 deg, 9.60% | 56.9 deg, 11.04% | 55.6 deg, 12.26% | 54.5 deg, 13.27% | 53.5 deg, 14.11% | 52.1 deg, 15.38% | 51.1 deg, 16.22% | 49.9 deg, 17.09% | 49.3 deg, 17.26% | 49.7 deg, 16.56% | 51.1 deg, 14.83% |
| ss_hot | -40 | 62.3 deg, 5.89% | 60.9 deg, 7.24% | 59.6 deg, 8.35% | 58.6 deg, 9.26% | 57.7 deg, 9.98% | 56.4 deg, 11.00% | 55.6 deg, 11.61% | 54.8 deg, 12.04% | 54.7 deg, 11.69% | 55.7 deg, 10.53% | 57.7 deg, 8.46% |
| ss_hot | 27 | 61.7 deg, 6.52% | 60.2 deg, 7.89% | 59.0 deg, 9.05% | 57.9 deg, 10.01% | 57.0 deg, 10.80% | 55.6 deg, 11.96% | 54.6 deg, 12.70% | 53.6 deg, 13.39% | 53.3 deg, 13.35% | 53.9 deg, 12.46% | 55.6 deg, 10.62% |
| ss_hot | 125 | 61.7 deg, 6.54% | 60.2 deg, 7.93% | 58.9 deg, 9.12% | 57.8 deg, 10.13% | 56.9 deg, 10.98% | 55.4 deg, 12.29% | 54.3 deg, 13.19% | 53.0 deg, 14.17% | 52.3 deg, 14.51% | 52.6 deg, 13.99% | 53.9 deg, 12.48% |
| ff_cold | -40 | 55.1 deg, 12.81% | 53.6 deg, 14.21% | 52.4 deg, 15.32% | 51.4 deg, 16.19% | 50.6 deg, 16.86% | 49.4 deg, 17.75% | 48.7 deg, 18.20% | 48.0 deg, 18.34% | 48.2 deg, 17.59% | 49.3 deg, 15.96% | 51.5 deg, 13.32% |
| ff_cold | 27 | 54.7 deg, 13.21% | 53.2 deg, 14.65% | 51.9 deg, 15.82% | 50.9 deg, 16.76% | 50.1 deg, 17.51% | 48.8 deg, 18.57% | 47.9 deg, 19.20% | 47.1 deg, 19.66% | 46.9 deg, 19.30% | 47.7 deg, 18.05% | 49.6 deg, 15.74% |
| ff_cold | 125 | 55.0 deg, 12.84% | 53.5 deg, 14.32% | 52.2 deg, 15.55% | 51.2 deg, 16.57% | 50.2 deg, 17.40% | 48.8 deg, 18.64% | 47.9 deg, 19.46% | 46.7 deg, 20.27% | 46.2 deg, 20.37% | 46.6 deg, 19.56% | 48.1 deg, 17.70% |
| ss_cold | -40 | 63.1 deg, 5.19% | 61.6 deg, 6.52% | 60.4 deg, 7.64% | 59.4 deg, 8.56% | 58.5 deg, 9.30% | 57.2 deg, 10.36% | 56.3 deg, 11.00% | 55.4 deg, 11.50% | 55.3 deg, 11.24% | 56.2 deg, 10.17% | 58.2 deg, 8.19% |
| ss_cold | 27 | 62.5 deg, 5.83% | 61.0 deg, 7.19% | 59.7 deg, 8.35% | 58.7 deg, 9.32% | 57.7 deg, 10.12% | 56.3 deg, 11.30% | 55.3 deg, 12.07% | 54.2 deg, 12.82% | 53.9 deg, 12.85% | 54.4 deg, 12.04% | 56.1 deg, 10.28% |
| ss_cold | 125 | 62.4 deg, 5.90% | 61.0 deg, 7.27% | 59.7 deg, 8.46% | 58.6 deg, 9.48% | 57.6 deg, 10.34% | 56.1 deg, 11.66% | 55.0 deg, 12.58% | 53.6 deg, 13.61% | 52.9 deg, 14.01% | 53.1 deg, 13.55% | 54.4 deg, 12.12% |

## Referral to the operating conditions

A die is good when its least test-mode margin with 1 pF pins over the four operating conditions is 45 deg or more: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), each at the die's own process. The model bench fitted every corner's process at each of them. We call each corner's process at the tester's supply and one of its temperatures an anchor, twelve in all. An anchor's move to an operating condition is what its coordinates change from the tester's condition to that condition on the same process. A die of the spread takes, for each operating condition, the mean of the twelve anchors' moves weighted by its own weights (drawn once a die), so one die never mixes the move of one parameter from one process with that of another from a different one, and its least margin over the four conditions is its referred margin. The guard band then holds the move from the tester's condition to the die's worst operating condition, die by die, together with the load's move.

The trim moves a die in the same way. At another code it takes the weighted mean of the anchors' moves from code zero to that code at the tester's condition, and at each operating condition their moves from code zero at the tester's condition to that code at that condition, with the same weights. The die keeps its own pin path and output impedance at every code, since the model bench fits those at code zero only. A die at a code has its own referred margin, so a die may be good at one code and under 45 deg at another.

Each anchor's test-mode margin at 1 pF and code zero, at the tester's condition and at each operating condition (model, Tian in parentheses):

| Process | Tester temp (C) | Tester (deg) | At tt (deg) | At ss_hot (deg) | At ss_cold (deg) | At ff_cold (deg) |
|---|---|---|---|---|---|---|
| tt | -40 | 58.73 (57.94) | 58.19 (57.47) | 58.69 (58.03) | 58.86 (57.94) | 58.66 (57.88) |
| tt | 27 | 58.19 (57.47) | 58.19 (57.47) | 58.69 (58.03) | 58.86 (57.94) | 58.66 (57.88) |
| tt | 125 | 58.36 (57.73) | 58.19 (57.47) | 58.69 (58.03) | 58.86 (57.94) | 58.66 (57.88) |
| ss_hot | -40 | 62.32 (61.53) | 61.71 (60.95) | 62.00 (61.29) | 62.31 (61.27) | 62.28 (61.51) |
| ss_hot | 27 | 61.71 (60.95) | 61.71 (60.95) | 62.00 (61.29) | 62.31 (61.27) | 62.28 (61.51) |
| ss_hot | 125 | 61.73 (61.05) | 61.71 (60.95) | 62.00 (61.29) | 62.31 (61.27) | 62.28 (61.51) |
| ff_cold | -40 | 55.08 (54.37) | 54.67 (54.05) | 55.36 (54.79) | 55.41 (54.61) | 54.98 (54.28) |
| ff_cold | 27 | 54.67 (54.05) | 54.67 (54.05) | 55.36 (54.79) | 55.41 (54.61) | 54.98 (54.28) |
| ff_cold | 125 | 55.01 (54.47) | 54.67 (54.05) | 55.36 (54.79) | 55.41 (54.61) | 54.98 (54.28) |
| ss_cold | -40 | 63.10 (62.34) | 62.47 (61.72) | 62.72 (62.01) | 63.53 (62.55) | 63.05 (62.31) |
| ss_cold | 27 | 62.47 (61.72) | 62.47 (61.72) | 62.72 (62.01) | 63.53 (62.55) | 63.05 (62.31) |
| ss_cold | 125 | 62.45 (61.77) | 62.47 (61.72) | 62.72 (62.01) | 63.53 (62.55) | 63.05 (62.31) |

The model's error at the operating conditions with 1 pF pins, Tian less model, runs from -1.03 to -0.47 deg over every code.

## The pin path

The `pin_path` bench forces 20 uA into each test pin in test mode and reads the pin's move, which is the switch and Riso in series plus the output's own move (`zout_p_ohm`). The model's Rpin is the same path seen near the crossover, from the slope of the pin pole against the load. The two agree once the output's move is taken off the DC reading:

| Corner | Temp (C) | DC reading, worse pin (Ohm) | Output's move (Ohm) | DC less the output (Ohm) | Rpin of the fit (Ohm) | Rpin over DC |
|---|---|---|---|---|---|---|
| tt | -40 | 225.9 | 6.1 | 219.8 | 219.7 | 0.973 |
| tt | 27 | 234.9 | 8.2 | 226.7 | 226.6 | 0.965 |
| tt | 125 | 252.6 | 12.8 | 239.8 | 239.8 | 0.949 |
| ss_hot | -40 | 255.0 | 5.9 | 249.1 | 249.1 | 0.977 |
| ss_hot | 27 | 264.4 | 7.9 | 256.5 | 256.4 | 0.970 |
| ss_hot | 125 | 283.4 | 12.3 | 271.1 | 271.1 | 0.956 |
| ff_cold | -40 | 195.9 | 6.3 | 189.6 | 189.6 | 0.968 |
| ff_cold | 27 | 204.4 | 8.5 | 195.8 | 195.8 | 0.958 |
| ff_cold | 125 | 220.8 | 13.3 | 207.5 | 207.4 | 0.940 |
| ss_cold | -40 | 254.3 | 5.7 | 248.6 | 248.6 | 0.977 |
| ss_cold | 27 | 263.7 | 7.6 | 256.0 | 256.0 | 0.971 |
| ss_cold | 125 | 282.6 | 11.9 | 270.7 | 270.7 | 0.958 |

Every good path reads 195.9 to 283.4 Ohm at DC. **The pin-path limit is 350 Ohm**, the worst good path plus 20% rounded up to 10 Ohm, 66.6 Ohm (23.5%) above it. The screen's guard bands must hold for every path that passes it, because a slow path hides overshoot that the band's limit counts on (finding 37 of the design review), so the spread's Rpin reaches the limit: a path at the DC limit has an Rpin of at most the limit times the largest ratio above (0.977), 342.1 Ohm, the top of the box.

## Process spread at the tester's condition

200 dies drawn with numpy's default generator, seed 1, uniformly inside the box that the twelve anchors span at 1 pF: log-uniform in A0, fp1, fp2, Req, Req Csum, Rpin, Zout and its pole, uniform in b0, g0, C0 and 1/fz. Rpin runs up to the top above. The box holds every combination of the anchors' values, so it is wider than the anchors alone. Each die keeps its own pin path and output impedance at every load, and its weights (Dirichlet, all ones) move it to the operating conditions. The twelve anchors are dies of the spread too. The box:

| Parameter | Least | Greatest |
|---|---|---|
| A0 (dB) | 62.16 | 67.30 |
| fp1 (kHz) | 39.2 | 65.9 |
| fp2 (MHz) | 79.5 | 178.8 |
| 1/fz (1/GHz) | 0.311 | 1.571 |
| b0 | 0.5019 | 0.5029 |
| Req Csum (ps) | 752 | 1068 |
| Rpin (Ohm) | 189.6 | 342.1 |
| C0 (fF) | 48 | 61 |
| Zout (Ohm) | 307 | 439 |
| Zout pole (MHz) | 101 | 163 |

At 1 pF and the tester's condition the test-mode margin over the spread runs from 41.32 to 75.34 deg, the overshoot at the pins from 0.00% to 27.83%, and the referred margin from 40.90 to 75.13 deg; 6 of the 212 dies are under 45 deg at code zero. Over the eight codes the margin at 1 pF runs from 32.87 to 77.35 deg and the referred margin from 32.58 to 76.83 deg; 119 of the 1696 die-codes are under 45 deg.

## Past the spread

From each anchor's fit at 1 pF, p2 is lowered in 6 steps to a fifth, and at each step the zero is moved in 6 steps from its fitted place, through infinity, to a right-half-plane zero at twice the lowered p2, as a die with a weak output stage or a shorted Rz would show. Each of these is taken once with the anchor's own pin path and once with Rpin at the top of the box, and keeps the anchor's output impedance and its moves to the operating conditions. That gives 864 dies, with referred margins at code zero from -39.6 to 62.5 deg; 626 of them are under 45 deg. Each takes its anchor's code moves as well, and 5172 of the 6912 die-codes are under 45 deg.

## Screening limits by pin load

The tester reads the overshoot of the test-mode step at the pins and maps it to a margin by the exact second-order relation. A reading at load C is then in error against the die's referred margin by the mapping error at C (the mapped margin against the model's margin at C), the move due to the load (the margin at C against the margin at 1 pF) and the move to the worst operating condition (the referred margin against the margin at 1 pF at the tester's condition). The reading error of a die is the sum of the three, its mapped margin less its referred margin. The tester screens a die at the code that the trim chose for it, so the limit must hold at every code: each modelled die is taken at each of the eight codes as a die-code of its own. Each band's guard band is the worst reading error over every modelled die-code that reads 40 deg or more (one that reads less fails every limit here) at every load of the grid inside the band, plus the model's error and the reading noise, rounded up to 0.1 deg:

- The model's term is the largest of Tian's margin less the model's and of the transistors' mapped margin less the model's, at the tester's condition and the checked loads inside the band (at every code with 1 pF pins, at code zero at the heavier loads), less the least of Tian's margin less the model's at the operating conditions at every code, because the referred margin carries that error too.
- The reading noise is three sigma of the mapped margin after the tester's averaging, from the `noise_pins` bench at each screen load inside the band at every corner and temperature, with the count of steps that brings it to 0.3 deg or under (`firmloop.reading`).

The grid is 1, 1.5, 2, 2.5, 3, 4, 5, 7, 10, 14, 20 pF. A load on a shared edge belongs to the lower band, and the edge loads are counted in both bands, since the limit must also hold just above the edge.

| Band | Die-codes counted | Mapping error, worst (deg) | Load's move (deg) | Move to the worst condition (deg) | Reading error, worst (deg) | Model (deg) | Noise (deg, steps averaged) | Guard band (deg) | Limit (deg) | Limit (overshoot) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 to 2 pF | 4195 | 2.46 | -3.62 to 0.00 | -32.92 to 0.33 | 6.45 (defect, 1 pF) | 1.22 | 0.30 (5) | 8.0 | 53.0 | 15.165% |
| 2 to 3 pF | 3921 | 2.88 | -6.52 to -0.23 | -32.92 to 0.33 | 5.20 (defect, 3 pF) | 1.22 | 0.28 (5) | 6.8 | 51.8 | 16.330% |
| 3 to 5 pF | 3895 | 5.05 | -10.62 to 1.93 | -32.92 to 0.33 | 7.42 (defect, 5 pF) | 1.21 | 0.28 (5) | 9.0 | 54.0 | 14.210% |
| 5 to 10 pF | 4440 | 10.88 | -15.44 to 8.69 | -32.92 to 0.33 | 17.87 (defect, 10 pF) | 1.32 | 0.30 (6) | 19.5 | 64.5 | 5.096% |
| 10 to 20 pF | 5843 | 23.25 | -17.21 to 18.72 | -32.92 to 0.33 | 40.40 (defect, 20 pF) | 1.50 | 0.30 (none passes) | 42.2 | 87.2 | 0.000% |

A mapping error or a move that makes the reading pessimistic lowers the worst reading error, so a guard band can be smaller than its parts' worst values.

The decision on one reading, which the screen's post and the datasheet share: a refused reading fails (the pin step more than 5% off, the end still moving, a load outside every band, or a pin path over 350 Ohm); an overshoot under 0.001 of the step fails where the band's count of good die-codes under that floor is zero and passes otherwise, the DC check carrying the pin path; any other reading passes when its mapped margin is at or above the band's limit. A modelled die carries its Rpin against the top of the box.

Counts by band, each die-code counted once when it fails or passes at some load of the band:

| Band | Die-codes of the spread | Good (referred 45 deg or more) | Good die-codes failing | Die-codes under 45 deg, spread and past it | Passing | Good die-codes under the readable floor |
|---|---|---|---|---|---|---|
| 1 to 2 pF | 1696 | 1577 | 424 (1088 at a load) | 5291 | 0 (0 at a load) | 40 |
| 2 to 3 pF | 1696 | 1577 | 447 (1252 at a load) | 5291 | 0 (0 at a load) | 3 |
| 3 to 5 pF | 1696 | 1577 | 714 (1794 at a load) | 5291 | 0 (0 at a load) | 0 |
| 5 to 10 pF | 1696 | 1577 | 1577 (3859 at a load) | 5291 | 0 (0 at a load) | 0 |
| 10 to 20 pF | 1696 | 1577 | 1577 (4731 at a load) | 5291 | 0 (0 at a load) | 0 |

The grid's own error: on a grid of 0.25 pF the worst reading error of the anchors inside each band is 2.12 deg for 1 to 2 pF, -1.02 deg for 2 to 3 pF, -2.58 deg for 3 to 5 pF, -2.37 deg for 5 to 10 pF, 3.87 deg for 10 to 20 pF, against 2.12, -1.02, -2.58, -2.37, 3.87 deg on the grid above.

No modelled die under 45 deg passes in any band at any code. The limits fail good die-codes of the spread in the bands 1 to 2 pF (424 of 1577), 2 to 3 pF (447 of 1577), 3 to 5 pF (714 of 1577), 5 to 10 pF (1577 of 1577), 10 to 20 pF (1577 of 1577), which is the yield that the guard bands cost.

**The screen works only up to 1 pF on each pin.** In the bands 1 to 2 pF, 2 to 3 pF, 3 to 5 pF, 5 to 10 pF, 10 to 20 pF the limit that keeps out every modelled die under 45 deg also fails dies of the corners on the transistors (next section). Two things raise the reading of a weak die there. The pin branch puts a pole and a zero under the crossover that lower the crossover and add margin, so every corner's Tian margin is higher at 20 pF than at 10 pF, and a die far under 45 deg with 1 pF pins is much less so at 20 pF. The pin pole then filters the step, the more so the slower the path. The worst dies of these bands read 51.3 deg at 1 pF with a referred margin of 44.8 deg, 42.1 deg at 3 pF with a referred margin of 36.9 deg, 44.4 deg at 5 pF with a referred margin of 36.9 deg, 41.8 deg at 10 pF with a referred margin of 23.9 deg, 49.0 deg at 20 pF with a referred margin of 8.6 deg.

## Transistors at the tester's condition

The screen bench (150 mV step at the test pins, extracted core, code zero) at every corner's process, 1.8 V and each temperature, read by `firmloop.reading` as the screen's post reads it, against the model's step at the pins and decided by the band that holds the load. Tian's margin is the screen run's own at that load, and the referred margin is the least of Tian's margins with 1 pF pins at the four operating conditions on that process.

| Corner | Temp (C) | Pin load (pF) | Step error (%) | Overshoot (%), transistors | Model (%) | Mapped margin (deg) | Tian at the load (deg) | Referred, Tian (deg) | Band's limit (deg) | Passes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1 | -0.13 | 9.31 | 9.25 | 59.38 | 57.94 | 57.47 | 53.0 | yes |
| tt | -40 | 2 | -0.13 | 11.81 | 11.73 | 56.57 | 55.31 | 57.47 | 53.0 | yes |
| tt | -40 | 3 | -0.13 | 13.42 | 13.30 | 54.83 | 53.52 | 57.47 | 51.8 | yes |
| tt | -40 | 5 | -0.13 | 14.96 | 14.73 | 53.22 | 51.63 | 57.47 | 54.0 | **no** |
| tt | -40 | 10 | -0.13 | 14.76 | 14.39 | 53.42 | 51.24 | 57.47 | 64.5 | **no** |
| tt | -40 | 20 | -0.13 | 11.07 | 10.56 | 57.39 | 54.79 | 57.47 | 87.2 | **no** |
| tt | 27 | 1 | -0.14 | 9.86 | 9.77 | 58.75 | 57.47 | 57.47 | 53.0 | yes |
| tt | 27 | 2 | -0.14 | 12.43 | 12.35 | 55.90 | 54.79 | 57.47 | 53.0 | yes |
| tt | 27 | 3 | -0.14 | 14.15 | 14.06 | 54.06 | 52.92 | 57.47 | 51.8 | yes |
| tt | 27 | 5 | -0.14 | 15.94 | 15.82 | 52.20 | 50.81 | 57.47 | 54.0 | **no** |
| tt | 27 | 10 | -0.15 | 16.29 | 16.12 | 51.84 | 49.91 | 57.47 | 64.5 | **no** |
| tt | 27 | 20 | -0.11 | 13.09 | 12.88 | 55.19 | 52.83 | 57.47 | 87.2 | **no** |
| tt | 125 | 1 | -0.18 | 9.71 | 9.60 | 58.92 | 57.73 | 57.47 | 53.0 | yes |
| tt | 125 | 2 | -0.18 | 12.34 | 12.26 | 56.00 | 55.01 | 57.47 | 53.0 | yes |
| tt | 125 | 3 | -0.18 | 14.18 | 14.11 | 54.03 | 53.05 | 57.47 | 51.8 | yes |
| tt | 125 | 5 | -0.18 | 16.25 | 16.22 | 51.88 | 50.70 | 57.47 | 54.0 | **no** |
| tt | 125 | 10 | -0.21 | 17.22 | 17.26 | 50.90 | 49.23 | 57.47 | 64.5 | **no** |
| tt | 125 | 20 | -0.07 | 14.66 | 14.83 | 53.52 | 51.41 | 57.47 | 87.2 | **no** |
| ss_hot | -40 | 1 | -0.15 | 6.15 | 5.89 | 63.15 | 61.53 | 60.95 | 53.0 | yes |
| ss_hot | -40 | 2 | -0.15 | 8.62 | 8.35 | 60.17 | 58.89 | 60.95 | 53.0 | yes |
| ss_hot | -40 | 3 | -0.15 | 10.29 | 9.98 | 58.27 | 57.06 | 60.95 | 51.8 | yes |
| ss_hot | -40 | 5 | -0.15 | 11.98 | 11.61 | 56.39 | 55.04 | 60.95 | 54.0 | yes |
| ss_hot | -40 | 10 | -0.15 | 12.15 | 11.69 | 56.21 | 54.41 | 60.95 | 64.5 | **no** |
| ss_hot | -40 | 20 | -0.14 | 8.95 | 8.46 | 59.79 | 57.70 | 60.95 | 87.2 | **no** |
| ss_hot | 27 | 1 | -0.15 | 6.76 | 6.52 | 62.40 | 60.95 | 60.95 | 53.0 | yes |
| ss_hot | 27 | 2 | -0.15 | 9.30 | 9.05 | 59.40 | 58.25 | 60.95 | 53.0 | yes |
| ss_hot | 27 | 3 | -0.15 | 11.06 | 10.80 | 57.40 | 56.33 | 60.95 | 51.8 | yes |
| ss_hot | 27 | 5 | -0.15 | 12.99 | 12.70 | 55.29 | 54.09 | 60.95 | 54.0 | yes |
| ss_hot | 27 | 10 | -0.15 | 13.67 | 13.35 | 54.57 | 52.95 | 60.95 | 64.5 | **no** |
| ss_hot | 27 | 20 | -0.11 | 10.92 | 10.62 | 57.56 | 55.63 | 60.95 | 87.2 | **no** |
| ss_hot | 125 | 1 | -0.17 | 6.75 | 6.54 | 62.41 | 61.05 | 60.95 | 53.0 | yes |
| ss_hot | 125 | 2 | -0.17 | 9.32 | 9.12 | 59.37 | 58.32 | 60.95 | 53.0 | yes |
| ss_hot | 125 | 3 | -0.17 | 11.18 | 10.98 | 57.27 | 56.31 | 60.95 | 51.8 | yes |
| ss_hot | 125 | 5 | -0.17 | 13.37 | 13.19 | 54.89 | 53.85 | 60.95 | 54.0 | yes |
| ss_hot | 125 | 10 | -0.17 | 14.62 | 14.51 | 53.57 | 52.14 | 60.95 | 64.5 | **no** |
| ss_hot | 125 | 20 | -0.20 | 12.49 | 12.48 | 55.83 | 54.09 | 60.95 | 87.2 | **no** |
| ff_cold | -40 | 1 | -0.14 | 12.64 | 12.81 | 55.68 | 54.37 | 54.05 | 53.0 | yes |
| ff_cold | -40 | 2 | -0.14 | 15.14 | 15.32 | 53.03 | 51.77 | 54.05 | 53.0 | yes |
| ff_cold | -40 | 3 | -0.14 | 16.71 | 16.86 | 51.42 | 50.04 | 54.05 | 51.8 | **no** |
| ff_cold | -40 | 5 | -0.14 | 18.13 | 18.20 | 49.98 | 48.25 | 54.05 | 54.0 | **no** |
| ff_cold | -40 | 10 | -0.14 | 17.70 | 17.59 | 50.41 | 48.02 | 54.05 | 64.5 | **no** |
| ff_cold | -40 | 20 | -0.15 | 13.67 | 13.32 | 54.57 | 51.69 | 54.05 | 87.2 | **no** |
| ff_cold | 27 | 1 | -0.16 | 13.10 | 13.21 | 55.17 | 54.05 | 54.05 | 53.0 | yes |
| ff_cold | 27 | 2 | -0.16 | 15.69 | 15.82 | 52.46 | 51.39 | 54.05 | 53.0 | **no** |
| ff_cold | 27 | 3 | -0.16 | 17.37 | 17.51 | 50.75 | 49.58 | 54.05 | 51.8 | **no** |
| ff_cold | 27 | 5 | -0.16 | 19.06 | 19.20 | 49.06 | 47.58 | 54.05 | 54.0 | **no** |
| ff_cold | 27 | 10 | -0.15 | 19.19 | 19.30 | 48.94 | 46.84 | 54.05 | 64.5 | **no** |
| ff_cold | 27 | 20 | -0.16 | 15.72 | 15.74 | 52.43 | 49.85 | 54.05 | 87.2 | **no** |
| ff_cold | 125 | 1 | -0.19 | 12.82 | 12.84 | 55.48 | 54.47 | 54.05 | 53.0 | yes |
| ff_cold | 125 | 2 | -0.19 | 15.48 | 15.55 | 52.67 | 51.76 | 54.05 | 53.0 | **no** |
| ff_cold | 125 | 3 | -0.19 | 17.29 | 17.40 | 50.82 | 49.85 | 54.05 | 51.8 | **no** |
| ff_cold | 125 | 5 | -0.19 | 19.28 | 19.46 | 48.85 | 47.61 | 54.05 | 54.0 | **no** |
| ff_cold | 125 | 10 | -0.22 | 20.07 | 20.37 | 48.08 | 46.29 | 54.05 | 64.5 | **no** |
| ff_cold | 125 | 20 | -0.05 | 17.24 | 17.70 | 50.87 | 48.55 | 54.05 | 87.2 | **no** |
| ss_cold | -40 | 1 | -0.09 | 5.43 | 5.19 | 64.07 | 62.34 | 61.72 | 53.0 | yes |
| ss_cold | -40 | 2 | -0.09 | 7.88 | 7.64 | 61.04 | 59.70 | 61.72 | 53.0 | yes |
| ss_cold | -40 | 3 | -0.09 | 9.57 | 9.30 | 59.08 | 57.84 | 61.72 | 51.8 | yes |
| ss_cold | -40 | 5 | -0.09 | 11.33 | 11.00 | 57.11 | 55.76 | 61.72 | 54.0 | yes |
| ss_cold | -40 | 10 | -0.09 | 11.65 | 11.24 | 56.75 | 55.00 | 61.72 | 64.5 | **no** |
| ss_cold | -40 | 20 | -0.08 | 8.63 | 8.19 | 60.16 | 58.14 | 61.72 | 87.2 | **no** |
| ss_cold | 27 | 1 | -0.11 | 6.06 | 5.83 | 63.26 | 61.72 | 61.72 | 53.0 | yes |
| ss_cold | 27 | 2 | -0.11 | 8.58 | 8.35 | 60.22 | 59.03 | 61.72 | 53.0 | yes |
| ss_cold | 27 | 3 | -0.11 | 10.36 | 10.12 | 58.18 | 57.09 | 61.72 | 51.8 | yes |
| ss_cold | 27 | 5 | -0.11 | 12.35 | 12.07 | 55.99 | 54.80 | 61.72 | 54.0 | yes |
| ss_cold | 27 | 10 | -0.12 | 13.16 | 12.85 | 55.12 | 53.54 | 61.72 | 64.5 | **no** |
| ss_cold | 27 | 20 | -0.07 | 10.56 | 10.28 | 57.96 | 56.09 | 61.72 | 87.2 | **no** |
| ss_cold | 125 | 1 | -0.14 | 6.11 | 5.90 | 63.21 | 61.77 | 61.72 | 53.0 | yes |
| ss_cold | 125 | 2 | -0.14 | 8.66 | 8.46 | 60.13 | 59.04 | 61.72 | 53.0 | yes |
| ss_cold | 125 | 3 | -0.14 | 10.53 | 10.34 | 58.00 | 57.03 | 61.72 | 51.8 | yes |
| ss_cold | 125 | 5 | -0.14 | 12.76 | 12.58 | 55.54 | 54.51 | 61.72 | 54.0 | yes |
| ss_cold | 125 | 10 | -0.14 | 14.12 | 14.01 | 54.09 | 52.70 | 61.72 | 64.5 | **no** |
| ss_cold | 125 | 20 | -0.17 | 12.13 | 12.12 | 56.22 | 54.54 | 61.72 | 87.2 | **no** |

**Corner dies that fail:** tt at -40 C with 5 pF, tt at -40 C with 10 pF, tt at -40 C with 20 pF, tt at 27 C with 5 pF, tt at 27 C with 10 pF, tt at 27 C with 20 pF, tt at 125 C with 5 pF, tt at 125 C with 10 pF, tt at 125 C with 20 pF, ss_hot at -40 C with 10 pF, ss_hot at -40 C with 20 pF, ss_hot at 27 C with 10 pF, ss_hot at 27 C with 20 pF, ss_hot at 125 C with 10 pF, ss_hot at 125 C with 20 pF, ff_cold at -40 C with 3 pF, ff_cold at -40 C with 5 pF, ff_cold at -40 C with 10 pF, ff_cold at -40 C with 20 pF, ff_cold at 27 C with 2 pF, ff_cold at 27 C with 3 pF, ff_cold at 27 C with 5 pF, ff_cold at 27 C with 10 pF, ff_cold at 27 C with 20 pF, ff_cold at 125 C with 2 pF, ff_cold at 125 C with 3 pF, ff_cold at 125 C with 5 pF, ff_cold at 125 C with 10 pF, ff_cold at 125 C with 20 pF, ss_cold at -40 C with 10 pF, ss_cold at -40 C with 20 pF, ss_cold at 27 C with 10 pF, ss_cold at 27 C with 20 pF, ss_cold at 125 C with 10 pF, ss_cold at 125 C with 20 pF.

## Trim referral

`runs/trim_table.toml` holds the tt process at 1.8 V and 27 C at every code with 1 pF pins, with its pin path (Rpin 226.6 Ohm, C0 53 fF), output impedance (371 Ohm, pole at 125 MHz) and worse pin's path at DC (234.9 Ohm), the ss_hot process and the ff_cold process at code zero there, and the tt process's transistor readings against its model's at each screen load. The tester reads the screen at code zero and refers its overshoot and 10 to 90% rise time within the family that these span, its path scaled by the die's own path at DC, to the member whose calibrated model reading is the same at the same load. It then takes the code whose margin with 1 pF pins lies nearest 60 deg at or above the 1 to 2 pF limit, 53.0 deg (`firmloop.trim`). A die's best code is the one that the same rule takes from the die's own margins with 1 pF pins at the tester's condition at each code.

A die is trimmed once, at 27 C. Here the model reads each corner die at 27 C and each good die of 200 drawn as the spread's are but from the anchors at 27 C alone (seed 2), 204 dies in all, at code zero at every load of the grid, with the typical die's calibration added to the model's reading as the transistors would read it. A corner die's path at DC is its `pin_path` reading, and a drawn die reads its Rpin over 0.977, the ratio that carries the DC limit to Rpin. The distance of the chosen code from the best one is counted in steps of 0.08 times the sink, chosen less best, and the referral's error is the referred margin less the die's own margin with 1 pF pins at code zero:

| Load (pF) | Readings | -3 or less | -2 | -1 | 0 | +1 | +2 | +3 or more | Not placed | Held at the family's end | Referral's error (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 204 | 0 | 0 | 19 | 179 | 6 | 0 | 0 | 0 | 25 | -0.20 to +3.54 |
| 1.5 | 204 | 0 | 0 | 19 | 179 | 6 | 0 | 0 | 0 | 26 | -0.18 to +3.54 |
| 2 | 204 | 0 | 0 | 19 | 179 | 6 | 0 | 0 | 0 | 27 | -0.18 to +3.54 |
| 2.5 | 204 | 0 | 0 | 19 | 181 | 4 | 0 | 0 | 0 | 27 | -0.20 to +3.54 |
| 3 | 204 | 0 | 0 | 22 | 178 | 4 | 0 | 0 | 0 | 27 | -0.22 to +3.54 |
| 4 | 204 | 0 | 0 | 28 | 172 | 4 | 0 | 0 | 0 | 28 | -0.24 to +3.37 |
| 5 | 204 | 0 | 0 | 33 | 168 | 3 | 0 | 0 | 0 | 29 | -0.25 to +3.32 |
| 7 | 204 | 0 | 0 | 38 | 163 | 3 | 0 | 0 | 0 | 29 | -0.24 to +3.51 |
| 10 | 204 | 0 | 0 | 50 | 151 | 3 | 0 | 0 | 0 | 29 | -0.18 to +3.54 |
| 14 | 204 | 0 | 0 | 63 | 139 | 2 | 0 | 0 | 0 | 31 | -0.08 to +3.83 |
| 20 | 204 | 0 | 7 | 88 | 109 | 0 | 0 | 0 | 0 | 31 | -0.14 to +4.54 |

**referral_error_steps = 2**, the largest distance over the good dies at 1, 10, 20 pF, written into the table. The codes chosen with 1, 10, 20 pF pins differ by more than one step for 1 of the 204 dies whose three readings were placed (by 2 steps for 1), and 0 dies have a reading there that was not placed.

The corner dies, each code with its margin with 1 pF pins at the tester's condition (deg):

| Die | Best code | Chosen at 1 pF | Chosen at 10 pF | Chosen at 20 pF |
|---|---|---|---|---|
| ff_cold at 27 C | 3 (58.57) | 3 (58.57) | 3 (58.57) | 3 (58.57) |
| ss_cold at 27 C | 6 (59.19) | 6 (59.19) | 6 (59.19) | 6 (59.19) |
| ss_hot at 27 C | 7 (60.11) | 7 (60.11) | 7 (60.11) | 7 (60.11) |
| tt at 27 C | 1 (59.65) | 1 (59.65) | 1 (59.65) | 1 (59.65) |

The dies' test-mode margins with 1 pF pins at the chosen code, at the tester's condition and at each operating condition, least to greatest over the readings that were placed (deg):

| Load | Readings | Tester's condition | At tt | At ss_hot | At ss_cold | At ff_cold | Least at an operating condition | Under 45 deg there |
|---|---|---|---|---|---|---|---|---|
| 1 pF | 204 | 51.92 to 60.98 | 51.92 to 60.98 | 52.60 to 61.38 | 52.49 to 62.30 | 52.48 to 61.98 | 51.92 | 0 |
| 10 pF | 204 | 51.92 to 60.98 | 51.92 to 60.98 | 52.60 to 61.38 | 52.49 to 62.30 | 52.48 to 61.98 | 51.92 | 0 |
| 20 pF | 204 | 51.92 to 60.98 | 51.92 to 60.98 | 52.60 to 61.38 | 52.49 to 62.30 | 52.48 to 61.81 | 51.92 | 0 |
| every load of the grid | 2244 | 51.92 to 60.98 | 51.92 to 60.98 | 52.60 to 61.38 | 52.49 to 62.30 | 52.48 to 61.98 | 51.92 | 0 |

0 readings could not be placed by the referral.

## The screen at the trimmed code

Each corner's process is trimmed from its own transistor readings at code zero at 27 C and 1.8 V with 1, 2, 3 pF pins, as the `trim` bench trims it, and the screen is run again at the code that each load chose, at -40, 27 and 125 C (the code is kept over temperature), and decided by the band that holds the load:

| Corner | Temp (C) | Pin load (pF) | Code | Overshoot (%) | Mapped margin (deg) | Band's limit (deg) | Passes |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1 | 1 | 7.98 | 60.93 | 53.0 | yes |
| tt | -40 | 2 | 1 | 10.47 | 58.06 | 53.0 | yes |
| tt | -40 | 3 | 1 | 12.10 | 56.26 | 51.8 | yes |
| tt | 27 | 1 | 1 | 8.47 | 60.36 | 53.0 | yes |
| tt | 27 | 2 | 1 | 11.03 | 57.44 | 53.0 | yes |
| tt | 27 | 3 | 1 | 12.77 | 55.54 | 51.8 | yes |
| tt | 125 | 1 | 1 | 8.33 | 60.52 | 53.0 | yes |
| tt | 125 | 2 | 1 | 10.94 | 57.54 | 53.0 | yes |
| tt | 125 | 3 | 1 | 12.79 | 55.52 | 51.8 | yes |
| ss_hot | -40 | 1 | 7 | 7.55 | 61.45 | 53.0 | yes |
| ss_hot | -40 | 2 | 7 | 10.06 | 58.53 | 53.0 | yes |
| ss_hot | -40 | 3 | 7 | 11.71 | 56.69 | 51.8 | yes |
| ss_hot | 27 | 1 | 7 | 8.23 | 60.63 | 53.0 | yes |
| ss_hot | 27 | 2 | 7 | 10.81 | 57.68 | 53.0 | yes |
| ss_hot | 27 | 3 | 7 | 12.56 | 55.76 | 51.8 | yes |
| ss_hot | 125 | 1 | 7 | 8.22 | 60.65 | 53.0 | yes |
| ss_hot | 125 | 2 | 7 | 10.84 | 57.65 | 53.0 | yes |
| ss_hot | 125 | 3 | 7 | 12.70 | 55.61 | 51.8 | yes |
| ff_cold | -40 | 1 | 3 | 8.99 | 59.75 | 53.0 | yes |
| ff_cold | -40 | 2 | 3 | 11.48 | 56.94 | 53.0 | yes |
| ff_cold | -40 | 3 | 3 | 13.11 | 55.17 | 51.8 | yes |
| ff_cold | 27 | 1 | 3 | 9.29 | 59.40 | 53.0 | yes |
| ff_cold | 27 | 2 | 3 | 11.86 | 56.52 | 53.0 | yes |
| ff_cold | 27 | 3 | 3 | 13.61 | 54.64 | 51.8 | yes |
| ff_cold | 125 | 1 | 3 | 9.02 | 59.72 | 53.0 | yes |
| ff_cold | 125 | 2 | 3 | 11.64 | 56.76 | 53.0 | yes |
| ff_cold | 125 | 3 | 3 | 13.50 | 54.75 | 51.8 | yes |
| ss_cold | -40 | 1 | 6 | 8.30 | 60.55 | 53.0 | yes |
| ss_cold | -40 | 2 | 6 | 10.83 | 57.66 | 53.0 | yes |
| ss_cold | -40 | 3 | 6 | 12.49 | 55.84 | 51.8 | yes |
| ss_cold | 27 | 1 | 6 | 9.10 | 59.62 | 53.0 | yes |
| ss_cold | 27 | 2 | 6 | 11.70 | 56.70 | 53.0 | yes |
| ss_cold | 27 | 3 | 6 | 13.45 | 54.80 | 51.8 | yes |
| ss_cold | 125 | 1 | 6 | 9.15 | 59.57 | 53.0 | yes |
| ss_cold | 125 | 2 | 6 | 11.79 | 56.60 | 53.0 | yes |
| ss_cold | 125 | 3 | 6 | 13.64 | 54.60 | 51.8 | yes |

Every corner's process passes at its trimmed code with 1, 2, 3 pF at every temperature.

## Settling records

Steps of several sizes and both signs at the outputs, through the model at every corner, settled to 0.1% of the step: +-0.05, +-0.1, +-0.25, +-0.5, +-1 V, each timed on its own on a grid of 1.4 ps at 20 ns. The model is linear, so the times agree for every size and sign, and the table gives the least and the greatest. Slewing is not modelled. The transistor figure is from the settle bench (0.5 V step, extracted core, code zero) of the same run.

| Corner | Mode | Settling (ns), least, model | Greatest, model | Overshoot (%), model | Settling (ns), transistors |
|---|---|---|---|---|---|
| tt | normal | 25.61 | 25.61 | 1.74 | 28.42 |
| tt | test | 30.81 | 30.81 | 9.82 |  |
| ss_hot | normal | 33.90 | 33.90 | 0.71 | 37.06 |
| ss_hot | test | 32.95 | 32.95 | 6.38 |  |
| ff_cold | normal | 19.59 | 19.59 | 2.97 | 22.33 |
| ff_cold | test | 26.74 | 26.74 | 12.97 |  |
| ss_cold | normal | 27.20 | 27.20 | 1.30 | 31.11 |
| ss_cold | test | 23.52 | 23.52 | 5.06 |  |
