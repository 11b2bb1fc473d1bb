slew rate of the driver at gain of two, 1.6 V differential output step
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
.param step_in=0.2
.options reltol=1e-5 method=gear

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver

* The run starts at zero input for the operating-point check and takes the output to -0.8 V at
* 50 ns. It rises to +0.8 V at 200 ns and falls back at 450 ns, with 1 ns input edges.
vsig_p sigp 0 pwl(0 {vcm_src} 50n {vcm_src} 51n {vcm_src+step_in} 200n {vcm_src+step_in} 201n {vcm_src-step_in} 450n {vcm_src-step_in} 451n {vcm_src+step_in})
vsig_n sign 0 pwl(0 {vcm_src} 50n {vcm_src} 51n {vcm_src-step_in} 200n {vcm_src-step_in} 201n {vcm_src+step_in} 450n {vcm_src+step_in} 451n {vcm_src-step_in})

* The post step takes each slew rate between 20% and 80% of the settled step. At the slow corners
* the ends of the step lie beyond the 0.1% swing but short of clipping, which leaves the 20% to 80%
* rate as it is.
.control
set wr_singlescale
set wr_vecnames
save outp outn vocm
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(vocm)
wrdata op.dat outp outn vocm

tran 0.02n 660n 0 0.1n
let vout = v(outp) - v(outn)
wrdata slew.dat vout
.endc
.end
