Copied by make record from build/signoff/driver/spec/table.md after signoff run signoff/driver.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling of a 0.5 V differential output step to 0.1%, gain of two | at most 80 | 36.97 | ns | ss_hot | 22.345 | 36.97 | met on the schematic |
| Closed-loop differential gain magnitude, normal mode | at least 1.98, at most 2.02 | 1.9956 | V/V | ss_hot | 1.9956 | 1.997 | met on the schematic |
| Closed-loop differential gain magnitude with mismatch, normal mode | at least 1.98, at most 2.02 | 1.9926 | V/V | tt sample 7 | 1.9926 | 2.003 | met on the schematic |
| Total harmonic distortion, 1 MHz, 1 V peak-to-peak differential output | at most -60 | -99.547 | dB | tt | -99.547 | -99.547 | met on the schematic |
| Idle supply current | at most 2 | 0.66474 | mA | tt | 0.66474 | 0.66474 | met on the schematic |
| Differential phase margin, gain of two | at least 55 | 65.817 | deg | ff_cold | 65.817 | 70.36 | met on the schematic |
| Conditionally stable crossings of -180 deg, differential loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Differential phase margin, test mode | at least 45 | 54.479 | deg | ff_cold | 54.479 | 62.727 | met on the schematic |
| Conditionally stable crossings of -180 deg, test mode | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin | at least 45 | 64.482 | deg | ff_cold | 64.482 | 72.513 | met on the schematic |
| Conditionally stable crossings of -180 deg, common-mode loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Start-up from a supply ramp until both outputs settle | at most 10 | 1.5576 | us | ss_cold | 1.0081 | 1.5576 | met on the schematic |
| DC open-loop differential gain | at least 60 | 64.418 | dB | ss_hot | 64.418 | 68.058 | met on the schematic |
| Differential output noise, 1 kHz to 1 GHz, gain of two | at most 450 | 396.53 | uV | ss_hot | 319.31 | 396.53 | met on the schematic |
| Unity-gain bandwidth into 2 pF at the slow corners | at least 60 | 67.38 | MHz | ss_hot | 67.38 | 99.742 | met on the schematic (stretch) |
| Margin inferred from test-mode overshoot against the loop-gain margin | at most 3 | 1.9107 | deg | ss_cold | 1.3209 | 1.9107 | met on the schematic (stretch) |
| Phase margin of the fitted model against the transistors | at most 4 | 0.89608 | deg | ss_cold | 0.70473 | 0.89608 | met on the schematic |
| Common-mode loop phase margin in test mode, test pins loaded | at least 45 | 64.482 | deg | ff_cold | 64.482 | 72.513 | met on the schematic |
| Differential phase margin in test mode, ss_cold with the source common mode at 1.1 V | at least 45 | 61.421 | deg | ss_cold vcm_src=1.1 | 61.421 | 61.421 | met on the schematic |
| Total harmonic distortion, ss_cold with the source common mode at 1.1 V | at most -60 | -95.768 | dB | ss_cold vcm_src=1.1 | -95.768 | -95.768 | met on the schematic |
| Idle output common mode against vocm | at least -50, at most 50 | 7.3026 | mV | ss_hot | -2.5315 | 7.3026 | met on the schematic |
| Idle output common mode against vocm with mismatch | at least -50, at most 50 | 28.366 | mV | tt sample 5 | -20.207 | 28.366 | met on the schematic |
| Differential output offset with mismatch, normal mode | at least -20, at most 20 | 6.771 | mV | tt sample 4 | -3.778 | 6.771 | met on the schematic |
| Test-mode phase margin of the fitted model against the transistors, 10 pF on each test pin | at most 4 | 0.44145 | deg | ss_cold | 0.1811 | 0.44145 | met on the schematic |
| Test-mode phase margin of the fitted model against the transistors, 20 pF on each test pin | at most 4 | 0.15716 | deg | ss_hot | 0.12868 | 0.15716 | met on the schematic |
| Differential phase margin in test mode of the fitted model | at least 45 | 55.184 | deg | ff_cold | 55.184 | 63.623 | met on the schematic |
| Differential phase margin in test mode, 10 pF on each test pin | at least 45 | 47.564 | deg | ff_cold cpin=10p | 47.564 | 59.909 | met on the schematic |
| Margin inferred from test-mode overshoot against the loop-gain margin, 10 pF on each test pin | at most 3 | 4.0388 | deg | ss_cold cpin=10p | 1.7064 | 4.0388 | missed on the schematic |
| Screening step at the test pins against its expected size | at least -5, at most 5 | -0.26122 | % | ss_hot | -0.26122 | -0.139 | met on the schematic |
| End-slope bound of the screen in sigmas of the averaged reading's scatter | at least 5 | 5.4496 | sigma | ss_hot | 5.4496 | 8.1974 | met on the schematic |
| Screening steps that the pins' noise needs for 0.3 deg at three sigma, against the 5 that the tester averages | at most 5 | 5 | steps | ss_hot | 3 | 5 | met on the schematic |
| Screening steps that the pins' noise needs at the tester's 1.8 V with 1 to 3 pF pins | at most 5 | 5 | steps | tt cpin=1p temp=125 vdd=1.8 | 3 | 5 | met on the schematic |
| End-slope bound of the screen in sigmas of the averaged reading's scatter at the tester's 1.8 V with 1 to 3 pF pins | at least 5 | 5.3802 | sigma | ss_hot cpin=2p temp=125 vdd=1.8 | 5.3802 | 8.2987 | met on the schematic |
| Margin inferred from test-mode overshoot against the loop-gain margin at the tester's 1.8 V, 10 and 20 pF on each test pin | at most 3 | 2.8749 | deg | ff_cold cpin=20p temp=-40 vdd=1.8 | 1.3803 | 2.8749 | met on the schematic |
| Differential phase margin in test mode at the tester's 1.8 V, 20 pF on each test pin | at least 45 | 48.633 | deg | ff_cold cpin=20p temp=125 vdd=1.8 | 48.633 | 58.279 | met on the schematic |
| Test-pin path resistance at DC in test mode at the tester's 1.8 V, worse pin | at most 350 | 283.38 | Ohm | ss_hot temp=125 vdd=1.8 | 195.87 | 283.38 | met on the schematic |
| Both outputs within 50 mV of vocm after entering test mode with 20 pF pins at 0 V | at most 80 | 54.358 | ns | ss_hot cpin=20p | 34.461 | 54.358 | met on the schematic |
| Outputs and test pins within 1 mV of their final values after entering test mode at the tester's 1.8 V, 20 pF pins at 0 V | at most 250 | 176.53 | ns | tt cpin=20p temp=125 vdd=1.8 | 115.37 | 176.53 | met on the schematic |
| Gain-switch well against its output in test mode, worse side | at least -20, at most 20 | -7.2967e-05 | mV | ss_hot vcm_src=1.0 | -7.2967e-05 | -5.9724e-07 | met on the schematic |
| Supply current in test mode less the normal-mode one | at least -30, at most 30 | -15.025 | uA | ff_cold vcm_src=1.1 | -15.025 | -4.1711 | met on the schematic |
| Output common mode against vocm at the peaks of a 1 MHz, 1.6 V peak-to-peak differential output | at least -50, at most 50 | -19.883 | mV | ff_cold vcm_src=1.0 vout_pp=1.6 | -19.883 | 19.496 | met on the schematic |
| Total harmonic distortion, 1 MHz, 1.6 V peak-to-peak differential output | at most -66 | -84.253 | dB | ss_hot vcm_src=1.0 vout_pp=1.6 | -92.906 | -84.253 | met on the schematic |
| Output swing at 0.1% gain error, differential peak to peak | at least 1.6 | 2.2998 | V | ss_cold vcm_src=1.1 | 2.2998 | 3.053 | met on the schematic |
| Recovery of the sampling capacitors to 0.1% of the held level, worst of full, half and quarter scale | at most 80 | 28.75 | ns | tt | 24.224 | 28.75 | met on the schematic |
| Differential phase margin at gain of two in the converter's hold phase, switches open | at least 55 | 74.069 | deg | ff_cold | 74.069 | 77.126 | met on the schematic |
| Common-mode loop phase margin in the converter's hold phase, worse of both modes | at least 45 | 67.471 | deg | ff_cold | 67.471 | 74.917 | met on the schematic |
