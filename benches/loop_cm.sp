loop gain of the common-mode loop in normal and test mode
.include $ROOT/benches/driver_cut.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn dp dn driver_cut
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* TIAN PROBE, SYMMETRIC
vtian_p outp dp dc 0 ac 1
vtian_n outn dn dc 0 ac 1
itian_p 0 outp dc 0 ac 0
itian_n 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set modes = ( normal test )
foreach index 1 2
  set mode = $modes[$index]
  if $index = 2
    alterparam mode=1
    reset
  end
  op
  let outp = v(outp)
  let outn = v(outn)
  let vocm = v(vocm)
  wrdata op_{$mode}.dat outp outn vocm

  * voltage injection
  alter @vtian_p[acmag] = 1
  alter @vtian_n[acmag] = 1
  alter @itian_p[acmag] = 0
  alter @itian_n[acmag] = 0
  ac dec 40 10 10g
  let vx = (v(outp) + v(outn)) / 2
  let ix = (i(vtian_p) + i(vtian_n)) / 2
  wrdata tian_v_{$mode}.dat vx ix

  * current injection
  alter @vtian_p[acmag] = 0
  alter @vtian_n[acmag] = 0
  alter @itian_p[acmag] = 1
  alter @itian_n[acmag] = 1
  ac dec 40 10 10g
  let vx = (v(outp) + v(outn)) / 2
  let ix = (i(vtian_p) + i(vtian_n)) / 2
  wrdata tian_i_{$mode}.dat vx ix
end
.endc
.end
