# trim_settle, attempt 1: the sink trim over every code

The output sinks were split into a fixed part and three switched units, and the settling was run
at every code on the schematic core (`signoff sim signoff/driver.toml settle --corner C --samples 0
--schematic --at code=0,1,2,3,4,5,6,7`). In order of sink current (0.6 to 1.3 times 250 uA), in ns:

| Corner | 4 | 5 | 6 | 7 | 0 | 1 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 48.65 | 44.83 | 35.22 | 35.52 | 36.28 | 36.22 | 36.06 | 35.68 |
| ss_cold | 38.78 | 36.60 | 29.68 | 30.59 | 40.61 | 39.74 | 41.93 | 41.30 |
| tt | 37.68 | 36.06 | 34.12 | 26.94 | 27.14 | 27.29 | 27.38 | 27.43 |
| ff_cold | 30.93 | 29.86 | 28.89 | 27.84 | 26.68 | 21.39 | 21.50 | 21.60 |

(The tt and ff_cold lines were run with the units then at 0.08 steps, 0.68 to 1.24 times.)

No code meets 28 ns at ss_hot or ss_cold. The model fitted at ss_hot (`signoff sim
signoff/driver.toml model --corner ss_hot --samples 0 --schematic`, normal mode: crossover
23.0 MHz, 70.4 deg) settles in 33.1 to 32.3 ns when p2 is scaled by 0.8 to 1.1, the range that
the sink current moves it, and needs p2 raised by half (28.6 ns) for the row. The step at the
slow corners is limited by the crossover, with an overshoot of 0.3 to 1.9% that decays with the
closed-loop time constant, not by the damping that the trim sets. Kept, as the trim's units.

The units' gate switches were then 1 um. With 4 um switches, which hold an on unit's gate on
nbias at ss_cold, the same run (`--at code=5,6,7,0,1`, schematic, 0.08 steps) gave 28.1 to
28.8 ns at ss_cold, 35.1 to 35.5 ns at ss_hot and 26.8 to 27.3 ns at tt over codes 6 to 1
(35.0 ns at code 5 there), so the slow corners still miss 28 ns.
