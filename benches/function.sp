distortion and output common mode of the driver with a 1 MHz sine
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
* differential output peak to peak at the nominal gain of two, so each source swings vout_pp/8
* (0.2 V per side for the converter's 1.6 V full scale)
.param vout_pp=1
.options reltol=1e-5 method=gear

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn driver
vsig_p sigp 0 sin({vcm_src} {vout_pp/8} 1meg)
vsig_n sign 0 sin({vcm_src} {-vout_pp/8} 1meg)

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
