output swing of the driver at gain of two within 0.1% of its small-signal gain
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
.options reltol=1e-5

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn driver

* differential source about vcm_src, swept at DC
vdiff diff 0 dc 0
vsource_cm source_cm 0 {vcm_src}
esig_p sigp source_cm diff 0 0.5
esig_n sign source_cm diff 0 -0.5

* SWING
* g0 is the slope of vout(vin) at zero input, with vin and vout differential at the driver pins.
* The swing is the output span about the idle output over which every point of the static
* transfer keeps |vout(vin) - vout(0) - g0 vin| within 0.1% of |g0 vin|. The post step finds
* that span on each side and prints twice the smaller side as swing_vpp, so that a full-scale
* sine about the idle output stays inside it.
* signoff runs ngspice in HSPICE compatibility, where each DC point costs about 0.1 s, so the
* sweep steps 4 mV and the post step interpolates the error between points.
.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn vocm
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(vocm)
wrdata op.dat outp outn vocm

dc vdiff -0.8 0.8 4m
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata swing.dat vin vout
.endc
.end
