Copied by make record from build/signoff/driver/spec/table.md after signoff run signoff/driver.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling of a 0.5 V differential output step to 0.1%, gain of two | at most 80 | 34.579 | ns | ss_hot | 20.634 | 34.579 | met on the schematic |
| Closed-loop differential gain magnitude, normal mode | at least 1.98, at most 2.02 | 1.9956 | V/V | ss_hot | 1.9956 | 1.9971 | met on the schematic |
| Closed-loop differential gain magnitude with mismatch, normal mode | at least 1.98, at most 2.02 | 1.9897 | V/V | tt sample 4 | 1.9897 | 2.0014 | met on the schematic |
| Total harmonic distortion, 1 MHz, 1 V peak-to-peak differential output | at most -60 | -88.819 | dB | tt | -88.819 | -88.819 | met on the schematic |
| Idle supply current | at most 2 | 0.667 | mA | tt | 0.667 | 0.667 | met on the schematic |
| Differential phase margin, gain of two | at least 55 | 70.191 | deg | ff_cold | 70.191 | 76.445 | met on the schematic |
| Conditionally stable crossings of -180 deg, differential loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Differential phase margin, test mode | at least 45 | 56.454 | deg | ff_cold | 56.454 | 64.493 | met on the schematic |
| Conditionally stable crossings of -180 deg, test mode | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin | at least 45 | 76.171 | deg | ff_cold | 76.171 | 83.59 | met on the schematic |
| Conditionally stable crossings of -180 deg, common-mode loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Start-up from a supply ramp until both outputs settle | at most 10 | 1.0435 | us | ss_cold | 1.0052 | 1.0435 | met on the schematic |
| DC open-loop differential gain | at least 60 | 64.676 | dB | ss_hot | 64.676 | 68.376 | met on the schematic |
| Differential output noise, 1 kHz to 1 GHz, gain of two | at most 450 | 380.4 | uV | ss_hot | 304.62 | 380.4 | met on the schematic |
| Unity-gain bandwidth into 2 pF at the slow corners | at least 60 | 67.498 | MHz | ss_hot | 67.498 | 99.79 | met on the schematic (stretch) |
| Margin inferred from test-mode overshoot against the loop-gain margin | at most 3 | 1.9881 | deg | ss_cold | 1.0382 | 1.9881 | met on the schematic (stretch) |
| Phase margin of the fitted model against the transistors | at most 4 | 1.0181 | deg | ss_cold | 0.74765 | 1.0181 | met on the schematic |
| Common-mode loop phase margin in test mode, test pins loaded | at least 45 | 76.171 | deg | ff_cold | 76.171 | 83.59 | met on the schematic |
| Differential phase margin in test mode, ss_cold with the source common mode at 1.1 V | at least 45 | 63.054 | deg | ss_cold vcm_src=1.1 | 63.054 | 63.054 | met on the schematic |
| Total harmonic distortion, ss_cold with the source common mode at 1.1 V | at most -60 | -66.249 | dB | ss_cold vcm_src=1.1 | -66.249 | -66.249 | met on the schematic |
| Idle output common mode against vocm | at least -50, at most 50 | 26.295 | mV | ss_cold | 15.86 | 26.295 | met on the schematic |
| Idle output common mode against vocm with mismatch | at least -50, at most 50 | 19.59 | mV | tt sample 5 | 7.5693 | 19.59 | met on the schematic |
| Differential output offset with mismatch, normal mode | at least -20, at most 20 | -6.3108 | mV | tt sample 3 | -6.3108 | 4.6899 | met on the schematic |
| Differential phase margin in test mode of the fitted model | at least 45 | 57.199 | deg | ff_cold | 57.199 | 65.511 | met on the schematic |
