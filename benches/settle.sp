settling of a 0.5 V differential output step at gain of two
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
.param step_in=0.0625
.options reltol=1e-5 method=gear

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn driver

* output from -0.25 V to +0.25 V at 200 ns and back at 450 ns, 1 ns edges
vsig_p sigp 0 pwl(0 {vcm_src+step_in} 200n {vcm_src+step_in} 201n {vcm_src-step_in} 450n {vcm_src-step_in} 451n {vcm_src+step_in})
vsig_n sign 0 pwl(0 {vcm_src-step_in} 200n {vcm_src-step_in} 201n {vcm_src+step_in} 450n {vcm_src+step_in} 451n {vcm_src-step_in})

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn vdd#branch
tran 0.02n 700n 0 0.1n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let idd = -i(vdd)
wrdata step.dat vout vin idd
.endc
.end
