Copied by make record from build/signoff/driver/spec/table.md after signoff run signoff/driver.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling of a 0.5 V differential output step to 0.1%, gain of two | at most 80 | 34.149 | ns | ss_hot | 22.884 | 34.149 | met on the schematic |
| Closed-loop differential gain magnitude, normal mode | at least 1.98, at most 2.02 | 1.9956 | V/V | ss_hot | 1.9956 | 1.9971 | met on the schematic |
| Closed-loop differential gain magnitude with mismatch, normal mode | at least 1.98, at most 2.02 | 1.9897 | V/V | tt sample 4 | 1.9897 | 2.0014 | met on the schematic |
| Total harmonic distortion, 1 MHz, 1 V peak-to-peak differential output | at most -60 | -88.823 | dB | tt | -88.823 | -88.823 | met on the schematic |
| Idle supply current | at most 2 | 0.667 | mA | tt | 0.667 | 0.667 | met on the schematic |
| Differential phase margin, gain of two | at least 55 | 69.982 | deg | ff_cold | 69.982 | 76.254 | met on the schematic |
| Conditionally stable crossings of -180 deg, differential loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Differential phase margin, test mode | at least 45 | 54.822 | deg | ff_cold | 54.822 | 62.969 | met on the schematic |
| Conditionally stable crossings of -180 deg, test mode | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin | at least 45 | 75.347 | deg | ff_cold | 75.347 | 83.034 | met on the schematic |
| Conditionally stable crossings of -180 deg, common-mode loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Start-up from a supply ramp until both outputs settle | at most 10 | 1.0432 | us | ss_cold | 1.0051 | 1.0432 | met on the schematic |
| DC open-loop differential gain | at least 60 | 64.676 | dB | ss_hot | 64.676 | 68.376 | met on the schematic |
| Differential output noise, 1 kHz to 1 GHz, gain of two | at most 450 | 379.62 | uV | ss_hot | 303.98 | 379.62 | met on the schematic |
| Unity-gain bandwidth into 2 pF at the slow corners | at least 60 | 67.218 | MHz | ss_hot | 67.218 | 99.324 | met on the schematic (stretch) |
| Margin inferred from test-mode overshoot against the loop-gain margin | at most 3 | 1.9444 | deg | ss_cold | 1.1727 | 1.9444 | met on the schematic (stretch) |
| Phase margin of the fitted model against the transistors | at most 4 | 0.91373 | deg | ss_cold | 0.72188 | 0.91373 | met on the schematic |
| Common-mode loop phase margin in test mode, test pins loaded | at least 45 | 75.347 | deg | ff_cold | 75.347 | 83.034 | met on the schematic |
| Differential phase margin in test mode, ss_cold with the source common mode at 1.1 V | at least 45 | 61.477 | deg | ss_cold vcm_src=1.1 | 61.477 | 61.477 | met on the schematic |
| Total harmonic distortion, ss_cold with the source common mode at 1.1 V | at most -60 | -66.24 | dB | ss_cold vcm_src=1.1 | -66.24 | -66.24 | met on the schematic |
| Idle output common mode against vocm | at least -50, at most 50 | 26.295 | mV | ss_cold | 15.86 | 26.295 | met on the schematic |
| Idle output common mode against vocm with mismatch | at least -50, at most 50 | 19.59 | mV | tt sample 5 | 7.5693 | 19.59 | met on the schematic |
| Differential output offset with mismatch, normal mode | at least -20, at most 20 | -6.3108 | mV | tt sample 3 | -6.3108 | 4.6899 | met on the schematic |
| Test-mode phase margin of the fitted model against the transistors, 10 pF on each test pin | at most 4 | 1.1628 | deg | ss_cold | 0.71892 | 1.1628 | met on the schematic |
| Differential phase margin in test mode of the fitted model | at least 45 | 55.533 | deg | ff_cold | 55.533 | 63.883 | met on the schematic |
| Differential phase margin in test mode, 10 pF on each test pin | at least 45 | 47.814 | deg | ff_cold cpin=10p | 47.814 | 61.248 | met on the schematic |
| Margin inferred from test-mode overshoot against the loop-gain margin, 10 pF on each test pin | at most 3 | 4.6707 | deg | ss_cold cpin=10p | 1.5456 | 4.6707 | missed on the schematic |
| Screening step at the test pins against its expected size | at least -5, at most 5 | -0.25154 | % | ss_hot | -0.25154 | 0.12558 | met on the schematic |
| End-slope bound of the screen in sigmas of the averaged reading's scatter | at least 5 | 5.0626 | sigma | ss_hot | 5.0626 | 6.5948 | met on the schematic |
