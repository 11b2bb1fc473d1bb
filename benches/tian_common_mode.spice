* TIAN PROBE, SYMMETRIC
* Included by the common-mode loop decks, which name the cut nodes outp, dp, outn and dn. The probe
* runs normal mode, then test mode, and writes each mode's operating point and both injections.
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
