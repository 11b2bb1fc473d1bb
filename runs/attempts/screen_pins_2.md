# screen_pins, attempt 2: pin switch tripled to 336 um

The test-pin NMOS switch at 336 um (L = 0.35 um), with the same command and conditions as
attempt 1.

- Mapped error with 10 pF pins at ss_cold: 3.48 deg, against 3 deg.
- Test-mode margin: a further 1.5 deg lower at every corner (53.3 deg at ff_cold with 1 pF pins).

Not kept: the row stays missed and the margin of every corner pays for it. The figures are those
of the note "Test-mode reading with 10 pF tester pins at ss_cold" in `doc/failures.rst`, copied
from it and not run again for this record.
