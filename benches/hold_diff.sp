loop gain of the differential loop at gain of two in the converter's hold phase
.include $ROOT/benches/driver_cut.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sampler.spice
.param mode=0 ramp=0

* The converter's switches are open, so the outputs carry their junctions and the test pins but no
* 2 pF. The fixture's load is set to zero, which ngspice accepts.
.param cload=0
.param csample=2p

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 dp dn driver_cut
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* HOLD PHASE
* Track clock low and reset clock high, each through 100 Ohm, so each sampling capacitor sits
* behind its open switch, reset to vocm.
vtrack track_drive 0 0
rtrack track_drive track 100
vreset reset_drive 0 {vdd}
rreset reset_drive reset 100
.include $ROOT/benches/converter_input.spice

.include $ROOT/benches/tian_differential.spice
.end
