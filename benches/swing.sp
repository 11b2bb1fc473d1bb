output swing of the driver at gain of two within 0.1% of its small-signal gain
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
.options reltol=1e-5

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver

* differential source about vcm_src, zero for the operating point and a ramp in the transient
* The transient starts from zero input too, because an operating point that fails to converge
* falls back on a transient one at the time-zero values (seen at ss_cold on the extracted core).
* The first 40 us take the input to the ramp's start and are not written.
vdiff diff 0 dc 0 pwl(0 0 20u 0 40u -0.8 1.04m 0.8)
vsource_cm source_cm 0 {vcm_src}
esig_p sigp source_cm diff 0 0.5
esig_n sign source_cm diff 0 -0.5

* SWING
* g0 is the slope of vout(vin) at zero input, with vin and vout differential at the driver pins.
* The swing is the output span about the idle output over which every point of the static
* transfer keeps |vout(vin) - vout(0) - g0 vin| within 0.1% of |g0 vin|. The post step finds
* that span on each side and prints twice the smaller side as swing_vpp, so that a full-scale
* sine about the idle output stays inside it.
* The transfer is traced by a 1 ms ramp instead of a DC sweep. On the extracted core nearly every
* DC point falls back on gmin stepping, so a 4 mV sweep took about 70 s a run against a few
* seconds for the ramp. The ramp's lag is a constant offset that drops out with vout(0), and at
* the four corners with both source levels its swing_vpp lay within 0.4 mV of the sweep's
* (signoff sim signoff/driver.toml swing with each deck, before the gain wells were switched).
.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn vocm
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(vocm)
wrdata op.dat outp outn vocm

tran 1u 1.04m 40u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata swing.dat vin vout
.endc
.end
