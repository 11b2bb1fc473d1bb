settling of a 0.5 V differential output step at gain of two
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
.param step_in=0.0625
.options reltol=1e-5 method=gear

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver

* output from -0.25 V to +0.25 V at 200 ns and back at 450 ns, 1 ns edges
vsig_p sigp 0 pwl(0 {vcm_src+step_in} 200n {vcm_src+step_in} 201n {vcm_src-step_in} 450n {vcm_src-step_in} 451n {vcm_src+step_in})
vsig_n sign 0 pwl(0 {vcm_src-step_in} 200n {vcm_src-step_in} 201n {vcm_src+step_in} 450n {vcm_src+step_in} 451n {vcm_src-step_in})

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn vocm vdd#branch
tran 0.02n 700n 0 0.1n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let idd = -i(vdd)
wrdata step.dat vout vin idd

* IDLE OUTPUT LEVELS
* The last 50 ns before each edge; two levels give the run's own gain and so its output offset.
let cm_error = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1000
meas tran cm_error_mv avg cm_error from=150n to=200n
meas tran vout_low_v avg vout from=150n to=200n
meas tran vout_high_v avg vout from=400n to=450n
meas tran vin_low_v avg vin from=150n to=200n
meas tran vin_high_v avg vin from=400n to=450n
let offset_mv = (vout_low_v - vin_low_v * (vout_high_v - vout_low_v) / (vin_high_v - vin_low_v)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
