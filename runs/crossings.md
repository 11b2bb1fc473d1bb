# Crossings of the specified ranges

Every bench of the driver was run once at the crossings of the specified supply, temperature and source common-mode ranges, with tt alongside for reference. The crossings are defined in `crossings/driver.toml`, which includes `signoff/driver.toml`, so the benches and rows are the sign-off ones. CI does not run this record. All but the findings at the end was written by

```
python3 scripts/crossings.py
```

which runs, for each bench and corner,

```
signoff sim crossings/driver.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH
```

with `--schematic` added for detector and headroom, whose probes name devices and nets inside the core. signoff notes for each run which cells it simulated from SPICE:

- Schematic of bias, feedback, test_mux: function, loop_cm, loop_diff, loop_test, noise, openloop, screen, settle, startup
- Schematic of bias, core, feedback, test_mux: headroom
- Schematic of feedback, test_mux: switch
- Schematic of bias, cmfb: detector

A run whose note leaves the core out simulated the core's extraction.

## Corners

| Corner | Transistors | vdd (V) | Temperature (C) | Resistors and capacitors | vcm_src (V) |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical | 1.05 |
| slow_cold_low_cm | ss | 1.62 | -40 | high | 1.0 |
| slow_cold_high_cm | ss | 1.62 | -40 | high | 1.1 |
| fast_hot_low_cm | ff | 1.62 | 125 | low | 1.0 |
| fast_hot_high_cm | ff | 1.62 | 125 | low | 1.1 |
| slow_low_passives | ss | 1.62 | 125 | low | 1.1 |
| fast_high_passives | ff | 1.98 | -40 | high | 1.0 |

## Rows

Each figure is signoff's own reading against the row's limit. The rows that the configuration holds at fewer corners (thd, supply_current, ugb, pm_test_high_cm, thd_high_cm) are read against the same limit here for information. A row with a setting of its own (at) is run once more at each crossing with that setting. Misses are in bold.

| Row | Limit | tt | slow_cold_low_cm | slow_cold_high_cm | fast_hot_low_cm | fast_hot_high_cm | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|---|
| settling | at most 80 ns | 25.434 | 26.431 | 24.41 | 28.826 | 28.91 | 28.825 | 22.608 |
| gain | 1.98 to 2.02 V/V | 1.9967 | 1.9964 | 1.995 | 1.9948 | 1.9945 | 1.9948 | 1.9976 |
| thd | at most -60 dB | -88.823 | -70.338 | -66.24 | -73.023 | -82.208 | -80.615 | -91.67 |
| supply_current | at most 2 mA | 0.667 | 0.66784 | 0.65789 | 0.67865 | 0.66543 | 0.65736 | 0.67653 |
| pm_diff | at least 55 deg | 72.722 | 76.254 | 75.421 | 70.186 | 69.578 | 70.451 | 75.351 |
| stable_diff | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_test | at least 45 deg | 58.066 | 62.969 | 61.477 | 55.337 | 54.403 | 54.443 | 62.977 |
| stable_test | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pm_cm | at least 45 deg | 77.88 | 83.034 | 82.702 | 72.665 | 72.191 | 71.459 | 83.879 |
| stable_cm | at most 0 crossings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | at most 10 us | 1.0075 | 1.0432 | 1.0444 | 1.0056 | 1.0054 | 1.0053 | 1.0106 |
| dc_gain | at least 60 dB | 67.132 | 66.103 | 63.419 | 63.441 | 62.878 | 63.38 | 69.559 |
| noise | at most 450 uV | 345.08 | 303.98 | 303.2 | 396.44 | 397.58 | 391.14 | 313.17 |
| ugb | at least 60 MHz (stretch) | 88.144 | 99.324 | 98.962 | 77.876 | 77.81 | 75.762 | 105.09 |
| pm_screen | at most 3 deg (stretch) | 1.2074 | 1.9444 | 1.8016 | 0.97711 | 0.8815 | 0.89286 | 1.7129 |
| pm_cm_test | at least 45 deg | 77.88 | 83.034 | 82.702 | 72.665 | 72.191 | 71.459 | 83.879 |
| pm_test_high_cm | at least 45 deg, at vcm_src = 1.1 | 57.631 | 61.477 | 61.477 | 54.403 | 54.403 | 54.443 | 62.2 |
| thd_high_cm | at most -60 dB, at vcm_src = 1.1 | -88.379 | -66.24 | -66.24 | -82.208 | -82.208 | -80.615 | -90.206 |
| cm_error | -50 to 50 mV | 17.408 | 26.295 | 30.399 | 17.123 | 19.681 | 18.85 | 17.422 |
| pm_test_pins | at least 45 deg, at cpin = 10p | 50.323 | 61.248 | 60.719 | 48.34 | 47.678 | 48.416 | 55.096 |
| screen_pins | at most 3 deg, at cpin = 10p | 1.6801 | **4.6707 missed** | **5.3608 missed** | 1.8845 | 1.9033 | 2.0957 | 1.427 |
| screen_step | -5 to 5 % | -0.13548 | 0.12558 | -2.4792 | -0.10341 | -0.25144 | -0.28321 | -0.12382 |

## Saturation margins

From `headroom`, |Vds| - Vdsat in mV. Each cell gives the margin at rest, then the least over both devices of the group at the two peaks of the 1 V peak-to-peak distortion run (0.125 V per side at the input, held at DC). A negative margin is in triode and is in bold. The last line gives the output common mode above vocm in mV, at rest and the larger of the two peaks.

| Device | tt | slow_cold_low_cm | slow_cold_high_cm | fast_hot_low_cm | fast_hot_high_cm | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|
| input pair | 401.7 / 387 | 168.9 / 131 | 114.2 / 75 | 366.8 / 350 | 312.6 / 295 | 294.5 / 276 | 548 / 536 |
| input tail | 186 / 188 | 133 / 157 | 187.8 / 213 | 184.9 / 186 | 240.2 / 242 | 211.5 / 214 | 161.4 / 164 |
| first-stage load | 763.5 / 751 | 934.9 / 927 | 932.2 / 924 | 535.3 / 520 | 531.8 / 516 | 563.9 / 549 | 899 / 889 |
| output drive | 775.7 / 515 | 605.2 / 262 | 602.7 / 257 | 576.6 / 318 | 575.5 / 315 | 572.5 / 308 | 973.5 / 712 |
| output sink | 821.6 / 581 | 842.4 / 683 | 845.8 / 690 | 795.8 / 553 | 798.1 / 557 | 796.7 / 560 | 839.8 / 601 |
| CMFB sense | 299.9 / 99 | 80.8 / **-151** | 76.71 / **-155** | 196 / **-1** | 192.9 / **-6** | 175.8 / **-26** | 452.6 / 250 |
| CMFB reference | 1512 / 1463 | 1400 / 1376 | 1400 / 1377 | 1248 / 1201 | 1248 / 1199 | 1277 / 1228 | 1730 / 1684 |
| CMFB tail | 127 / **-1** | 93.68 / **-1** | 95.9 / 2 | 160.7 / 35 | 162.2 / 36 | 131.7 / 10 | 124 / **-7** |
| output common mode above vocm | 16.2 / 22.9 | 18.39 / 106.6 | 21.75 / 112.8 | 15.77 / 19.8 | 18.11 / 23.8 | 18.31 / 28.6 | 14.92 / 23.44 |

## Other figures

Figures that no row reads, from the same runs.

| Figure | tt | slow_cold_low_cm | slow_cold_high_cm | fast_hot_low_cm | fast_hot_high_cm | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|
| settle.vout_low_v | -0.2471 | -0.2473 | -0.2471 | -0.2466 | -0.2466 | -0.2466 | -0.2475 |
| settle.vout_high_v | 0.2471 | 0.2473 | 0.2471 | 0.2466 | 0.2466 | 0.2466 | 0.2475 |
| settle.vin_low_v | 0.1238 | 0.1239 | 0.1239 | 0.1236 | 0.1236 | 0.1236 | 0.1239 |
| settle.vin_high_v | -0.1238 | -0.1239 | -0.1239 | -0.1236 | -0.1236 | -0.1236 | -0.1239 |
| settle.overshoot_pct | 0.1101 | 0 | 0.01416 | 0.5662 | 0.813 | 0.429 | 0.03742 |
| loop_diff.beta | 0.3355 | 0.3353 | 0.3353 | 0.3358 | 0.3358 | 0.3358 | 0.3353 |
| loop_diff.crossover_mhz | 29.76 | 30.12 | 30.05 | 27.95 | 28.05 | 27.64 | 30.9 |
| loop_diff.gm_db | 21.91 | 21.38 | 21.39 | 21.23 | 21.02 | 20.82 | 21.68 |
| loop_test.beta | 0.5024 | 0.5062 | 0.5185 | 0.5025 | 0.5031 | 0.5037 | 0.5022 |
| loop_test.crossover_mhz | 41.11 | 42.87 | 43.63 | 37.91 | 37.83 | 37.1 | 44.29 |
| loop_test.gm_db | 17.55 | 18.77 | 18.39 | 16.75 | 16.45 | 16.53 | 17.93 |
| loop_cm.crossover_mhz | 18.61 | 16.65 | 16.66 | 19.4 | 19.33 | 19.36 | 17.02 |
| loop_cm.gm_db | 29.56 | 29.29 | 29.8 | 27.1 | 27.03 | 26.15 | 28.65 |
| loop_cm.pm_deg_normal | 81.8 | 85.82 | 85.62 | 76.96 | 76.7 | 75.88 | 87.03 |
| loop_cm.conditional_normal | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_cm.crossover_mhz_normal | 19.38 | 17.23 | 17.23 | 20.38 | 20.35 | 20.43 | 17.56 |
| loop_cm.gm_db_normal | 29.56 | 29.29 | 29.8 | 27.1 | 27.03 | 26.15 | 28.65 |
| loop_cm.conditional_test | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_cm.crossover_mhz_test | 18.61 | 16.65 | 16.66 | 19.4 | 19.33 | 19.36 | 17.02 |
| loop_cm.gm_db_test | 33.59 | 33.67 | 33.9 | 29.67 | 29.49 | 28.18 | 33.4 |
| startup.settle_us_normal | 1.007 | 1.042 | 1.044 | 1.005 | 1.005 | 1.005 | 1.011 |
| startup.settle_us_test | 1.007 | 1.043 | 1.044 | 1.006 | 1.005 | 1.005 | 1.011 |
| startup.settle_us_held_test | 0.06456 | 0.07697 | 0.08003 | 0.06212 | 0.06489 | 0.06444 | 0.06489 |
| startup.settle_us_held | 0.06526 | 0.07728 | 0.08121 | 0.06263 | 0.06513 | 0.06507 | 0.06528 |
| screen.end_slope_mv_per_us | 8.089e-06 | -1.373e-05 | 2.691e-05 | 7.281e-06 | 1.073e-05 | 1.01e-05 | 5.359e-06 |
| screen.end_slope_bound_mv_per_us | 17.91 | 17.92 | 17.92 | 17.89 | 17.89 | 17.89 | 17.92 |
| screen.pm_overshoot_deg | 59.27 | 64.91 | 63.28 | 56.31 | 55.28 | 55.34 | 64.69 |
| screen.pm_loop_deg | 58.07 | 62.97 | 61.48 | 55.34 | 54.4 | 54.44 | 62.98 |
| screen.overshoot_pct | 9.403 | 4.781 | 6.051 | 12.05 | 13 | 12.95 | 4.951 |
| switch.unit_kohm | 5 | 5.511 | 5.511 | 4.538 | 4.538 | 4.503 | 5.554 |
| switch.roff_gain_mohm | 1.519e+05 | 1.136e+05 | 2.942e+05 | 179.4 | 292.7 | 292.8 | 7.037e+04 |
| switch.beta_normal | 0.3333 | 0.3333 | 0.3333 | 0.3333 | 0.3333 | 0.3333 | 0.3333 |
| switch.gain_normal | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| switch.ileak_gain_na | 0.004841 | 0.0008385 | 0.0007042 | 29.74 | 6.243 | 6.243 | 0.001199 |
| switch.ileak_pin_na | 0.02857 | 0.003512 | 0.003512 | 6.711 | 6.711 | 3.696 | 0.02089 |
| switch.ron_gain_kohm | 0.02006 | 0.3059 | 0.3059 | 0.05118 | 0.05118 | 0.07539 | 0.006282 |
| switch.ron_pin_ohm | 226.7 | 364.1 | 364.1 | 236.3 | 236.3 | 255.5 | 236.4 |
| switch.beta_test | 0.4999 | 0.5036 | 0.5111 | 0.4998 | 0.5004 | 0.5009 | 0.4999 |
| switch.gain_test | 1.001 | 0.9998 | 0.9853 | 1.002 | 1.001 | 1 | 1 |
| detector.threshold_v | 0.4755 | 0.5453 | 0.5453 | 0.3421 | 0.3421 | 0.3615 | 0.5477 |
| detector.pull_low_ua | 36.84 | 35.97 | 35.97 | 26.25 | 26.25 | 19.3 | 64.61 |
| detector.pull_off_ua | 5.772e-07 | 5.002e-07 | 5.002e-07 | 2.212e-05 | 2.212e-05 | 1.483e-05 | 5.006e-07 |

## Runs without a figure

Every run gave its figures.

## Findings

### Choice of crossings

The slow and cold crossing with vcm_src = 1.0 V is the locked ss_cold corner itself, and is kept so that the two source common modes sit side by side. For passives against transistors we chose the supply and temperature that work against each pairing:
- slow_low_passives runs slow transistors at 125 C, where gm2 is lowest, so the zero of the low Rz sits nearest p2 while the low Cc raises the unity-gain frequency. The low Rf + Ri loads the output stage hardest, and 1.62 V with vcm_src = 1.1 V leaves the least room above o1.
- fast_high_passives runs fast transistors at -40 C and 1.98 V, where gm1 is highest, while the high Ri, Rf and Rz pull the input pole and the compensation zero down toward the crossover.

In the run above every row holds at every crossing but `screen_pins`, which misses at both slow and cold crossings (4.67 deg at slow_cold_low_cm and 5.36 deg at slow_cold_high_cm against 3), as it does at the locked ss_cold corner, because the pin switch is in weak inversion there and the pin pole with 10 pF hides the overshoot (`signoff/pending`, `doc/failures.rst`). The thinnest figures of the rows that hold are the test-mode margin at fast_hot_high_cm (54.4 deg against 45, and 47.7 deg with 10 pF pins), the DC gain at fast_hot_high_cm (62.9 dB against 60), the noise at fast_hot_high_cm (398 uV against 450), the distortion at slow_cold_high_cm (-66.2 dB against -60), the idle common mode at slow_cold_high_cm (30.4 mV against 50), the screening step at slow_cold_high_cm (-2.48% against 5%) and the screening error at slow_cold_low_cm (1.94 deg against the 3 deg stretch row). The CMFB tail that goes negative at a peak is the tail under the sense device whose gate sits at the low output, which the 0.25 V swing per side steers almost off. That is expected and costs nothing.

### Test mode at slow and cold with vcm_src = 1.1 V

With the gain switches as first drawn (51/0.15, nf=6), loop_test gave no figure at slow_cold_high_cm, because its measured feedback factor was 0.5535, more than 10% from 1/2. The switch bench showed the same at that crossing: a test-mode gain of 0.957 and a feedback factor of 0.535, against 1.001 and 0.510 at vcm_src = 1.0 V.

In test mode the summing nodes sit halfway between the source and the outputs, near 1.0 V, so a DC current flows through Rt and the gain switch into each output. A scratch copy of the switch bench with the switch's operating point printed gave these figures for the NMOS half at 51 um (xgain_p_nmos in test_mux, gate at vdd, source and body at the output):

| Crossing | Current | Vgs | Threshold | Vds | Feedback factor |
|---|---|---|---|---|---|
| tt | 7.4 uA | 0.90 V | 0.73 V | 0.4 mV | 0.500 |
| slow_cold_low_cm | 4.2 uA | 0.72 V | 0.79 V | 4.1 mV | 0.510 |
| slow_cold_high_cm | 8.4 uA | 0.72 V | 0.79 V | 8.6 mV | 0.535 |

At ss, -40 C and 1.62 V the NMOS is in weak inversion, and the PMOS half sees about 1.0 V against its 1.12 V threshold and is off as well. A switch in weak inversion follows its gate-source voltage far more than its drain-source voltage, and its source is the output, so the Rt branch takes a current from the output through the switch's transconductance as well as through its conductance, and the branch no longer behaves as a resistor. The error grows with the DC current, which vcm_src = 1.1 V doubles. The 0.92 kOhm that the switch bench reported at ss_cold is measured with 1 mV across the switch and no DC current, which hides this.

The mend is in the run above: both gain-switch NMOS devices are 153/0.15 with nf=18 (the same 8.5 um fingers) and their well estimate is 85 fF. At slow_cold_high_cm loop_test then read a feedback factor of 0.5185 and a margin of 63.1 deg (61.5 deg in the run above, after the pin switch was doubled), and the switch bench a gain of 0.985. The test-mode margin at tt went from 60.3 to 59.6 deg. A width of 102 um (nf=12) was the least that brought the feedback factor inside 10% (0.527) in a scratch copy.

The wider switches cost distortion in normal mode, where they are off. Scratch copies of the present tree with only the gain switches changed gave:

| Gain switch NMOS, well estimate | THD at tt | THD at fast_hot_low_cm |
|---|---|---|
| 51/0.15 nf=6, 50 fF | -97.7 dB | -81.8 dB |
| 153/0.15 nf=18, 85 fF | -88.8 dB | -73.0 dB |

The off switch's junctions sit between the Rt end and the output, and its body follows the output, which swings across the Rt end at full scale. We take the cause to be the charge and leakage of those junctions, which are nonlinear in the swing and three times larger. At fast_hot_low_cm the switch bench's off-state leakage rose from 9.9 nA to 29.7 nA. Every distortion figure still holds the -60 dB limit by 6 dB or more, so no row is missed, but the switch width is a trade between the test-mode feedback factor at ss_cold and the normal-mode distortion at ff and 125 C.

### Distortion at slow and cold with vcm_src = 1.1 V

The distortion at slow_cold_high_cm is -66.2 dB against -88.8 dB at tt, almost all of it third harmonic (-66.4 dBc). Before the gain switches were widened it was -67.4 dB against -97.7 dB. The device that sets it is the CMFB sense device (xsense_p and xsense_n in cmfb), not the input pair.

At ss, -40 C and 1.62 V the CMFB diode (xdiode, 4/0.5) needs 1.31 V of Vsg for its 20 uA, so the cmfb node, which is the drain of both sense devices, sits at only 0.31 V. At rest the sense device keeps 77 mV of saturation margin. At the positive peak of the 1 V peak-to-peak swing its gate sits at the output, 1.26 V, its source follows to 0.30 V, and it is left with 10 mV across it against a Vdsat of 166 mV, 155 mV into triode. Its current stops following its gate, so the CMFB reads the common mode low and the loop raises it. The output common mode rises from 22 mV above vocm at rest to 113 mV above it at each peak, against 16 mV and 23 mV at tt. This common-mode swing at twice the signal frequency lifts the summing nodes by a third of it (1.033 V to 1.071 V), and the input pair, which starts with only 114 mV of margin at vcm_src = 1.1 V, falls to 75 mV at the peaks. The first-stage gain is modulated at twice the signal frequency and the differential output gets its third harmonic.

The input pair stays in saturation throughout and only adds to the effect. At vcm_src = 1.0 V the sense device is just as far into triode (-151 mV) and the common mode rises just as far (107 mV), but the pair keeps 131 mV at the peaks, and the distortion is -70.4 dB.

A scratch copy on the schematic, with the gain switches as first drawn, confirmed the cause. Widening the CMFB diode and the first-stage loads together, which keeps their 1:3 ratio, lowers the diode Vsg and raises the cmfb node:

| CMFB diode, loads | cmfb node at slow_cold_high_cm | Sense margin at the peak | Common mode at the peak | THD, vcm_src 1.1 V | THD, vcm_src 1.0 V |
|---|---|---|---|---|---|
| 4/0.5, 12/0.5 (as drawn) | 0.31 V | -155 mV | +113 mV | -68.0 dB | -73.6 dB |
| 8/0.5, 24/0.5 | 0.38 V | -61 mV | +57 mV | -77.7 dB | -83.4 dB |
| 16/0.5, 48/0.5 | 0.44 V | -1 mV | +40 mV | -82.9 dB | -88.7 dB |

The distortion rows hold with 6 dB to spare, so nothing is missed. If more margin is wanted, the mend is xdiode w=16 nf=8 in cmfb and xload_p, xload_n w=48 nf=24 in input_stage. On the schematic at the four locked corners it cost 4.9 to 5.9 deg of common-mode margin (77.5 to 71.6 deg at ff_cold), 0.3 to 1.1 dB of DC gain and 6 to 7 uV of noise, and left settling and both differential margins within 0.2 ns and 0.1 deg. The loads and the diode are in the drawn core, so the layout must follow.
