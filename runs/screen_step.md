# Screening step and tester pin load

Written by `scripts/screen_step.py` (`make screen-step`), which ran

```
signoff sim signoff/driver.toml screen -j 6 --samples 0 --at vstep=0.02,0.05,0.1,0.15 --at cpin=1p,5p,10p --out build/screen_step
```

with the core extracted (Schematic of bias, feedback, test_mux; runs in build/screen_step/spec). Each run is the screen bench: the test-mode step read differentially at the test pins, its overshoot mapped to a margin by the exact second-order relation, against the run's own Tian margin with the same pin load. The screening limits by pin load are 19.6% (48.5 deg) from 1 to 2 pF, 18.5% (49.6 deg) from 2 to 5 pF, 13.4% (54.9 deg) from 5 to 10 pF, read from the first line of `runs/spread.csv`, and the guard band at a load is its limit less 45 deg. The overshoot at the pins of a die at the 1 pF limit is that limit times the step. The steepest slopes are those of the simulated record after the edge, against the slowest slew rate of the outputs, 58.4 V/us at ss_hot.

| Step (mV) | Pins (pF) | Corner | Overshoot (%) | Overshoot (mV) | Mapped margin (deg) | Tian margin (deg) | Error (deg) | At the limit (mV) | Step error (%) | Steepest, outputs (V/us) | Steepest, pins (V/us) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 1 | tt | 9.48 | 1.90 | 59.18 | 58.07 | 1.12 | 3.9 | -0.14 | 3.8 | 3.8 |
| 20 | 1 | ss_hot | 6.06 | 1.21 | 63.27 | 61.90 | 1.37 | 3.9 | -0.27 | 2.9 | 2.9 |
| 20 | 1 | ff_cold | 12.64 | 2.53 | 55.67 | 54.82 | 0.85 | 3.9 | -0.14 | 4.9 | 4.8 |
| 20 | 1 | ss_cold | 4.90 | 0.98 | 64.76 | 62.97 | 1.79 | 3.9 | -0.31 | 4.0 | 3.9 |
| 20 | 5 | tt | 15.63 | 3.13 | 52.52 | 51.25 | 1.27 | 3.7 | -0.14 | 3.1 | 2.9 |
| 20 | 5 | ss_hot | 11.93 | 2.39 | 56.44 | 55.27 | 1.17 | 3.7 | -0.27 | 2.4 | 2.2 |
| 20 | 5 | ff_cold | 18.41 | 3.68 | 49.70 | 48.32 | 1.38 | 3.7 | -0.14 | 3.9 | 3.7 |
| 20 | 5 | ss_cold | 7.38 | 1.48 | 61.65 | 59.22 | 2.44 | 3.7 | -0.31 | 3.3 | 2.6 |
| 20 | 10 | tt | 15.78 | 3.16 | 52.37 | 50.32 | 2.04 | 2.7 | -0.14 | 2.6 | 2.2 |
| 20 | 10 | ss_hot | 12.15 | 2.43 | 56.21 | 54.43 | 1.78 | 2.7 | -0.27 | 2.0 | 1.7 |
| 20 | 10 | ff_cold | 17.95 | 3.59 | 50.17 | 47.81 | 2.35 | 2.7 | -0.14 | 3.3 | 2.9 |
| 20 | 10 | ss_cold | 4.91 | 0.98 | 64.74 | 61.25 | 3.49 | 2.7 | -0.31 | 3.1 | 1.9 |
| 50 | 1 | tt | 9.47 | 4.74 | 59.19 | 58.07 | 1.13 | 9.8 | -0.14 | 9.5 | 9.5 |
| 50 | 1 | ss_hot | 6.06 | 3.03 | 63.27 | 61.90 | 1.36 | 9.8 | -0.27 | 7.3 | 7.3 |
| 50 | 1 | ff_cold | 12.61 | 6.31 | 55.71 | 54.82 | 0.88 | 9.8 | -0.14 | 12.0 | 12.0 |
| 50 | 1 | ss_cold | 4.89 | 2.45 | 64.77 | 62.97 | 1.80 | 9.8 | -0.28 | 10.0 | 9.8 |
| 50 | 5 | tt | 15.64 | 7.82 | 52.51 | 51.25 | 1.26 | 9.3 | -0.14 | 7.6 | 7.2 |
| 50 | 5 | ss_hot | 11.94 | 5.97 | 56.43 | 55.27 | 1.16 | 9.3 | -0.27 | 5.8 | 5.4 |
| 50 | 5 | ff_cold | 18.41 | 9.20 | 49.71 | 48.32 | 1.39 | 9.3 | -0.14 | 9.6 | 9.1 |
| 50 | 5 | ss_cold | 7.31 | 3.66 | 61.73 | 59.22 | 2.51 | 9.3 | -0.28 | 8.2 | 6.5 |
| 50 | 10 | tt | 15.81 | 7.91 | 52.33 | 50.32 | 2.01 | 6.7 | -0.14 | 6.4 | 5.6 |
| 50 | 10 | ss_hot | 12.17 | 6.08 | 56.19 | 54.43 | 1.76 | 6.7 | -0.27 | 5.0 | 4.2 |
| 50 | 10 | ff_cold | 17.99 | 8.99 | 50.12 | 47.81 | 2.31 | 6.7 | -0.14 | 8.1 | 7.1 |
| 50 | 10 | ss_cold | 4.83 | 2.42 | 64.84 | 61.25 | 3.59 | 6.7 | -0.28 | 7.6 | 4.7 |
| 100 | 1 | tt | 9.45 | 9.45 | 59.22 | 58.07 | 1.16 | 19.6 | -0.14 | 18.6 | 18.6 |
| 100 | 1 | ss_hot | 6.06 | 6.06 | 63.26 | 61.90 | 1.36 | 19.6 | -0.26 | 14.4 | 14.3 |
| 100 | 1 | ff_cold | 12.51 | 12.51 | 55.82 | 54.82 | 0.99 | 19.6 | -0.14 | 23.4 | 23.3 |
| 100 | 1 | ss_cold | 4.86 | 4.86 | 64.81 | 62.97 | 1.84 | 19.6 | -0.13 | 19.5 | 19.0 |
| 100 | 5 | tt | 15.66 | 15.66 | 52.49 | 51.25 | 1.24 | 18.5 | -0.14 | 14.9 | 14.1 |
| 100 | 5 | ss_hot | 11.97 | 11.97 | 56.40 | 55.27 | 1.13 | 18.5 | -0.26 | 11.5 | 10.7 |
| 100 | 5 | ff_cold | 18.39 | 18.39 | 49.73 | 48.32 | 1.41 | 18.5 | -0.14 | 18.7 | 17.8 |
| 100 | 5 | ss_cold | 7.08 | 7.08 | 62.01 | 59.22 | 2.80 | 18.5 | -0.13 | 16.0 | 12.8 |
| 100 | 10 | tt | 15.94 | 15.94 | 52.20 | 50.32 | 1.88 | 13.4 | -0.14 | 12.6 | 11.0 |
| 100 | 10 | ss_hot | 12.24 | 12.24 | 56.11 | 54.43 | 1.68 | 13.4 | -0.26 | 9.9 | 8.2 |
| 100 | 10 | ff_cold | 18.14 | 18.14 | 49.98 | 47.81 | 2.16 | 13.4 | -0.14 | 15.7 | 13.8 |
| 100 | 10 | ss_cold | 4.54 | 4.54 | 65.24 | 61.25 | 3.99 | 13.4 | -0.13 | 14.9 | 9.2 |
| 150 | 1 | tt | 9.40 | 14.10 | 59.27 | 58.07 | 1.21 | 29.5 | -0.14 | 26.9 | 26.8 |
| 150 | 1 | ss_hot | 6.07 | 9.11 | 63.25 | 61.90 | 1.35 | 29.5 | -0.25 | 21.1 | 20.9 |
| 150 | 1 | ff_cold | 12.34 | 18.52 | 56.00 | 54.82 | 1.17 | 29.5 | -0.14 | 33.3 | 33.2 |
| 150 | 1 | ss_cold | 4.78 | 7.17 | 64.91 | 62.97 | 1.94 | 29.5 | 0.13 | 28.0 | 27.3 |
| 150 | 5 | tt | 15.69 | 23.54 | 52.46 | 51.25 | 1.21 | 27.8 | -0.14 | 21.6 | 20.5 |
| 150 | 5 | ss_hot | 12.01 | 18.02 | 56.36 | 55.27 | 1.09 | 27.8 | -0.25 | 16.8 | 15.7 |
| 150 | 5 | ff_cold | 18.34 | 27.52 | 49.77 | 48.32 | 1.45 | 27.8 | -0.14 | 26.7 | 25.5 |
| 150 | 5 | ss_cold | 6.66 | 9.99 | 62.52 | 59.22 | 3.30 | 27.8 | 0.13 | 23.0 | 18.4 |
| 150 | 10 | tt | 16.13 | 24.20 | 52.00 | 50.32 | 1.68 | 20.0 | -0.14 | 18.2 | 16.0 |
| 150 | 10 | ss_hot | 12.36 | 18.54 | 55.97 | 54.43 | 1.55 | 20.0 | -0.25 | 14.4 | 12.1 |
| 150 | 10 | ff_cold | 18.36 | 27.54 | 49.76 | 47.81 | 1.94 | 20.0 | -0.14 | 22.5 | 19.9 |
| 150 | 10 | ss_cold | 4.04 | 6.06 | 65.92 | 61.25 | 4.67 | 20.0 | 0.13 | 21.5 | 13.3 |

The largest step whose mapped margin stays within the guard band at every corner with 1 pF pins, whose overshoot at the limit is at least 15 mV, and whose outputs stay under the slew rate at every pin load is **150 mV**. The rows at 5 and 10 pF show what a heavier tester pin does to the reading: its guard band is that of its band of loads in `runs/spread.md`, where at 5 pF the limit fails a quarter of the spread and at 10 pF no limit separates the spread from the dies under 45 deg.
