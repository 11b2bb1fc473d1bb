# firmloop-driver

firmloop-driver is a fully differential ADC driver amplifier in SKY130 for an industrial
sensor-interface chip. It buffers one sensor channel into a switched-capacitor converter at an
inverting gain of two, and settles a 0.5 V differential output step to 0.1% well inside 80 ns
into 2 pF per side. A test mode sets the loop to a gain of one and brings each output out to a
test pin, so that the production tester can read the step overshoot of the hardest loop.

The amplifier is a two-stage design. An NMOS input pair with PMOS loads drives two class-A PMOS
common-source output stages, each Miller-compensated through a nulling resistor. A common-mode
feedback amplifier of two degenerated sensing pairs sets the output common mode to the `vocm` pin
by steering the first-stage load gates. The circuit is hand-written SPICE with nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 only, and nothing is trimmed.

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

Every figure below is on the schematic with junction areas and estimated wire loads. The core is
not drawn yet, so no figure is from an extracted layout. The worst case over the four locked
corners comes from `make record` (`signoff run signoff/driver.toml`), copied in
`runs/driver_table.md`. The typical column comes from the tt runs of the same command, read from
each bench's log under `build/signoff/driver/spec/`.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| Settling, 0.5 V step to 0.1% | at most 80 ns | 25.5 ns | 38.9 ns | ss_hot |
| Closed-loop gain | 1.98 to 2.02 | 1.997 | 1.996 | ss_hot |
| Gain with mismatch, 8 samples | 1.98 to 2.02 | | 1.993 to 2.001 | tt |
| THD, 1 MHz, 1 V p-p differential | at most -60 dB | -98.6 dB | | tt only |
| Supply current | at most 2 mA | 0.65 mA | | tt only |
| Phase margin, gain of two | at least 55 deg | 73.7 deg | 71.5 deg | ff_cold |
| Phase margin, test mode | at least 45 deg | 63.8 deg | 60.8 deg | ff_cold |
| Common-mode margin, worse of both modes | at least 45 deg | 81.9 deg | 79.9 deg | ff_cold |
| Conditionally stable crossings, all three loops | none | 0 | 0 | |
| Start-up | at most 10 us | 1.01 us | 1.06 us | ss_cold |
| DC open-loop gain | at least 60 dB | 66.9 dB | 64.6 dB | ss_hot |
| Output noise, 1 kHz to 1 GHz | at most 450 uV | 347 uV | 383 uV | ss_hot |
| Unity-gain bandwidth (stretch) | at least 60 MHz | | 62.1 MHz | ss_hot |
| Margin from overshoot (stretch) | within 3 deg | 1.7 deg | 2.0 deg | ss_cold |
| Model against transistors | within 4 deg | not built | | |

The differential loop gain in both modes and the settling step at three corners are drawn by
`make plots` from the folders of the same run.

![Loop gain](doc/loop_gain.png)

![Settling](doc/settling.png)

In test mode the 20 mV screening step overshoots by 4.4% at tt (1.7% to 6.9% over the corners), and
the margin read from it by the second-order relation lies within 2.0 deg of the loop-gain margin.
Open items and parts not yet built are listed in `signoff/pending`, which CI prints with every run.
The model, the drawn core and the datasheet are not built yet.

## Blocks

One block a file in `circuits/`. The core (input stage, both output stages and the CMFB amplifier)
is the unit that will be drawn. Its drain pins are apart from its sense pins, and the top level
joins each drain pin to the one node that carries the load, Rf, the mux and the sense pin.

| Block | Ports | Contents |
|---|---|---|
| bias | vss ibias nbias | NMOS reference diode at 1 uA per square, gate-line filter resistor |
| input_stage | vdd vss sp sn o1p o1n nbias cmfb | NMOS pair, tail, PMOS loads on the `cmfb` node |
| output_stage | vdd vss in out nbias | PMOS common source, NMOS sink, Cc and Rz from out to in |
| cmfb | vdd vss senp senn vocm nbias cmfb o1p o1n | two degenerated sensing pairs against vocm, PMOS diode, start-up pull-down on o1p and o1n |
| core | vdd vss sp sn outp outn senp senn vocm nbias | input_stage, two output_stage, cmfb |
| feedback | vss inp inn sp sn p n tfp tfn | Ri, Rf and Rt from identical 5 kOhm res_high_po units |
| test_mux | vdd vss test p n tfp tfn tstp tstn | gain and test-pin transmission gates, gate-drive inverters |
| driver | vdd vss ibias inp inn outp outn vocm test tstp tstn | the blocks above |

The bias block has fewer ports than first planned (vdd vss ibias nbias pbias). No block needs a
PMOS bias line, because the start-up detector pulls up through long PMOS devices with their gates
at vss, so the pbias branch and its supply pin were removed to save 10 uA.

## Use

The tools this project needs are ngspice and `signoff`, the project's sign-off command, together
with Python 3 and the packages in `requirements.txt`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole driver at the typical corner, one bench after another, printing its figures:

```
make typical
```

Pass the tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make test
```

Other targets are these:
- `make record` renews `runs/driver_table.md`, and `make plots` redraws the two pictures from that
  run.
- `make tight` runs the settling, screening and distortion decks against a run ten times tighter
  and writes `runs/tolerance.csv`, which `doc/design_review.rst` quotes.
- `make blocks` runs the design benches of the blocks at every corner: the switch resistances and
  feedback factors (`switch`), the start-up detector threshold (`detector`) and the saturation
  margin of each device at rest (`headroom`). No row reads them, so `signoff run` skips them.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | the blocks, hand-written SPICE |
| `benches/` | ngspice decks, the shared fixture and the two bench-only top levels with the loop cut and the open-loop break |
| `firmloop/` | measurement code that the benches' post steps run (Tian's loop gain, settling, distortion, start-up, screening) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their generated inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the notes on design failures |
| `runs/` | records of runs quoted in the documents |
