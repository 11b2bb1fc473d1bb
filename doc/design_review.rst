Design review
=============

The plan was reviewed before design work started, and a second reading of the plan and the
specification added three cases (rows 15 to 17). A review of the drawn core added rows 18 to 23.
A third round read the landed design as a production tester and a converter meet it, and the
plan for the work beyond the specification (rows 24 to 33). A fourth round ran the landed screen
against defective dies and at a tester's supply, and read the plan for the tester's condition
(rows 34 to 41). Each row below gives the failing case, its severity, the fix, and the test or run that covers it
now. Runs are ``signoff run signoff/driver.toml`` at the four locked corners with the core
simulated from its extracted layout (``make record``, ``runs/driver_table.md``), unless a row
says otherwise. Bias, feedback and test_mux stay schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Outputs near 0 V at power-up starve the input pair and the sense pairs, o1 rises and the
       outputs latch low.
     - serious
     - The first-stage load is steered only by the CMFB, and a detector in ``cmfb`` pulls o1p and
       o1n down while both outputs sit below 0.36 to 0.55 V (``detector`` bench, ``make blocks``,
       0.36 V at ss_hot and 0.55 V at ss_cold and ff_cold).
     - ``startup`` from a 1 us supply ramp in both modes and from outputs held at vss in both
       modes. Every AC bench refuses a figure unless both outputs sit within 50 mV of vocm. With
       the pull-down gates tied to vss in a copy, the held starts still recovered at all four
       corners, because the unbiased loads leak less than the starved pair, so the detector is
       margin rather than the only way out in this design.
   * - 2
     - The test-mux switches are off at mid-rail at ss_cold, Rt never joins and ``pm_test``
       measures the gain-of-two loop.
     - serious
     - NMOS in an isolated p-well with the body on the terminal that is lower while off, PMOS in
       parallel, sized at ss_cold. The crossing run showed the gain switch in weak inversion at
       ss_cold with a 1.1 V source, so it is now 153 um (0.31 kOhm at ss_cold). The pin switch
       was doubled to 224 um for the tester's pin load (row 25), which brings the pin path to
       364 Ohm at ss_cold (``switch`` bench in ``runs/crossings.md``).
     - ``loop_test`` prints no margin unless its own feedback factor is within 10% of 1/2
       (0.502 to 0.506 at the locked corners, 0.515 in ``pm_test_high_cm``, ``make crossings``). ``loop_diff``
       holds its own at 1/3 the same way. ``switch`` bench.
   * - 3
     - Headroom assumed a 0.65 V PMOS threshold.
     - serious
     - Sized on the measured thresholds. At ss_cold o1 sits at 0.46 V and the pair keeps
       0.25 V against a Vdsat of 0.08 V. At ss_hot o1 sits at 0.76 V.
     - ``dc_gain``, 64.4 dB at the worst corner (ss_hot). The ``headroom`` bench at rest and
       at the peaks of the 1.6 V full scale, at every crossing of the ranges (``make crossings``,
       ``runs/crossings.md``). At ss_cold with a 1.1 V source the input pair keeps 118 mV at
       rest and 97 mV at the peaks, and every CMFB device 78 mV or more (rows 27 and 29).
   * - 4
     - A cut between drain pins and sense pins leaves the differential loop closed through Rf.
     - serious
     - Cut between each drain pin and the one node that carries the load, Rf, the mux and the
       sense pin.
     - ``benches/driver_cut.spice`` and ``tests/test_bench_tops.py``, which holds it equal to the
       driver but for the cut.
   * - 5
     - An open-loop bench opened at the cut unloads the drains.
     - serious
     - Break at the amplifier gates with 1 TH from the Ri/Rf junctions and AC drive through 1 TF.
     - ``openloop`` on ``benches/driver_open.spice``, held equal to the driver by the same test.
   * - 6
     - A model closed through a constant feedback factor misses 7 to 14 deg at crossover.
     - serious
     - Feedback b0 / (1 + s Req Csum), with b0 and Req Csum from the ratio of summing node to
       output in the model bench's own run and Req from the input resistor. The amplifier's
       effective zero absorbs the Rz C1 pole and what the one-pole divider leaves out, and its
       fit is weighted near the crossover and refused beyond 0.5 dB and 2 deg there.
     - The ``model`` bench and the row ``model_pm``: the model's margin lies within 0.91 deg of
       Tian's method at the four corners, the worse of both modes (ss_cold), and within 1.16 deg
       in test mode with 10 pF pins (``model_pm_pins``).
   * - 7
     - Input-pair flicker noise was left out of the budget.
     - serious
     - Pair W L of 50 um2. Cc was raised from 1 to 1.5 pF because the amplifier's own output
       noise goes as kT/Cc (see ``doc/failures.rst``).
     - ``noise``, 305 to 380 uV with the worst at ss_hot.
   * - 8
     - The gain against the source reads 1.98 with 50 Ohm per side, and narrow resistors fail
       the mismatch band.
     - moderate
     - Gain taken from v(inp, inn) at the pins. Ri, Rf and Rt are identical 5 kOhm units at
       w = 2.85 um.
     - ``gain`` (1.996 to 1.997) and ``gain_mismatch`` (8 seeded samples, 1.990 to 2.001).
   * - 9
     - Loop-gain code would pass a negated, swapped or NaN-holed loop gain.
     - moderate
     - Input refused unless finite, rising in frequency, above 10 with phase near zero at the
       lowest frequency, and bracketing a crossing.
     - ``tests/test_loopgain.py``, ``tests/test_post.py``.
   * - 10
     - Settling measured against the end of a short record.
     - moderate
     - 200 ns after each edge, flat within 0.125 mV per side over the last 50 ns.
     - ``tests/test_step.py``.
   * - 11
     - Simulator tolerance coarser than the figures.
     - moderate
     - reltol 1e-5 and a 0.1 ns maximum step in the settle, screen and function decks.
     - ``make tight`` at tt on the extracted core, recorded in ``runs/tolerance.csv``. Ten
       times tighter, settling moved by 0.003 ns, the screening error by 0.019 deg (150 mV step)
       and the distortion by 0.001 dB.
   * - 12
     - Known-answer tolerance too tight for the quoted digits.
     - minor
     - Each answer within one unit of its last quoted digit.
     - ``tests/test_loopgain.py``, ``tests/test_screen.py``.
   * - 13
     - The p2 budget left out the test pins.
     - minor
     - The loop benches load the test pins with 1 pF and 1 MOhm in both modes.
     - ``loop_test`` (54.5 deg at ff_cold), and ``pm_test_pins`` with 10 pF pins (47.6 deg at
       ff_cold).
   * - 14
     - DC gain had no budget.
     - moderate
     - Pair and load at L of 1 and 0.5 um, output PMOS at L = 0.35 um.
     - ``dc_gain``, 64.4 to 68.1 dB.
   * - 15
     - Settling and the three margins are specified on the extracted core, but a configuration
       of kind models judges the schematic, so a drawn core could leave the pending list while
       its extracted margin is short.
     - serious
     - The core stays in ``signoff/pending`` until the whole-driver settle and loop benches meet
       the same limits around the extracted core in its own analog configuration.
     - ``signoff run signoff/driver.toml``, whose note names bias, feedback and test_mux as
       the only cells simulated from SPICE. settle, loop_diff, loop_test, loop_cm, openloop
       and screen meet their limits there, and the core has left ``signoff/pending``.
   * - 16
     - A model fitted with the normal-mode load reads the test-mode margin 5 deg high, beyond the
       4 deg row, and would set the screening limit wrong.
     - serious
     - A second parameter set fitted in test mode with the pins loaded, which sets the screening
       map, and ``model_pm`` printing the larger error of the two modes.
     - The ``model`` bench fits both sets and prints ``pm_error_deg`` as the larger error
       (0.70 to 0.90 deg, ``make record``). ``make spread`` takes the screening map from the four
       test-mode sets (``runs/spread.md``), and the row ``model_pm_test`` holds the model's
       test-mode margin at 45 deg or more (55.2 deg at ff_cold).
   * - 17
     - The common-mode margin is checked only in normal mode, while the test pins load the outputs
       most in test mode.
     - serious
     - ``loop_cm`` runs both modes with the pins loaded and prints the smaller margin and the
       larger count of conditional crossings.
     - ``pm_cm`` and ``stable_cm`` on the worst of both modes, and the project's own row
       ``pm_cm_test`` (64.5 to 72.5 deg, the worst at ff_cold, since the CMFB senses the outputs
       through its dividers of four).
   * - 18
     - The Cc fault stops being caught once the core is extracted, because it patched only the
       schematic and the driver benches simulate the GDS built before the patch.
     - serious
     - The fault patches ``circuits/output_stage.spice`` and ``layout/core.py`` together and
       redraws the core in its copy (``build = "make layout"``). It now returns Rz to vdd,
       because a strap to vss would cross the via stack of the zero node.
     - The faults check of ``signoff/driver.toml``. In the copy ``pm_diff`` read -11.3 deg at
       tt with the core extracted, after the CMFB was redrawn for the full scale.
   * - 19
     - The core listed without its children has no subcircuits.
     - moderate
     - input_stage, output_stage and cmfb stay listed as schematic-only cells beside the drawn
       core in both configurations.
     - ``signoff run`` on ``signoff/core.toml`` and ``signoff/driver.toml``.
   * - 20
     - A res_high_po body drawn at its schematic length would extract 0.16 um long.
     - minor
     - Not taken as stated. With the heads that ``layout/core.py`` draws, Magic reads exactly
       the drawn poly.res length, and a body drawn 0.16 um short extracted short and failed
       the match (``doc/failures.rst``). Every body is drawn at its schematic length.
     - ``signoff extract signoff/core.toml core``, whose match compares resistor length. The
       extracted netlist gives l = 4.9 um for Rz and 50 um for the CMFB divider units.
   * - 21
     - Nothing shows that the driver rows ran on the extracted core, and the tolerance run
       dropped the cell entries.
     - moderate
     - A figure counts as extracted only where the run's note of cells simulated from SPICE
       leaves the core out. ``scripts/tight_check.py`` copies the cell entries and refuses a
       run whose note lists the core or hides cells.
     - The note of ``signoff run signoff/driver.toml`` (bias, feedback, test_mux), and
       ``make tight`` (``runs/tolerance.csv``).
   * - 22
     - CI's virtual environment cannot import klayout.db.
     - moderate
     - ``klayout==0.30.12`` in ``requirements.txt``. ``make`` builds the environment in
       ``build/venv`` for every target that needs it, and ``.ci/run`` calls ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME, which draws the core before signoff.
   * - 23
     - A two-row common centroid cannot hold ten fingers a device with a shared source.
     - minor
     - Each pair device has eight fingers (four finger pairs) at the same W and L.
     - ``tests/test_netlists.py``, LVS of the drawn pair, and ``make caps``, which gives
       16.83 fF on sp against 16.77 fF on sn (0.4%).

   * - 24
     - The screening reading is a few millivolts: the 20 mV step overshoots 3.9 mV at the pins at
       the limit and 0.72 mV at ss_cold, about three times the output noise.
     - serious
     - The step is a parameter of the screen deck (``vstep``) and was swept over 20, 50, 100 and
       150 mV at the four corners with 1 and 10 pF pins. The largest step whose mapped margin
       stays within the guard band of its pin load is 150 mV, which overshoots about 29 mV at
       the pins at the 1 pF limit. The ``noise_pins`` bench gives the noise at the pins over the
       tester's 500 MHz and the number of steps to average for 0.3 deg at three sigma.
     - ``make screen-step`` (``runs/screen_step.md``), ``pm_screen`` at the new step, and
       ``noise_pins`` (``screen_slope_sigmas``) at the four corners.
   * - 25
     - The screen assumes a 1 pF tester pin, and 10 or 20 pF moves the margin and hides the
       overshoot.
     - serious
     - The fixture's pin load is the parameter ``cpin``. The pin switch NMOS was doubled to
       224 um, and the model carries the pin path (Rpin and its parasitic from two pin loads),
       so ``make spread`` gives the screening limits by pin load. Not fully met: at 10 pF the pin
       pole at ss_cold hides the overshoot, ``screen_pins`` misses, and no limit separates good
       dies from bad ones above 5 pF, so the datasheet states pins of 1 to 5 pF.
     - ``pm_test_pins`` and ``screen_pins`` at 10 pF at every corner, ``model_pm_pins``, and
       ``make spread`` (``runs/spread.md``). ``screen_pins`` and the 10 pF range stand in
       ``signoff/pending``, with the attempts in ``doc/failures.rst``.
   * - 26
     - A die whose pin step is wrong or still moving reads no overshoot and passes.
     - serious
     - The screen post prints the pin step's error against minus the input step
       (``step_error_pct``) and the slope fitted over the last 50 ns, and refuses the reading
       beyond 5% or beyond a slope bound set from the averaged reading noise.
     - ``screen_step`` at every corner, the post's tests (a step 10% short, a step of the wrong
       sign, a drifting end), and the planted fault ``tests/faults/pin_gate.patch``, caught by
       ``screen_step``.
   * - 27
     - The CMFB sense devices leave saturation at the peaks of the full scale.
     - serious
     - Each sense gate sees its output through a MIM-bypassed divider of four to vocm, and each
       reference gate an identical divider from vocm. The undegenerated sense pairs run near weak
       inversion, and the diode's drain is lifted by one resistor unit with a copy for the
       reference drains, so the sense devices keep 78 mV or more above saturation at the 1.6 V
       peak-to-peak peaks at ss_cold (``headroom`` bench, ``runs/crossings.md``).
     - ``cm_peak`` at every corner with a 1.0 and a 1.1 V source: the output common mode at the
       full-scale peaks lies within 19.9 mV of vocm (ff_cold, 1.0 V). ``thd_full_scale``
       (-84.3 dB at worst, ss_hot) and ``swing_full_scale`` (2.30 V at worst, ss_cold).
   * - 28
     - The gain-switch well is forward-biased at full scale at 125 C.
     - serious
     - Each gain-switch well is held at vss in normal mode and tied to its output in test mode
       (row 36). With the well on the output the full-scale distortion at ss_hot was -41.8 dB
       with a 1.0 V source, and with it switched -73.9 dB on the previous CMFB (``function`` at
       ``vout_pp=1.6``, ``doc/failures.rst``).
     - ``thd_full_scale`` at every corner with a 1.0 and a 1.1 V source, -84.3 dB at worst
       (ss_hot, 1.0 V), and ``swing_full_scale``. The ``switch`` bench gives the off switch's
       leakage over 0.5 to 1.3 V.
   * - 29
     - NMOS sense gates cannot follow 0.5 to 1.3 V at ss_cold.
     - serious
     - The divider of four keeps each sense gate within 0.80 to 1.00 V over the full scale
       (``headroom``). The attenuation also multiplies the loop's current errors at the output:
       over 24 mismatch samples at tt the idle common mode spreads with a sigma of 15.2 mV,
       mostly from the CMFB diode against the first-stage loads (``doc/failures.rst``), against
       8.4 mV before. The 8 samples of the row hold, but the mean plus three sigma reaches
       55 mV (``runs/mismatch.md``). A larger sample run, and the diode and loads at a longer
       channel together, are open.
     - ``cm_peak``, ``pm_cm`` (64.5 deg at worst, ff_cold in test mode), ``cm_error`` and
       ``cm_error_mismatch`` (28.4 mV at worst over 8 samples), and ``startup`` (1.56 us at
       worst, ss_cold). ``make vocm-range`` (``runs/vocm_range.md``) gives the vocm range over
       which every row holds.
   * - 30
     - The trim code would follow the tester's pin load.
     - serious
     - The tester trims once, at 1.8 V and 27 C, from the screen's reading at code zero. The
       overshoot and the 10 to 90% rise time of the pin step are referred through the model with
       the pin network, scaled by the pin path read at DC, to the test-mode margin with a 1 pF
       pin (``firmloop/trim.py``, ``runs/trim_table.toml``), and the code nearest 60 deg above the
       screening limit is kept over supply and temperature. A referral from the overshoot alone
       chose codes two to three steps apart between 1 and 20 pF at the ss process
       (``doc/failures.rst``), because the process moves the crossover and the trim does not.
     - ``trim_pins`` at every corner: the ``trim`` bench picks the code on each corner's process
       at 27 C and 1.8 V with 1, 10 and 20 pF pins, and judges every row at the corner's own
       supply and temperature. Each corner picks one code with all three loads (``make record``), and
       over 200 dies drawn at 27 C the codes with 1, 10 and 20 pF lie more than one step apart for
       one die (``runs/spread.md``).
   * - 31
     - A flatness check on the peak-to-peak fails good dies on noise.
     - serious
     - The screen judges the end of the pin step by its least-squares slope over the last 50 ns,
       with a bound of twelve sigmas of the averaged noise's white-noise figure. The pins' own
       spectrum gives the real scatter, and the bound is at least five of those sigmas at every
       corner.
     - The post's tests (a seeded noisy flat end that a 0.25 mV peak-to-peak bound refuses is
       accepted), and ``screen_slope_sigmas`` at every corner.
   * - 32
     - Code zero of the trim was not 250 uA.
     - minor
     - Each sink is a fixed part of 0.68 times and units of 0.08, 0.16 and 0.32 times, all in the
       10 um fingers of the reference diode, with the top unit on the inverted top bit, so code zero
       is the untrimmed sink's 25 fingers. Steps of 0.085 would need fingers of another width, and
       fingers of 5 um carried 4.8 to 7.4% less current at the same gate voltage
       (``doc/failures.rst``).
     - Every locked row at code zero (``make record``), with the idle supply current at tt
       0.665 mA and at ff_cold 0.670 mA, as before the trim (``make datasheet``).
   * - 33
     - A transmission gate as the converter's switch measures itself.
     - minor
     - The ``sample`` bench closes a bootstrapped NMOS of kit devices (``benches/sampler.spice``)
       onto 2 pF reset to vocm. The same switches fed from ideal sources recover in 0.97 to
       2.54 ns over the corners, so the bench measures the driver.
     - ``sample_recovery`` at every corner, 28.7 ns at worst (tt) against 80 ns, at full, half
       and quarter scale, and ``pm_hold`` (74.1 deg at worst) and ``pm_cm_hold`` (67.5 deg) with
       the switches open.
   * - 34
     - A slow pin path passes the screen at the tester's usual condition: with one test-pin NMOS
       off the pin step is 2.2% off and flat at tt, the pin pole removes the overshoot, and the
       datasheet's procedure passes the die.
     - serious
     - The tester measures each pin path at DC (row 37), and the screen's post and the datasheet
       share one decision on a reading under the readable floor (row 41).
     - ``pin_path`` at every corner's process at 1.8 V and -40, 27 and 125 C (196 to 283 Ohm
       against 350 Ohm). ``pin_gate.patch`` is now aimed at that row, and reads 0.9 to 34 kOhm on
       its broken pin there. ``runs/screen_faults.md`` (``make screen-faults``) runs it and the
       other defects through the procedure at the four corners with 1, 10 and 20 pF pins.
   * - 35
     - The pin-load range was set at 1.62 V, a supply no tester needs.
     - serious
     - The screen runs at 1.8 V at any temperature, with a limit table by pin load from the
       spread at that condition, each limit referred to the die's least test-mode margin with
       1 pF pins over the four operating corners.
     - ``screen_tester`` (mapped error with 10 and 20 pF pins, 2.88 deg at worst) and
       ``pm_test_tester`` (test-mode margin with 20 pF pins) at every corner's process at 1.8 V
       and -40, 27 and 125 C, and the table by load in ``runs/spread.md`` (``make spread``). The
       screen holds with 1 to 3 pF only: above 3 pF the limit that passes no modelled die under
       45 deg fails corner dies, so the wider range stays in ``signoff/pending``
       (``screen_pin_range``). ``screen_pins`` is kept at the corners' own supplies, out of reach
       with its four attempts.
   * - 36
     - The gain-switch well cannot be tied to vss by a device inside it: in test mode the
       vss-side diffusion is forward-biased by the well's 0.9 V, clamps the well near 0.6 V and
       forms a vertical NPN with the deep n-well.
     - serious
     - The vss-side tie of each gain-switch well is an NMOS in the substrate with its drain on the
       well tap, so the test-mode well only reverse-biases it. The output-side tie is a small
       NMOS inside the well.
     - ``well_test`` (each well within 0.07 uV of its output in test mode) and ``idd_test`` (the
       test-mode supply current within 15.0 uA of the normal-mode one, ff_cold with a 1.1 V
       source) at every corner with a 1.0 and a 1.1 V source. The ties are schematic until the
       mux is drawn, so the substrate placement is a layout rule for that drawing.
   * - 37
     - A pin-speed check taken from the step lets equally slow pin paths pass.
     - serious
     - Each pin path's resistance is read at DC with 20 uA forced into the pin in test mode, with
       a limit of 350 Ohm from the spread at 1.8 V. The spread's pin paths reach that limit, so
       the guard bands hold for any path that passes.
     - ``pin_path`` at every corner (``pin_path.sp``), and the pin-path defects of
       ``runs/screen_faults.md`` on one side and on both.
   * - 38
     - The trim's referral to a 1 pF pin is coarser than a trim step at heavy pin loads.
     - moderate
     - ``make spread`` runs the tester's referral over dies drawn at 27 C and the corner dies there,
       at every load of 1 to 20 pF, against each die's best code (``runs/spread.md``). The largest
       distance at 1, 10 and 20 pF, two steps (one at 1 pF), is the referral error that
       ``runs/trim_table.toml`` carries, and the ``trim`` bench judges every code within it of
       the chosen ones.
     - ``trim_pm_test``, ``trim_screen`` and ``trim_settle`` at every code within the referral
       error, at every corner: the margin 55.4 to 62.7 deg and the mapped error 1.70 deg at worst
       (``make record``). ``trim_settle`` is missed at tt, ss_hot and ss_cold, where the crossover
       rather than the damping limits the settling, and stands out of reach with four attempts.
   * - 39
     - Entering test mode with 20 pF pins held at 0 V pulls the outputs down (a run of the
       landed driver gave a dip to 0.58 V and a return within 11.4 ns).
     - minor
     - No design change. The ``entry`` bench keeps the return shown, and the datasheet states a
       wait of 250 ns before the first step. The bench found the common mode overshooting vocm
       by 56 to 74 mV after the dip, so the return takes 34.5 to 54.4 ns, not 11.4 ns
       (``doc/failures.rst``).
     - ``test_entry`` (both outputs within 50 mV of vocm within 80 ns with 20 pF pins at every
       corner) and ``test_entry_wait`` (outputs and pins within 1 mV within 250 ns at 1.8 V and
       -40, 27 and 125 C).
   * - 40
     - Drawing the mux drops two thirds of the well junction capacitance, because the extraction
       reads a p-well over deep n-well as overlap capacitance.
     - moderate
     - For later work (the part that the extraction leaves out kept as stated linear capacitors
       once the mux is drawn). Until then the mux is simulated from its schematic with the
       linear well estimates of ``circuits/test_mux.spice``.
     - Not yet covered.
   * - 41
     - A floor on the overshoot can sit under the reading's own noise.
     - minor
     - A reading under the floor fails only where no good die of the spread at the tester's
       condition reads under it. ``decide`` in ``firmloop/reading.py`` is the screen post's rule
       and the datasheet's.
     - ``runs/spread.md`` gives the good dies under the floor by band (4 for 1 to 2 pF, none
       above). Tests of the post: a record with no overshoot and one just above the floor, each
       with its decision (``test_screen_under_the_floor_decides_by_the_band_and_prints_no_margin``
       and ``test_screen_just_above_the_floor_maps_the_overshoot`` in ``tests/test_post.py``).

The test-mode margin is 54.3 to 62.5 deg at the locked corners with 1 pF pins at code 0, so the
150 mV screening step overshoots by 5.4% to 12.7% at the pins, and the margin read from it lies
within 1.61 deg of the loop-gain margin at every locked corner (``pm_screen``, a stretch row,
``make record``).
