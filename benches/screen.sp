screening step in test mode read at the test pins, against its own loop gain
.include $ROOT/benches/driver_cut.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=1 ramp=0
.param step_in=0.005
.options reltol=1e-5 method=gear

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn dp dn driver_cut

* 20 mV differential step at the test pins, gain of one
vsig_p sigp 0 pwl(0 {vcm_src+step_in} 100n {vcm_src+step_in} 101n {vcm_src-step_in})
vsig_n sign 0 pwl(0 {vcm_src-step_in} 100n {vcm_src-step_in} 101n {vcm_src+step_in})

.control
set wr_singlescale
set wr_vecnames
save tstp tstn
tran 0.02n 400n 0 0.1n
let vtst = v(tstp) - v(tstn)
wrdata screen.dat vtst
.endc

.include $ROOT/benches/tian_differential.spice
.end
