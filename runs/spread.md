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
| tt | normal | 66.84 | 41.5 | 159.6 | 393 | 0.3355 | 3355 | 450 | 68.54 | 67.93 |
| tt | test | 65.00 | 50.4 | 106.3 | 962 | 0.5024 | 2513 | 357 | 58.44 | 57.72 |
| ss_hot | normal | 64.42 | 41.3 | 119.1 | 227 | 0.3352 | 4028 | 456 | 70.91 | 70.36 |
| ss_hot | test | 62.80 | 48.8 | 91.6 | 582 | 0.5028 | 3013 | 357 | 62.31 | 61.59 |
| ff_cold | normal | 68.06 | 46.5 | 199.7 | 665 | 0.3360 | 2796 | 445 | 66.43 | 65.82 |
| ff_cold | test | 66.12 | 57.1 | 122.8 | 1613 | 0.5029 | 2093 | 359 | 55.18 | 54.48 |
| ss_cold | normal | 65.95 | 46.0 | 5453.0 | -1881 | 0.3353 | 3696 | 478 | 70.98 | 70.19 |
| ss_cold | test | 64.61 | 53.2 | 181.3 | 829 | 0.5060 | 2747 | 391 | 63.62 | 62.73 |

A negative fz is a right-half-plane zero. Where the zero cancels p2 the fit holds p2 at the top of the sweep, 10 GHz, and lumps the higher poles into a right-half-plane zero.

## The test pins

Each output reaches its test pin through the pin switch and Riso, and the tester loads the pin with C and 1 MOhm. The model bench fits the pin over the output of its own test-mode Tian run with g0 / (1 + s tau) near the crossover, at the run's load (1 pF) and once more at 10 pF. The two time constants give tau(C) = Rpin (C + C0), the series resistance of the path and the capacitance it already drives. Each output sees the pin branch as one admittance s C' / (1 + s Rpin C'), with C' = C + C0, so the reciprocal open-loop gain and the Tian run's feedback ratio are linear in it, and the two runs give both at any load between. The bench refits the loop at every load from those, and the step at the pins is the closed loop's step through the pin filter.

| Corner | Rpin (Ohm) | C0 (fF) | tau at 1 pF (ns) | tau at 10 pF (ns) | Margin at 10 pF, model (deg) | Tian (deg) |
|---|---|---|---|---|---|---|
| tt | 227 | 53 | 0.239 | 2.278 | 50.77 | 50.04 |
| ss_hot | 317 | 116 | 0.353 | 3.202 | 54.72 | 54.00 |
| ff_cold | 181 | 29 | 0.187 | 1.819 | 48.28 | 47.56 |
| ss_cold | 373 | 185 | 0.442 | 3.801 | 61.04 | 59.91 |

Test-mode margin and the overshoot at the pins against the load, model:

| Corner | 1 pF | 2 pF | 5 pF | 10 pF |
|---|---|---|---|---|
| tt | 58.4 deg, 9.53% | 55.7 deg, 12.12% | 51.8 deg, 15.48% | 50.8 deg, 15.60% |
| ss_hot | 62.3 deg, 6.05% | 59.7 deg, 8.49% | 55.7 deg, 11.85% | 54.7 deg, 12.17% |
| ff_cold | 55.2 deg, 12.71% | 52.5 deg, 15.27% | 48.9 deg, 18.20% | 48.3 deg, 17.70% |
| ss_cold | 63.6 deg, 4.78% | 61.7 deg, 6.58% | 59.4 deg, 7.84% | 61.0 deg, 5.89% |

## Process spread

200 dies drawn with numpy's default generator, seed 1, uniformly inside the box that the four test-mode fits span: log-uniform in A0, fp1, fp2, Req, Req Csum and the pin time constant, uniform in b0, g0 and 1/fz. The box holds every combination of the corner values, so it is wider than the corners alone. At a heavier load each die moves by a mean of the four corners' moves from 1 pF, with weights drawn once a die (Dirichlet, all ones), because the pin branch puts a pole and a zero near the crossover that the fit takes as p2 and the zero together, and a die that took one from one corner and the other from another would be no die at all. The four corner fits are dies of the spread too. The box at 1 pF:

| Parameter | Least | Greatest |
|---|---|---|
| A0 (dB) | 62.80 | 66.12 |
| fp1 (kHz) | 48.8 | 57.1 |
| fp2 (MHz) | 91.6 | 181.3 |
| 1/fz (1/GHz) | 0.620 | 1.717 |
| b0 | 0.5024 | 0.5060 |
| Req Csum (ps) | 751 | 1074 |
| tau of the pin (ps) | 187 | 442 |

At 1 pF the test-mode margin over the spread runs from 49.27 to 71.16 deg and the overshoot at the pins from 0.33% to 18.79%.

## Past the spread

From each corner's test-mode fit at 1 pF, p2 is lowered in 12 steps to a fifth, and at each step the zero is moved in 8 steps from its fitted place, through infinity, to a right-half-plane zero at twice the lowered p2, as a die with a weak output stage or a shorted Rz would show. At a heavier load each takes its own corner's move. That gives 384 dies, with margins at 1 pF from -16.4 to 63.6 deg; 270 of them are under 45 deg.

## Screening limits

The limits refer to the test-mode margin with 1 pF on each pin, the condition of the locked `pm_test` row: a die is good when that margin is at least 45 deg, whatever load the tester puts on its pins. The tester reads the overshoot of the test-mode step at the pins and maps it to a margin by the exact second-order relation. A reading at load C is then in error by the mapping error at C (the mapped margin against the model's margin at C) plus what C moves the margin (the margin at C against the margin at 1 pF). The guard band at C is the worst of that sum over every modelled die that reads 40 deg or more (one that reads less fails every limit here), plus the model's difference from the transistors (1.13 deg at most, model bench, both modes at 1 pF and test mode at 10 pF) plus the reading noise (0.3 deg, three sigma of the mapped margin after the averaging that the noise bench sets), rounded up to 0.1 deg. A load that makes the reading pessimistic lowers the guard band, and the limit in mapped margin can then fall below 45 deg.

| Load (pF) | Dies counted | Mapping error (deg) | Margin moved from 1 pF (deg) | Reading error, worst (deg) | Guard band (deg) | Limit (deg) | Limit (overshoot at the pins) | Best reading under 45 deg at 1 pF (deg) | Worst reading of the spread (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 353 | 1.96 | 0.00 to 0.00 | 1.96 | 3.4 | 48.4 | 19.74% | 44.74 | 49.33 |
| 2 | 333 | 1.32 | -5.16 to 3.70 | -0.04 | 1.4 | 46.4 | 21.83% | 42.31 | 47.41 |
| 5 | 323 | 3.86 | -9.38 to 11.00 | 1.90 | 3.4 | 48.4 | 19.74% | 44.31 | 46.90 |
| 10 | 343 | 7.91 | -11.07 to 17.91 | 6.75 | 8.2 | 53.2 | 14.97% | 49.52 | 48.48 |

The worst reading error is the largest of the mapped margin less the 1 pF margin, so it already holds the mapping error and the move together, die by die. Where the best reading of a die under 45 deg reaches the worst reading of the spread, no limit at that load keeps the one and rejects the other.

**One limit for every load of 1 to 10 pF: test-mode overshoot at the pins at most 15.0%** (14.973% exactly, the second-order overshoot at 53.2 deg, set by the reading at 10 pF).

By the tester's pin load, each band taking its worst load:

| Tester's pin load | Guard band (deg) | Limit (deg) | Limit (overshoot at the pins) |
|---|---|---|---|
| 1 to 2 pF | 3.4 | 48.4 | 19.7% (19.740%) |
| 2 to 5 pF | 3.4 | 48.4 | 19.7% (19.740%) |
| 5 to 10 pF | 8.2 | 53.2 | 15.0% (14.973%) |

Counted at each of the 4 loads, so each die counts once a load:

| Limit | Spread dies and loads | Failing | Under 45 deg at 1 pF | Passing |
|---|---|---|---|---|
| one limit | 816 | 98 | 1080 | 0 |
| by pin load | 816 | 80 | 1080 | 0 |

Neither the one limit nor the limits by load keep every die of the spread and reject every die under 45 deg. The limits by load are stated as the nearer, and the counts above say what each loses.

By load, with the limit of the band that holds it:

| Load (pF) | Spread dies | Failing | Under 45 deg at 1 pF | Passing |
|---|---|---|---|---|
| 1 | 204 | 0 | 270 | 0 |
| 2 | 204 | 2 | 270 | 0 |
| 5 | 204 | 44 | 270 | 0 |
| 10 | 204 | 34 | 270 | 0 |

The datasheet states the screen for 1 to 2 pF on each pin, with the limit of 19.7% at the pins. There it passes 0 of the 540 dies and loads under 45 deg and fails 2 of the 408 dies and loads of the spread.

The transistors' own screening step (screen bench at the step of its deck, read at the test pins, extracted core) at the corners, against the model's step at the pins:

| Corner | Pin load | Overshoot (%) | Model (%) | Mapped margin (deg) | Tian margin (deg) | Passes one limit | Passes by load |
|---|---|---|---|---|---|---|---|
| tt | 1pF | 9.61 | 9.53 | 59.04 | 57.72 | yes | yes |
| tt | 10pF | 16.16 | 15.60 | 51.97 | 50.04 | no | no |
| ss_hot | 1pF | 6.28 | 6.05 | 63.00 | 61.59 | yes | yes |
| ss_hot | 10pF | 12.61 | 12.17 | 55.71 | 54.00 | yes | yes |
| ff_cold | 1pF | 12.51 | 12.71 | 55.82 | 54.48 | yes | yes |
| ff_cold | 10pF | 18.26 | 17.70 | 49.85 | 47.56 | no | no |
| ss_cold | 1pF | 4.99 | 4.78 | 64.64 | 62.73 | yes | yes |
| ss_cold | 10pF | 5.52 | 5.89 | 63.95 | 59.91 | yes | yes |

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
