Copied by make record from build/signoff/driver/spec/table.md after signoff run signoff/driver.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling of a 0.5 V differential output step to 0.1%, gain of two | at most 80 | 50.571 | ns | ss_hot | 27.732 | 50.571 | met on the schematic |
| Closed-loop differential gain magnitude, normal mode | at least 1.98, at most 2.02 | 1.996 | V/V | ss_cold | 1.996 | 1.9975 | met on the schematic |
| Closed-loop differential gain magnitude with mismatch, normal mode | at least 1.98, at most 2.02 | 1.9939 | V/V | tt sample 2 | 1.9939 | 2.0016 | met on the schematic |
| Total harmonic distortion, 1 MHz, 1 V peak-to-peak differential output | at most -60 | -98.551 | dB | tt | -98.551 | -98.551 | met on the schematic |
| Idle supply current | at most 2 | 1.1594 | mA | tt | 1.1594 | 1.1594 | met on the schematic |
| Differential phase margin, gain of two | at least 55 | 79.265 | deg | ff_cold | 79.265 | 83.094 | met on the schematic |
| Conditionally stable crossings of -180 deg, differential loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Differential phase margin, test mode | at least 45 | 72.9 | deg | ff_cold | 72.9 | 78.503 | met on the schematic |
| Conditionally stable crossings of -180 deg, test mode | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin | at least 45 | 84.503 | deg | ff_cold | 84.503 | 88.936 | met on the schematic |
| Conditionally stable crossings of -180 deg, common-mode loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Start-up from a supply ramp until both outputs settle | at most 10 | 1.0517 | us | ss_cold | 1.0064 | 1.0517 | met on the schematic |
| DC open-loop differential gain | at least 60 | 64.786 | dB | ss_cold | 64.786 | 69.204 | met on the schematic |
| Differential output noise, 1 kHz to 1 GHz, gain of two | at most 450 | 396.54 | uV | ss_hot | 319.13 | 396.54 | met on the schematic |
| Unity-gain bandwidth into 2 pF at the slow corners | at least 60 | 63.723 | MHz | ss_hot | 63.723 | 91.824 | met on the schematic (stretch) |
| Margin inferred from test-mode overshoot against the loop-gain margin | at most 3 |  | deg |  |  |  | not measured (stretch) |
| Phase margin of the fitted model against the transistors | at most 4 |  | deg |  |  |  | not measured |
| Common-mode loop phase margin in test mode, test pins loaded | at least 45 | 84.503 | deg | ff_cold | 84.503 | 88.936 | met on the schematic |
