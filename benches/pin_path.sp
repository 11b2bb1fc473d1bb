test-pin path resistance at DC in test mode, read by a current forced into each pin
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=1 ramp=0
.param force=20u

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* The tester's current into each pin. The loop holds the output within a few ohms, so the pin's
* move over the current is the switch and Riso in series, whatever the pin load.
iforce_p 0 tstp dc 0
iforce_n 0 tstn dc 0

.control
save tstp tstn outp outn
let current = 20u

* P PIN
dc iforce_p 0 $&current $&current
let rpin_p_ohm = (v(tstp)[1] - v(tstp)[0]) / current
let zout_p_ohm = (v(outp)[1] - v(outp)[0]) / current
echo "rpin_p_ohm = $&rpin_p_ohm"
echo "zout_p_ohm = $&zout_p_ohm"

* N PIN
dc iforce_n 0 $&current $&current
let rpin_n_ohm = (v(tstn)[1] - v(tstn)[0]) / current
let zout_n_ohm = (v(outn)[1] - v(outn)[0]) / current
echo "rpin_n_ohm = $&rpin_n_ohm"
echo "zout_n_ohm = $&zout_n_ohm"

* WORSE PIN
let rpin_ohm = rpin_n_ohm
if dc1.rpin_p_ohm > rpin_n_ohm
  let rpin_ohm = dc1.rpin_p_ohm
end
echo "rpin_ohm = $&rpin_ohm"
.endc
.end
