# screen_pins, attempt 1: pin switch doubled to 224 um

The test-pin NMOS switch went from 112 to 224 um (nf = 28, L = 0.35 um). Run with
`signoff sim signoff/driver.toml screen --at cpin=10p --at vstep=0.1` at the four corners with 1
and 10 pF pins, on the schematic core of that time.

- Pin path at ss_cold: 364 Ohm (`switch` bench), from 503 Ohm.
- Mapped error with 10 pF pins at ss_cold: 3.99 deg, against 3 deg.
- Test-mode margin with 1 pF pins: about 1.6 deg lower at every corner (54.8 deg at ff_cold).
- Test-mode margin with 10 pF pins: 47.8 deg at ff_cold.

Kept. With the 150 mV step that `make screen-step` chose the error read 4.67 deg, and 4.04 deg
after the CMFB was rebuilt for the converter's full scale (`make record`, `runs/driver_table.md`).
The figures are those of the note "Test-mode reading with 10 pF tester pins at ss_cold" in
`doc/failures.rst`, copied from it and not run again for this record.
