Design review
=============

The plan was reviewed before design work started, and a second reading of the plan and the
specification added three cases. Each row below gives the failing case, its severity, the fix,
and the test or run that covers it now. Runs are ``signoff run signoff/driver.toml`` at the four
locked corners on the schematic with estimated wire loads, unless a row says otherwise.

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
       parallel, sized at ss_cold (gain switch 0.92 kOhm, pin path 503 Ohm, ``switch`` bench,
       ``make blocks``).
     - ``loop_test`` prints no margin unless its own feedback factor is within 10% of 1/2
       (0.502 to 0.513). ``loop_diff`` holds its own at 1/3 the same way. ``switch`` bench.
   * - 3
     - Headroom assumed a 0.65 V PMOS threshold.
     - serious
     - Sized on the measured thresholds. At ss_cold o1 sits at 0.46 V and the pair keeps
       0.25 V against a Vdsat of 0.08 V. At ss_hot o1 sits at 0.76 V.
     - ``dc_gain``, 64.6 dB at the worst corner (ss_hot), and the ``headroom`` bench
       (``make blocks``), whose smallest margin above Vdsat is 80 mV in a CMFB sense device at
       ss_cold. The crossing runs are not made yet (pending).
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
     - Feedback b0 / (1 + s Req Csum) from the corner's block run.
     - Not covered. The model is not built and stands in ``signoff/pending``.
   * - 7
     - Input-pair flicker noise was left out of the budget.
     - serious
     - Pair W L of 50 um2. Cc was raised from 1 to 1.5 pF because the amplifier's own output
       noise goes as kT/Cc (see ``doc/failures.rst``).
     - ``noise``, 307 to 383 uV with the worst at ss_hot.
   * - 8
     - The gain against the source reads 1.98 with 50 Ohm per side, and narrow resistors fail
       the mismatch band.
     - moderate
     - Gain taken from v(inp, inn) at the pins. Ri, Rf and Rt are identical 5 kOhm units at
       w = 2.85 um.
     - ``gain`` (1.996 to 1.997) and ``gain_mismatch`` (8 seeded samples, 1.993 to 2.001).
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
     - ``make tight`` at tt, recorded in ``runs/tolerance.csv``. Ten times tighter, settling
       moved by 0.008 ns, the screening error by 0.02 deg and the distortion by 0.005 dB.
   * - 12
     - Known-answer tolerance too tight for the quoted digits.
     - minor
     - Each answer within one unit of its last quoted digit.
     - ``tests/test_loopgain.py``, ``tests/test_screen.py``.
   * - 13
     - The p2 budget left out the test pins.
     - minor
     - The loop benches load the test pins with 1 pF and 1 MOhm in both modes.
     - ``loop_test`` (60.8 deg at ff_cold).
   * - 14
     - DC gain had no budget.
     - moderate
     - Pair and load at L of 1 and 0.5 um, output PMOS at L = 0.35 um.
     - ``dc_gain``, 64.6 to 68.0 dB.
   * - 15
     - Settling and the three margins are specified on the extracted core, but a configuration
       of kind models judges the schematic, so a drawn core could leave the pending list while
       its extracted margin is short.
     - serious
     - The core stays in ``signoff/pending`` until the whole-driver settle and loop benches meet
       the same limits around the extracted core in its own analog configuration.
     - Not covered yet. The core is not drawn.
   * - 16
     - A model fitted with the normal-mode load reads the test-mode margin 5 deg high, beyond the
       4 deg row, and would set the screening limit wrong.
     - serious
     - A second parameter set fitted in test mode with the pins loaded, which sets the screening
       map, and ``model_pm`` printing the larger error of the two modes.
     - Not covered yet. The rule stands with the model in ``signoff/pending``.
   * - 17
     - The common-mode margin is checked only in normal mode, while the test pins load the outputs
       most in test mode.
     - serious
     - ``loop_cm`` runs both modes with the pins loaded and prints the smaller margin and the
       larger count of conditional crossings.
     - ``pm_cm`` and ``stable_cm`` on the worst of both modes, and the project's own row
       ``pm_cm_test`` (79.9 to 85.8 deg, the worst at ff_cold).

The test-mode margin is 61 to 68 deg, so the 20 mV screening step overshoots by 1.7% to 6.9%,
and the margin read from it lies within 2.0 deg of the loop-gain margin at every corner
(``pm_screen``, a stretch row).
