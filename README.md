# firmloop-driver

firmloop-driver is a fully differential ADC driver amplifier in SKY130 for an industrial
sensor-interface chip. It buffers one sensor channel into a switched-capacitor converter at an
inverting gain of two, and settles a 0.5 V differential output step to 0.1% well inside 80 ns
into 2 pF per side. A test mode sets the loop to a gain of one and brings each output out to a
test pin, so that the production tester can read the step overshoot of the hardest loop.

The amplifier is a two-stage design. An NMOS input pair with PMOS loads drives two class-A PMOS
common-source output stages, each Miller-compensated through a nulling resistor. A common-mode
feedback amplifier of two sensing pairs, each sense gate seeing its output through a divider of
four, sets the output common mode to the `vocm` pin by steering the first-stage load gates. Each
output sink is split into a fixed part and three switched units, so that the tester can trim the
loop's damping once per die by a three-bit code that the chip's own trim register holds on static
pins. The circuit is hand-written SPICE with nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1
only.

```
            Ri                +-------------+  o1p  +--------------+   outp (drain pin)
  inp ---/\/\/---+-- sn ----->|             |------>| output_stage |-----------+----> outp
                 |            | input_stage |       |  Cc + Rz     |           |  2 pF, Rf to sn,
  inn ---/\/\/---|-- sp ----->|             |------>| output_stage |-----+     |  test_mux, senp
                 |            +-------------+  o1n  +--------------+     |     |
                 |                  ^ cmfb                                +-----|---> outn
                 |                  |                                     |     |
                 |             cmfb amplifier <---- senp, senn, vocm -----+-----+
                 |
                 +---- Rf from outp (Rt in parallel in test mode), and likewise outn to sp

  test_mux   outp -> switch -> Riso -> tstp, outn -> switch -> Riso -> tstn
  bias       ibias (20 uA) -> nbias for every tail and sink
```

## Results

The amplifier core (input stage, both output stages, compensation and CMFB amplifier) is drawn
by `layout/core.py` and every whole-driver bench simulates its extraction (Magic, capacitance
only). Bias, feedback and test_mux stay schematic with junction areas and estimated wire loads.
The run's note of cells simulated from SPICE names only those three, which is what makes a
figure below an extracted one. The worst case over the four locked corners comes from
`make record` (`signoff run signoff/driver.toml`), copied in `runs/driver_table.md`, and the
typical column from the tt runs of the same command (`build/signoff/driver/spec/values.csv`).

| Row | Limit | Typical | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Settling, 0.5 V step to 0.1% | at most 80 ns | 28.4 ns | 37.1 ns | ss_hot | extracted core |
| Closed-loop gain | 1.98 to 2.02 | 1.997 | 1.996 | ss_hot | extracted core |
| Gain with mismatch, 8 samples | 1.98 to 2.02 | | 1.993 to 2.003 | tt | extracted core |
| THD, 1 MHz, 1 V p-p differential | at most -60 dB | -99.4 dB | | tt only | extracted core |
| Supply current | at most 2 mA at tt | 0.665 mA | 0.670 mA | ff_cold (`make datasheet`) | extracted core |
| Phase margin, gain of two | at least 55 deg | 67.7 deg | 65.6 deg | ff_cold | extracted core |
| Phase margin, test mode | at least 45 deg | 57.5 deg | 54.3 deg | ff_cold | extracted core |
| Common-mode margin, worse of both modes | at least 45 deg | 68.5 deg | 64.7 deg | ff_cold | extracted core |
| Conditionally stable crossings, all three loops | none | 0 | 0 | | extracted core |
| Start-up | at most 10 us | 1.01 us | 1.03 us | ss_cold | extracted core |
| DC open-loop gain | at least 60 dB | 66.8 dB | 64.4 dB | ss_hot | extracted core |
| Output noise, 1 kHz to 1 GHz | at most 450 uV | 361 uV | 398 uV | ss_hot | extracted core |
| Unity-gain bandwidth (stretch) | at least 60 MHz | | 66.7 MHz | ss_hot | extracted core |
| Margin from overshoot (stretch) | within 3 deg | 1.28 deg | 1.61 deg | ss_cold | extracted core |
| Model against transistors, larger of both modes | within 4 deg | 0.72 deg | 0.98 deg | ss_cold | model of the extracted core |

The specification bounds the supply current at tt, so the row judges that corner alone, and the
worst column gives the other corners from the datasheet. The project adds rows of its own, held by
the same run. The full-scale rows run at every corner with the source common mode at 1.0 and at
1.1 V.

| Row | Bound | Worst | Where |
|---|---|---|---|
| Common-mode margin in test mode, pins loaded (`pm_cm_test`) | at least 45 deg | 64.7 deg | ff_cold |
| Test-mode margin at ss_cold, 1.1 V source (`pm_test_high_cm`) | at least 45 deg | 61.3 deg | ss_cold |
| THD at ss_cold, 1.1 V source (`thd_high_cm`) | at most -60 dB | -95.8 dB | ss_cold |
| Idle output common mode against vocm (`cm_error`) | within 50 mV | 7.3 mV | ss_hot |
| The same with 8 mismatch samples (`cm_error_mismatch`) | within 50 mV | -22.8 mV | tt |
| Differential output offset, 8 mismatch samples (`offset_mismatch`) | within 20 mV | 8.1 mV | tt |
| Test-mode margin of the fitted model (`model_pm_test`) | at least 45 deg | 55.0 deg | ff_cold |
| Model against transistors in test mode, worst of the eight trim codes (`model_pm_trim`) | within 4 deg | 0.98 deg | ss_cold |
| Model against transistors in test mode, 10 pF pins (`model_pm_pins`) | within 4 deg | 0.67 deg | ss_cold |
| Model against transistors in test mode, 20 pF pins (`model_pm_pins_20`) | within 4 deg | 0.39 deg | ss_cold |
| Test-mode margin with 10 pF on each test pin (`pm_test_pins`) | at least 45 deg | 47.5 deg | ff_cold |
| Margin from overshoot with 10 pF pins (`screen_pins`) | within 3 deg | **3.93 deg, missed** | ss_cold |
| Screening step at the pins against its expected size (`screen_step`) | within 5% | -0.26% | ss_hot |
| End-slope bound in sigmas of the averaged reading (`screen_slope_sigmas`) | at least 5 | 5.29 | ss_hot |
| Screening steps that the pins' noise needs, the tester averaging 5 (`screen_averages`) | at most 5 | 5 | ss_hot |
| The same at 1.8 V with 1 to 3 pF pins (`screen_averages_tester`) | at most 5 | 5 | tt's process, 125 C, 1 pF |
| End-slope bound at 1.8 V with 1 to 3 pF pins (`screen_slope_tester`) | at least 5 | 5.23 | ss's process, 125 C, 2 pF |
| Margin from overshoot at 1.8 V, 10 and 20 pF pins (`screen_tester`) | within 3 deg | 2.88 deg | ff's process, -40 C, 20 pF |
| Test-mode margin at 1.8 V, 20 pF pins (`pm_test_tester`) | at least 45 deg | 48.5 deg | ff's process, 125 C |
| Pin path at DC at 1.8 V, worse pin (`pin_path`) | at most 350 Ohm | 283.4 Ohm | ss's process, 125 C |
| Return within 50 mV of vocm after test-mode entry, 20 pF pins at 0 V (`test_entry`) | at most 80 ns | 54.3 ns | ss_hot |
| Outputs and pins within 1 mV after test-mode entry at 1.8 V (`test_entry_wait`) | at most 250 ns | 176.2 ns | tt's process, 125 C |
| Gain-switch well against its output in test mode (`well_test`) | within 20 mV | 0.07 uV | ss_hot |
| Supply current in test mode less normal mode (`idd_test`) | within 30 uA | -15.0 uA | ff_cold, 1.1 V |
| Output common mode at the full-scale peaks against vocm (`cm_peak`) | within 50 mV | -19.8 mV | ff_cold, 1.0 V |
| THD, 1 MHz, 1.6 V p-p differential (`thd_full_scale`) | at most -66 dB | -84.2 dB | ss_hot, 1.0 V |
| Swing at 0.1% gain error (`swing_full_scale`) | at least 1.6 V | 2.30 V | ss_cold, 1.1 V |
| Recovery of the converter's sampling capacitors to 0.1% (`sample_recovery`) | at most 80 ns | 32.6 ns | ss_hot |
| Margin at gain of two in the converter's hold phase (`pm_hold`) | at least 55 deg | 73.8 deg | ff_cold |
| Common-mode margin in the hold phase, worse of both modes (`pm_cm_hold`) | at least 45 deg | 67.6 deg | ff_cold |

The rows at 1.8 V run at each corner's process (its resistors and capacitors too) at -40, 27
and 125 C, the tester's condition. `screen_pins` is missed at ss_cold, where the pin switch is in
weak inversion at 1.62 V and its pole with 10 pF hides the overshoot. It stands in
`signoff/pending`, out of reach with its four attempts (`runs/attempts/`), and so does the trim's
settling row (below), so the run ends in SIGNOFF OPEN.

The core's own configuration, `signoff/core.toml`, passes DRC in KLayout and Magic, LVS and
extraction, and holds its open-loop gain with its bias and the driver's loads at 64.4 dB or more
at the four corners (`signoff run signoff/core.toml`, SIGNOFF PASS). The extracted capacitance of
each pair of mirrored nets agrees within 2% (`make caps`: o1p 54.3 against o1n 55.3 fF, sp 16.8
against sn 16.8 fF, outp and outn 179.2 fF, senp and senn 35.7 fF).

The differential loop gain in both modes and the settling step at three corners are drawn by
`make plots` from the folders of the same run.

![Loop gain](doc/loop_gain.png)

![Settling](doc/settling.png)

In test mode the 150 mV screening step overshoots by 9.9% at tt (5.4% to 12.7% over the corners)
at the test pins with 1 pF, and the margin read from it by the second-order relation lies within
1.61 deg of the loop-gain margin at code 0 (`make record`). The step was chosen from a sweep of 20 to 150 mV at the four
corners with 1, 5 and 10 pF pins (`make screen-step`, `runs/screen_step.md`). The screen post
refuses a reading whose pin step is more than 5% off minus the input step or whose end still
moves, and the `noise_pins` bench gives the number of steps the tester averages. Every bench was
also run once at the crossings of the supply, temperature and source common-mode ranges
(`make crossings`, `runs/crossings.md`), and the settling, loop, screening and start-up benches
with 8 mismatch samples at tt (`make mismatch`, `runs/mismatch.md`). Open items and parts not yet
built are listed in `signoff/pending`, which CI prints with every run.

The loop model has two poles and a zero, A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), closed through
the feedback network b0 / (1 + s Req Csum), and in test mode it reads the step at the test pins
through the pin path g0 / (1 + s Rpin (C + C0)) (`firmloop/model.py`). The model bench fits one
set in normal mode and one in test mode with 1 pF pins, and from a second test-mode run with
20 pF pins the pin path and the output impedance that drives it, which carry the 1 pF loop to any
pin load. It fits the test-mode loop at each of the other seven trim codes as well, from an
open-loop and a Tian run of each. It does this at every corner, from its own runs of the extracted
driver, and checks the result against its own Tian runs at 10 and 20 pF and at every code.

### The screen at the tester

A tester screens at its own supply, 1.8 V, at any temperature of the range. It enters test mode
and waits 250 ns, checks each pin path at DC by forcing 20 uA into the pin (350 Ohm or less), averages 5
steps of 150 mV, accepts the reading with its step, input and end checks, trims the die (below),
reads the step again at the trimmed code, and passes the die when the margin mapped from the
overshoot is at or above the limit for its pin load. `make spread` fits the model at each corner's
process at 1.8 V and -40, 27 and 125 C and at the four operating corners, at every trim code,
draws 200 seeded dies at the tester's condition and 864 past them toward a defective die, takes
each at every code, refers each die-code to its least test-mode margin with 1 pF pins over the
four operating corners, and writes the limits by pin load that hold at every code to
`runs/screen_limits.toml` (`runs/spread.md`), which the screen's post reads.

| Tester's pin load | Limit, mapped margin | Limit, overshoot at the pins | Good die-codes of the spread failing | Die-codes under 45 deg passing |
|---|---|---|---|---|
| 1 to 2 pF | 53.0 deg | 15.2% | 424 of 1577 | 0 of 5291 |
| 2 to 3 pF | 51.8 deg | 16.3% | 447 of 1577 | 0 of 5291 |

Every corner's process, trimmed from its own transistor readings at 27 C, passes the screen at its
code at -40, 27 and 125 C with 1 to 3 pF pins (`runs/spread.md`). At code 0 the ff process fails
at 3 pF, and at 2 pF at 27 and 125 C, which is why the screen is read after the trim.

**The screen holds with 1 to 3 pF on each pin only.** With heavier pins the pin branch adds
margin to a weak die's loop and its pole filters the step, so a weak die reads as well as a good
one, and the limit that passes no modelled die under 45 deg fails corner dies on the transistors
(`runs/spread.md`). That range stands in `signoff/pending` as `screen_pin_range`. A record of
the planted faults and seven defects of the loop and the pin path, each run through the
procedure at the four corners at 1.8 V with 1, 10 and 20 pF pins and read at code 0 without the
trim, is `runs/screen_faults.md` (`make screen-faults`): 118 of 144 decisions right, no bad die
passing. The [datasheet](doc/datasheet.rst) gives the pins, the operating
conditions, the characteristics at each corner from one `make datasheet` run, the tester's
procedure step by step and the curves.

### The output trim

The sink current places p2 and so the damping of the loop, while the input pair and Cc set the
crossover. Each output sink is therefore a fixed part of 0.68 times 250 uA and three units of
0.08, 0.16 and 0.32 times, all in the 10 um fingers of the reference diode. A transmission gate
switches each unit's gate between nbias and vss, so no switch sits in the output's current path.
The code on `trim2` to `trim0` is the same for both halves and is held by the chip's own trim
register. The top unit takes the inverted top bit, so an unprogrammed register (code 0) leaves
exactly the untrimmed 250 uA, at which the rows above are taken.

| Code (`trim2` `trim1` `trim0`) | 4 (100) | 5 (101) | 6 (110) | 7 (111) | 0 (000) | 1 (001) | 2 (010) | 3 (011) |
|---|---|---|---|---|---|---|---|---|
| Sink, times 250 uA | 0.68 | 0.76 | 0.84 | 0.92 | 1.00 | 1.08 | 1.16 | 1.24 |
| Supply current at tt (mA) | 0.501 | 0.542 | 0.583 | 0.624 | 0.665 | 0.706 | 0.746 | 0.787 |
| Test-mode margin at tt (deg) | 49.5 | 51.9 | 54.0 | 55.9 | 57.5 | 58.9 | 60.2 | 61.4 |
| Test-mode margin at ff_cold (deg) | 46.8 | 49.0 | 51.0 | 52.8 | 54.3 | 55.7 | 56.9 | 58.0 |
| Test-mode margin at ss_hot (deg) | 53.2 | 55.7 | 57.9 | 59.7 | 61.3 | 62.7 | 64.0 | 65.2 |

The margins are Tian's with 1 pF pins at each corner's own supply and temperature, from the model
bench's runs of the extracted driver, and the supply current is the `settle` bench's
(`make datasheet`, which gives every code at the four corners).

The tester trims each die once, at 1.8 V and 27 C, before it screens. After the pin-path check it
reads the averaged screening step at code 0 and keeps its overshoot and its 10 to 90% rise time.
`firmloop/trim.py` refers the pair, through the model with the pin network and the die's own pin
path at DC, to the die's test-mode margin with 1 pF pins, and picks the code whose margin lies
nearest 60 deg at or above the screening limit. The tester then programs the code, reads the step
again and screens on that reading. The rise time places the crossover, which the process moves
and the trim hardly does, so it tells a slow die from a typical one with less sink current. A
referral from the overshoot alone picked codes two to three steps apart between 1 and 20 pF pins
at the ss process. The referral reads `runs/trim_table.toml`, which `make spread` writes from the
model of the tt process at every code, the ss and ff processes at code 0, and the tt process's
transistor readings against its model's at each pin load, since the model's step rises about 5%
faster than the transistors'. Over 200 dies drawn at 27 C and the corner processes there, the code
that the referral picks lies within two steps of each die's best code at 1, 10 and 20 pF (one step at 1 pF)
(`runs/spread.md`).

The `trim` bench runs the tester's trim on each corner's process at 27 C and 1.8 V with 1, 10 and
20 pF pins, then judges every code within that referral error of the picked codes at the corner's
own supply and temperature with 1 pF pins (`make record`):

| Row | Bound | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Codes picked with 1, 10 and 20 pF pins | | 1, 1, 1 | 7, 7, 7 | 6, 6, 6 | 3, 3, 3 |
| Codes judged, within two steps | | 7, 0, 1, 2, 3 | 5, 6, 7, 0, 1 | 4, 5, 6, 7, 0 | 1, 2, 3 |
| Spread of the picked codes (`trim_pins`) | at most 1 step | 0 | 0 | 0 | 0 |
| Test-mode margin, 1 pF pins (`trim_pm_test`) | 55 to 65 deg | 55.9 to 61.4 | 55.7 to 62.7 | 55.4 to 62.5 | 55.7 to 58.0 |
| Mapped margin against Tian's (`trim_screen`) | within 3 deg | 1.13 to 1.69 | 0.87 to 1.47 | 0.98 to 1.61 | 1.45 to 1.70 |
| Settling, 0.5 V step to 0.1% (`trim_settle`) | at most 28 ns | **28.26 to 28.57** | **36.70 to 37.08** | **29.35 to 36.94** | 22.45 to 22.62 |

`trim_settle` is missed at tt, ss_hot and ss_cold. There the settling is limited by the
crossover (21.9 MHz at ss_hot, Tian's method in the model bench), not by the damping that the
trim sets, and over the judged codes it moves by under 0.4 ns at ss_hot. Four attempts (the trim's own range, a capacitor
across the open gain switch, a smaller Cc and a larger input-pair current) are recorded in
`runs/attempts/trim_settle_1.md` to `_4.md`, and the row stands in `signoff/pending`, out of
reach with its best figure. The trim units' gate switches were first drawn at 1 um and raised the
settling at ss_cold to 42 ns at code 0. They are 4 um now (`doc/failures.rst`).

## Layout

The core measures 160.36 um by 104.0 um (the bounding box of `build/layout/core.gds`), 16,677 um2
(`core.area_um2` from LVS). It is mirrored about
a vertical centre line with the p half on the left. The output PMOS devices sit at the outer
edges of the top n-well band, with the first-stage loads and the CMFB diode in the middle. The
input pair is a two-row common centroid (ABBA over BAAB in finger pairs, dummies at the row
ends) above its tail, and each CMFB sense pair is drawn A BB A in finger pairs against its
vocm reference. The output sinks sit at the outer edges of the lower band with the CMFB tails,
sense pairs and lift sinks toward the centre. Each sink is two rows of 10 um fingers, with the
fixed part and the three trim units spread about the array's centre and a dummy at each row end,
and the trim units' gate switches and inverters stand beside it. The trim lines cross the core on
met2 and reach its top edge on met3. The bottom band holds the divider units of each
half in one stack of horizontal units with a dummy at each end (from the bottom the sense
divider, the reference divider and the lift unit), under a row of MIM units on the vocm, output and lift plates, and each Miller capacitor (MIM, bottom plate on the output) stands with its
Rz beside its output stage. The picture is drawn by `layout/plot.py` from the GDS that
`make layout` builds.

![Core layout](doc/core_layout.png)

## Blocks

One block a file in `circuits/`. The core (input stage, both output stages and the CMFB amplifier)
is the unit that is drawn. Its drain pins are apart from its sense pins, and the top level
joins each drain pin to the one node that carries the load, Rf, the mux and the sense pin.

| Block | Ports | Contents |
|---|---|---|
| bias | vss ibias nbias | NMOS reference diode at 1 uA per square, gate-line filter resistor |
| input_stage | vdd vss sp sn o1p o1n nbias cmfb | NMOS pair, tail, PMOS loads on the `cmfb` node |
| output_stage | vdd vss in out nbias trim0 trim1 trim2 | PMOS common source, NMOS sink in a fixed part and three trim units whose gates transmission gates switch between nbias and vss, Cc and Rz from out to in |
| cmfb | vdd vss senp senn vocm nbias cmfb o1p o1n | two sensing pairs against vocm, each gate behind a MIM-bypassed divider of four with an identical divider on the reference gate, PMOS diode with its drain lifted by one resistor unit and a copy for the reference drains, start-up pull-down on o1p and o1n |
| core | vdd vss sp sn outp outn senp senn vocm nbias trim0 trim1 trim2 | input_stage, two output_stage, cmfb |
| feedback | vss inp inn sp sn p n tfp tfn | Ri, Rf and Rt from identical 5 kOhm res_high_po units |
| test_mux | vdd vss test p n tfp tfn tstp tstn | gain and test-pin transmission gates, gain-switch wells tied to vss in normal mode (substrate NMOS) and to the output in test mode (NMOS in the well), gate-drive inverters |
| driver | vdd vss ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 | the blocks above |

The bias block has fewer ports than first planned (vdd vss ibias nbias pbias). No block needs a
PMOS bias line, because the start-up detector pulls up through long PMOS devices with their gates
at vss, so the pbias branch and its supply pin were removed to save 10 uA.

## Use

The tools this project needs are ngspice, Magic, netgen, KLayout and `signoff`, the project's
sign-off command, together with Python 3 and the packages in `requirements.txt`. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list. Every target builds the Python environment in `build/venv` from
`requirements.txt` the first time, and draws the core into `build/layout/core.gds` where a bench
needs it.

Run the whole driver at the typical corner alone, one bench of a row after another, printing its
figures (about two minutes, without the mismatch samples that `signoff run` adds):

```
make typical
```

Pass the tests (pytest, the layout and its mirrored-net check, then `signoff run` on every
configuration in `signoff/`, about seven minutes on eight cores from a clean clone):

```
make test
```

Other targets are these:
- `make layout` draws the core, and `make caps` extracts it, prints the capacitance of each
  pair of mirrored nets and fails where a pair differs by more than 5%.
- `make record` renews `runs/driver_table.md`, and `make plots` redraws the pictures from that
  run, `runs/spread.csv` and the layout.
- `make spread` fits the model at every trim code at the tester's condition and at the four
  operating corners, sweeps it across the process spread and past it at tester pin loads of 1 to
  20 pF and at every code, sets the screening limits, runs the trim's referral over dies drawn at
  27 C and runs the settling records through the model, into `runs/spread.md`, `runs/spread.csv`,
  `runs/screen_limits.toml` and `runs/trim_table.toml` (9.6 minutes with `--cores 7`, more on the default two). It exits 1 while corner dies
  fail a limit on the transistors, which they do above 3 pF. `make screen-faults` applies
  each planted fault and defect to a copy and runs the screen's procedure, into
  `runs/screen_faults.md`. `make datasheet` runs every bench at the four corners and the
  mismatch benches at tt, and renews the table in `doc/datasheet.rst`. CI runs none of them.
- `make screen-step` runs the screen bench over steps of 20 to 150 mV and pins of 1, 5 and
  10 pF at the four corners and writes `runs/screen_step.md`, from which the screening step is
  chosen. It reads the screening limits from `runs/spread.csv`, so it follows `make spread`.
- `make tight` runs the settling, screening and distortion decks against a run ten times tighter
  and writes `runs/tolerance.csv`, which `doc/design_review.rst` quotes.
- `make crossings` runs every bench once at the crossings of the specified ranges and writes
  `runs/crossings.md`, and `make mismatch` writes the spread over 8 mismatch samples at tt into
  `runs/mismatch.md`. CI runs neither.
- `make vocm-range` runs the closed-loop, stability and full-scale benches at the four corners
  with `vocm` from 0.7 to 1.1 V and writes `runs/vocm_range.md`, from which the datasheet takes
  the vocm range. CI does not run it.
- `make blocks` runs the design benches of the blocks at every corner on the schematic: the
  switch resistances and feedback factors (`switch`), the start-up detector threshold
  (`detector`) and the saturation margin of each device at rest and at the peaks of the swing
  (`headroom`). No row reads them, so `signoff run` skips them.

The design has no logic. The mode pin is a static level that two inverters buffer onto the
switch gates, and the trim pins are static levels that the chip's own trim register holds, each
with one inverter per output stage for its transmission gates, so there is no clocked circuit,
logic bench or digital flow.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | the blocks, hand-written SPICE |
| `layout/` | the klayout.db script that draws the core, its picture and the mirrored-net check |
| `benches/` | ngspice decks, the shared fixture, the Tian probes, the converter's bootstrapped switch and input, and the two bench-only top levels with the loop cut and the open-loop break |
| `firmloop/` | measurement code that the benches' post steps run (Tian's loop gain, gain margin, settling, slew, swing, rejection, distortion, start-up, the screen with its reading checks and averaging count), the loop model with the test-pin path and the model bench |
| `signoff/` | the driver and core configurations, the locked limits and the pending list |
| `crossings/` | the configuration with the crossings of the ranges, which only `make crossings` reads |
| `scripts/` | the tolerance, crossing, mismatch, spread, datasheet and plot scripts |
| `tests/` | pytest tests, their generated inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the notes on design failures and the pictures |
| `runs/` | records of runs quoted in the documents |
