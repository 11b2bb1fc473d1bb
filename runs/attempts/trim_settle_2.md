# trim_settle, attempt 2: a capacitor across each open gain switch

In normal mode the gain switch is open and Rt hangs from the summing node on the switch's
capacitance to ground, a branch that could leave a slow pole-zero pair in the feedback. A
capacitor from tfp to outp (and tfn to outn) that makes the branch a compensated divider was
added in a scratch copy of `circuits/test_mux.spice` (shorted by the switch in test mode), with the
units then at 0.08 steps, and run with `signoff sim signoff/driver.toml settle --corner ss_hot
--samples 0 --schematic --at code=0,5,6,7`, in ns:

| Capacitor | 0 | 5 | 6 | 7 |
|---|---|---|---|---|
| none | 35.88 | 35.03 | 35.34 | 35.52 |
| 60 fF | 36.10 | 37.65 | 37.39 | 36.55 |
| 120 fF | 39.21 | 34.45 | 36.94 | 38.56 |
| 180 fF | 50.80 | 49.01 | 49.79 | 50.47 |

The settling did not improve, so the slow part of the step is not that branch. Not kept.
