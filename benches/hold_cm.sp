loop gain of the common-mode loop in normal and test mode in the converter's hold phase
.include $ROOT/benches/driver_cut.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sampler.spice
.param mode=0 ramp=0

* The converter's switches are open, so the outputs carry their junctions and the test pins but no
* 2 pF. The fixture's load is set to zero, which ngspice accepts.
.param cload=0
.param csample=2p

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn dp dn driver_cut
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* HOLD PHASE
* Track clock low and reset clock high, each through 100 Ohm, so each sampling capacitor sits
* behind its open switch, reset to vocm.
vtrack track_drive 0 0
rtrack track_drive track 100
vreset reset_drive 0 {vdd}
rreset reset_drive reset 100
vreference reference_drive 0 {vocm_dc}
rreference reference_drive reference 50
xsample_p vdd 0 track outp sample_p sampler
xsample_n vdd 0 track outn sample_n sampler
xreset_p vdd 0 reset reference sample_p sampler
xreset_n vdd 0 reset reference sample_n sampler
csample_p sample_p 0 {csample}
csample_n sample_n 0 {csample}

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
