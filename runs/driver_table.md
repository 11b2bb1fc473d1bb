Copied by make record from build/signoff/driver/spec/table.md after signoff run signoff/driver.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling of a 0.5 V differential output step to 0.1%, gain of two | at most 80 | 37.059 | ns | ss_hot | 22.332 | 37.059 | met on the schematic |
| Closed-loop differential gain magnitude, normal mode | at least 1.98, at most 2.02 | 1.9956 | V/V | ss_hot | 1.9956 | 1.997 | met on the schematic |
| Closed-loop differential gain magnitude with mismatch, normal mode | at least 1.98, at most 2.02 | 1.9932 | V/V | tt sample 4 | 1.9932 | 2.0027 | met on the schematic |
| Total harmonic distortion, 1 MHz, 1 V peak-to-peak differential output | at most -60 | -99.38 | dB | tt | -99.38 | -99.38 | met on the schematic |
| Idle supply current | at most 2 | 0.66474 | mA | tt | 0.66474 | 0.66474 | met on the schematic |
| Differential phase margin, gain of two | at least 55 | 65.601 | deg | ff_cold | 65.601 | 70.071 | met on the schematic |
| Conditionally stable crossings of -180 deg, differential loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Differential phase margin, test mode | at least 45 | 54.277 | deg | ff_cold | 54.277 | 62.545 | met on the schematic |
| Conditionally stable crossings of -180 deg, test mode | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin | at least 45 | 64.673 | deg | ff_cold | 64.673 | 72.661 | met on the schematic |
| Conditionally stable crossings of -180 deg, common-mode loop | at most 0 | 0 | crossings | tt | 0 | 0 | met on the schematic |
| Start-up from a supply ramp until both outputs settle | at most 10 | 1.031 | us | ss_cold | 1.008 | 1.031 | met on the schematic |
| DC open-loop differential gain | at least 60 | 64.418 | dB | ss_hot | 64.418 | 68.058 | met on the schematic |
| Differential output noise, 1 kHz to 1 GHz, gain of two | at most 450 | 397.89 | uV | ss_hot | 319 | 397.89 | met on the schematic |
| Unity-gain bandwidth into 2 pF at the slow corners | at least 60 | 66.744 | MHz | ss_hot | 66.744 | 96.689 | met on the schematic (stretch) |
| Margin inferred from test-mode overshoot against the loop-gain margin | at most 3 | 1.6093 | deg | ss_cold | 1.2802 | 1.6093 | met on the schematic (stretch) |
| Phase margin of the fitted model against the transistors | at most 4 | 0.98013 | deg | ss_cold | 0.70264 | 0.98013 | met on the schematic |
| Differential phase margin in test mode at the trimmed codes, 1 pF on each test pin | at least 55, at most 65 | 55.371 | deg | ss_cold | 55.371 | 62.731 | met on the schematic |
| Settling of a 0.5 V differential output step to 0.1% at the trimmed codes, gain of two | at most 28 | 37.084 | ns | ss_hot | 22.447 | 37.084 | missed on the schematic |
| Margin inferred from test-mode overshoot against the loop-gain margin at the trimmed codes, 1 pF on each test pin | at most 3 | 1.705 | deg | ff_cold | 0.86774 | 1.705 | met on the schematic |
| Spread of the trim codes that the tester chooses with 1, 10 and 20 pF on each test pin | at most 1 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Common-mode loop phase margin in test mode, test pins loaded | at least 45 | 64.673 | deg | ff_cold | 64.673 | 72.661 | met on the schematic |
| Differential phase margin in test mode, ss_cold with the source common mode at 1.1 V | at least 45 | 61.275 | deg | ss_cold vcm_src=1.1 | 61.275 | 61.275 | met on the schematic |
| Total harmonic distortion, ss_cold with the source common mode at 1.1 V | at most -60 | -95.828 | dB | ss_cold vcm_src=1.1 | -95.828 | -95.828 | met on the schematic |
| Idle output common mode against vocm | at least -50, at most 50 | 7.3026 | mV | ss_hot | -2.5316 | 7.3026 | met on the schematic |
| Idle output common mode against vocm with mismatch | at least -50, at most 50 | -22.796 | mV | tt sample 7 | -22.796 | 19.247 | met on the schematic |
| Differential output offset with mismatch, normal mode | at least -20, at most 20 | 8.0673 | mV | tt sample 7 | -3.5618 | 8.0673 | met on the schematic |
| Test-mode phase margin of the fitted model against the transistors, 10 pF on each test pin | at most 4 | 0.67375 | deg | ss_cold | 0.18367 | 0.67375 | met on the schematic |
| Test-mode phase margin of the fitted model against the transistors, 20 pF on each test pin | at most 4 | 0.39365 | deg | ss_cold | 0.12367 | 0.39365 | met on the schematic |
| Differential phase margin in test mode of the fitted model | at least 45 | 54.98 | deg | ff_cold | 54.98 | 63.525 | met on the schematic |
| Test-mode phase margin of the fitted model against the transistors, worst of the eight trim codes | at most 4 | 0.98418 | deg | ss_cold | 0.72948 | 0.98418 | met on the schematic |
| Differential phase margin in test mode, 10 pF on each test pin | at least 45 | 47.462 | deg | ff_cold cpin=10p | 47.462 | 59.621 | met on the schematic |
| Margin inferred from test-mode overshoot against the loop-gain margin, 10 pF on each test pin | at most 3 | 3.9304 | deg | ss_cold cpin=10p | 1.719 | 3.9304 | missed on the schematic |
| Screening step at the test pins against its expected size | at least -5, at most 5 | -0.26122 | % | ss_hot | -0.26122 | -0.13901 | met on the schematic |
| End-slope bound of the screen in sigmas of the averaged reading's scatter | at least 5 | 5.2876 | sigma | ss_hot | 5.2876 | 7.9719 | met on the schematic |
| Screening steps that the pins' noise needs for 0.3 deg at three sigma, against the 5 that the tester averages | at most 5 | 5 | steps | ss_hot | 3 | 5 | met on the schematic |
| Screening steps that the pins' noise needs at the tester's 1.8 V with 1 to 3 pF pins | at most 5 | 5 | steps | tt cpin=1p temp=125 vdd=1.8 | 3 | 5 | met on the schematic |
| End-slope bound of the screen in sigmas of the averaged reading's scatter at the tester's 1.8 V with 1 to 3 pF pins | at least 5 | 5.226 | sigma | ss_hot cpin=2p temp=125 vdd=1.8 | 5.226 | 8.0239 | met on the schematic |
| Margin inferred from test-mode overshoot against the loop-gain margin at the tester's 1.8 V, 10 and 20 pF on each test pin | at most 3 | 2.8838 | deg | ff_cold cpin=20p temp=-40 vdd=1.8 | 1.3882 | 2.8838 | met on the schematic |
| Differential phase margin in test mode at the tester's 1.8 V, 20 pF on each test pin | at least 45 | 48.548 | deg | ff_cold cpin=20p temp=125 vdd=1.8 | 48.548 | 58.141 | met on the schematic |
| Test-pin path resistance at DC in test mode at the tester's 1.8 V, worse pin | at most 350 | 283.44 | Ohm | ss_hot temp=125 vdd=1.8 | 195.9 | 283.44 | met on the schematic |
| Both outputs within 50 mV of vocm after entering test mode with 20 pF pins at 0 V | at most 80 | 54.263 | ns | ss_hot cpin=20p | 34.372 | 54.263 | met on the schematic |
| Outputs and test pins within 1 mV of their final values after entering test mode at the tester's 1.8 V, 20 pF pins at 0 V | at most 250 | 176.19 | ns | tt cpin=20p temp=125 vdd=1.8 | 115.54 | 176.19 | met on the schematic |
| Gain-switch well against its output in test mode, worse side | at least -20, at most 20 | -7.3606e-05 | mV | ss_hot vcm_src=1.0 | -7.3606e-05 | -5.741e-07 | met on the schematic |
| Supply current in test mode less the normal-mode one | at least -30, at most 30 | -15.026 | uA | ff_cold vcm_src=1.1 | -15.026 | -4.1724 | met on the schematic |
| Output common mode against vocm at the peaks of a 1 MHz, 1.6 V peak-to-peak differential output | at least -50, at most 50 | -19.82 | mV | ff_cold vcm_src=1.0 vout_pp=1.6 | -19.82 | 19.417 | met on the schematic |
| Total harmonic distortion, 1 MHz, 1.6 V peak-to-peak differential output | at most -66 | -84.165 | dB | ss_hot vcm_src=1.0 vout_pp=1.6 | -92.901 | -84.165 | met on the schematic |
| Output swing at 0.1% gain error, differential peak to peak | at least 1.6 | 2.2998 | V | ss_cold vcm_src=1.1 | 2.2998 | 3.053 | met on the schematic |
| Recovery of the sampling capacitors to 0.1% of the held level, worst of full, half and quarter scale | at most 80 | 32.567 | ns | ss_hot | 24.31 | 32.567 | met on the schematic |
| Differential phase margin at gain of two in the converter's hold phase, switches open | at least 55 | 73.81 | deg | ff_cold | 73.81 | 76.796 | met on the schematic |
| Common-mode loop phase margin in the converter's hold phase, worse of both modes | at least 45 | 67.651 | deg | ff_cold | 67.651 | 75.057 | met on the schematic |
