distortion and output common mode of the driver with a 1 MHz sine
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
* differential output peak to peak; each source swings vout_pp/8 at the nominal gain of two,
* raised by the source resistance against the 5 kOhm input units (0.202 V per side for the
* converter's 1.6 V full scale with 50 Ohm)
.param vout_pp=1
.param source_amplitude={vout_pp/8*(1+rsrc/5k)}
.options reltol=1e-5 method=gear

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 sin({vcm_src} {source_amplitude} 1meg)
vsig_n sign 0 sin({vcm_src} {-source_amplitude} 1meg)

.control
set wr_singlescale
set wr_vecnames
save outp outn vocm
tran 0.02n 4u 0 0.1n
let vout = v(outp) - v(outn)
let vcm_error = (v(outp) + v(outn)) / 2 - v(vocm)
wrdata function.dat vout vcm_error
.endc
.end
