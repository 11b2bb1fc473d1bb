# trim_settle, attempt 4: more input-pair current

A tail of 180 uA instead of 120 uA (18 reference units, with the PMOS loads widened from 12 to
18 um to keep their gate voltage) was run in a scratch copy of `circuits/input_stage.spice` with
the units at 0.1 steps: `signoff sim signoff/driver.toml settle --corner C --samples 0 --schematic
--at code=0,1,2,3,4,5,6,7` and `loop_test` in the same form. In ns and deg:

| Corner | Figure | 4 | 5 | 6 | 7 | 0 | 1 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | settling | 51.9 | 39.8 | 38.7 | 37.6 | 37.1 | 35.5 | 27.9 | 28.2 |
| ss_cold | settling | 41.6 | 32.3 | 31.0 | 30.1 | 23.3 | 24.1 | 26.2 | 27.2 |
| ss_hot | test-mode margin | 42.0 | 45.9 | 49.1 | 51.8 | 54.2 | 56.2 | 57.9 | 59.4 |
| ss_cold | test-mode margin | 43.8 | 47.5 | 50.7 | 53.2 | 55.7 | 57.5 | 59.2 | 60.5 |
| tt | test-mode margin | 37.6 | 41.4 | 44.5 | 47.1 | 49.3 | 51.3 | 53.0 | 54.5 |
| ff_cold | test-mode margin | 34.4 | 37.9 | 40.7 | 43.1 | 45.2 | 47.0 | 48.6 | 50.1 |

ss_hot settles in 27.9 ns at code 2 and ss_cold in 23.3 ns at code 0, but the higher crossover
takes about 7 deg of test-mode margin at every corner. At code zero ff_cold keeps 45.2 deg, at the
locked row's bound, and at the top code tt and ff_cold stay under the 55 deg of `trim_pm_test`
(54.5 and 50.1 deg). The gain-of-two margin at ff_cold was 58.4 deg (`loop_diff`). The trim's
test-mode window and 28 ns at the slow corners then need both more bandwidth there and more p2 at
the fast corner than three binary units about code zero reach. Not kept.
