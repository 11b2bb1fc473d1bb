open-loop gain of the core alone with its bias, loaded as in the driver
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/feedback.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

* The test mux is left out, so the Rt ends see only their own resistors, as with the switches off.
xbias 0 ibias nbias bias
xcore vdd 0 gp gn outp outn outp outn vocm nbias trim0 trim1 trim2 core
xfeedback 0 inp inn sp sn outp outn tfp tfn feedback
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

.include $ROOT/benches/gate_break.spice
.include $ROOT/benches/gate_break_gain.spice
.end
