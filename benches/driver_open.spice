* DRIVER OPENED AT THE AMPLIFIER INPUTS
* Bench-only copy of circuits/driver.spice. The core gate pins come out as gp and gn, so the bench
* can bias them from the Ri/Rf junctions through an inductor and drive them in AC while the drains
* keep their load. tests/test_bench_tops.py holds the file equal to the driver otherwise.
.subckt driver_open vdd vss ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 gp gn sp sn

xbias vss ibias nbias bias
xcore vdd vss gp gn outp outn outp outn vocm nbias trim0 trim1 trim2 core
xfeedback vss inp inn sp sn outp outn tfp tfn feedback
xmux vdd vss test outp outn tfp tfn tstp tstn test_mux

* WIRE LOAD ESTIMATES
* Estimated routing capacitance between the schematic blocks.
cwire_sp sp vss 15f
cwire_sn sn vss 15f
cwire_tfp tfp vss 5f
cwire_tfn tfn vss 5f
.ends driver_open
