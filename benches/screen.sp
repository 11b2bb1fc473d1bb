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

* TIAN PROBE, ANTISYMMETRIC
* Zero in the transient, where the loop is closed.
vtian_p outp dp dc 0 ac 1
vtian_n outn dn dc 0 ac 1 180
itian_p 0 outp dc 0 ac 0
itian_n 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save tstp tstn
tran 0.02n 400n 0 0.1n
let vtst = v(tstp) - v(tstn)
wrdata screen.dat vtst

save all
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(vocm)
wrdata op.dat outp outn vocm

* voltage injection
ac dec 40 10 10g
let vx = (v(outp) - v(outn)) / 2
let ix = (i(vtian_p) - i(vtian_n)) / 2
let vfb = (v(xdut.sn) - v(xdut.sp)) / 2
wrdata tian_v.dat vx ix vfb

* current injection
alter @vtian_p[acmag] = 0
alter @vtian_n[acmag] = 0
alter @itian_p[acmag] = 1
alter @itian_n[acmag] = 1
alter @itian_n[acphase] = 180
ac dec 40 10 10g
let vx = (v(outp) - v(outn)) / 2
let ix = (i(vtian_p) - i(vtian_n)) / 2
wrdata tian_i.dat vx ix
.endc
.end
