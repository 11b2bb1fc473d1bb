firmloop-driver
===============

Fully differential ADC driver amplifier, SKY130
-----------------------------------------------

firmloop-driver buffers one sensor channel into a switched-capacitor converter at an inverting
gain of two. It settles a 0.5 V differential output step to 0.1% well inside 80 ns at every
corner, into 2 pF per side, from a 1.62 V to 1.98 V supply. A two-stage amplifier with Miller
compensation through a nulling resistor drives the outputs, and a common-mode loop holds them at
the ``vocm`` pin. A test mode closes the loop at a gain of one, the hardest loop of the product,
and brings each output to a test pin, so that the production tester can screen every die for
loop stability from the overshoot of one small step. Nothing is trimmed.

The IP uses only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The amplifier core is drawn
and every figure of the transistors below comes from its extracted netlist, with the bias, the
feedback network and the test mux simulated from their schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V
   * - ``ibias``
     - analog input
     - 20 uA reference current into the pin, from the chip's bias generator
   * - ``inp``, ``inn``
     - analog input
     - signal inputs through the 5 kOhm input resistors, common mode 1.0 V to 1.1 V
   * - ``outp``, ``outn``
     - analog output
     - differential outputs, ``outp`` inverting from ``inp``, 2 pF per side
   * - ``vocm``
     - analog input
     - output common mode, 0.9 V
   * - ``test``
     - static level
     - low for normal operation, high (``vdd``) for test mode
   * - ``tstp``, ``tstn``
     - analog output
     - test pins, each output through a switch and Riso (228 Ohm at tt, 182 to 411 Ohm over the
       corners, model bench), open in normal mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, ``vdd``
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Source common mode
     - 1.0
     - 1.05
     - 1.1
     - V
   * - ``vocm``
     -
     - 0.9
     -
     - V
   * - Load, each output to ground
     -
     - 2
     -
     - pF
   * - Reference current, ``ibias``
     -
     - 20
     -
     - uA
   * - Tester load, each test pin to ground, for the screen
     - 1
     -
     - 2
     - pF

The characteristics are given at four corners of process, supply and temperature. Resistors and
capacitors follow the process: high with ss and low with ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Source common mode (V)
     - Reason
   * - tt
     - tt
     - 1.8
     - 27
     - 1.05
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 125
     - 1.1
     - slowest loop
   * - ff_cold
     - ff
     - 1.98
     - -40
     - 1.0
     - fastest loop, least margin
   * - ss_cold
     - ss
     - 1.62
     - -40
     - 1.0
     - least headroom

Electrical characteristics
--------------------------

Every bench feeds the driver from 50 Ohm per side with 1 ns edges, loads each output with 2 pF
and each test pin with 1 pF and 1 MOhm (10 pF where a row says so), and drives ``vocm`` through
1 kOhm. A figure marked
*extracted core* is the transistors with the drawn core extracted (Magic, capacitance only). A
figure marked *model* is the two-pole, one-zero loop model, which the model bench fits at each
corner to the same extracted driver and compares with Tian's method on the transistors. The
mismatch figures come from eight seeded samples at tt and are an early indication only. The
rejection ratios to the differential output exist only through mismatch, because the two halves
are alike, so they are given over the samples. The rejection to the output common mode needs no
mismatch and is given at every corner.

In the model rows a negative fz is a right-half-plane zero. At ss_cold in normal mode the zero
lies almost on p2, and the fit holds p2 at the top of the sweep (10 GHz) and lumps the higher
poles into a right-half-plane zero. The model is linear, so its settling time does not depend on
the size or sign of the step, and it carries no slewing.

.. table written by make datasheet (scripts/datasheet.py) begins here

Written by ``make datasheet`` from one run of these commands:

- ``signoff sim signoff/driver.toml settle loop_diff loop_test loop_cm openloop noise function startup screen noise_pins model slew swing rejection -j 4 --samples 0 --out build/datasheet/corners``
- ``signoff sim signoff/driver.toml settle rejection -j 4 --samples 8 --out build/datasheet/samples --corner tt``

signoff's note of the cells simulated from SPICE, for every bench: Schematic of bias, feedback, test_mux.

.. list-table:: Closed loop, gain of two
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Unit
     - Limit
     - From
   * - Settling, 0.5 V differential step to 0.1%
     - 
     - 25.4
     - 34.1
     - 22.9
     - 26.4
     - ns
     - at most 80
     - extracted core
   * - Settling, 0.5 V step, model
     - 
     - 20
     - 33.4
     - 18.8
     - 25.9
     - ns
     - 
     - model
   * - Closed-loop gain magnitude
     - 
     - 1.997
     - 1.996
     - 1.997
     - 1.996
     - V/V
     - 1.98 to 2.02
     - extracted core
   * - Closed-loop gain magnitude, least
     - 8 mismatch samples
     - 1.99
     - 
     - 
     - 
     - V/V
     - 1.98 to 2.02
     - extracted core
   * - Closed-loop gain magnitude, greatest
     - 8 mismatch samples
     - 2.001
     - 
     - 
     - 
     - V/V
     - 1.98 to 2.02
     - extracted core
   * - Slew rate, rising
     - 1.6 V differential step
     - 68.1
     - 58.4
     - 78.9
     - 58.4
     - V/us
     - 
     - extracted core
   * - Slew rate, falling
     - 1.6 V differential step
     - 68.1
     - 58.2
     - 79.6
     - 58.2
     - V/us
     - 
     - extracted core
   * - Output swing at 0.1% gain error
     - differential, peak to peak, DC
     - 2.4
     - 1.22
     - 2.26
     - 1.43
     - V
     - 
     - extracted core
   * - Total harmonic distortion
     - 1 MHz, 1 V p-p differential output
     - -88.8
     - 
     - 
     - 
     - dB
     - at most -60
     - extracted core
   * - Output noise
     - 1 kHz to 1 GHz, differential
     - 345
     - 380
     - 317
     - 304
     - uV rms
     - at most 450
     - extracted core

.. list-table:: Loop stability
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Unit
     - Limit
     - From
   * - Phase margin, gain of two
     - Tian's method
     - 72.7
     - 75.5
     - 70
     - 76.3
     - deg
     - at least 55
     - extracted core
   * - Crossover, gain of two
     - 
     - 29.8
     - 22.5
     - 38
     - 30.1
     - MHz
     - 
     - extracted core
   * - Gain margin, gain of two
     - 
     - 21.9
     - 22.9
     - 21
     - 21.4
     - dB
     - 
     - extracted core
   * - Phase margin, test mode
     - test pins loaded
     - 58.1
     - 61.9
     - 54.8
     - 63
     - deg
     - at least 45
     - extracted core
   * - Gain margin, test mode
     - 
     - 17.5
     - 19.3
     - 16.2
     - 18.8
     - dB
     - 
     - extracted core
   * - Common-mode loop phase margin
     - worse of both modes
     - 77.9
     - 80.2
     - 75.3
     - 83
     - deg
     - at least 45
     - extracted core
   * - Common-mode loop gain margin
     - worse of both modes
     - 29.6
     - 30.4
     - 28.4
     - 29.3
     - dB
     - 
     - extracted core
   * - Phase margin, gain of two, model
     - 
     - 73.5
     - 76.2
     - 70.8
     - 77
     - deg
     - 
     - model
   * - Phase margin, test mode, model
     - 
     - 58.8
     - 62.6
     - 55.5
     - 63.9
     - deg
     - at least 45
     - model
   * - Model against Tian's method
     - larger of both modes
     - 0.77
     - 0.72
     - 0.85
     - 0.91
     - deg
     - at most 4
     - model

.. list-table:: Open loop
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Unit
     - Limit
     - From
   * - DC open-loop gain
     - differential
     - 67.1
     - 64.7
     - 68.4
     - 66.1
     - dB
     - at least 60
     - extracted core
   * - Unity-gain bandwidth
     - into 2 pF per side
     - 88.1
     - 67.2
     - 112
     - 99.3
     - MHz
     - at least 60 at ss (stretch)
     - extracted core

.. list-table:: Rejection and offset
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Unit
     - Limit
     - From
   * - CMRR, 1 kHz
     - worst of 8 mismatch samples
     - 52
     - 
     - 
     - 
     - dB
     - 
     - extracted core
   * - CMRR, 10 MHz
     - worst of 8 mismatch samples
     - 52
     - 
     - 
     - 
     - dB
     - 
     - extracted core
   * - PSRR, 1 kHz
     - worst of 8 mismatch samples
     - 90.8
     - 
     - 
     - 
     - dB
     - 
     - extracted core
   * - PSRR, 10 MHz
     - worst of 8 mismatch samples
     - 53.2
     - 
     - 
     - 
     - dB
     - 
     - extracted core
   * - Input common mode to output common mode, 1 kHz
     - 
     - 31.5
     - 31.5
     - 31.1
     - 28.2
     - dB
     - 
     - extracted core
   * - Supply to output common mode, 1 kHz
     - 
     - 46.4
     - 39.8
     - 51.4
     - 32.2
     - dB
     - 
     - extracted core
   * - Supply to output common mode, 10 MHz
     - 
     - 7.31
     - 5.31
     - 9.43
     - 6.51
     - dB
     - 
     - extracted core
   * - Output offset, sigma
     - 8 mismatch samples
     - 3.53
     - 
     - 
     - 
     - mV
     - 
     - extracted core
   * - Input-referred offset, sigma
     - 8 samples, output over the noise gain of 3
     - 1.18
     - 
     - 
     - 
     - mV
     - 
     - extracted core
   * - Output common mode against vocm
     - idle
     - 17.4
     - 20.7
     - 15.9
     - 26.3
     - mV
     - within 50
     - extracted core

.. list-table:: Test mode
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Unit
     - Limit
     - From
   * - Phase margin, test mode
     - 10 pF on each test pin
     - 50.3
     - 54.4
     - 47.8
     - 61.2
     - deg
     - at least 45
     - extracted core
   * - Screening step overshoot
     - 150 mV step, read at the test pins, 1 pF
     - 9.4
     - 6.07
     - 12.3
     - 4.78
     - %
     - at most the screening limit
     - extracted core
   * - Margin mapped from the overshoot
     - second-order relation, 1 pF
     - 59.3
     - 63.3
     - 56
     - 64.9
     - deg
     - 
     - extracted core
   * - Mapped margin against Tian's method
     - 1 pF
     - 1.2
     - 1.3
     - 1.2
     - 1.9
     - deg
     - at most 3 (stretch)
     - extracted core
   * - Screening step overshoot
     - 10 pF, beyond the screen's pin load
     - 16.1
     - 12.4
     - 18.4
     - 4.04
     - %
     - 
     - extracted core
   * - Mapped margin against Tian's method
     - 10 pF
     - 1.7
     - 1.5
     - 1.9
     - 4.7
     - deg
     - at most 3
     - extracted core
   * - Step at the pins against its expected size
     - 1 pF
     - -0.14
     - -0.25
     - -0.14
     - 0.13
     - %
     - within 5
     - extracted core
   * - Pin path, switch and Riso
     - 
     - 228
     - 324
     - 182
     - 411
     - Ohm
     - 
     - model
   * - Noise at the test pins
     - 1 kHz to 500 MHz, differential, 1 pF
     - 271
     - 298
     - 248
     - 233
     - uV rms
     - 
     - extracted core
   * - Mapped margin of one reading, sigma
     - near the screening limit
     - 0.18
     - 0.2
     - 0.16
     - 0.15
     - deg
     - 
     - extracted core
   * - Steps averaged for 0.3 deg at three sigma
     - 
     - 4
     - 4
     - 3
     - 3
     - 
     - 
     - extracted core

.. list-table:: Loop model, fitted at each corner
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Unit
     - Limit
     - From
   * - A0, normal mode
     - 
     - 67.13
     - 64.68
     - 68.38
     - 66.1
     - dB
     - 
     - model
   * - fp1, normal mode
     - 
     - 40.2
     - 40.1
     - 44.9
     - 45.4
     - kHz
     - 
     - model
   * - fp2, normal mode
     - 
     - 172
     - 157
     - 189
     - 10000
     - MHz
     - 
     - model
   * - fz, normal mode
     - negative in the right half plane
     - 542
     - 484
     - 639
     - -992
     - MHz
     - 
     - model
   * - b0, normal mode
     - 
     - 0.3355
     - 0.3352
     - 0.336
     - 0.3353
     - 
     - 
     - model
   * - Req, normal mode
     - 
     - 3355
     - 4028
     - 2796
     - 3696
     - Ohm
     - 
     - model
   * - Csum, normal mode
     - 
     - 278
     - 260
     - 298
     - 281
     - fF
     - 
     - model
   * - A0, test mode
     - 
     - 65.24
     - 63
     - 66.39
     - 64.68
     - dB
     - 
     - model
   * - fp1, test mode
     - 
     - 49.2
     - 47.8
     - 55.6
     - 52.9
     - kHz
     - 
     - model
   * - fp2, test mode
     - 
     - 110
     - 94.8
     - 126
     - 186
     - MHz
     - 
     - model
   * - fz, test mode
     - negative in the right half plane
     - 994
     - 608
     - 1653
     - 789
     - MHz
     - 
     - model
   * - b0, test mode
     - 
     - 0.5024
     - 0.5028
     - 0.5029
     - 0.5062
     - 
     - 
     - model
   * - Req, test mode
     - 
     - 2513
     - 3013
     - 2093
     - 2746
     - Ohm
     - 
     - model
   * - Csum, test mode
     - 
     - 356
     - 357
     - 358
     - 394
     - fF
     - 
     - model

.. list-table:: Supply
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Unit
     - Limit
     - From
   * - Supply current
     - idle
     - 0.667
     - 0.664
     - 0.673
     - 0.668
     - mA
     - at most 2 at tt
     - extracted core
   * - Start-up
     - from a 1 us supply ramp
     - 1.01
     - 1.01
     - 1.01
     - 1.04
     - us
     - at most 10
     - extracted core

.. table written by make datasheet ends here

Typical curves
--------------

The loop gain, settling and noise curves are drawn by ``scripts/plots.py`` (``make plots``) from
the run folders of ``make record`` (``signoff run signoff/driver.toml``), and the screening map
from ``runs/spread.csv`` (``make spread``).

.. figure:: loop_gain.png

   Differential loop gain in normal and test mode at three corners, Tian's method on the
   extracted core, with the model at tt dotted.

.. figure:: settling.png

   0.5 V differential step at gain of two and its error against the 0.1% band, extracted core.

.. figure:: noise.png

   Differential output noise density at gain of two, extracted core.

.. figure:: screening.png

   Screening map: test-mode step overshoot against the test-mode phase margin of the model, over
   the process spread and past it toward a defective die, with the exact second-order relation
   and the screening limit.

Test mode and screening
-----------------------

With ``test`` high the mux puts a second pair of feedback resistors in parallel with the first,
which sets the gain to one and the feedback factor to one half, and connects each output through
its switch and isolation resistor to its test pin. The loop is then at its least margin (the
test-mode rows of the table above). The screen reads the overshoot of a step at the test pins,
maps it to a phase margin by the exact second-order relation, and accepts a die whose reading is
at most the screening limit.

The tester screens each die as follows:

1. Load each test pin with 1 to 2 pF and 1 MOhm (an active probe) and a bandwidth of 500 MHz.
2. Hold ``test`` at ``vdd``, ``vocm`` at 0.9 V and the inputs at the source common mode.
3. Apply a 150 mV differential step at ``inp`` and ``inn`` (37.5 mV on each side) with an edge
   of 1 ns or less, and record ``tstp`` minus ``tstn`` from 20 ns before the edge to 200 ns after
   it. Repeat the step and average 4 records, the largest count over the corners (``averages``
   in the table above, from the ``noise_pins`` bench).
4. Take the initial level as the mean over the 20 ns before the edge and the final level as the
   mean from 150 ns to 200 ns after it. Do not judge the end by its peak-to-peak, which the
   reading noise sets.
5. Check the reading. The step (final less initial level) must be within 5% of minus the
   applied input step, because the test-mode gain is one and inverting. The slope fitted by
   least squares from 150 ns to 200 ns must be within 17.9 mV/us at the 150 mV step (twelve
   sigmas of the white-noise figure of the averaged record, and at least five sigmas of the
   scatter that the pins' noise spectrum gives at every corner). A die that fails either check
   fails the screen, because its pin path is broken or its loop has not settled.
6. Take the overshoot as the largest excursion beyond the final level in the first 150 ns, as a
   fraction of the step, and accept the die if it is at most the screening limit.

**Screening limit: 19.6% overshoot at the pins, with 1 to 2 pF on each pin.** A second-order
loop with 48.5 deg of margin overshoots by 19.6%. The limit refers to the test-mode margin with
1 pF pins, the condition of the ``pm_test`` row, and is 45 deg plus a guard band of 3.5 deg:

- 2.00 deg, the most by which the mapped margin overstates the 1 pF margin over every modelled
  die read at 1 or 2 pF (the model carries the pin switch, Riso and the pin load),
- 1.16 deg, the largest difference between the model and the transistors (both modes at 1 pF,
  and test mode at 10 pF),
- 0.3 deg, three sigma of the mapped margin after the averaging of step 3.

Over the 200 seeded dies of the process spread and the corners, every die passes at 1 pF and
202 of 204 at 2 pF, and none of the 264 modelled dies under 45 deg passes at either load. These
figures are model figures from ``make spread``, recorded in ``runs/spread.md``, which also gives
the limits at heavier loads. At 5 pF the guard-banded limit of 18.5% fails 52 of the 204 dies
of the spread, and at 10 pF the pin pole at ss_cold hides the overshoot, so that a die under
45 deg reads 51.5 deg while the worst die of the spread reads 49.4 deg. The screen is therefore
stated for 1 to 2 pF only. The loop itself stays stable with 10 pF on each pin (47.8 deg at
ff_cold, ``pm_test_pins``).

The step was chosen from a sweep of 20, 50, 100 and 150 mV at the four corners with 1, 5 and
10 pF pins (``make screen-step``, ``runs/screen_step.md``). At 150 mV a die at the limit
overshoots about 29 mV at the pins, the mapped margin lies within 1.94 deg of Tian's method at
every corner with 1 pF, and the outputs' steepest slope is 33 V/us against a slew rate of 58 V/us
at ss_hot.

A reading means that the die's test-mode loop, the hardest loop of the product, has at least
45 deg of margin with 1 pF on its pins. It says nothing of the normal-mode settling, which the
design holds with margin at every corner (the rows above).

Layout
------

The core (input stage, both output stages with their Miller capacitors and nulling resistors,
and the common-mode amplifier) measures 160.36 um by 104.0 um (the bounding box of the GDS that ``make layout`` draws),
16,677 um2 (``core.area_um2`` from LVS in ``signoff run signoff/core.toml``). It is mirrored about a
vertical centre line, with a common-centroid input pair, interdigitated loads with dummies, and
each Miller capacitor beside its output stage. It passes DRC in KLayout and Magic and LVS in
netgen (``signoff run signoff/core.toml``).

.. figure:: core_layout.png

   The drawn core, from ``layout/core.py``.

Logic
-----

The design has no logic. The ``test`` pin is a static level that two inverters buffer onto the
switch gates, with no clock, state or sequence, so there is no logic bench, no reset test in
Icarus and no digital flow.
