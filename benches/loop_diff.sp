loop gain of the differential loop at gain of two
.include $ROOT/benches/driver_cut.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 dp dn driver_cut
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

.include $ROOT/benches/tian_differential.spice
.end
