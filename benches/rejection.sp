common-mode and supply rejection of the driver at gain of two
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 dc {vcm_src} ac 0.5
vsig_n sign 0 dc {vcm_src} ac 0.5 180

* REJECTION
* Three AC runs at the operating point: 1 V differential between the sources, 1 V common mode on
* both, and 1 V on vdd. The post step prints, at each frequency, cmrr and psrr as the differential
* gain over the gain from the common-mode input or the supply to the differential output, and
* cmrr_cm and psrr_cm as the rejection from either to the output common mode.
* The halves are alike, so only mismatch turns a common-mode input or the supply into a
* differential output. Run with mismatch samples (--samples 8) for cmrr and psrr. Without them
* the extracted core keeps only its capacitive imbalance, so the nominal cmrr and psrr rise
* without bound towards DC and describe no real part. A symmetric schematic converts nothing at
* all, and the post step then names the figure it cannot resolve instead of printing it.
* The 20 uA reference is an ideal current source here, so the supply reaches the driver through
* its own devices only.
.control
set wr_singlescale
set wr_vecnames
save outp outn vocm
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(vocm)
wrdata op.dat outp outn vocm

* differential input
ac dec 10 100 100meg
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
wrdata rejection_diff.dat vod voc

* common-mode input
alter @vsig_p[acmag] = 1
alter @vsig_n[acmag] = 1
alter @vsig_n[acphase] = 0
ac dec 10 100 100meg
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
wrdata rejection_cm.dat vod voc

* supply
alter @vsig_p[acmag] = 0
alter @vsig_n[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 100 100meg
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
wrdata rejection_supply.dat vod voc
.endc
.end
