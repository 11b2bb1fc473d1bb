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
loop stability from the overshoot of one small step. The tester also trims the loop's damping
once per die by a three-bit code on static pins, which the chip's own trim register holds.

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
     - test pins, each output through a switch and Riso (235 Ohm at tt, 187 to 383 Ohm at DC over
       the corners, ``pin_path`` bench), open in normal mode
   * - ``trim2``, ``trim1``, ``trim0``
     - static level
     - output trim code, ``trim2`` the top bit, from the chip's trim register; all low (code 0)
       gives the untrimmed output stage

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
     - 0.8
     - 0.9
     - 0.95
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
     - 3
     - pF
   * - Supply for the screen
     -
     - 1.8
     -
     - V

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

Full scale and the converter
----------------------------

The converter's full scale is 1.6 V peak to peak differential, 0.5 V to 1.3 V on each output
about a 0.9 V common mode. At every corner and with the source common mode at 1.0 V and at
1.1 V, a 1 MHz sine at full scale keeps the distortion at -66 dB or less, the output common mode
at its peaks within 50 mV of ``vocm``, and the swing at 0.1% gain error at 1.6 V or more (the
full-scale rows of the table below). The CMFB senses each output through a divider of four, so
its sense devices stay in saturation over the whole range, and each gain-switch well sits at
``vss`` in normal mode, so that no junction of the off switch conducts at the positive peaks.

The converter resets its 2 pF sampling capacitor per side to ``vocm`` and closes its switch onto
the held outputs at the start of each track phase. Between the track phases only the open
switches and the test pins load the outputs. The ``sample`` bench holds 0.8, 0.4 and 0.2 V
differential, closes a bootstrapped NMOS switch per side onto 2 pF reset to 0.9 V, and times the
differential voltage on the two capacitors into 0.1% of the held level. The hold-phase benches
give both loops' margins with the switches open and no 2 pF on the outputs.

Integration
-----------

.. list-table::
   :header-rows: 1

   * - Pin
     - Voltage range
     - Notes
   * - ``vdd``
     - 1.62 V to 1.98 V
     - ``vss`` at 0 V
   * - ``ibias``
     - 0.62 V to 0.71 V
     - the reference diode at 20 uA into the pin (``swing`` runs of ``make datasheet``)
   * - ``inp``, ``inn``
     - 0.8 V to 1.3 V
     - source common mode 1.0 V to 1.1 V, 0.2 V per side at full scale
   * - ``outp``, ``outn``
     - 0.5 V to 1.3 V
     - the converter's full scale about ``vocm``
   * - ``vocm``
     - 0.8 V to 0.95 V
     - driven through 1 kOhm in every bench; the range over which every closed-loop, stability
       and full-scale row holds at the four corners (``make vocm-range``, ``runs/vocm_range.md``)
   * - ``test``
     - ``vss`` or ``vdd``
     - a static level
   * - ``tstp``, ``tstn``
     - 0 V to ``vdd``
     - open in normal mode, where the probe may hold them at 0 V; they follow the outputs through
       the pin path in test mode

Each input sees its 5 kOhm input resistor into the summing node, which the loop holds still for
a differential signal, so the input resistance per side is the input unit's (4.2 to 6.0 kOhm
over the corners' resistor spread) and the gain from a source of Rs per side is about
2 x 5 kOhm / (5 kOhm + Rs). A common-mode input sees the input and feedback units in series,
about 15 kOhm per side. The table below gives both, and the gain from 0, 50 and 500 Ohm, at
every corner (``source`` bench). The gain rows of this datasheet are taken at the inputs, so
they leave the source out.

The driver has no power-down pin. With ``ibias`` at zero the input pair, the tails and the sinks
carry no current, but the output stages are not held off. Cut while the driver runs, the
supply current falls below a microamp and the outputs settle at the source common mode through
the feedback network. Powered up with ``ibias`` already at zero, the first-stage outputs are left
to leakage, each output PMOS stays partly on, and 20 us after the ramp the outputs sit 0.14 to
0.28 V above ``vocm`` with 6 to 32 uA of supply current, a state set by leakage and history
(``bias_off`` bench, rows under Supply). A converter that needs the outputs at a known level while the driver is off must
provide it.

The rows hold for ``vocm`` from 0.8 V to 0.95 V at every corner. At ss_cold, below 0.8 V the
output common mode at the full-scale peaks leaves its 50 mV window and the idle common mode
follows below 0.75 V, because the CMFB sense gates sit at the vocm level and their window is
narrowest there. Above 1.0 V the full scale reaches 1.45 V and more on a 1.62 V supply, where
the full-scale distortion and swing miss their rows, and at 1.05 V the test-mode feedback factor
moves more than 10% from one half. At tt above 0.95 V the swing runs past the
end of the swing bench's ramp, so that bench gives no figure there, which the range does not
count as met.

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

- ``signoff sim signoff/driver.toml settle loop_diff loop_test loop_cm openloop noise function startup screen noise_pins model slew swing rejection well sample hold_diff hold_cm source bias_off pin_path entry -j 4 --samples 0 --out build/datasheet/corners``
- ``signoff sim signoff/driver.toml settle rejection -j 4 --samples 8 --out build/datasheet/samples --corner tt``
- ``signoff sim signoff/driver.toml settle -j 4 --samples 0 --out build/datasheet/codes --at code=4,5,6,7,0,1,2,3``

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
     - 28.4
     - 37.1
     - 22.3
     - 31.1
     - ns
     - at most 80
     - extracted core
   * - Settling, 0.5 V step, model
     - 
     - 25.6
     - 33.9
     - 19.6
     - 27.2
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
     - 1.993
     - 
     - 
     - 
     - V/V
     - 1.98 to 2.02
     - extracted core
   * - Closed-loop gain magnitude, greatest
     - 8 mismatch samples
     - 2.003
     - 
     - 
     - 
     - V/V
     - 1.98 to 2.02
     - extracted core
   * - Slew rate, rising
     - 1.6 V differential step
     - 68
     - 60.1
     - 76.9
     - 61.1
     - V/us
     - 
     - extracted core
   * - Slew rate, falling
     - 1.6 V differential step
     - 67.9
     - 60
     - 76.8
     - 61
     - V/us
     - 
     - extracted core
   * - Output swing at 0.1% gain error
     - differential, peak to peak, 1 ms ramp
     - 2.86
     - 2.61
     - 2.64
     - 2.83
     - V
     - at least 1.6
     - extracted core
   * - Output swing at 0.1% gain error
     - the same, 1.1 V source
     - 3.05
     - 2.48
     - 2.81
     - 2.3
     - V
     - at least 1.6
     - extracted core
   * - Total harmonic distortion
     - 1 MHz, 1 V p-p differential output
     - -99.4
     - 
     - 
     - 
     - dB
     - at most -60
     - extracted core
   * - Output noise
     - 1 kHz to 1 GHz, differential
     - 361
     - 398
     - 330
     - 319
     - uV rms
     - at most 450
     - extracted core

.. list-table:: Full scale, 1.6 V p-p differential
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
   * - Total harmonic distortion
     - 1 MHz, 1.0 V source
     - -86.5
     - -84.2
     - -85.4
     - -92.9
     - dB
     - at most -66
     - extracted core
   * - Output common mode at the peaks against vocm
     - 1 MHz, 1.0 V source
     - -11.4
     - -2.49
     - -19.8
     - 3.48
     - mV
     - within 50
     - extracted core
   * - Total harmonic distortion
     - 1 MHz, 1.1 V source
     - -91
     - -85.8
     - -90.3
     - -86.1
     - dB
     - at most -66
     - extracted core
   * - Output common mode at the peaks against vocm
     - 1 MHz, 1.1 V source
     - -0.0357
     - 6.85
     - -5.05
     - 19.4
     - mV
     - within 50
     - extracted core

.. list-table:: The converter's sampling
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
   * - Recovery to 0.1% after the switch closes
     - 2 pF reset to vocm, 0.8 V held
     - 28.9
     - 32.6
     - 24.3
     - 28.5
     - ns
     - 
     - extracted core
   * - Recovery to 0.1% after the switch closes
     - 0.4 V held
     - 26.6
     - 24.2
     - 21.9
     - 25.5
     - ns
     - 
     - extracted core
   * - Recovery to 0.1% after the switch closes
     - 0.2 V held
     - 26
     - 23.9
     - 21.3
     - 24.5
     - ns
     - 
     - extracted core
   * - Recovery to 0.1%, worst
     - 
     - 28.9
     - 32.6
     - 24.3
     - 28.5
     - ns
     - at most 80
     - extracted core
   * - Phase margin, gain of two, hold phase
     - switches open, no 2 pF
     - 75.2
     - 76.8
     - 73.8
     - 75.9
     - deg
     - at least 55
     - extracted core
   * - Common-mode loop phase margin, hold phase
     - worse of both modes
     - 71.3
     - 75.1
     - 67.7
     - 74.2
     - deg
     - at least 45
     - extracted core

.. list-table:: Inputs and source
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
   * - Gain from the source
     - 0 Ohm per side
     - 1.997
     - 1.996
     - 1.997
     - 1.996
     - V/V
     - 
     - extracted core
   * - Gain from the source
     - 50 Ohm per side
     - 1.977
     - 1.979
     - 1.973
     - 1.978
     - V/V
     - 
     - extracted core
   * - Gain from the source
     - 500 Ohm per side
     - 1.815
     - 1.843
     - 1.783
     - 1.83
     - V/V
     - 
     - extracted core
   * - Input resistance per side
     - differential drive
     - 5.01
     - 6.02
     - 4.17
     - 5.52
     - kOhm
     - 
     - extracted core
   * - Input resistance per side
     - common-mode drive
     - 15.7
     - 18.8
     - 13.1
     - 17.5
     - kOhm
     - 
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
     - 67.7
     - 70.1
     - 65.6
     - 69.6
     - deg
     - at least 55
     - extracted core
   * - Crossover, gain of two
     - 
     - 29
     - 21.9
     - 37.2
     - 28.8
     - MHz
     - 
     - extracted core
   * - Gain margin, gain of two
     - 
     - 22.2
     - 24
     - 20.7
     - 23.7
     - dB
     - 
     - extracted core
   * - Phase margin, test mode
     - test pins loaded
     - 57.5
     - 61.3
     - 54.3
     - 62.5
     - deg
     - at least 45
     - extracted core
   * - Gain margin, test mode
     - 
     - 17.5
     - 19.4
     - 16.1
     - 18.9
     - dB
     - 
     - extracted core
   * - Common-mode loop phase margin
     - worse of both modes
     - 68.5
     - 72.7
     - 64.7
     - 71.8
     - deg
     - at least 45
     - extracted core
   * - Common-mode loop gain margin
     - worse of both modes
     - 24.2
     - 26.2
     - 22.4
     - 26.5
     - dB
     - 
     - extracted core
   * - Phase margin, gain of two, model
     - 
     - 68.3
     - 70.6
     - 66.2
     - 70.3
     - deg
     - 
     - model
   * - Phase margin, test mode, model
     - 
     - 58.2
     - 62
     - 55
     - 63.5
     - deg
     - at least 45
     - model
   * - Model against Tian's method
     - larger of both modes
     - 0.72
     - 0.71
     - 0.7
     - 0.98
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
     - 66.8
     - 64.4
     - 68.1
     - 65.9
     - dB
     - at least 60
     - extracted core
   * - Unity-gain bandwidth
     - into 2 pF per side
     - 87.9
     - 66.7
     - 112
     - 96.7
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
     - 57.9
     - 
     - 
     - 
     - dB
     - 
     - extracted core
   * - CMRR, 10 MHz
     - worst of 8 mismatch samples
     - 57.9
     - 
     - 
     - 
     - dB
     - 
     - extracted core
   * - PSRR, 1 kHz
     - worst of 8 mismatch samples
     - 92.4
     - 
     - 
     - 
     - dB
     - 
     - extracted core
   * - PSRR, 10 MHz
     - worst of 8 mismatch samples
     - 49.9
     - 
     - 
     - 
     - dB
     - 
     - extracted core
   * - Input common mode to output common mode, 1 kHz
     - 
     - 27.5
     - 27.3
     - 27
     - 25.3
     - dB
     - 
     - extracted core
   * - Supply to output common mode, 1 kHz
     - 
     - 44.8
     - 42.5
     - 46
     - 40.5
     - dB
     - 
     - extracted core
   * - Supply to output common mode, 10 MHz
     - 
     - 4.24
     - 2.76
     - 6.01
     - 4.36
     - dB
     - 
     - extracted core
   * - Output offset, sigma
     - 8 mismatch samples
     - 4.32
     - 
     - 
     - 
     - mV
     - 
     - extracted core
   * - Input-referred offset, sigma
     - 8 samples, output over the noise gain of 3
     - 1.44
     - 
     - 
     - 
     - mV
     - 
     - extracted core
   * - Output common mode against vocm
     - idle
     - 1.32
     - 7.3
     - -2.53
     - 5.11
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
     - 49.9
     - 53.8
     - 47.5
     - 59.6
     - deg
     - at least 45
     - extracted core
   * - Screening step overshoot
     - 150 mV step, read at the test pins, 1 pF
     - 9.86
     - 6.57
     - 12.7
     - 5.36
     - %
     - at most the screening limit
     - extracted core
   * - Margin mapped from the overshoot
     - second-order relation, 1 pF
     - 58.8
     - 62.6
     - 55.6
     - 64.2
     - deg
     - 
     - extracted core
   * - Mapped margin against Tian's method
     - 1 pF
     - 1.3
     - 1.3
     - 1.3
     - 1.6
     - deg
     - at most 3 (stretch)
     - extracted core
   * - Screening step overshoot
     - 10 pF, beyond the screen's 1 to 3 pF
     - 16.3
     - 12.7
     - 18.4
     - 5.83
     - %
     - 
     - extracted core
   * - Mapped margin against Tian's method
     - 10 pF
     - 1.9
     - 1.7
     - 2.3
     - 3.9
     - deg
     - at most 3
     - extracted core
   * - Step at the pins against its expected size
     - 1 pF
     - -0.14
     - -0.26
     - -0.14
     - -0.14
     - %
     - within 5
     - extracted core
   * - Pin path, switch and Riso
     - fitted near the crossover
     - 227
     - 317
     - 181
     - 373
     - Ohm
     - 
     - model
   * - Noise at the test pins
     - 1 kHz to 500 MHz, differential, 1 pF
     - 271
     - 299
     - 248
     - 234
     - uV rms
     - 
     - extracted core
   * - Mapped margin of one reading, sigma
     - near the screening limit
     - 0.19
     - 0.21
     - 0.17
     - 0.16
     - deg
     - 
     - extracted core
   * - Steps needed for 0.3 deg at three sigma
     - the tester averages 5
     - 4
     - 5
     - 4
     - 3
     - 
     - at most 5
     - extracted core
   * - End-slope bound in sigmas of the averaged scatter
     - 5 steps averaged
     - 6.54
     - 5.29
     - 7.97
     - 7.67
     - 
     - at least 5
     - extracted core

.. list-table:: The tester's condition, 1.8 V at -40, 27 and 125 C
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
   * - Pin path at DC, switch and Riso
     - 20 uA into each pin, worse pin, worst temperature
     - 253
     - 283
     - 221
     - 283
     - Ohm
     - at most 350
     - extracted core
   * - Phase margin, test mode
     - 20 pF on each test pin, least
     - 51.4
     - 54.1
     - 48.5
     - 54.5
     - deg
     - at least 45
     - extracted core
   * - Mapped margin against Tian's method
     - 10 pF on each test pin, worst
     - 2.2
     - 1.8
     - 2.4
     - 1.8
     - deg
     - at most 3
     - extracted core
   * - Mapped margin against Tian's method
     - 20 pF on each test pin, worst
     - 2.6
     - 2.1
     - 2.9
     - 2
     - deg
     - at most 3
     - extracted core
   * - Wait after test-mode entry
     - outputs and pins within 1 mV, 20 pF pins at 0 V, longest
     - 176
     - 152
     - 170
     - 152
     - ns
     - at most 250
     - extracted core
   * - Return after test-mode entry
     - outputs within 50 mV of vocm, 20 pF pins, own supply
     - 42.1
     - 54.3
     - 34.4
     - 34.4
     - ns
     - at most 80
     - extracted core
   * - Common-mode dip on test-mode entry
     - 20 pF pins, own supply
     - 0.569
     - 0.581
     - 0.564
     - 0.612
     - V
     - 
     - extracted core

.. list-table:: Output trim, each corner's own supply and temperature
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
   * - Test-mode phase margin, code 4
     - sink 0.68 x 250 uA, 1 pF pins, Tian's method
     - 49.5
     - 53.2
     - 46.8
     - 55.4
     - deg
     - 
     - extracted core
   * - Settling, 0.5 V step to 0.1%, code 4
     - gain of two
     - 38.8
     - 47.1
     - 31.6
     - 36.9
     - ns
     - 
     - extracted core
   * - Supply current, code 4
     - idle
     - 0.501
     - 0.5
     - 0.505
     - 0.502
     - mA
     - 
     - extracted core
   * - Test-mode phase margin, code 5
     - sink 0.76 x 250 uA, 1 pF pins, Tian's method
     - 51.9
     - 55.7
     - 49
     - 57.5
     - deg
     - 
     - extracted core
   * - Settling, 0.5 V step to 0.1%, code 5
     - gain of two
     - 36.9
     - 36.7
     - 30.5
     - 29.3
     - ns
     - 
     - extracted core
   * - Supply current, code 5
     - idle
     - 0.542
     - 0.541
     - 0.546
     - 0.543
     - mA
     - 
     - extracted core
   * - Test-mode phase margin, code 6
     - sink 0.84 x 250 uA, 1 pF pins, Tian's method
     - 54
     - 57.9
     - 51
     - 59.4
     - deg
     - 
     - extracted core
   * - Settling, 0.5 V step to 0.1%, code 6
     - gain of two
     - 34.2
     - 37
     - 29.4
     - 29.7
     - ns
     - 
     - extracted core
   * - Supply current, code 6
     - idle
     - 0.583
     - 0.581
     - 0.587
     - 0.583
     - mA
     - 
     - extracted core
   * - Test-mode phase margin, code 7
     - sink 0.92 x 250 uA, 1 pF pins, Tian's method
     - 55.9
     - 59.7
     - 52.8
     - 61
     - deg
     - 
     - extracted core
   * - Settling, 0.5 V step to 0.1%, code 7
     - gain of two
     - 28.3
     - 37.1
     - 28
     - 29.9
     - ns
     - 
     - extracted core
   * - Supply current, code 7
     - idle
     - 0.624
     - 0.622
     - 0.629
     - 0.624
     - mA
     - 
     - extracted core
   * - Test-mode phase margin, code 0
     - sink 1.00 x 250 uA, 1 pF pins, Tian's method
     - 57.5
     - 61.3
     - 54.3
     - 62.5
     - deg
     - 
     - extracted core
   * - Settling, 0.5 V step to 0.1%, code 0
     - gain of two
     - 28.4
     - 37.1
     - 22.3
     - 31.1
     - ns
     - 
     - extracted core
   * - Supply current, code 0
     - idle
     - 0.665
     - 0.663
     - 0.67
     - 0.665
     - mA
     - 
     - extracted core
   * - Test-mode phase margin, code 1
     - sink 1.08 x 250 uA, 1 pF pins, Tian's method
     - 58.9
     - 62.7
     - 55.7
     - 63.7
     - deg
     - 
     - extracted core
   * - Settling, 0.5 V step to 0.1%, code 1
     - gain of two
     - 28.5
     - 36.9
     - 22.4
     - 31.2
     - ns
     - 
     - extracted core
   * - Supply current, code 1
     - idle
     - 0.706
     - 0.703
     - 0.711
     - 0.705
     - mA
     - 
     - extracted core
   * - Test-mode phase margin, code 2
     - sink 1.16 x 250 uA, 1 pF pins, Tian's method
     - 60.2
     - 64
     - 56.9
     - 64.8
     - deg
     - 
     - extracted core
   * - Settling, 0.5 V step to 0.1%, code 2
     - gain of two
     - 28.6
     - 36.5
     - 22.5
     - 31.3
     - ns
     - 
     - extracted core
   * - Supply current, code 2
     - idle
     - 0.746
     - 0.744
     - 0.752
     - 0.746
     - mA
     - 
     - extracted core
   * - Test-mode phase margin, code 3
     - sink 1.24 x 250 uA, 1 pF pins, Tian's method
     - 61.4
     - 65.2
     - 58
     - 65.7
     - deg
     - 
     - extracted core
   * - Settling, 0.5 V step to 0.1%, code 3
     - gain of two
     - 28.6
     - 35.9
     - 22.6
     - 31.3
     - ns
     - 
     - extracted core
   * - Supply current, code 3
     - idle
     - 0.787
     - 0.785
     - 0.793
     - 0.786
     - mA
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
     - 66.84
     - 64.42
     - 68.06
     - 65.95
     - dB
     - 
     - model
   * - fp1, normal mode
     - 
     - 41.5
     - 41.2
     - 46.5
     - 46.2
     - kHz
     - 
     - model
   * - fp2, normal mode
     - 
     - 155
     - 115
     - 195
     - 86.6
     - MHz
     - 
     - model
   * - fz, normal mode
     - negative in the right half plane
     - 394
     - 226
     - 670
     - 97.5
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
     - 450
     - 456
     - 445
     - 478
     - fF
     - 
     - model
   * - A0, test mode
     - 
     - 65
     - 62.8
     - 66.12
     - 64.61
     - dB
     - 
     - model
   * - fp1, test mode
     - 
     - 50.4
     - 48.7
     - 57
     - 52.7
     - kHz
     - 
     - model
   * - fp2, test mode
     - 
     - 104
     - 89
     - 121
     - 164
     - MHz
     - 
     - model
   * - fz, test mode
     - negative in the right half plane
     - 953
     - 565
     - 1612
     - 637
     - MHz
     - 
     - model
   * - b0, test mode
     - 
     - 0.5024
     - 0.5028
     - 0.5029
     - 0.506
     - 
     - 
     - model
   * - Req, test mode
     - 
     - 2513
     - 3013
     - 2093
     - 2747
     - Ohm
     - 
     - model
   * - Csum, test mode
     - 
     - 357
     - 357
     - 359
     - 391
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
     - 0.665
     - 0.663
     - 0.67
     - 0.665
     - mA
     - at most 2 at tt
     - extracted core
   * - Start-up
     - from a 1 us supply ramp
     - 1.01
     - 1.02
     - 1.01
     - 1.03
     - us
     - at most 10
     - extracted core
   * - Supply current, test mode less normal mode
     - 1.0 V source
     - -5.51
     - -4.17
     - -7.01
     - -4.51
     - uA
     - within 30
     - extracted core
   * - Supply current, test mode less normal mode
     - 1.1 V source
     - -12.2
     - -9.7
     - -15
     - -10.4
     - uA
     - within 30
     - extracted core
   * - Gain-switch well against its output
     - test mode, worse side
     - -1.8e-06
     - -7.4e-05
     - -5.7e-07
     - -1.3e-05
     - mV
     - within 20
     - extracted core
   * - Supply current, ibias at zero
     - after a 1 us supply ramp
     - 16.9
     - 5.48
     - 32.4
     - 5.79
     - uA
     - 
     - extracted core
   * - Outputs, ibias at zero
     - after a 1 us supply ramp, outp
     - 1.16
     - 1.13
     - 1.18
     - 1.04
     - V
     - 
     - extracted core
   * - Outputs, ibias at zero
     - outn
     - 1.16
     - 1.13
     - 1.18
     - 1.04
     - V
     - 
     - extracted core
   * - Supply current, ibias cut
     - 20 us after the cut
     - 0.338
     - 0.253
     - 0.531
     - 0.226
     - uA
     - 
     - extracted core
   * - Outputs, ibias cut
     - outp
     - 1.04
     - 1.08
     - 0.993
     - 0.992
     - V
     - 
     - extracted core
   * - Outputs, ibias cut
     - outn
     - 1.04
     - 1.08
     - 0.993
     - 0.992
     - V
     - 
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

Output trim
-----------

Each output sink is a fixed part of 0.68 times 250 uA and three units of 0.08, 0.16 and 0.32
times, in the 10 um fingers of the bias reference. A transmission gate switches each unit's gate
between the bias line and ``vss``, so no switch sits in the output's current path. ``trim2`` is
inverted inside the IP, so code 0 (an unprogrammed register) is the untrimmed sink, and every
figure of the characteristics above but those of the trim by code is taken at code 0. The code
moves the sink and so the output pole, while the crossover stays where the input pair and the
Miller capacitor put it. It therefore sets the damping of the loop, by 1.2 to 2.5 deg of
test-mode margin a step at tt (``runs/spread.md``, the tt process at 27 C and 1.8 V).

.. list-table::
   :header-rows: 1

   * - Code (``trim2`` ``trim1`` ``trim0``)
     - 4 (100)
     - 5 (101)
     - 6 (110)
     - 7 (111)
     - 0 (000)
     - 1 (001)
     - 2 (010)
     - 3 (011)
   * - Sink, times 250 uA
     - 0.68
     - 0.76
     - 0.84
     - 0.92
     - 1.00
     - 1.08
     - 1.16
     - 1.24
   * - Sink per side (uA)
     - 170
     - 190
     - 210
     - 230
     - 250
     - 270
     - 290
     - 310

The test-mode margin at each code is Tian's, from the model bench's runs of the extracted driver
at each corner with 1 pF pins, and the settling and supply current are the ``settle`` bench's at
each code (``make datasheet``, the trim table of the characteristics above).

A die is trimmed once, at the tester's 1.8 V and 27 C (steps 1 to 6 of the procedure below),
and keeps its code at every supply and temperature. The code aims the test-mode margin
with 1 pF pins at 60 deg. On each corner's process the tester's trim, run on the extracted driver at
27 C and 1.8 V (``trim`` bench, ``make record``), picks code 1 at tt, 7 at ss_hot, 6 at ss_cold
and 3 at ff_cold, the same code with 1, 10 and 20 pF pins. At every code within two steps of
these (the referral error over the spread, ``runs/spread.md``) the test-mode margin with 1 pF
pins is 55.4 to 62.7 deg at the corners' own supply and temperature, and the margin mapped from
the screen lies within 1.70 deg of Tian's. The settling there is 22.4 to 22.6 ns at ff_cold but
28.3 to 28.6 ns at tt, 36.7 to 37.1 ns at ss_hot and 29.3 to 36.9 ns at ss_cold, where the
crossover and not the damping limits it, so the trim does not bring the slow corners under 28 ns.

Test mode and screening
-----------------------

With ``test`` high the mux puts a second pair of feedback resistors in parallel with the first,
which sets the gain to one and the feedback factor to one half, and connects each output through
its switch and isolation resistor to its test pin. The loop is then at its least margin (the
test-mode rows of the table above). The screen first checks each pin path at DC, then reads the
overshoot of a step at the test pins, maps it to a phase margin by the exact second-order
relation, and accepts a die whose mapped margin is at or above the limit for the tester's pin
load.

A pass means that the die's test-mode loop, the hardest loop of the product, has at least 45 deg
of margin with 1 pF on its pins at every one of the four operating corners. The limits carry the
move from the tester's condition to the worst of those corners. The screen says nothing of the
normal-mode settling, which the design holds with margin at every corner (the rows above).

Procedure
~~~~~~~~~

1. **Supply and temperature.** Set ``vdd`` to 1.8 V, at any temperature from -40 to 125 C. Hold
   ``vocm`` at 0.9 V and both inputs at the source common mode. Load each test pin with 1 to 3 pF
   and 1 MOhm (an active probe) with a bandwidth of 500 MHz.
2. **Test-mode entry.** Raise ``test`` to ``vdd`` and wait at least 250 ns before the next step.
   The probe held the pins at 0 V, so closing the switches pulls the outputs down (the common mode
   dips to 0.54 V with 20 pF pins, ``entry`` bench). Both outputs and both pins are within 1 mV of
   their final values 177 ns after the edge at worst at 1.8 V with 20 pF pins (``test_entry_wait``
   row), and the outputs are back within 50 mV of ``vocm`` within 80 ns at every corner
   (``test_entry`` row).
3. **Pin-path check.** Force 20 uA into each test pin in turn and read that pin's change of DC
   level. The change over the current is the pin path (switch and Riso) plus a few ohms of the
   output, whatever the pin load. Both pins must read **350 Ohm or less**. Good paths read 196 to
   283 Ohm at 1.8 V over the four corners' processes at -40, 27 and 125 C (``pin_path`` row). A
   test-pin NMOS switch that stays off reads 0.9 to 34 kOhm (``make screen-faults``,
   ``runs/screen_faults.md``). The limit is 23.5% above the worst good path, and the limits below
   hold for every path under it (``make spread``, ``runs/spread.md``).
4. **Step and averaging.** With the trim code at 0, apply a 150 mV differential step at ``inp`` and ``inn`` (37.5 mV on
   each side) with an edge of 1 ns or less, and record ``tstp`` minus ``tstn`` from 20 ns before
   the edge to 200 ns after it. Repeat the step and average **5 records**, the most that the pins'
   noise needs for 0.3 deg at three sigma at any corner or at the tester's condition with 1 to
   3 pF pins (``screen_averages`` and ``screen_averages_tester`` rows).
5. **Acceptance.** Take the initial level as the mean over the 20 ns before the edge and the final
   level as the mean from 150 ns to 200 ns after it. Do not judge the end by its peak-to-peak,
   which the reading noise sets. The step (final less initial level) must be within 5% of minus
   the applied step, because the test-mode gain is one and inverting. The differential level at
   ``inp`` and ``inn`` must hold within 0.25 mV peak to peak over each of the two level windows,
   because a loop that rings or oscillates moves it through the source resistance. The slope
   fitted by least squares from 150 ns to 200 ns must be within 17.3 mV/us for 1 to 2 pF and 17.7 mV/us for 2 to
   3 pF, as the screen's post sets it for the 148.5 mV that the 50 Ohm sources leave at the inputs
   (twelve sigmas of the white-noise figure of the averaged record, and at least five sigmas
   of the scatter that the pins' noise spectrum gives after 5 averages, ``screen_slope_sigmas``
   and ``screen_slope_tester`` rows). A die that fails the pin-path check or any acceptance
   check fails the screen, because its pin path is broken or its loop has not settled.
6. **Trim.** Take the overshoot as the largest excursion beyond the final level in the first
   150 ns, as a fraction of the step, and the rise time from 10% to 90% of the step after the
   edge. Refer the pair with the pin path of step 3 to the die's test-mode margin with a 1 pF pin
   and pick the code whose margin lies nearest 60 deg at or above the 1 to 2 pF limit below
   (``firmloop/trim.py`` with ``runs/trim_table.toml``, which ``make spread`` writes). Program
   the code into the trim register.
7. **Step at the trimmed code.** Repeat steps 4 and 5 at the programmed code.
8. **Reading.** Take the overshoot of that record as in step 6, map it to a margin by the
   second-order relation, and pass the die when the mapped margin is at or above the limit of its
   pin load below. The limits hold at every code.

Limits by pin load
~~~~~~~~~~~~~~~~~~

The limits come from ``make spread`` (``runs/spread.md``, written to ``runs/screen_limits.toml``,
which the screen bench's post reads). The model was fitted to the extracted driver at each
corner's process at 1.8 V and -40, 27 and 125 C, and at the four operating corners, at every trim
code. 200 seeded dies of the process spread and 864 dies past it toward a defective die were
drawn at the tester's condition and taken at every code, and each die-code was referred to its
least test-mode margin with 1 pF pins over the four operating corners, so the limits hold at any
code that the trim picks. Each guard band is the worst reading error of a modelled die (mapping
error, the move due to the load and the move to the worst operating corner, together and die by
die) plus the model's error against the transistors and three sigma of the reading noise.

.. list-table::
   :header-rows: 1

   * - Tester's pin load
     - Guard band (deg)
     - Limit, mapped margin (deg)
     - Limit, overshoot at the pins
     - Good die-codes of the spread failing
     - Die-codes under 45 deg passing
   * - 1 to 2 pF
     - 8.0
     - 53.0
     - 15.2% (15.165%)
     - 424 of 1577
     - 0 of 5291
   * - 2 to 3 pF
     - 6.8
     - 51.8
     - 16.3% (16.330%)
     - 447 of 1577
     - 0 of 5291

**The screen holds with 1 to 3 pF on each pin only.** At heavier loads the pin branch lowers the
crossover and adds margin to a weak die's loop, and its pole filters the step, so a weak die
reads as well as a good one. Above 3 pF the limit that passes no modelled die under 45 deg
(54.0 deg for 3 to 5 pF, 64.5 deg for 5 to 10 pF, and none at all for 10 to 20 pF) also fails
corner dies on the transistors at 5 pF and every corner at 10 and 20 pF (``runs/spread.md``). On
a die with half its Miller capacitance, 31.2 deg with 1 pF pins at tt, the screen reads 53.8 deg
at 20 pF (``runs/screen_faults.md``), within the 50.9 to 54.6 deg of the good ff process there
(``runs/spread.md``). The screen's post keeps the whole table up to 20 pF and decides by it (the
10 to 20 pF band passes no reading), but only the bands up to 3 pF are stated for production,
because above 3 pF those limits also fail good dies. The loop itself stays stable
with heavy pins (``pm_test_pins`` at 10 pF and the corners' own supplies, ``pm_test_tester`` at
20 pF and 1.8 V).

The failing good die-codes are the yield that the guard bands cost over a spread that is wider
than the corners, at every code, including codes that a trimmed die does not take. Every corner's
process, trimmed from its own transistor readings at 27 C, passes at its code at every
temperature with 1 to 3 pF on the transistors. At code 0 the ff process fails at 3 pF, and at
2 pF at 27 and 125 C, so the screen is read after the trim (``runs/spread.md``).

What a reading means
~~~~~~~~~~~~~~~~~~~~

- A reading refused by a check of step 3 or 5 (at either code) fails the die.
- An overshoot under 0.1% of the step cannot be mapped, since it is below what the reading
  resolves. With 1 to 2 pF, 40 good die-codes of the spread read under that floor (strongly
  damped loops), and with 2 to 3 pF 3 do, so such a reading passes in both bands and the DC check
  of step 3 carries the pin path. The screen's post decides the same way.
- Any other reading passes at or above the band's limit and fails below it.

The step was chosen from a sweep of 20, 50, 100 and 150 mV at the four corners with 1, 5 and
10 pF pins (``make screen-step``, ``runs/screen_step.md``, run before the CMFB was rebuilt for
the full scale). At 150 mV the mapped margin lies within 1.61 deg of Tian's method at every
corner with 1 pF at code 0 (``make record``), and within 2.88 deg with 10 and 20 pF pins at 1.8 V
(``screen_tester`` row). In the sweep the outputs' steepest slope was 33 V/us against a slew
rate of 58 V/us at ss_hot.

The record of defects (``make screen-faults``, ``runs/screen_faults.md``) applies the planted
faults and seven defects of the loop and the pin path to copies of the design and runs the
procedure at the four corners at 1.8 V with 1, 10 and 20 pF pins, reading the screen at code 0
without the trim. It lists each decision against the die's own margin, and its misses: 118 of
144 decisions are right, no bad die passes, and every miss fails a good die.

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
switch gates, and the trim pins are static levels from the chip's trim register, each with one
inverter per output stage for its transmission gates. There is no clock, state or sequence, so
there is no logic bench, no reset test in Icarus and no digital flow.
