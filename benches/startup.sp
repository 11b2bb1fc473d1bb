start-up from a supply ramp and from outputs held at vss, in both modes
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=1 held=0
.model clamp_switch sw vt=0.5 vh=0.1 ron=1 roff=1t

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* bench clamp, holds both outputs at vss until 2 us
vclamp clamp 0 pwl(0 {held} 2u {held} 2.001u 0)
sclamp_p outp 0 clamp 0 clamp_switch
sclamp_n outn 0 clamp 0 clamp_switch

.control
set wr_singlescale
set wr_vecnames
save outp outn vocm

* supply ramp, normal mode
tran 1n 12u 0 5n
let vocm = v(vocm)
wrdata startup_normal.dat outp outn vocm

* supply ramp, test mode
alterparam mode=1
reset
tran 1n 12u 0 5n
let vocm = v(vocm)
wrdata startup_test.dat outp outn vocm

* outputs held at vss with the supply up, released at 2 us, test mode
alterparam ramp=0
alterparam held=1
reset
tran 1n 14u 0 5n
let vocm = v(vocm)
wrdata startup_held_test.dat outp outn vocm

* the same in normal mode
alterparam mode=0
reset
tran 1n 14u 0 5n
let vocm = v(vocm)
wrdata startup_held.dat outp outn vocm
.endc
.end
