# trim_settle, attempt 3: a smaller Miller capacitor

Cc sets the crossover with the input pair. Each Cc was drawn at 25.5 and 24.5 um (1.3 and 1.2 pF
against 1.5 pF) in a scratch copy of `circuits/output_stage.spice`, with the units then at 0.08
steps, and run with `signoff sim signoff/driver.toml settle --corner C --samples 0 --schematic
--at code=0,4,5,6,7`, in ns:

| Cc | Corner | 4 | 5 | 6 | 7 | 0 |
|---|---|---|---|---|---|---|
| 1.3 pF | ss_hot | 44.44 | 42.83 | 41.03 | 31.68 | 32.17 |
| 1.3 pF | ss_cold | 35.54 | 34.76 | 33.22 | 31.35 | 28.40 |
| 1.2 pF | ss_hot | 42.68 | 41.60 | 40.62 | 39.48 | 38.72 |
| 1.2 pF | ss_cold | 34.07 | 33.57 | 32.83 | 32.28 | 25.19 |

The best at ss_hot is 31.7 ns. The output noise goes as kT/Cc, and at 1.5 pF it is 397 uV at
ss_hot against 450 uV (`runs/driver_table.md`), so 1.2 pF would leave about 444 uV. Not kept.
