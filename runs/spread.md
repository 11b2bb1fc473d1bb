# Loop model at the tester's condition, screening limits by pin load and settling records

Written by `scripts/spread.py` (`make spread`), which ran

```
signoff sim signoff/driver.toml model -j 2 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --out build/spread/model_tester
signoff sim signoff/driver.toml model -j 2 --samples 0 --at vdd=1.62 --at temp=125 --out build/spread/model_ss_hot
signoff sim signoff/driver.toml model -j 2 --samples 0 --at vdd=1.62 --at temp=-40 --out build/spread/model_ss_cold
signoff sim signoff/driver.toml model -j 2 --samples 0 --at vdd=1.98 --at temp=-40 --out build/spread/model_ff_cold
signoff sim signoff/driver.toml pin_path -j 2 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --out build/spread/pin_path
signoff sim signoff/driver.toml loop_test -j 2 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=2p,3p,5p --out build/spread/loop_test
signoff sim signoff/driver.toml noise_pins -j 2 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p,5p,10p,20p --out build/spread/noise_pins
signoff sim signoff/driver.toml screen -j 2 --samples 0 --at vdd=1.8 --at temp=-40,27,125 --at cpin=1p,2p,3p,5p,10p,20p --out build/spread/screen
signoff sim signoff/driver.toml settle -j 2 --samples 0 --out build/spread/settle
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
| tt | normal | 66.84 | 41.5 | 159.6 | 393 | 0.3355 | 3355 | 450 | 68.54 | 67.93 |
| tt | test | 65.00 | 50.4 | 106.3 | 962 | 0.5024 | 2513 | 357 | 58.44 | 57.72 |
| ss_hot | normal | 64.42 | 41.3 | 119.1 | 227 | 0.3352 | 4028 | 456 | 70.91 | 70.36 |
| ss_hot | test | 62.80 | 48.8 | 91.6 | 582 | 0.5028 | 3013 | 357 | 62.31 | 61.59 |
| ff_cold | normal | 68.06 | 46.5 | 199.7 | 665 | 0.3360 | 2796 | 445 | 66.43 | 65.82 |
| ff_cold | test | 66.12 | 57.1 | 122.8 | 1613 | 0.5029 | 2093 | 359 | 55.18 | 54.48 |
| ss_cold | normal | 65.95 | 46.0 | 5453.0 | -1881 | 0.3353 | 3696 | 478 | 70.98 | 70.19 |
| ss_cold | test | 64.61 | 53.2 | 181.3 | 829 | 0.5060 | 2747 | 391 | 63.62 | 62.73 |

A negative fz is a right-half-plane zero. Where the zero cancels p2 the fit holds p2 at the top of the sweep, 10 GHz, and lumps the higher poles into a right-half-plane zero.

## The model with heavy pins

Each output reaches its test pin through the pin switch and Riso, and the tester loads the pin with C and 1 MOhm. The output therefore drives one branch of admittance Y(C) = s C' / (1 + s Rpin C'), with C' = C + C0, through the amplifier's own output impedance Zout, and the open-loop gain at a load C is the fitted gain at the run's load times F(C_run) / F(C), with F = 1 + Zout Y. The model bench fits Rpin and C0 from the pin over the output of its Tian runs at 1 and 20 pF, and Zout = r0 / (1 + s / w0) near the crossover from the ratio of its two open-loop responses, so the loop at any load, and at any pin path, follows from the 1 pF fit and these four numbers. A Tian run at 10 pF checks the model where it interpolates. The step at the pins is the closed loop's step through g0 / (1 + s Rpin C').

At the tester's condition, each corner's process at 1.8 V (Tian less model, so a negative error is a model that reads high):

| Corner | Temp (C) | Rpin (Ohm) | C0 (fF) | Zout (Ohm) | Zout pole (MHz) | Zout fit, worst (deg) | Error at 1 pF (deg) | Error at 2 pF (deg) | Error at 3 pF (deg) | Error at 5 pF (deg) | Error at 10 pF (deg) | Error at 20 pF (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 219.7 | 48 | 315 | 156 | 0.98 | -0.80 | -0.74 | -0.68 | -0.56 | -0.31 | -0.00 |
| tt | 27 | 226.6 | 53 | 372 | 128 | 1.03 | -0.72 | -0.66 | -0.59 | -0.46 | -0.21 | +0.13 |
| tt | 125 | 239.8 | 59 | 439 | 105 | 1.12 | -0.64 | -0.57 | -0.50 | -0.36 | -0.09 | +0.30 |
| ss_hot | -40 | 249.1 | 49 | 315 | 162 | 0.91 | -0.78 | -0.73 | -0.66 | -0.55 | -0.31 | -0.01 |
| ss_hot | 27 | 256.4 | 52 | 371 | 131 | 0.94 | -0.76 | -0.71 | -0.65 | -0.54 | -0.30 | +0.02 |
| ss_hot | 125 | 271.1 | 58 | 438 | 107 | 1.01 | -0.69 | -0.63 | -0.58 | -0.45 | -0.19 | +0.16 |
| ff_cold | -40 | 189.6 | 49 | 316 | 151 | 1.08 | -0.72 | -0.64 | -0.57 | -0.43 | -0.18 | +0.15 |
| ff_cold | 27 | 195.8 | 55 | 372 | 124 | 1.13 | -0.63 | -0.56 | -0.48 | -0.34 | -0.07 | +0.28 |
| ff_cold | 125 | 207.4 | 61 | 440 | 103 | 1.25 | -0.55 | -0.48 | -0.40 | -0.25 | +0.05 | +0.46 |
| ss_cold | -40 | 248.6 | 48 | 307 | 167 | 0.86 | -0.75 | -0.70 | -0.64 | -0.53 | -0.30 | -0.01 |
| ss_cold | 27 | 256.0 | 52 | 362 | 135 | 0.89 | -0.75 | -0.70 | -0.65 | -0.54 | -0.30 | +0.00 |
| ss_cold | 125 | 270.7 | 57 | 428 | 110 | 0.96 | -0.68 | -0.63 | -0.58 | -0.46 | -0.21 | +0.14 |

Tian's margins at 2, 3, 5 pF come from the `loop_test` runs, the others from the model bench's own runs. At each corner's own supply and temperature, the model bench's figures:

| Corner | Error at 1 pF (deg) | At 10 pF | At 20 pF | Model at 20 pF (deg) | Tian at 20 pF (deg) |
|---|---|---|---|---|---|
| tt | 0.72 | 0.21 | 0.13 | 52.81 | 52.94 |
| ss_hot | 0.72 | 0.21 | 0.16 | 56.76 | 56.91 |
| ff_cold | 0.70 | 0.18 | 0.13 | 50.80 | 50.93 |
| ss_cold | 0.90 | 0.44 | 0.14 | 65.07 | 64.93 |

Test-mode margin and the overshoot at the pins against the load at the tester's condition:

| Corner | Temp (C) | 1 pF | 1.5 pF | 2 pF | 2.5 pF | 3 pF | 4 pF | 5 pF | 7 pF | 10 pF | 14 pF | 20 pF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 59.0 deg, 8.97% | 57.5 deg, 10.36% | 56.3 deg, 11.48% | 55.3 deg, 12.38% | 54.4 deg, 13.08% | 53.2 deg, 14.03% | 52.4 deg, 14.55% | 51.6 deg, 14.82% | 51.7 deg, 14.26% | 52.7 deg, 12.85% | 54.9 deg, 10.48% |
| tt | 27 | 58.4 deg, 9.53% | 56.9 deg, 10.96% | 55.7 deg, 12.14% | 54.6 deg, 13.10% | 53.7 deg, 13.88% | 52.3 deg, 14.99% | 51.4 deg, 15.67% | 50.5 deg, 16.23% | 50.2 deg, 16.01% | 51.0 deg, 14.92% | 52.8 deg, 12.82% |
| tt | 125 | 58.6 deg, 9.38% | 57.1 deg, 10.83% | 55.8 deg, 12.06% | 54.7 deg, 13.09% | 53.7 deg, 13.94% | 52.3 deg, 15.22% | 51.2 deg, 16.08% | 50.0 deg, 16.97% | 49.4 deg, 17.16% | 49.8 deg, 16.47% | 51.2 deg, 14.76% |
| ss_hot | -40 | 62.6 deg, 5.59% | 61.2 deg, 6.96% | 59.9 deg, 8.09% | 58.9 deg, 9.01% | 58.0 deg, 9.75% | 56.7 deg, 10.80% | 55.8 deg, 11.42% | 55.0 deg, 11.88% | 54.9 deg, 11.56% | 55.8 deg, 10.43% | 57.9 deg, 8.39% |
| ss_hot | 27 | 62.0 deg, 6.27% | 60.5 deg, 7.66% | 59.2 deg, 8.83% | 58.1 deg, 9.81% | 57.2 deg, 10.61% | 55.8 deg, 11.78% | 54.8 deg, 12.54% | 53.7 deg, 13.26% | 53.4 deg, 13.24% | 54.0 deg, 12.38% | 55.7 deg, 10.56% |
| ss_hot | 125 | 62.0 deg, 6.30% | 60.5 deg, 7.70% | 59.2 deg, 8.91% | 58.1 deg, 9.93% | 57.1 deg, 10.80% | 55.6 deg, 12.12% | 54.5 deg, 13.03% | 53.2 deg, 14.04% | 52.5 deg, 14.40% | 52.7 deg, 13.90% | 54.0 deg, 12.41% |
| ff_cold | -40 | 55.3 deg, 12.59% | 53.8 deg, 14.00% | 52.6 deg, 15.13% | 51.6 deg, 16.01% | 50.8 deg, 16.69% | 49.6 deg, 17.59% | 48.8 deg, 18.06% | 48.2 deg, 18.21% | 48.3 deg, 17.49% | 49.4 deg, 15.88% | 51.6 deg, 13.25% |
| ff_cold | 27 | 54.9 deg, 12.99% | 53.4 deg, 14.44% | 52.1 deg, 15.63% | 51.1 deg, 16.58% | 50.2 deg, 17.35% | 48.9 deg, 18.42% | 48.1 deg, 19.06% | 47.2 deg, 19.54% | 47.0 deg, 19.20% | 47.8 deg, 17.97% | 49.7 deg, 15.67% |
| ff_cold | 125 | 55.2 deg, 12.63% | 53.7 deg, 14.13% | 52.4 deg, 15.37% | 51.3 deg, 16.40% | 50.4 deg, 17.24% | 49.0 deg, 18.50% | 48.0 deg, 19.33% | 46.8 deg, 20.16% | 46.3 deg, 20.27% | 46.7 deg, 19.48% | 48.2 deg, 17.64% |
| ss_cold | -40 | 63.4 deg, 4.93% | 61.9 deg, 6.28% | 60.7 deg, 7.42% | 59.6 deg, 8.35% | 58.7 deg, 9.11% | 57.4 deg, 10.19% | 56.5 deg, 10.85% | 55.6 deg, 11.38% | 55.5 deg, 11.15% | 56.3 deg, 10.09% | 58.3 deg, 8.14% |
| ss_cold | 27 | 62.7 deg, 5.59% | 61.2 deg, 6.96% | 60.0 deg, 8.14% | 58.9 deg, 9.12% | 57.9 deg, 9.93% | 56.5 deg, 11.13% | 55.5 deg, 11.92% | 54.4 deg, 12.69% | 54.0 deg, 12.75% | 54.5 deg, 11.96% | 56.2 deg, 10.22% |
| ss_cold | 125 | 62.7 deg, 5.68% | 61.2 deg, 7.06% | 59.9 deg, 8.26% | 58.8 deg, 9.29% | 57.8 deg, 10.16% | 56.3 deg, 11.50% | 55.1 deg, 12.44% | 53.8 deg, 13.49% | 53.0 deg, 13.91% | 53.2 deg, 13.47% | 54.5 deg, 12.05% |

## Referral to the operating conditions

A die is good when its least test-mode margin with 1 pF pins over the four operating conditions is 45 deg or more: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), each at the die's own process. The model bench fitted every corner's process at each of them. We call each corner's process at the tester's supply and one of its temperatures an anchor, twelve in all. An anchor's move to an operating condition is what its coordinates change from the tester's condition to that condition on the same process. A die of the spread takes, for each operating condition, the mean of the twelve anchors' moves weighted by its own weights (drawn once a die), so one die never mixes the move of one parameter from one process with that of another from a different one, and its least margin over the four conditions is its referred margin. The guard band then holds the move from the tester's condition to the die's worst operating condition, die by die, together with the load's move.

Each anchor's test-mode margin at 1 pF, at the tester's condition and at each operating condition (model, Tian in parentheses):

| Process | Tester temp (C) | Tester (deg) | At tt (deg) | At ss_hot (deg) | At ss_cold (deg) | At ff_cold (deg) |
|---|---|---|---|---|---|---|
| tt | -40 | 59.01 (58.21) | 58.44 (57.72) | 58.96 (58.29) | 59.20 (58.30) | 58.89 (58.10) |
| tt | 27 | 58.44 (57.72) | 58.44 (57.72) | 58.96 (58.29) | 59.20 (58.30) | 58.89 (58.10) |
| tt | 125 | 58.60 (57.96) | 58.44 (57.72) | 58.96 (58.29) | 59.20 (58.30) | 58.89 (58.10) |
| ss_hot | -40 | 62.64 (61.86) | 61.98 (61.22) | 62.31 (61.59) | 62.39 (61.42) | 62.50 (61.74) |
| ss_hot | 27 | 61.98 (61.22) | 61.98 (61.22) | 62.31 (61.59) | 62.39 (61.42) | 62.50 (61.74) |
| ss_hot | 125 | 61.99 (61.31) | 61.98 (61.22) | 62.31 (61.59) | 62.39 (61.42) | 62.50 (61.74) |
| ff_cold | -40 | 55.31 (54.59) | 54.89 (54.26) | 55.59 (55.02) | 55.71 (54.90) | 55.18 (54.48) |
| ff_cold | 27 | 54.89 (54.26) | 54.89 (54.26) | 55.59 (55.02) | 55.71 (54.90) | 55.18 (54.48) |
| ff_cold | 125 | 55.22 (54.67) | 54.89 (54.26) | 55.59 (55.02) | 55.71 (54.90) | 55.18 (54.48) |
| ss_cold | -40 | 63.38 (62.63) | 62.74 (61.99) | 63.03 (62.31) | 63.62 (62.73) | 63.28 (62.55) |
| ss_cold | 27 | 62.74 (61.99) | 62.74 (61.99) | 63.03 (62.31) | 63.62 (62.73) | 63.28 (62.55) |
| ss_cold | 125 | 62.70 (62.02) | 62.74 (61.99) | 63.03 (62.31) | 63.62 (62.73) | 63.28 (62.55) |

The model's error at the operating conditions with 1 pF pins, Tian less model, runs from -0.97 to -0.58 deg.

## The pin path

The `pin_path` bench forces 20 uA into each test pin in test mode and reads the pin's move, which is the switch and Riso in series plus the output's own move (`zout_p_ohm`). The model's Rpin is the same path seen near the crossover, from the slope of the pin pole against the load. The two agree once the output's move is taken off the DC reading:

| Corner | Temp (C) | DC reading, worse pin (Ohm) | Output's move (Ohm) | DC less the output (Ohm) | Rpin of the fit (Ohm) | Rpin over DC |
|---|---|---|---|---|---|---|
| tt | -40 | 225.8 | 6.1 | 219.8 | 219.7 | 0.973 |
| tt | 27 | 234.9 | 8.2 | 226.7 | 226.6 | 0.965 |
| tt | 125 | 252.6 | 12.8 | 239.8 | 239.8 | 0.949 |
| ss_hot | -40 | 255.0 | 5.9 | 249.1 | 249.1 | 0.977 |
| ss_hot | 27 | 264.4 | 8.0 | 256.5 | 256.4 | 0.970 |
| ss_hot | 125 | 283.4 | 12.3 | 271.1 | 271.1 | 0.957 |
| ff_cold | -40 | 195.9 | 6.3 | 189.6 | 189.6 | 0.968 |
| ff_cold | 27 | 204.4 | 8.5 | 195.8 | 195.8 | 0.958 |
| ff_cold | 125 | 220.8 | 13.3 | 207.4 | 207.4 | 0.940 |
| ss_cold | -40 | 254.3 | 5.7 | 248.6 | 248.6 | 0.977 |
| ss_cold | 27 | 263.7 | 7.6 | 256.0 | 256.0 | 0.971 |
| ss_cold | 125 | 282.6 | 11.9 | 270.7 | 270.7 | 0.958 |

Every good path reads 195.9 to 283.4 Ohm at DC. **The pin-path limit is 350 Ohm**, the worst good path plus 20% rounded up to 10 Ohm, 66.6 Ohm (23.5%) above it. The screen's guard bands must hold for every path that passes it, because a slow path hides overshoot that the band's limit counts on (finding 37 of the design review), so the spread's Rpin reaches the limit: a path at the DC limit has an Rpin of at most the limit times the largest ratio above (0.977), 342.1 Ohm, the top of the box.

## Process spread at the tester's condition

200 dies drawn with numpy's default generator, seed 1, uniformly inside the box that the twelve anchors span at 1 pF: log-uniform in A0, fp1, fp2, Req, Req Csum, Rpin, Zout and its pole, uniform in b0, g0, C0 and 1/fz. Rpin runs up to the top above. The box holds every combination of the anchors' values, so it is wider than the anchors alone. Each die keeps its own pin path and output impedance at every load, and its weights (Dirichlet, all ones) move it to the operating conditions. The twelve anchors are dies of the spread too. The box:

| Parameter | Least | Greatest |
|---|---|---|
| A0 (dB) | 62.16 | 67.30 |
| fp1 (kHz) | 39.3 | 66.0 |
| fp2 (MHz) | 80.6 | 186.8 |
| 1/fz (1/GHz) | 0.314 | 1.553 |
| b0 | 0.5019 | 0.5029 |
| Req Csum (ps) | 752 | 1068 |
| Rpin (Ohm) | 189.6 | 342.1 |
| C0 (fF) | 48 | 61 |
| Zout (Ohm) | 307 | 440 |
| Zout pole (MHz) | 103 | 167 |

At 1 pF and the tester's condition the test-mode margin over the spread runs from 41.56 to 75.64 deg, the overshoot at the pins from 0.00% to 27.55%, and the referred margin from 41.08 to 75.42 deg; 5 of the 212 dies are under 45 deg.

## Past the spread

From each anchor's fit at 1 pF, p2 is lowered in 6 steps to a fifth, and at each step the zero is moved in 6 steps from its fitted place, through infinity, to a right-half-plane zero at twice the lowered p2, as a die with a weak output stage or a shorted Rz would show. Each of these is taken once with the anchor's own pin path and once with Rpin at the top of the box, and keeps the anchor's output impedance and its moves to the operating conditions. That gives 864 dies, with referred margins from -39.1 to 62.7 deg; 612 of them are under 45 deg.

## Screening limits by pin load

The tester reads the overshoot of the test-mode step at the pins and maps it to a margin by the exact second-order relation. A reading at load C is then in error against the die's referred margin by the mapping error at C (the mapped margin against the model's margin at C), the move due to the load (the margin at C against the margin at 1 pF) and the move to the worst operating condition (the referred margin against the margin at 1 pF at the tester's condition). The reading error of a die is the sum of the three, its mapped margin less its referred margin. Each band's guard band is the worst reading error over every modelled die that reads 40 deg or more (one that reads less fails every limit here) at every load of the grid inside the band, plus the model's error and the reading noise, rounded up to 0.1 deg:

- The model's term is the largest of Tian's margin less the model's and of the transistors' mapped margin less the model's, at the tester's condition and the checked loads inside the band, less the least of Tian's margin less the model's at the operating conditions, because the referred margin carries that error too.
- The reading noise is three sigma of the mapped margin after the tester's averaging, from the `noise_pins` bench at each screen load inside the band at every corner and temperature, with the count of steps that brings it to 0.3 deg or under (`firmloop.reading`).

The grid is 1, 1.5, 2, 2.5, 3, 4, 5, 7, 10, 14, 20 pF. A load on a shared edge belongs to the lower band, and the edge loads are counted in both bands, since the limit must also hold just above the edge.

| Band | Dies counted | Mapping error, worst (deg) | Load's move (deg) | Move to the worst condition (deg) | Reading error, worst (deg) | Model (deg) | Noise (deg, steps averaged) | Guard band (deg) | Limit (deg) | Limit (overshoot) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 to 2 pF | 556 | 2.18 | -3.56 to 0.00 | -22.67 to 0.33 | 4.56 (defect, 1 pF) | 1.17 | 0.29 (5) | 6.1 | 51.1 | 17.019% |
| 2 to 3 pF | 526 | 2.12 | -6.40 to -1.07 | -22.67 to 0.33 | 3.04 (defect, 2 pF) | 1.17 | 0.27 (5) | 4.5 | 49.5 | 18.619% |
| 3 to 5 pF | 525 | 4.52 | -10.40 to 0.40 | -22.67 to 0.33 | 6.27 (defect, 5 pF) | 1.15 | 0.27 (5) | 7.7 | 52.7 | 15.455% |
| 5 to 10 pF | 587 | 10.23 | -15.01 to 6.08 | -22.67 to 0.33 | 15.94 (defect, 10 pF) | 1.27 | 0.28 (6) | 17.5 | 62.5 | 6.678% |
| 10 to 20 pF | 767 | 22.20 | -16.50 to 15.07 | -22.67 to 0.33 | 37.25 (defect, 20 pF) | 1.44 | 0.30 (none passes) | 39.0 | 84.0 | 0.000% |

A mapping error or a move that makes the reading pessimistic lowers the worst reading error, so a guard band can be smaller than its parts' worst values.

The decision on one reading, which the screen's post and the datasheet share: a refused reading fails (the pin step more than 5% off, the end still moving, a load outside every band, or a pin path over 350 Ohm); an overshoot under 0.001 of the step fails where the band's count of good dies under that floor is zero and passes otherwise, the DC check carrying the pin path; any other reading passes when its mapped margin is at or above the band's limit. A modelled die carries its Rpin against the top of the box.

Counts by band, each die counted once when it fails or passes at some load of the band:

| Band | Dies of the spread | Good (referred 45 deg or more) | Good dies failing | Dies under 45 deg, spread and past it | Passing | Good dies under the readable floor |
|---|---|---|---|---|---|---|
| 1 to 2 pF | 212 | 207 | 36 (88 die-loads) | 617 | 0 (0 die-loads) | 4 |
| 2 to 3 pF | 212 | 207 | 37 (91 die-loads) | 617 | 0 (0 die-loads) | 0 |
| 3 to 5 pF | 212 | 207 | 70 (163 die-loads) | 617 | 0 (0 die-loads) | 0 |
| 5 to 10 pF | 212 | 207 | 207 (481 die-loads) | 617 | 0 (0 die-loads) | 0 |
| 10 to 20 pF | 212 | 207 | 207 (620 die-loads) | 617 | 0 (0 die-loads) | 0 |

The grid's own error: on a grid of 0.25 pF the worst reading error of the anchors inside each band is 1.98 deg for 1 to 2 pF, -1.14 deg for 2 to 3 pF, -3.10 deg for 3 to 5 pF, -4.26 deg for 5 to 10 pF, 0.13 deg for 10 to 20 pF, against 1.98, -1.14, -3.10, -4.26, 0.13 deg on the grid above.

No modelled die under 45 deg passes in any band. The limits fail good dies of the spread in the bands 1 to 2 pF (36 of 207), 2 to 3 pF (37 of 207), 3 to 5 pF (70 of 207), 5 to 10 pF (207 of 207), 10 to 20 pF (207 of 207), which is the yield that the guard bands cost.

**The screen works only up to 3 pF on each pin.** In the bands 3 to 5 pF, 5 to 10 pF, 10 to 20 pF the limit that keeps out every modelled die under 45 deg also fails dies of the corners on the transistors (next section). Two things raise the reading of a weak die there. The pin branch puts a pole and a zero under the crossover that lower the crossover and add margin, so every corner's Tian margin is higher at 20 pF than at 10 pF, and a die far under 45 deg with 1 pF pins is much less so at 20 pF. The pin pole then filters the step, the more so the slower the path. The worst dies of these bands read 40.6 deg at 5 pF with a referred margin of 34.3 deg, 46.6 deg at 10 pF with a referred margin of 30.6 deg, 56.9 deg at 20 pF with a referred margin of 19.7 deg.

## Transistors at the tester's condition

The screen bench (150 mV step at the test pins, extracted core) at every corner's process, 1.8 V and each temperature, read by `firmloop.reading` as the screen's post reads it, against the model's step at the pins and decided by the band that holds the load. Tian's margin is the screen run's own at that load, and the referred margin is the least of Tian's margins with 1 pF pins at the four operating conditions on that process.

| Corner | Temp (C) | Pin load (pF) | Step error (%) | Overshoot (%), transistors | Model (%) | Mapped margin (deg) | Tian at the load (deg) | Referred, Tian (deg) | Band's limit (deg) | Passes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1 | -0.13 | 9.05 | 8.97 | 59.68 | 58.20 | 57.72 | 51.1 | yes |
| tt | -40 | 2 | -0.13 | 11.59 | 11.48 | 56.82 | 55.53 | 57.72 | 51.1 | yes |
| tt | -40 | 3 | -0.13 | 13.22 | 13.08 | 55.05 | 53.72 | 57.72 | 49.5 | yes |
| tt | -40 | 5 | -0.13 | 14.78 | 14.55 | 53.40 | 51.79 | 57.72 | 52.7 | yes |
| tt | -40 | 10 | -0.13 | 14.63 | 14.26 | 53.55 | 51.38 | 57.72 | 62.5 | **no** |
| tt | -40 | 20 | -0.13 | 10.99 | 10.48 | 57.49 | 54.90 | 57.72 | 84.0 | **no** |
| tt | 27 | 1 | -0.14 | 9.61 | 9.53 | 59.04 | 57.72 | 57.72 | 51.1 | yes |
| tt | 27 | 2 | -0.14 | 12.22 | 12.14 | 56.13 | 55.00 | 57.72 | 51.1 | yes |
| tt | 27 | 3 | -0.14 | 13.96 | 13.88 | 54.26 | 53.11 | 57.72 | 49.5 | yes |
| tt | 27 | 5 | -0.14 | 15.78 | 15.67 | 52.36 | 50.97 | 57.72 | 52.7 | **no** |
| tt | 27 | 10 | -0.15 | 16.17 | 16.01 | 51.97 | 50.04 | 57.72 | 62.5 | **no** |
| tt | 27 | 20 | -0.11 | 13.01 | 12.82 | 55.28 | 52.94 | 57.72 | 84.0 | **no** |
| tt | 125 | 1 | -0.18 | 9.48 | 9.38 | 59.19 | 57.96 | 57.72 | 51.1 | yes |
| tt | 125 | 2 | -0.18 | 12.14 | 12.06 | 56.22 | 55.20 | 57.72 | 51.1 | yes |
| tt | 125 | 3 | -0.18 | 14.00 | 13.94 | 54.22 | 53.22 | 57.72 | 49.5 | yes |
| tt | 125 | 5 | -0.18 | 16.10 | 16.08 | 52.04 | 50.85 | 57.72 | 52.7 | **no** |
| tt | 125 | 10 | -0.21 | 17.10 | 17.16 | 51.01 | 49.34 | 57.72 | 62.5 | **no** |
| tt | 125 | 20 | -0.08 | 14.58 | 14.76 | 53.61 | 51.50 | 57.72 | 84.0 | **no** |
| ss_hot | -40 | 1 | -0.15 | 5.87 | 5.59 | 63.51 | 61.83 | 61.22 | 51.1 | yes |
| ss_hot | -40 | 2 | -0.15 | 8.37 | 8.09 | 60.47 | 59.15 | 61.22 | 51.1 | yes |
| ss_hot | -40 | 3 | -0.15 | 10.06 | 9.75 | 58.52 | 57.29 | 61.22 | 49.5 | yes |
| ss_hot | -40 | 5 | -0.15 | 11.79 | 11.42 | 56.60 | 55.23 | 61.22 | 52.7 | yes |
| ss_hot | -40 | 10 | -0.15 | 12.01 | 11.56 | 56.36 | 54.58 | 61.22 | 62.5 | **no** |
| ss_hot | -40 | 20 | -0.14 | 8.87 | 8.39 | 59.89 | 57.84 | 61.22 | 84.0 | **no** |
| ss_hot | 27 | 1 | -0.15 | 6.50 | 6.27 | 62.72 | 61.22 | 61.22 | 51.1 | yes |
| ss_hot | 27 | 2 | -0.15 | 9.06 | 8.83 | 59.66 | 58.49 | 61.22 | 51.1 | yes |
| ss_hot | 27 | 3 | -0.15 | 10.85 | 10.61 | 57.64 | 56.54 | 61.22 | 49.5 | yes |
| ss_hot | 27 | 5 | -0.15 | 12.82 | 12.54 | 55.48 | 54.27 | 61.22 | 52.7 | yes |
| ss_hot | 27 | 10 | -0.15 | 13.54 | 13.24 | 54.70 | 53.10 | 61.22 | 62.5 | **no** |
| ss_hot | 27 | 20 | -0.11 | 10.84 | 10.56 | 57.65 | 55.75 | 61.22 | 84.0 | **no** |
| ss_hot | 125 | 1 | -0.17 | 6.51 | 6.30 | 62.70 | 61.30 | 61.22 | 51.1 | yes |
| ss_hot | 125 | 2 | -0.17 | 9.11 | 8.91 | 59.61 | 58.54 | 61.22 | 51.1 | yes |
| ss_hot | 125 | 3 | -0.17 | 10.99 | 10.80 | 57.48 | 56.51 | 61.22 | 49.5 | yes |
| ss_hot | 125 | 5 | -0.17 | 13.21 | 13.03 | 55.06 | 54.01 | 61.22 | 52.7 | yes |
| ss_hot | 125 | 10 | -0.17 | 14.51 | 14.40 | 53.69 | 52.27 | 61.22 | 62.5 | **no** |
| ss_hot | 125 | 20 | -0.20 | 12.42 | 12.41 | 55.92 | 54.20 | 61.22 | 84.0 | **no** |
| ff_cold | -40 | 1 | -0.14 | 12.40 | 12.59 | 55.93 | 54.59 | 54.26 | 51.1 | yes |
| ff_cold | -40 | 2 | -0.14 | 14.94 | 15.13 | 53.24 | 51.96 | 54.26 | 51.1 | yes |
| ff_cold | -40 | 3 | -0.14 | 16.53 | 16.69 | 51.60 | 50.20 | 54.26 | 49.5 | yes |
| ff_cold | -40 | 5 | -0.14 | 17.98 | 18.06 | 50.14 | 48.39 | 54.26 | 52.7 | **no** |
| ff_cold | -40 | 10 | -0.14 | 17.58 | 17.49 | 50.53 | 48.13 | 54.26 | 62.5 | **no** |
| ff_cold | -40 | 20 | -0.15 | 13.59 | 13.25 | 54.66 | 51.79 | 54.26 | 84.0 | **no** |
| ff_cold | 27 | 1 | -0.16 | 12.88 | 12.99 | 55.42 | 54.26 | 54.26 | 51.1 | yes |
| ff_cold | 27 | 2 | -0.16 | 15.49 | 15.63 | 52.66 | 51.57 | 54.26 | 51.1 | yes |
| ff_cold | 27 | 3 | -0.16 | 17.20 | 17.35 | 50.92 | 49.74 | 54.26 | 49.5 | yes |
| ff_cold | 27 | 5 | -0.16 | 18.91 | 19.06 | 49.21 | 47.71 | 54.26 | 52.7 | **no** |
| ff_cold | 27 | 10 | -0.15 | 19.08 | 19.20 | 49.05 | 46.94 | 54.26 | 62.5 | **no** |
| ff_cold | 27 | 20 | -0.16 | 15.63 | 15.67 | 52.51 | 49.94 | 54.26 | 84.0 | **no** |
| ff_cold | 125 | 1 | -0.19 | 12.61 | 12.63 | 55.71 | 54.67 | 54.26 | 51.1 | yes |
| ff_cold | 125 | 2 | -0.19 | 15.30 | 15.37 | 52.86 | 51.93 | 54.26 | 51.1 | yes |
| ff_cold | 125 | 3 | -0.19 | 17.13 | 17.24 | 50.99 | 50.00 | 54.26 | 49.5 | yes |
| ff_cold | 125 | 5 | -0.19 | 19.14 | 19.33 | 48.98 | 47.73 | 54.26 | 52.7 | **no** |
| ff_cold | 125 | 10 | -0.22 | 19.96 | 20.27 | 48.19 | 46.39 | 54.26 | 62.5 | **no** |
| ff_cold | 125 | 20 | -0.06 | 17.17 | 17.64 | 50.95 | 48.63 | 54.26 | 84.0 | **no** |
| ss_cold | -40 | 1 | -0.09 | 5.15 | 4.93 | 64.43 | 62.63 | 61.99 | 51.1 | yes |
| ss_cold | -40 | 2 | -0.09 | 7.64 | 7.42 | 61.34 | 59.96 | 61.99 | 51.1 | yes |
| ss_cold | -40 | 3 | -0.09 | 9.35 | 9.11 | 59.34 | 58.07 | 61.99 | 49.5 | yes |
| ss_cold | -40 | 5 | -0.09 | 11.14 | 10.85 | 57.32 | 55.96 | 61.99 | 52.7 | yes |
| ss_cold | -40 | 10 | -0.09 | 11.52 | 11.15 | 56.90 | 55.16 | 61.99 | 62.5 | **no** |
| ss_cold | -40 | 20 | -0.08 | 8.55 | 8.14 | 60.26 | 58.28 | 61.99 | 84.0 | **no** |
| ss_cold | 27 | 1 | -0.11 | 5.81 | 5.59 | 63.58 | 61.99 | 61.99 | 51.1 | yes |
| ss_cold | 27 | 2 | -0.11 | 8.35 | 8.14 | 60.49 | 59.26 | 61.99 | 51.1 | yes |
| ss_cold | 27 | 3 | -0.11 | 10.16 | 9.93 | 58.41 | 57.30 | 61.99 | 49.5 | yes |
| ss_cold | 27 | 5 | -0.11 | 12.18 | 11.92 | 56.17 | 54.98 | 61.99 | 52.7 | yes |
| ss_cold | 27 | 10 | -0.11 | 13.03 | 12.75 | 55.25 | 53.69 | 61.99 | 62.5 | **no** |
| ss_cold | 27 | 20 | -0.07 | 10.48 | 10.22 | 58.05 | 56.21 | 61.99 | 84.0 | **no** |
| ss_cold | 125 | 1 | -0.14 | 5.88 | 5.68 | 63.50 | 62.02 | 61.99 | 51.1 | yes |
| ss_cold | 125 | 2 | -0.14 | 8.45 | 8.26 | 60.38 | 59.26 | 61.99 | 51.1 | yes |
| ss_cold | 125 | 3 | -0.14 | 10.34 | 10.16 | 58.21 | 57.22 | 61.99 | 49.5 | yes |
| ss_cold | 125 | 5 | -0.14 | 12.61 | 12.44 | 55.71 | 54.68 | 61.99 | 52.7 | yes |
| ss_cold | 125 | 10 | -0.14 | 14.01 | 13.91 | 54.21 | 52.83 | 61.99 | 62.5 | **no** |
| ss_cold | 125 | 20 | -0.17 | 12.06 | 12.05 | 56.31 | 54.65 | 61.99 | 84.0 | **no** |

**Corner dies that fail:** tt at -40 C with 10 pF, tt at -40 C with 20 pF, tt at 27 C with 5 pF, tt at 27 C with 10 pF, tt at 27 C with 20 pF, tt at 125 C with 5 pF, tt at 125 C with 10 pF, tt at 125 C with 20 pF, ss_hot at -40 C with 10 pF, ss_hot at -40 C with 20 pF, ss_hot at 27 C with 10 pF, ss_hot at 27 C with 20 pF, ss_hot at 125 C with 10 pF, ss_hot at 125 C with 20 pF, ff_cold at -40 C with 5 pF, ff_cold at -40 C with 10 pF, ff_cold at -40 C with 20 pF, ff_cold at 27 C with 5 pF, ff_cold at 27 C with 10 pF, ff_cold at 27 C with 20 pF, ff_cold at 125 C with 5 pF, ff_cold at 125 C with 10 pF, ff_cold at 125 C with 20 pF, ss_cold at -40 C with 10 pF, ss_cold at -40 C with 20 pF, ss_cold at 27 C with 10 pF, ss_cold at 27 C with 20 pF, ss_cold at 125 C with 10 pF, ss_cold at 125 C with 20 pF.

## Settling records

Steps of several sizes and both signs at the outputs, through the model at every corner, settled to 0.1% of the step: +-0.05, +-0.1, +-0.25, +-0.5, +-1 V, each timed on its own on a grid of 1.4 ps at 20 ns. The model is linear, so the times agree for every size and sign, and the table gives the least and the greatest. Slewing is not modelled. The transistor figure is from the settle bench (0.5 V step, extracted core) of the same run.

| Corner | Mode | Settling (ns), least, model | Greatest, model | Overshoot (%), model | Settling (ns), transistors |
|---|---|---|---|---|---|
| tt | normal | 25.61 | 25.61 | 1.60 | 28.44 |
| tt | test | 25.88 | 25.88 | 9.58 |  |
| ss_hot | normal | 33.70 | 33.70 | 0.60 | 36.97 |
| ss_hot | test | 32.61 | 32.61 | 6.10 |  |
| ff_cold | normal | 19.60 | 19.60 | 2.83 | 22.35 |
| ff_cold | test | 26.54 | 26.54 | 12.77 |  |
| ss_cold | normal | 26.52 | 26.52 | 0.79 | 30.00 |
| ss_cold | test | 23.02 | 23.02 | 4.90 |  |
