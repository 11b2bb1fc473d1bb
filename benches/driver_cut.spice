* DRIVER WITH THE LOOP CUT
* Bench-only copy of circuits/driver.spice. The core drain pins come out as dp and dn, so a probe
* between each drain pin and its load node opens the differential and common-mode loops together
* while Cc stays inside the amplifier. tests/test_bench_tops.py holds the two files equal otherwise.
.subckt driver_cut vdd vss ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 dp dn

xbias vss ibias nbias bias
xcore vdd vss sp sn dp dn outp outn vocm nbias trim0 trim1 trim2 core
xfeedback vss inp inn sp sn outp outn tfp tfn feedback
xmux vdd vss test outp outn tfp tfn tstp tstn test_mux

* WIRE LOAD ESTIMATES
* Estimated routing capacitance between the schematic blocks.
cwire_sp sp vss 15f
cwire_sn sn vss 15f
cwire_tfp tfp vss 5f
cwire_tfn tfn vss 5f
.ends driver_cut
