recovery of the converter's sampling capacitors after its switches close on the held driver
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sampler.spice
.param mode=0 ramp=0
.options reltol=1e-5 method=gear

* The converter's sampling capacitors are the only load on the outputs here, so the fixture's own
* load is set to zero, which ngspice accepts.
.param cload=0
.param csample=2p

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver

* HELD LEVELS
* Full, half and quarter of the converter's 1.6 V p-p scale, 0.8, 0.4 and 0.2 V differential,
* positive (outp above outn), each held from its input edge until the next.
.param full=0.8 half=0.4 quarter=0.2
vsig_p sigp 0 pwl(0 {vcm_src-full/4} 340n {vcm_src-full/4} 341n {vcm_src-half/4}
+ 680n {vcm_src-half/4} 681n {vcm_src-quarter/4})
vsig_n sign 0 pwl(0 {vcm_src+full/4} 340n {vcm_src+full/4} 341n {vcm_src+half/4}
+ 680n {vcm_src+half/4} 681n {vcm_src+quarter/4})

* CLOCKS
* Every 340 ns the reset opens at 190 ns and the track phase runs from 200 to 330 ns, 0.2 ns edges
* through 100 Ohm to the switches.
vtrack track_drive 0 pulse(0 {vdd} 200n 0.2n 0.2n 130n 340n)
rtrack track_drive track 100
vreset reset_drive 0 pulse({vdd} 0 190n 0.2n 0.2n 145n 340n)
rreset reset_drive reset 100

.include $ROOT/benches/converter_input.spice

* SWITCH ALONE
* The same switches and capacitors on ideal sources at the held levels, which give the recovery
* that the switch allows on its own.
videal_p ideal_p 0 pwl(0 {vocm_dc+full/2} 340n {vocm_dc+full/2} 341n {vocm_dc+half/2}
+ 680n {vocm_dc+half/2} 681n {vocm_dc+quarter/2})
videal_n ideal_n 0 pwl(0 {vocm_dc-full/2} 340n {vocm_dc-full/2} 341n {vocm_dc-half/2}
+ 680n {vocm_dc-half/2} 681n {vocm_dc-quarter/2})
xideal_sample_p vdd 0 track ideal_p ideal_sample_p sampler
xideal_sample_n vdd 0 track ideal_n ideal_sample_n sampler
xideal_reset_p vdd 0 reset reference ideal_sample_p sampler
xideal_reset_n vdd 0 reset reference ideal_sample_n sampler
cideal_p ideal_sample_p 0 {csample}
cideal_n ideal_sample_n 0 {csample}

* RECOVERY
* Measured on the differential voltage across the sampling capacitors, which is what the converter
* samples, from the instant the track clock at the switches crosses half its swing, against the
* driver's differential output over the 20 ns before that instant.
.control
set wr_singlescale
set wr_vecnames
save outp outn vocm sample_p sample_n ideal_p ideal_n ideal_sample_p ideal_sample_n track
tran 0.02n 1020n 0 0.1n
let held = v(outp) - v(outn)
let sampled = v(sample_p) - v(sample_n)
let clock = v(track)
let ideal_held = v(ideal_p) - v(ideal_n)
let ideal_sampled = v(ideal_sample_p) - v(ideal_sample_n)
wrdata sample.dat held sampled clock ideal_held ideal_sampled

* output common mode against vocm over the 20 ns before each track phase
let cm_error = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1000
meas tran cm_error_mv_800mv avg cm_error from=180n to=200n
meas tran cm_error_mv_400mv avg cm_error from=520n to=540n
meas tran cm_error_mv_200mv avg cm_error from=860n to=880n
.endc
.end
