.subckt core vdd vss sp sn outp outn senp senn vocm nbias

xinput vdd vss sp sn o1p o1n nbias cmfb input_stage
xout_p vdd vss o1p outp nbias output_stage
xout_n vdd vss o1n outn nbias output_stage
xcmfb vdd vss senp senn vocm nbias cmfb o1p o1n cmfb

* WIRE LOAD ESTIMATES
* Estimated routing capacitance for the schematic only; removed once the drawn core is extracted.
cwire_o1p o1p vss 10f
cwire_o1n o1n vss 10f
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_cmfb cmfb vss 5f
cwire_sp sp vss 10f
cwire_sn sn vss 10f
.ends core
