# Loop model across the process spread and the tester's pin loads, screening limits and settling records

Written by `scripts/spread.py` (`make spread`), which ran

```
signoff sim signoff/driver.toml model -j 2 --samples 0 --out build/spread/model
signoff sim signoff/driver.toml screen -j 2 --samples 0 --at cpin=1p,10p --out build/spread/screen
signoff sim signoff/driver.toml settle -j 2 --samples 0 --out build/spread/settle
```

and then the model alone. Every margin, overshoot and settling time below is a model figure unless its column says transistors. The model was fitted at each corner by the model bench to the extracted core in its driver. signoff notes which cells it simulated from SPICE:

- Schematic of bias, feedback, test_mux; runs in build/spread/model/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/screen/spec Missed at these conditions: row pm_screen, missed on the schematic; row screen_pins, missed on the schematic.
- Schematic of bias, feedback, test_mux; runs in build/spread/settle/spec

## Fits at the corners

Both modes with 1 pF on each test pin.

| Corner | Mode | A0 (dB) | fp1 (kHz) | fp2 (MHz) | fz (MHz) | b0 | Req (Ohm) | Csum (fF) | Model margin (deg) | Tian margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 67.13 | 40.2 | 172.3 | 542 | 0.3355 | 3355 | 278 | 73.50 | 72.72 |
| tt | test | 65.24 | 49.2 | 109.7 | 994 | 0.5024 | 2513 | 356 | 58.79 | 58.07 |
| ss_hot | normal | 64.68 | 40.1 | 157.5 | 484 | 0.3352 | 4028 | 260 | 76.16 | 75.52 |
| ss_hot | test | 63.00 | 47.8 | 94.8 | 608 | 0.5028 | 3013 | 357 | 62.63 | 61.90 |
| ff_cold | normal | 68.38 | 44.9 | 189.5 | 639 | 0.3360 | 2796 | 298 | 70.83 | 69.98 |
| ff_cold | test | 66.39 | 55.6 | 126.5 | 1653 | 0.5029 | 2093 | 358 | 55.53 | 54.82 |
| ss_cold | normal | 66.10 | 45.4 | 10000.0 | -992 | 0.3353 | 3696 | 281 | 77.04 | 76.25 |
| ss_cold | test | 64.68 | 52.9 | 186.1 | 789 | 0.5062 | 2746 | 394 | 63.88 | 62.97 |

A negative fz is a right-half-plane zero. Where the zero cancels p2 the fit holds p2 at the top of the sweep, 10 GHz, and lumps the higher poles into a right-half-plane zero.

## The test pins

Each output reaches its test pin through the pin switch and Riso, and the tester loads the pin with C and 1 MOhm. The model bench fits the pin over the output of its own test-mode Tian run with g0 / (1 + s tau) near the crossover, at the run's load (1 pF) and once more at 10 pF. The two time constants give tau(C) = Rpin (C + C0), the series resistance of the path and the capacitance it already drives. Each output sees the pin branch as one admittance s C' / (1 + s Rpin C'), with C' = C + C0, so the reciprocal open-loop gain and the Tian run's feedback ratio are linear in it, and the two runs give both at any load between. The bench refits the loop at every load from those, and the step at the pins is the closed loop's step through the pin filter.

| Corner | Rpin (Ohm) | C0 (fF) | tau at 1 pF (ns) | tau at 10 pF (ns) | Margin at 10 pF, model (deg) | Tian (deg) |
|---|---|---|---|---|---|---|
| tt | 228 | 56 | 0.241 | 2.294 | 51.07 | 50.32 |
| ss_hot | 324 | 123 | 0.364 | 3.276 | 55.15 | 54.43 |
| ff_cold | 182 | 31 | 0.187 | 1.824 | 48.55 | 47.81 |
| ss_cold | 411 | 210 | 0.498 | 4.201 | 62.41 | 61.25 |

Test-mode margin and the overshoot at the pins against the load, model:

| Corner | 1 pF | 2 pF | 5 pF | 10 pF |
|---|---|---|---|---|
| tt | 58.8 deg, 9.18% | 56.1 deg, 11.80% | 52.0 deg, 15.19% | 51.1 deg, 15.31% |
| ss_hot | 62.6 deg, 5.75% | 60.0 deg, 8.21% | 56.1 deg, 11.52% | 55.1 deg, 11.76% |
| ff_cold | 55.5 deg, 12.35% | 52.9 deg, 14.93% | 49.1 deg, 17.92% | 48.6 deg, 17.43% |
| ss_cold | 63.9 deg, 4.55% | 62.1 deg, 6.17% | 60.3 deg, 6.93% | 62.4 deg, 4.63% |

## Process spread

200 dies drawn with numpy's default generator, seed 1, uniformly inside the box that the four test-mode fits span: log-uniform in A0, fp1, fp2, Req, Req Csum and the pin time constant, uniform in b0, g0 and 1/fz. The box holds every combination of the corner values, so it is wider than the corners alone. At a heavier load each die moves by a mean of the four corners' moves from 1 pF, with weights drawn once a die (Dirichlet, all ones), because the pin branch puts a pole and a zero near the crossover that the fit takes as p2 and the zero together, and a die that took one from one corner and the other from another would be no die at all. The four corner fits are dies of the spread too. The box at 1 pF:

| Parameter | Least | Greatest |
|---|---|---|
| A0 (dB) | 63.00 | 66.39 |
| fp1 (kHz) | 47.8 | 55.6 |
| fp2 (MHz) | 94.8 | 186.1 |
| 1/fz (1/GHz) | 0.605 | 1.645 |
| b0 | 0.5024 | 0.5062 |
| Req Csum (ps) | 750 | 1083 |
| tau of the pin (ps) | 187 | 498 |

At 1 pF the test-mode margin over the spread runs from 49.49 to 71.24 deg and the overshoot at the pins from 0.29% to 18.54%.

## Past the spread

From each corner's test-mode fit at 1 pF, p2 is lowered in 12 steps to a fifth, and at each step the zero is moved in 8 steps from its fitted place, through infinity, to a right-half-plane zero at twice the lowered p2, as a die with a weak output stage or a shorted Rz would show. At a heavier load each takes its own corner's move. That gives 384 dies, with margins at 1 pF from -15.5 to 63.9 deg; 264 of them are under 45 deg.

## Screening limits

The limits refer to the test-mode margin with 1 pF on each pin, the condition of the locked `pm_test` row: a die is good when that margin is at least 45 deg, whatever load the tester puts on its pins. The tester reads the overshoot of the test-mode step at the pins and maps it to a margin by the exact second-order relation. A reading at load C is then in error by the mapping error at C (the mapped margin against the model's margin at C) plus what C moves the margin (the margin at C against the margin at 1 pF). The guard band at C is the worst of that sum over every modelled die that reads 40 deg or more (one that reads less fails every limit here), plus the model's difference from the transistors (1.16 deg at most, model bench, both modes at 1 pF and test mode at 10 pF) plus the reading noise (0.3 deg, three sigma of the mapped margin after the averaging that the noise bench sets), rounded up to 0.1 deg. A load that makes the reading pessimistic lowers the guard band, and the limit in mapped margin can then fall below 45 deg.

| Load (pF) | Dies counted | Mapping error (deg) | Margin moved from 1 pF (deg) | Reading error, worst (deg) | Guard band (deg) | Limit (deg) | Limit (overshoot at the pins) | Best reading under 45 deg at 1 pF (deg) | Worst reading of the spread (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 360 | 2.00 | 0.00 to 0.00 | 2.00 | 3.5 | 48.5 | 19.64% | 44.64 | 49.58 |
| 2 | 340 | 1.47 | -5.29 to 3.66 | 0.43 | 1.9 | 46.9 | 21.30% | 42.85 | 47.75 |
| 5 | 328 | 4.78 | -9.20 to 10.87 | 3.08 | 4.6 | 49.6 | 18.52% | 45.78 | 47.36 |
| 10 | 349 | 9.54 | -10.75 to 17.64 | 8.42 | 9.9 | 54.9 | 13.36% | 51.53 | 49.44 |

The worst reading error is the largest of the mapped margin less the 1 pF margin, so it already holds the mapping error and the move together, die by die. Where the best reading of a die under 45 deg reaches the worst reading of the spread, no limit at that load keeps the one and rejects the other.

**One limit for every load of 1 to 10 pF: test-mode overshoot at the pins at most 13.4%** (13.361% exactly, the second-order overshoot at 54.9 deg, set by the reading at 10 pF).

By the tester's pin load, each band taking its worst load:

| Tester's pin load | Guard band (deg) | Limit (deg) | Limit (overshoot at the pins) |
|---|---|---|---|
| 1 to 2 pF | 3.5 | 48.5 | 19.6% (19.638%) |
| 2 to 5 pF | 4.6 | 49.6 | 18.5% (18.518%) |
| 5 to 10 pF | 9.9 | 54.9 | 13.4% (13.361%) |

Counted at each of the 4 loads, so each die counts once a load:

| Limit | Spread dies and loads | Failing | Under 45 deg at 1 pF | Passing |
|---|---|---|---|---|
| one limit | 816 | 124 | 1056 | 0 |
| by pin load | 816 | 93 | 1056 | 0 |

Neither the one limit nor the limits by load keep every die of the spread and reject every die under 45 deg. The limits by load are stated as the nearer, and the counts above say what each loses.

By load, with the limit of the band that holds it:

| Load (pF) | Spread dies | Failing | Under 45 deg at 1 pF | Passing |
|---|---|---|---|---|
| 1 | 204 | 0 | 264 | 0 |
| 2 | 204 | 2 | 264 | 0 |
| 5 | 204 | 52 | 264 | 0 |
| 10 | 204 | 39 | 264 | 0 |

The datasheet states the screen for 1 to 2 pF on each pin, with the limit of 19.6% at the pins. There it passes 0 of the 528 dies and loads under 45 deg and fails 2 of the 408 dies and loads of the spread.

The transistors' own screening step (screen bench at the step of its deck, read at the test pins, extracted core) at the corners, against the model's step at the pins:

| Corner | Pin load | Overshoot (%) | Model (%) | Mapped margin (deg) | Tian margin (deg) | Passes one limit | Passes by load |
|---|---|---|---|---|---|---|---|
| tt | 1pF | 9.40 | 9.18 | 59.27 | 58.07 | yes | yes |
| tt | 10pF | 16.13 | 15.31 | 52.00 | 50.32 | no | no |
| ss_hot | 1pF | 6.07 | 5.75 | 63.25 | 61.90 | yes | yes |
| ss_hot | 10pF | 12.36 | 11.76 | 55.97 | 54.43 | yes | yes |
| ff_cold | 1pF | 12.34 | 12.35 | 56.00 | 54.82 | yes | yes |
| ff_cold | 10pF | 18.36 | 17.43 | 49.76 | 47.81 | no | no |
| ss_cold | 1pF | 4.78 | 4.55 | 64.91 | 62.97 | yes | yes |
| ss_cold | 10pF | 4.04 | 4.63 | 65.92 | 61.25 | yes | yes |

## Settling records

Steps of several sizes and both signs at the outputs, through the model at every corner, settled to 0.1% of the step: +-0.05, +-0.1, +-0.25, +-0.5, +-1 V, each timed on its own on a grid of 1.4 ps at 20 ns. The model is linear, so the times agree for every size and sign, and the table gives the least and the greatest. Slewing is not modelled. The transistor figure is from the settle bench (0.5 V step, extracted core) of the same run.

| Corner | Mode | Settling (ns), least, model | Greatest, model | Overshoot (%), model | Settling (ns), transistors |
|---|---|---|---|---|---|
| tt | normal | 20.02 | 20.02 | 0.00 | 25.43 |
| tt | test | 25.61 | 25.61 | 9.23 |  |
| ss_hot | normal | 33.44 | 33.44 | 0.00 | 34.15 |
| ss_hot | test | 32.17 | 32.17 | 5.80 |  |
| ff_cold | normal | 18.83 | 18.83 | 0.42 | 22.88 |
| ff_cold | test | 26.15 | 26.15 | 12.41 |  |
| ss_cold | normal | 25.95 | 25.95 | 0.00 | 26.43 |
| ss_cold | test | 22.84 | 22.84 | 4.71 |  |
