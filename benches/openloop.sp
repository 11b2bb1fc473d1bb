open-loop gain of the driver, broken at the amplifier inputs
.include $ROOT/benches/driver_open.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 gp gn sp sn driver_open
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

.include $ROOT/benches/gate_break.spice
.include $ROOT/benches/gate_break_gain.spice
.end
