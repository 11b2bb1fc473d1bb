distortion of the driver at 1 MHz and 1 V peak-to-peak differential output
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
.param amplitude=0.125
.options reltol=1e-5 method=gear

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn driver
vsig_p sigp 0 sin({vcm_src} {amplitude} 1meg)
vsig_n sign 0 sin({vcm_src} {-amplitude} 1meg)

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.02n 4u 0 0.1n
let vout = v(outp) - v(outn)
wrdata function.dat vout
.endc
.end
