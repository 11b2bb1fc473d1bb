supply current and output state with the reference current at zero
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=1

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* REFERENCE CUT
* The driver has no power-down pin, so it is powered down by taking ibias to zero. The first run
* ramps the supply with ibias at zero. In the second the supply and 20 uA are up and a second
* source cancels the reference at 2 us.
.param ibias_dc=0 cut=0
icut ibias vdd pwl(0 0 2u 0 2.01u {cut*20u})

.control
save outp outn vocm vdd#branch ibias
let run = 1
foreach name ramp cut
  if run = 2
    alterparam cut=1
    alterparam ramp=0
    alterparam ibias_dc=20u
    reset
  end
  tran 2n 20u 0 10n
  let idd = -i(vdd) * 1e6
  meas tran idd_ua_$name avg idd from=18u to=20u
  meas tran outp_v_$name avg v(outp) from=18u to=20u
  meas tran outn_v_$name avg v(outn) from=18u to=20u
  meas tran ibias_v_$name avg v(ibias) from=18u to=20u
  let run = run + 1
end
.endc
.end
