# screen_pins, attempt 3: pin switch doubled and Riso halved

The test-pin NMOS switch at 224 um and the isolation resistor at half its length (l = 1.15 um),
with the same command and conditions as attempt 1.

- Mapped error with 10 pF pins at ss_cold: 3.36 deg, against 3 deg, the best of the attempts.
- Test-mode margin with 10 pF pins: 44.6 deg at ff_cold, under the 45 deg of `pm_test_pins`,
  because the pins then load the outputs directly.

Not kept: it breaks `pm_test_pins` and still misses this row. The figures are those of the note
"Test-mode reading with 10 pF tester pins at ss_cold" in `doc/failures.rst`, copied from it and
not run again for this record.
