* TIAN PROBE, ANTISYMMETRIC
* Included by the differential loop decks, which name the cut nodes outp, dp, outn and dn and the
* driver instance xdut. The probe is zero in any transient, where the loop stays closed.
vtian_p outp dp dc 0 ac 1
vtian_n outn dn dc 0 ac 1 180
itian_p 0 outp dc 0 ac 0
itian_n 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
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
let vpin = (v(tstp) - v(tstn)) / 2
wrdata tian_v.dat vx ix vfb vpin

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
