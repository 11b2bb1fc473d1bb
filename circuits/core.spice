.subckt core vdd vss sp sn outp outn senp senn vocm nbias trim0 trim1 trim2

xinput vdd vss sp sn o1p o1n nbias cmfb input_stage
xout_p vdd vss o1p outp nbias trim0 trim1 trim2 output_stage
xout_n vdd vss o1n outn nbias trim0 trim1 trim2 output_stage
xcmfb vdd vss senp senn vocm nbias cmfb o1p o1n cmfb
.ends core
