.subckt driver vdd vss ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2

xbias vss ibias nbias bias
xcore vdd vss sp sn outp outn outp outn vocm nbias trim0 trim1 trim2 core
xfeedback vss inp inn sp sn outp outn tfp tfn feedback
xmux vdd vss test outp outn tfp tfn tstp tstn test_mux

* WIRE LOAD ESTIMATES
* Estimated routing capacitance between the schematic blocks.
cwire_sp sp vss 15f
cwire_sn sn vss 15f
cwire_tfp tfp vss 5f
cwire_tfn tfn vss 5f
.ends driver
