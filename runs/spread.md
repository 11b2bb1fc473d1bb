# Loop model at the tester's condition, screening limits by pin load and settling records

Written by `scripts/spread.py` (`make spread`), which ran

```
signoff sim signoff/driver.toml model -j 6 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --out build/spread/model_tester
signoff sim signoff/driver.toml model -j 6 --samples 0 --at vdd=1.62 --at temp=125 --out build/spread/model_ss_hot
signoff sim signoff/driver.toml model -j 6 --samples 0 --at vdd=1.62 --at temp=-40 --out build/spread/model_ss_cold
signoff sim signoff/driver.toml model -j 6 --samples 0 --at vdd=1.98 --at temp=-40 --out build/spread/model_ff_cold
signoff sim signoff/driver.toml pin_path -j 6 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --out build/spread/pin_path
signoff sim signoff/driver.toml loop_test -j 6 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=2p,3p,5p --out build/spread/loop_test
signoff sim signoff/driver.toml noise_pins -j 6 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p,5p,10p,20p --out build/spread/noise_pins
signoff sim signoff/driver.toml screen -j 6 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p,5p,10p,20p --out build/spread/screen
signoff sim signoff/driver.toml settle -j 6 --samples 0 --out build/spread/settle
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
- Schematic of bias, feedback, test_mux; runs in build/spread/settle/spec

## Fits at the corners

Both modes with 1 pF on each test pin, at each corner's own supply and temperature.

| Corner | Mode | A0 (dB) | fp1 (kHz) | fp2 (MHz) | fz (MHz) | b0 | Req (Ohm) | Csum (fF) | Model margin (deg) | Tian margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 66.84 | 41.5 | 146.0 | 355 | 0.3355 | 3355 | 450 | 68.12 | 67.53 |
| tt | test | 65.00 | 50.3 | 102.2 | 869 | 0.5024 | 2513 | 357 | 58.10 | 57.37 |
| ss_hot | normal | 64.42 | 41.2 | 100.0 | 183 | 0.3352 | 4028 | 456 | 70.39 | 69.84 |
| ss_hot | test | 62.80 | 48.6 | 86.0 | 490 | 0.5028 | 3013 | 357 | 61.98 | 61.21 |
| ff_cold | normal | 68.06 | 46.4 | 189.7 | 636 | 0.3360 | 2796 | 445 | 66.09 | 65.49 |
| ff_cold | test | 66.12 | 57.0 | 119.7 | 1525 | 0.5029 | 2093 | 359 | 54.90 | 54.20 |
| ss_cold | normal | 65.95 | 45.5 | 94.2 | 104 | 0.3353 | 3696 | 478 | 70.87 | 70.25 |
| ss_cold | test | 64.61 | 52.0 | 176.6 | 755 | 0.5060 | 2747 | 391 | 64.11 | 63.28 |

A negative fz is a right-half-plane zero. Where the zero cancels p2 the fit holds p2 at the top of the sweep, 10 GHz, and lumps the higher poles into a right-half-plane zero.

## Trim codes

The model bench fits the test-mode loop with 1 pF pins at each of the eight codes, each code from an open-loop run and a Tian run of its own. Model margin, Tian's in parentheses, in deg, with the codes in the order of the sink current (0.68 to 1.24 times 250 uA), at the tester's condition:

| Process | Temp (C) | Code 4 | Code 5 | Code 6 | Code 7 | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 50.95 (50.25) | 53.35 (52.61) | 55.38 (54.61) | 57.15 (56.36) | 58.66 (57.85) | 60.04 (59.21) | 61.22 (60.40) | 62.28 (61.48) |
| tt | 27 | 50.05 (49.46) | 52.54 (51.90) | 54.66 (53.99) | 56.53 (55.83) | 58.10 (57.37) | 59.54 (58.80) | 60.80 (60.06) | 61.95 (61.21) |
| tt | 125 | 50.25 (49.74) | 52.71 (52.16) | 54.83 (54.24) | 56.69 (56.08) | 58.27 (57.63) | 59.73 (59.07) | 61.01 (60.35) | 62.20 (61.53) |
| ss_hot | -40 | 54.52 (53.72) | 56.96 (56.14) | 59.01 (58.17) | 60.78 (59.94) | 62.34 (61.48) | 63.61 (62.79) | 64.73 (63.96) | 65.73 (65.04) |
| ss_hot | 27 | 53.44 (52.74) | 56.01 (55.28) | 58.17 (57.41) | 60.05 (59.27) | 61.62 (60.83) | 63.07 (62.26) | 64.30 (63.51) | 65.41 (64.65) |
| ss_hot | 125 | 53.44 (52.85) | 55.99 (55.36) | 58.16 (57.49) | 60.06 (59.38) | 61.63 (60.93) | 63.10 (62.38) | 64.37 (63.65) | 65.51 (64.81) |
| ff_cold | -40 | 47.54 (46.96) | 49.82 (49.19) | 51.79 (51.13) | 53.53 (52.84) | 55.01 (54.28) | 56.37 (55.63) | 57.56 (56.82) | 58.67 (57.91) |
| ff_cold | 27 | 46.84 (46.34) | 49.20 (48.67) | 51.24 (50.67) | 53.05 (52.44) | 54.59 (53.96) | 56.02 (55.37) | 57.28 (56.61) | 58.43 (57.76) |
| ff_cold | 125 | 47.24 (46.80) | 49.56 (49.10) | 51.60 (51.09) | 53.39 (52.86) | 54.93 (54.38) | 56.37 (55.80) | 57.64 (57.06) | 58.81 (58.22) |
| ss_cold | -40 | 55.84 (55.02) | 58.10 (57.27) | 60.00 (59.17) | 61.66 (60.84) | 63.09 (62.24) | 64.32 (63.52) | 65.36 (64.63) | 66.30 (65.64) |
| ss_cold | 27 | 54.72 (54.01) | 57.12 (56.38) | 59.14 (58.38) | 60.91 (60.14) | 62.38 (61.60) | 63.75 (62.96) | 64.92 (64.15) | 65.97 (65.23) |
| ss_cold | 125 | 54.63 (54.02) | 57.03 (56.39) | 59.07 (58.40) | 60.85 (60.17) | 62.34 (61.65) | 63.74 (63.03) | 64.95 (64.24) | 66.05 (65.35) |

At each corner's own supply and temperature:

| Corner | Code 4 | Code 5 | Code 6 | Code 7 | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|---|---|---|
| tt | 50.05 (49.46) | 52.54 (51.90) | 54.66 (53.99) | 56.53 (55.83) | 58.10 (57.37) | 59.54 (58.80) | 60.80 (60.06) | 61.95 (61.21) |
| ss_hot | 53.86 (53.24) | 56.38 (55.71) | 58.50 (57.80) | 60.35 (59.63) | 61.98 (61.21) | 63.39 (62.62) | 64.65 (63.85) | 65.77 (64.98) |
| ff_cold | 47.33 (46.76) | 49.65 (49.04) | 51.65 (51.00) | 53.41 (52.73) | 54.90 (54.20) | 56.28 (55.57) | 57.52 (56.78) | 58.63 (57.89) |
| ss_cold | 56.31 (55.38) | 58.57 (57.62) | 60.67 (59.75) | 62.28 (61.35) | 64.11 (63.28) | 65.32 (64.47) | 66.47 (65.69) | 67.35 (66.60) |

The model agrees with Tian within 0.99 deg at every code, anchor and operating condition (`model_pm_trim` bounds it by 4 deg).

## The model with heavy pins

Each output reaches its test pin through the pin switch and Riso, and the tester loads the pin with C and 1 MOhm. The output therefore drives one branch of admittance Y(C) = s C' / (1 + s Rpin C'), with C' = C + C0, through the amplifier's own output impedance Zout, and the open-loop gain at a load C is the fitted gain at the run's load times F(C_run) / F(C), with F = 1 + Zout Y. The model bench fits Rpin and C0 from the pin over the output of its Tian runs at 1 and 20 pF, and Zout = r0 / (1 + s / w0) near the crossover from the ratio of its two open-loop responses, so the loop at any load, and at any pin path, follows from the 1 pF fit and these four numbers. A Tian run at 10 pF checks the model where it interpolates. The step at the pins is the closed loop's step through g0 / (1 + s Rpin C').

At the tester's condition, each corner's process at 1.8 V (Tian less model, so a negative error is a model that reads high):

| Corner | Temp (C) | Rpin (Ohm) | C0 (fF) | Zout (Ohm) | Zout pole (MHz) | Zout fit, worst (deg) | Error at 1 pF (deg) | Error at 2 pF (deg) | Error at 3 pF (deg) | Error at 5 pF (deg) | Error at 10 pF (deg) | Error at 20 pF (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 219.7 | 48 | 314 | 150 | 0.96 | -0.81 | -0.75 | -0.70 | -0.58 | -0.35 | -0.04 |
| tt | 27 | 226.6 | 53 | 371 | 123 | 1.01 | -0.73 | -0.67 | -0.61 | -0.49 | -0.24 | +0.10 |
| tt | 125 | 239.8 | 59 | 438 | 102 | 1.11 | -0.64 | -0.58 | -0.51 | -0.38 | -0.10 | +0.28 |
| ss_hot | -40 | 249.1 | 49 | 313 | 155 | 0.87 | -0.87 | -0.82 | -0.77 | -0.66 | -0.44 | -0.15 |
| ss_hot | 27 | 256.4 | 52 | 370 | 126 | 0.91 | -0.79 | -0.74 | -0.69 | -0.58 | -0.35 | -0.04 |
| ss_hot | 125 | 271.1 | 58 | 437 | 103 | 0.99 | -0.70 | -0.65 | -0.59 | -0.47 | -0.22 | +0.13 |
| ff_cold | -40 | 189.6 | 49 | 315 | 146 | 1.06 | -0.72 | -0.65 | -0.58 | -0.45 | -0.20 | +0.12 |
| ff_cold | 27 | 195.8 | 55 | 371 | 121 | 1.11 | -0.63 | -0.56 | -0.49 | -0.36 | -0.09 | +0.26 |
| ff_cold | 125 | 207.4 | 61 | 439 | 100 | 1.24 | -0.55 | -0.48 | -0.40 | -0.26 | +0.04 | +0.44 |
| ss_cold | -40 | 248.6 | 48 | 306 | 160 | 0.82 | -0.84 | -0.80 | -0.75 | -0.65 | -0.44 | -0.15 |
| ss_cold | 27 | 256.0 | 52 | 360 | 130 | 0.86 | -0.78 | -0.74 | -0.69 | -0.59 | -0.36 | -0.06 |
| ss_cold | 125 | 270.7 | 57 | 426 | 106 | 0.94 | -0.70 | -0.65 | -0.59 | -0.48 | -0.24 | +0.10 |

Tian's margins at 2, 3, 5 pF come from the `loop_test` runs, the others from the model bench's own runs. At each corner's own supply and temperature, the model bench's figures:

| Corner | Error at 1 pF (deg) | At 10 pF | At 20 pF | Model at 20 pF (deg) | Tian at 20 pF (deg) |
|---|---|---|---|---|---|
| tt | 0.73 | 0.24 | 0.10 | 52.67 | 52.77 |
| ss_hot | 0.76 | 0.31 | 0.05 | 56.61 | 56.67 |
| ff_cold | 0.71 | 0.19 | 0.12 | 50.69 | 50.80 |
| ss_cold | 0.83 | 0.51 | 0.27 | 65.19 | 64.92 |

Test-mode margin and the overshoot at the pins against the load at the tester's condition:

| Corner | Temp (C) | 1 pF | 1.5 pF | 2 pF | 2.5 pF | 3 pF | 4 pF | 5 pF | 7 pF | 10 pF | 14 pF | 20 pF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 58.7 deg, 9.33% | 57.2 deg, 10.69% | 56.0 deg, 11.79% | 55.0 deg, 12.67% | 54.2 deg, 13.35% | 52.9 deg, 14.28% | 52.1 deg, 14.78% | 51.4 deg, 15.02% | 51.5 deg, 14.42% | 52.6 deg, 12.97% | 54.8 deg, 10.57% |
| tt | 27 | 58.1 deg, 9.87% | 56.6 deg, 11.28% | 55.4 deg, 12.43% | 54.3 deg, 13.37% | 53.5 deg, 14.13% | 52.1 deg, 15.22% | 51.2 deg, 15.88% | 50.3 deg, 16.42% | 50.1 deg, 16.17% | 50.8 deg, 15.04% | 52.7 deg, 12.91% |
| tt | 125 | 58.3 deg, 9.71% | 56.8 deg, 11.14% | 55.5 deg, 12.35% | 54.4 deg, 13.35% | 53.5 deg, 14.19% | 52.0 deg, 15.44% | 51.0 deg, 16.28% | 49.8 deg, 17.15% | 49.3 deg, 17.31% | 49.6 deg, 16.59% | 51.1 deg, 14.86% |
| ss_hot | -40 | 62.3 deg, 5.92% | 60.9 deg, 7.25% | 59.7 deg, 8.36% | 58.6 deg, 9.25% | 57.8 deg, 9.97% | 56.5 deg, 10.99% | 55.7 deg, 11.59% | 54.8 deg, 12.01% | 54.8 deg, 11.67% | 55.7 deg, 10.50% | 57.8 deg, 8.44% |
| ss_hot | 27 | 61.6 deg, 6.64% | 60.2 deg, 8.00% | 58.9 deg, 9.15% | 57.8 deg, 10.10% | 56.9 deg, 10.88% | 55.5 deg, 12.03% | 54.6 deg, 12.76% | 53.5 deg, 13.44% | 53.2 deg, 13.39% | 53.8 deg, 12.49% | 55.6 deg, 10.63% |
| ss_hot | 125 | 61.6 deg, 6.66% | 60.2 deg, 8.03% | 58.9 deg, 9.21% | 57.8 deg, 10.22% | 56.8 deg, 11.06% | 55.3 deg, 12.36% | 54.3 deg, 13.25% | 53.0 deg, 14.23% | 52.3 deg, 14.55% | 52.6 deg, 14.02% | 53.9 deg, 12.50% |
| ff_cold | -40 | 55.0 deg, 12.90% | 53.5 deg, 14.29% | 52.3 deg, 15.39% | 51.4 deg, 16.26% | 50.6 deg, 16.92% | 49.4 deg, 17.80% | 48.6 deg, 18.26% | 48.0 deg, 18.39% | 48.2 deg, 17.63% | 49.3 deg, 16.00% | 51.5 deg, 13.34% |
| ff_cold | 27 | 54.6 deg, 13.29% | 53.1 deg, 14.73% | 51.9 deg, 15.89% | 50.9 deg, 16.83% | 50.0 deg, 17.58% | 48.7 deg, 18.63% | 47.9 deg, 19.26% | 47.0 deg, 19.71% | 46.9 deg, 19.35% | 47.6 deg, 18.08% | 49.5 deg, 15.76% |
| ff_cold | 125 | 54.9 deg, 12.93% | 53.4 deg, 14.40% | 52.2 deg, 15.62% | 51.1 deg, 16.63% | 50.2 deg, 17.46% | 48.8 deg, 18.70% | 47.8 deg, 19.51% | 46.7 deg, 20.32% | 46.2 deg, 20.41% | 46.6 deg, 19.60% | 48.1 deg, 17.73% |
| ss_cold | -40 | 63.1 deg, 5.25% | 61.6 deg, 6.57% | 60.4 deg, 7.68% | 59.4 deg, 8.59% | 58.5 deg, 9.32% | 57.2 deg, 10.37% | 56.3 deg, 11.01% | 55.4 deg, 11.51% | 55.3 deg, 11.24% | 56.2 deg, 10.16% | 58.2 deg, 8.18% |
| ss_cold | 27 | 62.4 deg, 5.96% | 60.9 deg, 7.30% | 59.7 deg, 8.45% | 58.6 deg, 9.40% | 57.7 deg, 10.20% | 56.3 deg, 11.37% | 55.3 deg, 12.14% | 54.2 deg, 12.87% | 53.8 deg, 12.89% | 54.4 deg, 12.07% | 56.1 deg, 10.29% |
| ss_cold | 125 | 62.3 deg, 6.03% | 60.9 deg, 7.39% | 59.6 deg, 8.57% | 58.5 deg, 9.57% | 57.5 deg, 10.43% | 56.0 deg, 11.74% | 54.9 deg, 12.65% | 53.6 deg, 13.67% | 52.9 deg, 14.06% | 53.1 deg, 13.59% | 54.4 deg, 12.14% |

## Referral to the operating conditions

A die is good when its least test-mode margin with 1 pF pins over the four operating conditions is 45 deg or more: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), each at the die's own process. The model bench fitted every corner's process at each of them. We call each corner's process at the tester's supply and one of its temperatures an anchor, twelve in all. An anchor's move to an operating condition is what its coordinates change from the tester's condition to that condition on the same process. A die of the spread takes, for each operating condition, the mean of the twelve anchors' moves weighted by its own weights (drawn once a die), so one die never mixes the move of one parameter from one process with that of another from a different one, and its least margin over the four conditions is its referred margin. The guard band then holds the move from the tester's condition to the die's worst operating condition, die by die, together with the load's move.

The trim moves a die in the same way. At another code it takes the weighted mean of the anchors' moves from code zero to that code at the tester's condition, and at each operating condition their moves from code zero at the tester's condition to that code at that condition, with the same weights. The die keeps its own pin path and output impedance at every code, since the model bench fits those at code zero only. A die at a code has its own referred margin, so a die may be good at one code and under 45 deg at another.

Each anchor's test-mode margin at 1 pF and code zero, at the tester's condition and at each operating condition (model, Tian in parentheses):

| Process | Tester temp (C) | Tester (deg) | At tt (deg) | At ss_hot (deg) | At ss_cold (deg) | At ff_cold (deg) |
|---|---|---|---|---|---|---|
| tt | -40 | 58.66 (57.85) | 58.10 (57.37) | 58.63 (57.94) | 59.35 (58.47) | 58.58 (57.78) |
| tt | 27 | 58.10 (57.37) | 58.10 (57.37) | 58.63 (57.94) | 59.35 (58.47) | 58.58 (57.78) |
| tt | 125 | 58.27 (57.63) | 58.10 (57.37) | 58.63 (57.94) | 59.35 (58.47) | 58.58 (57.78) |
| ss_hot | -40 | 62.34 (61.48) | 61.62 (60.83) | 61.98 (61.21) | 62.96 (62.04) | 62.18 (61.39) |
| ss_hot | 27 | 61.62 (60.83) | 61.62 (60.83) | 61.98 (61.21) | 62.96 (62.04) | 62.18 (61.39) |
| ss_hot | 125 | 61.63 (60.93) | 61.62 (60.83) | 61.98 (61.21) | 62.96 (62.04) | 62.18 (61.39) |
| ff_cold | -40 | 55.01 (54.28) | 54.59 (53.96) | 55.29 (54.70) | 55.57 (54.73) | 54.90 (54.20) |
| ff_cold | 27 | 54.59 (53.96) | 54.59 (53.96) | 55.29 (54.70) | 55.57 (54.73) | 54.90 (54.20) |
| ff_cold | 125 | 54.93 (54.38) | 54.59 (53.96) | 55.29 (54.70) | 55.57 (54.73) | 54.90 (54.20) |
| ss_cold | -40 | 63.09 (62.24) | 62.38 (61.60) | 62.70 (61.93) | 64.11 (63.28) | 62.96 (62.19) |
| ss_cold | 27 | 62.38 (61.60) | 62.38 (61.60) | 62.70 (61.93) | 64.11 (63.28) | 62.96 (62.19) |
| ss_cold | 125 | 62.34 (61.65) | 62.38 (61.60) | 62.70 (61.93) | 64.11 (63.28) | 62.96 (62.19) |

The model's error at the operating conditions with 1 pF pins, Tian less model, runs from -0.99 to -0.47 deg over every code.

## The pin path

The `pin_path` bench forces 20 uA into each test pin in test mode and reads the pin's move, which is the switch and Riso in series plus the output's own move (`zout_p_ohm`). The model's Rpin is the same path seen near the crossover, from the slope of the pin pole against the load. The two agree once the output's move is taken off the DC reading:

| Corner | Temp (C) | DC reading, worse pin (Ohm) | Output's move (Ohm) | DC less the output (Ohm) | Rpin of the fit (Ohm) | Rpin over DC |
|---|---|---|---|---|---|---|
| tt | -40 | 225.8 | 6.1 | 219.8 | 219.7 | 0.973 |
| tt | 27 | 234.9 | 8.2 | 226.7 | 226.6 | 0.965 |
| tt | 125 | 252.6 | 12.8 | 239.8 | 239.8 | 0.949 |
| ss_hot | -40 | 255.0 | 5.9 | 249.1 | 249.1 | 0.977 |
| ss_hot | 27 | 264.4 | 7.9 | 256.5 | 256.4 | 0.970 |
| ss_hot | 125 | 283.4 | 12.3 | 271.1 | 271.1 | 0.957 |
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
| fp1 (kHz) | 39.2 | 65.8 |
| fp2 (MHz) | 78.6 | 170.3 |
| 1/fz (1/GHz) | 0.366 | 1.726 |
| b0 | 0.5019 | 0.5029 |
| Req Csum (ps) | 752 | 1068 |
| Rpin (Ohm) | 189.6 | 342.1 |
| C0 (fF) | 48 | 61 |
| Zout (Ohm) | 306 | 439 |
| Zout pole (MHz) | 100 | 160 |

At 1 pF and the tester's condition the test-mode margin over the spread runs from 41.27 to 75.14 deg, the overshoot at the pins from 0.00% to 27.87%, and the referred margin from 40.85 to 74.92 deg; 6 of the 212 dies are under 45 deg at code zero. Over the eight codes the margin at 1 pF runs from 32.87 to 77.16 deg and the referred margin from 32.58 to 76.68 deg; 120 of the 1696 die-codes are under 45 deg.

## Past the spread

From each anchor's fit at 1 pF, p2 is lowered in 6 steps to a fifth, and at each step the zero is moved in 6 steps from its fitted place, through infinity, to a right-half-plane zero at twice the lowered p2, as a die with a weak output stage or a shorted Rz would show. Each of these is taken once with the anchor's own pin path and once with Rpin at the top of the box, and keeps the anchor's output impedance and its moves to the operating conditions. That gives 864 dies, with referred margins at code zero from -40.2 to 62.4 deg; 634 of them are under 45 deg. Each takes its anchor's code moves as well, and 5226 of the 6912 die-codes are under 45 deg.

## Screening limits by pin load

The tester reads the overshoot of the test-mode step at the pins and maps it to a margin by the exact second-order relation. A reading at load C is then in error against the die's referred margin by the mapping error at C (the mapped margin against the model's margin at C), the move due to the load (the margin at C against the margin at 1 pF) and the move to the worst operating condition (the referred margin against the margin at 1 pF at the tester's condition). The reading error of a die is the sum of the three, its mapped margin less its referred margin. The tester screens a die at the code that the trim chose for it, so the limit must hold at every code: each modelled die is taken at each of the eight codes as a die-code of its own. Each band's guard band is the worst reading error over every modelled die-code that reads 40 deg or more (one that reads less fails every limit here) at every load of the grid inside the band, plus the model's error and the reading noise, rounded up to 0.1 deg:

- The model's term is the largest of Tian's margin less the model's and of the transistors' mapped margin less the model's, at the tester's condition and the checked loads inside the band (at every code with 1 pF pins, at code zero at the heavier loads), less the least of Tian's margin less the model's at the operating conditions at every code, because the referred margin carries that error too.
- The reading noise is three sigma of the mapped margin after the tester's averaging, from the `noise_pins` bench at each screen load inside the band at every corner and temperature, with the count of steps that brings it to 0.3 deg or under (`firmloop.reading`).

The grid is 1, 1.5, 2, 2.5, 3, 4, 5, 7, 10, 14, 20 pF. A load on a shared edge belongs to the lower band, and the edge loads are counted in both bands, since the limit must also hold just above the edge.

| Band | Die-codes counted | Mapping error, worst (deg) | Load's move (deg) | Move to the worst condition (deg) | Reading error, worst (deg) | Model (deg) | Noise (deg, steps averaged) | Guard band (deg) | Limit (deg) | Limit (overshoot) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 to 2 pF | 4122 | 2.33 | -3.60 to 0.00 | -32.91 to 0.32 | 6.30 (defect, 1 pF) | 1.16 | 0.30 (5) | 7.8 | 52.8 | 15.358% |
| 2 to 3 pF | 3861 | 2.77 | -6.47 to -0.32 | -32.91 to 0.32 | 5.30 (defect, 3 pF) | 1.15 | 0.28 (5) | 6.8 | 51.8 | 16.330% |
| 3 to 5 pF | 3825 | 5.00 | -10.55 to 1.82 | -32.91 to 0.32 | 7.57 (defect, 5 pF) | 1.15 | 0.28 (5) | 9.0 | 54.0 | 14.210% |
| 5 to 10 pF | 4376 | 10.86 | -15.34 to 8.49 | -32.91 to 0.32 | 18.07 (defect, 10 pF) | 1.27 | 0.30 (6) | 19.7 | 64.7 | 4.943% |
| 10 to 20 pF | 5787 | 23.29 | -17.09 to 18.41 | -32.91 to 0.32 | 40.20 (defect, 20 pF) | 1.44 | 0.30 (none passes) | 42.0 | 87.0 | 0.000% |

A mapping error or a move that makes the reading pessimistic lowers the worst reading error, so a guard band can be smaller than its parts' worst values.

The decision on one reading, which the screen's post and the datasheet share: a refused reading fails (the pin step more than 5% off, the end still moving, a load outside every band, or a pin path over 350 Ohm); an overshoot under 0.001 of the step fails where the band's count of good die-codes under that floor is zero and passes otherwise, the DC check carrying the pin path; any other reading passes when its mapped margin is at or above the band's limit. A modelled die carries its Rpin against the top of the box.

Counts by band, each die-code counted once when it fails or passes at some load of the band:

| Band | Die-codes of the spread | Good (referred 45 deg or more) | Good die-codes failing | Die-codes under 45 deg, spread and past it | Passing | Good die-codes under the readable floor |
|---|---|---|---|---|---|---|
| 1 to 2 pF | 1696 | 1576 | 419 (1079 at a load) | 5346 | 0 (0 at a load) | 34 |
| 2 to 3 pF | 1696 | 1576 | 446 (1263 at a load) | 5346 | 0 (0 at a load) | 2 |
| 3 to 5 pF | 1696 | 1576 | 736 (1842 at a load) | 5346 | 0 (0 at a load) | 0 |
| 5 to 10 pF | 1696 | 1576 | 1576 (3876 at a load) | 5346 | 0 (0 at a load) | 0 |
| 10 to 20 pF | 1696 | 1576 | 1576 (4728 at a load) | 5346 | 0 (0 at a load) | 0 |

The grid's own error: on a grid of 0.25 pF the worst reading error of the anchors inside each band is 2.05 deg for 1 to 2 pF, -0.99 deg for 2 to 3 pF, -2.54 deg for 3 to 5 pF, -2.30 deg for 5 to 10 pF, 3.94 deg for 10 to 20 pF, against 2.05, -0.99, -2.54, -2.30, 3.94 deg on the grid above.

No modelled die under 45 deg passes in any band at any code. The limits fail good die-codes of the spread in the bands 1 to 2 pF (419 of 1576), 2 to 3 pF (446 of 1576), 3 to 5 pF (736 of 1576), 5 to 10 pF (1576 of 1576), 10 to 20 pF (1576 of 1576), which is the yield that the guard bands cost.

**The screen works only up to 1 pF on each pin.** In the bands 1 to 2 pF, 2 to 3 pF, 3 to 5 pF, 5 to 10 pF, 10 to 20 pF the limit that keeps out every modelled die under 45 deg also fails dies of the corners on the transistors (next section). Two things raise the reading of a weak die there. The pin branch puts a pole and a zero under the crossover that lower the crossover and add margin, so every corner's Tian margin is higher at 20 pF than at 10 pF, and a die far under 45 deg with 1 pF pins is much less so at 20 pF. The pin pole then filters the step, the more so the slower the path. The worst dies of these bands read 53.0 deg at 1 pF with a referred margin of 46.7 deg, 41.7 deg at 3 pF with a referred margin of 36.4 deg, 44.0 deg at 5 pF with a referred margin of 36.4 deg, 41.4 deg at 10 pF with a referred margin of 23.3 deg, 61.1 deg at 20 pF with a referred margin of 20.9 deg.

## Transistors at the tester's condition

The screen bench (150 mV step at the test pins, extracted core, code zero) at every corner's process, 1.8 V and each temperature, read by `firmloop.reading` as the screen's post reads it, against the model's step at the pins and decided by the band that holds the load. Tian's margin is the screen run's own at that load, and the referred margin is the least of Tian's margins with 1 pF pins at the four operating conditions on that process.

| Corner | Temp (C) | Pin load (pF) | Step error (%) | Overshoot (%), transistors | Model (%) | Mapped margin (deg) | Tian at the load (deg) | Referred, Tian (deg) | Band's limit (deg) | Passes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1 | -0.13 | 9.44 | 9.33 | 59.23 | 57.84 | 57.37 | 52.8 | yes |
| tt | -40 | 2 | -0.13 | 11.93 | 11.79 | 56.44 | 55.22 | 57.37 | 52.8 | yes |
| tt | -40 | 3 | -0.13 | 13.53 | 13.35 | 54.72 | 53.44 | 57.37 | 51.8 | yes |
| tt | -40 | 5 | -0.13 | 15.06 | 14.78 | 53.11 | 51.55 | 57.37 | 54.0 | **no** |
| tt | -40 | 10 | -0.13 | 14.86 | 14.42 | 53.32 | 51.16 | 57.37 | 64.7 | **no** |
| tt | -40 | 20 | -0.13 | 11.13 | 10.57 | 57.32 | 54.71 | 57.37 | 87.0 | **no** |
| tt | 27 | 1 | -0.14 | 9.99 | 9.87 | 58.61 | 57.37 | 57.37 | 52.8 | yes |
| tt | 27 | 2 | -0.14 | 12.54 | 12.43 | 55.78 | 54.70 | 57.37 | 52.8 | yes |
| tt | 27 | 3 | -0.14 | 14.26 | 14.13 | 53.95 | 52.84 | 57.37 | 51.8 | yes |
| tt | 27 | 5 | -0.14 | 16.04 | 15.88 | 52.10 | 50.74 | 57.37 | 54.0 | **no** |
| tt | 27 | 10 | -0.15 | 16.37 | 16.17 | 51.76 | 49.84 | 57.37 | 64.7 | **no** |
| tt | 27 | 20 | -0.11 | 13.15 | 12.91 | 55.13 | 52.77 | 57.37 | 87.0 | **no** |
| tt | 125 | 1 | -0.18 | 9.83 | 9.71 | 58.78 | 57.63 | 57.37 | 52.8 | yes |
| tt | 125 | 2 | -0.18 | 12.45 | 12.35 | 55.88 | 54.92 | 57.37 | 52.8 | yes |
| tt | 125 | 3 | -0.18 | 14.27 | 14.19 | 53.93 | 52.97 | 57.37 | 51.8 | yes |
| tt | 125 | 5 | -0.18 | 16.34 | 16.28 | 51.79 | 50.64 | 57.37 | 54.0 | **no** |
| tt | 125 | 10 | -0.21 | 17.29 | 17.31 | 50.83 | 49.17 | 57.37 | 64.7 | **no** |
| tt | 125 | 20 | -0.07 | 14.71 | 14.86 | 53.47 | 51.35 | 57.37 | 87.0 | **no** |
| ss_hot | -40 | 1 | -0.15 | 6.31 | 5.92 | 62.96 | 61.44 | 60.83 | 52.8 | yes |
| ss_hot | -40 | 2 | -0.15 | 8.75 | 8.36 | 60.02 | 58.82 | 60.83 | 52.8 | yes |
| ss_hot | -40 | 3 | -0.15 | 10.41 | 9.97 | 58.13 | 56.99 | 60.83 | 51.8 | yes |
| ss_hot | -40 | 5 | -0.15 | 12.10 | 11.59 | 56.26 | 54.96 | 60.83 | 54.0 | yes |
| ss_hot | -40 | 10 | -0.15 | 12.27 | 11.67 | 56.08 | 54.32 | 60.83 | 64.7 | **no** |
| ss_hot | -40 | 20 | -0.14 | 9.04 | 8.44 | 59.70 | 57.60 | 60.83 | 87.0 | **no** |
| ss_hot | 27 | 1 | -0.15 | 6.92 | 6.64 | 62.21 | 60.83 | 60.83 | 52.8 | yes |
| ss_hot | 27 | 2 | -0.15 | 9.43 | 9.15 | 59.25 | 58.16 | 60.83 | 52.8 | yes |
| ss_hot | 27 | 3 | -0.15 | 11.18 | 10.88 | 57.27 | 56.24 | 60.83 | 51.8 | yes |
| ss_hot | 27 | 5 | -0.15 | 13.11 | 12.76 | 55.17 | 54.01 | 60.83 | 54.0 | yes |
| ss_hot | 27 | 10 | -0.15 | 13.77 | 13.39 | 54.47 | 52.87 | 60.83 | 64.7 | **no** |
| ss_hot | 27 | 20 | -0.11 | 10.99 | 10.63 | 57.49 | 55.55 | 60.83 | 87.0 | **no** |
| ss_hot | 125 | 1 | -0.17 | 6.90 | 6.66 | 62.23 | 60.92 | 60.83 | 52.8 | yes |
| ss_hot | 125 | 2 | -0.17 | 9.45 | 9.21 | 59.22 | 58.22 | 60.83 | 52.8 | yes |
| ss_hot | 125 | 3 | -0.17 | 11.30 | 11.06 | 57.14 | 56.22 | 60.83 | 51.8 | yes |
| ss_hot | 125 | 5 | -0.17 | 13.47 | 13.25 | 54.78 | 53.77 | 60.83 | 54.0 | yes |
| ss_hot | 125 | 10 | -0.17 | 14.70 | 14.55 | 53.48 | 52.06 | 60.83 | 64.7 | **no** |
| ss_hot | 125 | 20 | -0.20 | 12.55 | 12.50 | 55.77 | 54.02 | 60.83 | 87.0 | **no** |
| ff_cold | -40 | 1 | -0.14 | 12.75 | 12.90 | 55.56 | 54.28 | 53.96 | 52.8 | yes |
| ff_cold | -40 | 2 | -0.14 | 15.24 | 15.39 | 52.92 | 51.69 | 53.96 | 52.8 | yes |
| ff_cold | -40 | 3 | -0.14 | 16.80 | 16.92 | 51.32 | 49.97 | 53.96 | 51.8 | **no** |
| ff_cold | -40 | 5 | -0.14 | 18.22 | 18.26 | 49.90 | 48.19 | 53.96 | 54.0 | **no** |
| ff_cold | -40 | 10 | -0.14 | 17.78 | 17.63 | 50.34 | 47.96 | 53.96 | 64.7 | **no** |
| ff_cold | -40 | 20 | -0.15 | 13.72 | 13.34 | 54.52 | 51.63 | 53.96 | 87.0 | **no** |
| ff_cold | 27 | 1 | -0.16 | 13.21 | 13.29 | 55.06 | 53.96 | 53.96 | 52.8 | yes |
| ff_cold | 27 | 2 | -0.16 | 15.78 | 15.89 | 52.36 | 51.32 | 53.96 | 52.8 | **no** |
| ff_cold | 27 | 3 | -0.16 | 17.45 | 17.58 | 50.66 | 49.51 | 53.96 | 51.8 | **no** |
| ff_cold | 27 | 5 | -0.16 | 19.14 | 19.26 | 48.99 | 47.52 | 53.96 | 54.0 | **no** |
| ff_cold | 27 | 10 | -0.15 | 19.26 | 19.35 | 48.87 | 46.78 | 53.96 | 64.7 | **no** |
| ff_cold | 27 | 20 | -0.16 | 15.76 | 15.76 | 52.38 | 49.80 | 53.96 | 87.0 | **no** |
| ff_cold | 125 | 1 | -0.19 | 12.93 | 12.93 | 55.37 | 54.38 | 53.96 | 52.8 | yes |
| ff_cold | 125 | 2 | -0.19 | 15.57 | 15.62 | 52.58 | 51.69 | 53.96 | 52.8 | **no** |
| ff_cold | 125 | 3 | -0.19 | 17.37 | 17.46 | 50.74 | 49.78 | 53.96 | 51.8 | **no** |
| ff_cold | 125 | 5 | -0.19 | 19.35 | 19.51 | 48.78 | 47.55 | 53.96 | 54.0 | **no** |
| ff_cold | 125 | 10 | -0.22 | 20.13 | 20.41 | 48.03 | 46.24 | 53.96 | 64.7 | **no** |
| ff_cold | 125 | 20 | -0.05 | 17.28 | 17.73 | 50.83 | 48.50 | 53.96 | 87.0 | **no** |
| ss_cold | -40 | 1 | -0.09 | 5.59 | 5.25 | 63.87 | 62.24 | 61.60 | 52.8 | yes |
| ss_cold | -40 | 2 | -0.09 | 8.02 | 7.68 | 60.89 | 59.62 | 61.60 | 52.8 | yes |
| ss_cold | -40 | 3 | -0.09 | 9.69 | 9.32 | 58.94 | 57.77 | 61.60 | 51.8 | yes |
| ss_cold | -40 | 5 | -0.09 | 11.45 | 11.01 | 56.97 | 55.68 | 61.60 | 54.0 | yes |
| ss_cold | -40 | 10 | -0.09 | 11.77 | 11.24 | 56.63 | 54.91 | 61.60 | 64.7 | **no** |
| ss_cold | -40 | 20 | -0.08 | 8.71 | 8.18 | 60.07 | 58.04 | 61.60 | 87.0 | **no** |
| ss_cold | 27 | 1 | -0.11 | 6.22 | 5.96 | 63.06 | 61.60 | 61.60 | 52.8 | yes |
| ss_cold | 27 | 2 | -0.11 | 8.72 | 8.45 | 60.07 | 58.93 | 61.60 | 52.8 | yes |
| ss_cold | 27 | 3 | -0.11 | 10.49 | 10.20 | 58.05 | 57.00 | 61.60 | 51.8 | yes |
| ss_cold | 27 | 5 | -0.11 | 12.46 | 12.14 | 55.86 | 54.71 | 61.60 | 54.0 | yes |
| ss_cold | 27 | 10 | -0.12 | 13.25 | 12.89 | 55.02 | 53.46 | 61.60 | 64.7 | **no** |
| ss_cold | 27 | 20 | -0.07 | 10.63 | 10.29 | 57.89 | 56.01 | 61.60 | 87.0 | **no** |
| ss_cold | 125 | 1 | -0.14 | 6.26 | 6.03 | 63.02 | 61.65 | 61.60 | 52.8 | yes |
| ss_cold | 125 | 2 | -0.14 | 8.78 | 8.57 | 59.99 | 58.94 | 61.60 | 52.8 | yes |
| ss_cold | 125 | 3 | -0.14 | 10.64 | 10.43 | 57.87 | 56.93 | 61.60 | 51.8 | yes |
| ss_cold | 125 | 5 | -0.14 | 12.86 | 12.65 | 55.44 | 54.43 | 61.60 | 54.0 | yes |
| ss_cold | 125 | 10 | -0.14 | 14.20 | 14.06 | 54.01 | 52.63 | 61.60 | 64.7 | **no** |
| ss_cold | 125 | 20 | -0.17 | 12.19 | 12.14 | 56.16 | 54.47 | 61.60 | 87.0 | **no** |

**Corner dies that fail:** tt at -40 C with 5 pF, tt at -40 C with 10 pF, tt at -40 C with 20 pF, tt at 27 C with 5 pF, tt at 27 C with 10 pF, tt at 27 C with 20 pF, tt at 125 C with 5 pF, tt at 125 C with 10 pF, tt at 125 C with 20 pF, ss_hot at -40 C with 10 pF, ss_hot at -40 C with 20 pF, ss_hot at 27 C with 10 pF, ss_hot at 27 C with 20 pF, ss_hot at 125 C with 10 pF, ss_hot at 125 C with 20 pF, ff_cold at -40 C with 3 pF, ff_cold at -40 C with 5 pF, ff_cold at -40 C with 10 pF, ff_cold at -40 C with 20 pF, ff_cold at 27 C with 2 pF, ff_cold at 27 C with 3 pF, ff_cold at 27 C with 5 pF, ff_cold at 27 C with 10 pF, ff_cold at 27 C with 20 pF, ff_cold at 125 C with 2 pF, ff_cold at 125 C with 3 pF, ff_cold at 125 C with 5 pF, ff_cold at 125 C with 10 pF, ff_cold at 125 C with 20 pF, ss_cold at -40 C with 10 pF, ss_cold at -40 C with 20 pF, ss_cold at 27 C with 10 pF, ss_cold at 27 C with 20 pF, ss_cold at 125 C with 10 pF, ss_cold at 125 C with 20 pF.

## Trim referral

`runs/trim_table.toml` holds the tt process at 1.8 V and 27 C at every code with 1 pF pins, with its pin path (Rpin 226.6 Ohm, C0 53 fF), output impedance (371 Ohm, pole at 123 MHz) and worse pin's path at DC (234.9 Ohm), the ss_hot process and the ff_cold process at code zero there, and the tt process's transistor readings against its model's at each screen load. The tester reads the screen at code zero and refers its overshoot and 10 to 90% rise time within the family that these span, its path scaled by the die's own path at DC, to the member whose calibrated model reading is the same at the same load. It then takes the code whose margin with 1 pF pins lies nearest 60 deg at or above the 1 to 2 pF limit, 52.8 deg (`firmloop.trim`). A die's best code is the one that the same rule takes from the die's own margins with 1 pF pins at the tester's condition at each code.

A die is trimmed once, at 27 C. Here the model reads each corner die at 27 C and each good die of 200 drawn as the spread's are but from the anchors at 27 C alone (seed 2), 204 dies in all, at code zero at every load of the grid, with the typical die's calibration added to the model's reading as the transistors would read it. A corner die's path at DC is its `pin_path` reading, and a drawn die reads its Rpin over 0.977, the ratio that carries the DC limit to Rpin. The distance of the chosen code from the best one is counted in steps of 0.08 times the sink, chosen less best, and the referral's error is the referred margin less the die's own margin with 1 pF pins at code zero:

| Load (pF) | Readings | -3 or less | -2 | -1 | 0 | +1 | +2 | +3 or more | Not placed | Held at the family's end | Referral's error (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 204 | 0 | 0 | 19 | 177 | 8 | 0 | 0 | 0 | 23 | -0.21 to +3.65 |
| 1.5 | 204 | 0 | 0 | 20 | 177 | 7 | 0 | 0 | 0 | 24 | -0.19 to +3.65 |
| 2 | 204 | 0 | 0 | 21 | 177 | 6 | 0 | 0 | 0 | 24 | -0.18 to +3.65 |
| 2.5 | 204 | 0 | 0 | 21 | 177 | 6 | 0 | 0 | 0 | 24 | -0.21 to +3.65 |
| 3 | 204 | 0 | 0 | 21 | 177 | 6 | 0 | 0 | 0 | 26 | -0.23 to +3.57 |
| 4 | 204 | 0 | 0 | 24 | 174 | 6 | 0 | 0 | 0 | 26 | -0.26 to +3.14 |
| 5 | 204 | 0 | 0 | 26 | 172 | 6 | 0 | 0 | 0 | 27 | -0.27 to +3.12 |
| 7 | 204 | 0 | 0 | 33 | 168 | 3 | 0 | 0 | 0 | 29 | -0.26 to +3.35 |
| 10 | 204 | 0 | 0 | 46 | 155 | 3 | 0 | 0 | 0 | 29 | -0.20 to +3.65 |
| 14 | 204 | 0 | 0 | 60 | 141 | 3 | 0 | 0 | 0 | 31 | -0.11 to +3.72 |
| 20 | 204 | 0 | 7 | 83 | 114 | 0 | 0 | 0 | 0 | 31 | -0.16 to +4.47 |

**referral_error_steps = 2**, the largest distance over the good dies at 1, 10, 20 pF, written into the table. The codes chosen with 1, 10, 20 pF pins differ by more than one step for 2 of the 204 dies whose three readings were placed (by 2 steps for 2), and 0 dies have a reading there that was not placed.

The corner dies, each code with its margin with 1 pF pins at the tester's condition (deg):

| Die | Best code | Chosen at 1 pF | Chosen at 10 pF | Chosen at 20 pF |
|---|---|---|---|---|
| ff_cold at 27 C | 3 (58.43) | 3 (58.43) | 3 (58.43) | 3 (58.43) |
| ss_cold at 27 C | 6 (59.14) | 6 (59.14) | 6 (59.14) | 6 (59.14) |
| ss_hot at 27 C | 7 (60.05) | 7 (60.05) | 7 (60.05) | 7 (60.05) |
| tt at 27 C | 1 (59.54) | 1 (59.54) | 1 (59.54) | 1 (59.54) |

The dies' test-mode margins with 1 pF pins at the chosen code, at the tester's condition and at each operating condition, least to greatest over the readings that were placed (deg):

| Load | Readings | Tester's condition | At tt | At ss_hot | At ss_cold | At ff_cold | Least at an operating condition | Under 45 deg there |
|---|---|---|---|---|---|---|---|---|
| 1 pF | 204 | 51.88 to 60.92 | 51.88 to 60.92 | 52.64 to 61.66 | 53.43 to 63.18 | 52.37 to 62.03 | 51.88 | 0 |
| 10 pF | 204 | 51.88 to 60.86 | 51.88 to 60.86 | 52.64 to 61.18 | 53.43 to 63.18 | 52.37 to 62.03 | 51.88 | 0 |
| 20 pF | 204 | 51.88 to 60.77 | 51.88 to 60.77 | 52.64 to 61.18 | 53.43 to 62.53 | 52.37 to 61.59 | 51.88 | 0 |
| every load of the grid | 2244 | 51.88 to 60.92 | 51.88 to 60.92 | 52.64 to 61.66 | 53.43 to 63.18 | 52.37 to 62.03 | 51.88 | 0 |

0 readings could not be placed by the referral.

## Settling records

Steps of several sizes and both signs at the outputs, through the model at every corner, settled to 0.1% of the step: +-0.05, +-0.1, +-0.25, +-0.5, +-1 V, each timed on its own on a grid of 1.4 ps at 20 ns. The model is linear, so the times agree for every size and sign, and the table gives the least and the greatest. Slewing is not modelled. The transistor figure is from the settle bench (0.5 V step, extracted core, code zero) of the same run.

| Corner | Mode | Settling (ns), least, model | Greatest, model | Overshoot (%), model | Settling (ns), transistors |
|---|---|---|---|---|---|
| tt | normal | 25.66 | 25.66 | 1.87 | 28.46 |
| tt | test | 31.21 | 31.21 | 9.92 |  |
| ss_hot | normal | 34.33 | 34.33 | 0.87 | 37.65 |
| ss_hot | test | 33.31 | 33.31 | 6.45 |  |
| ff_cold | normal | 19.59 | 19.59 | 3.06 | 22.33 |
| ff_cold | test | 26.84 | 26.84 | 13.05 |  |
| ss_cold | normal | 27.38 | 27.38 | 1.02 | 42.21 |
| ss_cold | test | 23.24 | 23.24 | 4.52 |  |
