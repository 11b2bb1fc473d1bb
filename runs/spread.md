# Loop model across the process spread, screening limit and settling records

Written by `scripts/spread.py` (`make spread`), which ran

```
signoff sim signoff/driver.toml model -j 4 --samples 0 --out build/spread/model
signoff sim signoff/driver.toml screen -j 4 --samples 0 --out build/spread/screen
signoff sim signoff/driver.toml settle -j 4 --samples 0 --out build/spread/settle
```

and then the model alone. Every margin, overshoot and settling time below is a model figure unless its column says transistors. The model was fitted at each corner by the model bench to the extracted core in its driver. signoff notes which cells it simulated from SPICE:

- Schematic of bias, feedback, test_mux; runs in build/spread/model/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/screen/spec
- Schematic of bias, feedback, test_mux; runs in build/spread/settle/spec

## Fits at the corners

| Corner | Mode | A0 (dB) | fp1 (kHz) | fp2 (MHz) | fz (MHz) | b0 | Req (Ohm) | Csum (fF) | Model margin (deg) | Tian margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 67.13 | 40.2 | 177.2 | 550 | 0.3355 | 3355 | 278 | 73.71 | 72.93 |
| tt | test | 65.24 | 49.2 | 122.0 | 1025 | 0.5024 | 2513 | 356 | 60.35 | 59.61 |
| ss_hot | normal | 64.68 | 40.1 | 163.3 | 499 | 0.3352 | 4028 | 260 | 76.36 | 75.72 |
| ss_hot | test | 63.00 | 47.8 | 104.1 | 595 | 0.5028 | 3013 | 357 | 64.04 | 63.29 |
| ff_cold | normal | 68.38 | 44.9 | 193.8 | 643 | 0.3360 | 2796 | 298 | 71.04 | 70.19 |
| ff_cold | test | 66.39 | 55.6 | 141.5 | 1765 | 0.5029 | 2093 | 358 | 57.20 | 56.45 |
| ss_cold | normal | 66.10 | 45.5 | 10000.0 | -1106 | 0.3353 | 3696 | 281 | 77.20 | 76.44 |
| ss_cold | test | 64.68 | 52.9 | 218.4 | 823 | 0.5062 | 2746 | 394 | 65.51 | 64.49 |

A negative fz is a right-half-plane zero. Where the zero cancels p2 (ss_cold, normal mode) the fit holds p2 at the top of the sweep, 10 GHz, and lumps the higher poles into a right-half-plane zero.

## Process spread

200 points drawn with numpy's default generator, seed 1, uniformly inside the box that the four test-mode fits span: log-uniform in A0, fp1, fp2, Req and Req Csum, uniform in b0 and in 1/fz. The box holds every combination of the corner values, so it is wider than the corners alone. The four corner fits are points of the spread too.

| Parameter | Least | Greatest |
|---|---|---|
| A0 (dB) | 63.00 | 66.39 |
| fp1 (kHz) | 47.8 | 55.6 |
| fp2 (MHz) | 104.1 | 218.4 |
| 1/fz (1/GHz) | 0.567 | 1.681 |
| b0 | 0.5024 | 0.5062 |
| Req Csum (ps) | 750 | 1081 |

Over the spread the test-mode margin runs from 50.46 to 72.24 deg and the overshoot of the step at the outputs from 0.09% to 17.77%.

## Past the spread

From each corner's test-mode fit, p2 is lowered in 12 steps to a fifth, and at each step the zero is moved in 8 steps from its fitted place, through infinity, to a right-half-plane zero at twice the lowered p2, as a die with a weak output stage or a shorted Rz would show. That gives 384 points, with margins from -11.2 to 65.5 deg; 241 of them are under 45 deg.

## Screening limit

The tester reads the overshoot of the test-mode step and maps it to a margin by the exact second-order relation. Over every modelled point the mapped margin exceeds the model's margin by at most 2.15 deg (and falls short of it by at most 4.84 deg). The model itself differs from the transistors by at most 1.02 deg at the corners (model bench, both modes). The guard band is their sum rounded up, 3.2 deg, so the tester accepts a die whose mapped margin is at least 48.2 deg:

**Screening limit: test-mode overshoot at most 19.9%** (19.946% exactly, the second-order overshoot at 48.2 deg).

- Points of the spread, corners included: 204; passing: 204; failing: 0.
- Modelled points under 45 deg: 241; passing: 0.
- The smallest overshoot of a point under 45 deg is 23.69%, and the largest of the spread 17.77%.

The transistors' own screening step (screen bench, read at the test pins, extracted core) at the corners, for comparison:

| Corner | Overshoot (%) | Mapped margin (deg) | Tian margin (deg) | Passes the limit |
|---|---|---|---|---|
| tt | 8.00 | 60.91 | 59.61 | yes |
| ss_hot | 4.87 | 64.79 | 63.29 | yes |
| ff_cold | 10.98 | 57.49 | 56.45 | yes |
| ss_cold | 3.63 | 66.49 | 64.50 | yes |

## Settling records

Steps of several sizes and both signs at the outputs, through the model at every corner, settled to 0.1% of the step: +-0.05, +-0.1, +-0.25, +-0.5, +-1 V, each timed on its own on a grid of 1.4 ps at 20 ns. The model is linear, so the times agree for every size and sign, and the table gives the least and the greatest. Slewing is not modelled. The transistor figure is from the settle bench (0.5 V step, extracted core) of the same run.

| Corner | Mode | Settling (ns), least, model | Greatest, model | Overshoot (%), model | Settling (ns), transistors |
|---|---|---|---|---|---|
| tt | normal | 20.57 | 20.57 | 0.00 | 20.63 |
| tt | test | 24.90 | 24.90 | 7.75 |  |
| ss_hot | normal | 33.80 | 33.80 | 0.00 | 34.58 |
| ss_hot | test | 30.82 | 30.82 | 4.61 |  |
| ff_cold | normal | 18.66 | 18.66 | 0.35 | 22.85 |
| ff_cold | test | 24.62 | 24.62 | 10.73 |  |
| ss_cold | normal | 26.06 | 26.06 | 0.00 | 26.70 |
| ss_cold | test | 21.30 | 21.30 | 3.45 |  |
