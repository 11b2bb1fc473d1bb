screening step in test mode read at the test pins, against its own loop gain
.include $ROOT/benches/driver_cut.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=1 ramp=0
* 150 mV is the largest step of the sweep in runs/screen_step.md whose mapped margin stays within
* the guard band at every corner and both pin loads. A die at the 1 to 2 pF limit (17.0%) overshoots
* by about 26 mV at the pins, and the outputs' steepest slope (33 V/us at ff_cold) stays well under
* the slew rate, so the step is read in the linear range.
.param vstep=0.15
.options reltol=1e-5 method=gear

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 dp dn driver_cut

* differential step of vstep at the test pins, gain of one, so vstep/4 on each source
* The sources start at the balanced point and take the first level at 5 ns, because an
* operating point that fails to converge falls back on a transient one at the time-zero values,
* which left the loop run's operating point 75 mV off balance with some mismatch samples.
vsig_p sigp 0 dc {vcm_src} pwl(0 {vcm_src} 5n {vcm_src} 6n {vcm_src+vstep/4} 100n {vcm_src+vstep/4} 101n {vcm_src-vstep/4})
vsig_n sign 0 dc {vcm_src} pwl(0 {vcm_src} 5n {vcm_src} 6n {vcm_src-vstep/4} 100n {vcm_src-vstep/4} 101n {vcm_src+vstep/4})

* The pin load goes into the record as a level in pF, so that the post picks the screening band
* from what was simulated.
vload load_pf 0 dc {cpin*1e12}

.control
set wr_singlescale
set wr_vecnames
save tstp tstn inp inn outp outn load_pf
tran 0.02n 400n 0 0.1n
let vtst = v(tstp) - v(tstn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let cpin_pf = v(load_pf)
wrdata screen.dat vtst vin vout cpin_pf
.endc

.include $ROOT/benches/tian_differential.spice
.end
