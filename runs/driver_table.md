Copied by make record from build/signoff/driver/spec/table.md after signoff run signoff/driver.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling of a 0.5 V differential output step to 0.1%, gain of two | at most 80 | 38.905 | ns | ss_hot | 22.135 | 38.905 | met on the schematic |
| Closed-loop differential gain magnitude, normal mode | at least 1.98, at most 2.02 | 1.9956 | V/V | ss_hot | 1.9956 | 1.997 | met on the schematic |
| Closed-loop differential gain magnitude with mismatch, normal mode | at least 1.98, at most 2.02 | 1.9933 | V/V | tt sample 2 | 1.9933 | 2.001 | met on the schematic |
| Total harmonic distortion, 1 MHz, 1 V peak-to-peak differential output | at most -60 | -98.574 | dB | tt | -98.574 | -98.574 | met on the schematic |
| Idle supply current | at most 2 | 0.64806 | mA | tt | 0.64806 | 0.64806 | met on the schematic |
| Differential phase margin, gain of two | at least 55 | 71.472 | deg | ff_cold | 71.472 | 76.209 | met on the schematic |
| Conditionally stable crossings of -180 deg, differential loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Differential phase margin, test mode | at least 45 | 60.773 | deg | ff_cold | 60.773 | 67.526 | met on the schematic |
| Conditionally stable crossings of -180 deg, test mode | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin | at least 45 | 79.923 | deg | ff_cold | 79.923 | 85.794 | met on the schematic |
| Conditionally stable crossings of -180 deg, common-mode loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Start-up from a supply ramp until both outputs settle | at most 10 | 1.0575 | us | ss_cold | 1.0066 | 1.0575 | met on the schematic |
| DC open-loop differential gain | at least 60 | 64.628 | dB | ss_hot | 64.628 | 67.95 | met on the schematic |
| Differential output noise, 1 kHz to 1 GHz, gain of two | at most 450 | 383.07 | uV | ss_hot | 307.14 | 383.07 | met on the schematic |
| Unity-gain bandwidth into 2 pF at the slow corners | at least 60 | 62.125 | MHz | ss_hot | 62.125 | 90.047 | met on the schematic (stretch) |
| Margin inferred from test-mode overshoot against the loop-gain margin | at most 3 | 1.9526 | deg | ss_cold | 1.4852 | 1.9526 | met on the schematic (stretch) |
| Phase margin of the fitted model against the transistors | at most 4 |  | deg |  |  |  | not measured |
| Common-mode loop phase margin in test mode, test pins loaded | at least 45 | 79.923 | deg | ff_cold | 79.923 | 85.794 | met on the schematic |
