# screen_pins, attempt 4: pin switches at L = 0.15 um

The test-pin NMOS switch at L = 0.15 um, 336 and 512 um wide, with the same command and
conditions as attempt 1.

- Mapped error with 10 pF pins at ss_cold: 4.24 deg at 336 um and 3.59 deg at 512 um.
- Test-mode margin with 1 pF pins: about that of the L = 0.35 um switches of the same
  resistance.
- A single-device operating point at ss and -40 C gave L = 0.35 um as the length that conducts
  best per width.

Not kept. No size of kit device meets both this row and `pm_test_pins` at ss_cold, where the
switch is in weak inversion at 1.62 V. A tester screens at 1.8 V, where the same loads read within
2.87 deg (`screen_tester`). The figures are those of the note "Test-mode reading with 10 pF tester
pins at ss_cold" in `doc/failures.rst`, copied from it and not run again for this record.
