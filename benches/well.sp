gain-switch wells and supply current on entering test mode
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
.options method=gear
.csparam supply={vdd}

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* The mode pin rises at 200 ns with a 1 ns edge. The wells reach their outputs within 10 ns and the
* supply current settles to a fraction of a microamp within 100 ns at every corner, so the test
* window starts 200 ns after the edge.
.control
save outp outn vdd#branch xdut.xmux.well_p xdut.xmux.well_n
let high = supply
alter @vmode[pwl] = [ 0 0 200n 0 201n $&high ]
tran 0.1n 500n

* SUPPLY CURRENT
let idd_ua = -i(vdd) * 1e6
meas tran idd_normal_ua avg idd_ua from=100n to=200n
meas tran idd_test_mode_ua avg idd_ua from=400n to=500n
let idd_test_ua = idd_test_mode_ua - idd_normal_ua
echo "idd_test_ua = $&idd_test_ua"

* WELLS
* normal mode against vss, test mode against the own output
let well_p_mv = v(xdut.xmux.well_p) * 1000
let well_n_mv = v(xdut.xmux.well_n) * 1000
meas tran well_normal_p_mv avg well_p_mv from=100n to=200n
meas tran well_normal_n_mv avg well_n_mv from=100n to=200n
let error_p_mv = (v(xdut.xmux.well_p) - v(outp)) * 1000
let error_n_mv = (v(xdut.xmux.well_n) - v(outn)) * 1000
meas tran well_test_p_mv avg error_p_mv from=400n to=500n
meas tran well_test_n_mv avg error_n_mv from=400n to=500n
let well_test_mv = well_test_p_mv
if abs(well_test_n_mv) > abs(well_test_p_mv)
  let well_test_mv = well_test_n_mv
end
echo "well_test_mv = $&well_test_mv"

* entry, from the mode edge to the last time that a well is 20 mV or more off its output
let offset_p_mv = abs(error_p_mv)
let offset_n_mv = abs(error_n_mv)
meas tran entry_p_s when offset_p_mv=20 fall=last from=200n to=500n
meas tran entry_n_s when offset_n_mv=20 fall=last from=200n to=500n
let well_entry_ns = (entry_p_s - 200n) * 1e9
if entry_n_s > entry_p_s
  let well_entry_ns = (entry_n_s - 200n) * 1e9
end
echo "well_entry_ns = $&well_entry_ns"
.endc
.end
