gain from the signal source and input resistance of the driver at DC
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

* The driver's inputs sit behind ammeters, so the input current of each side is read directly.
xdut vdd 0 ibias input_p input_n outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsense_p inp input_p 0
vsense_n inn input_n 0

* differential and common-mode offsets about vcm_src
vdiff diff 0 dc 0
vcm_offset cm_offset 0 dc 0
vsource_cm source_cm cm_offset {vcm_src}
esig_p sigp source_cm diff 0 0.5
esig_n sign source_cm diff 0 -0.5

* GAIN AND INPUT RESISTANCE
* Each source resistance gets a DC sweep of 0.2 V differential about zero. The gain is the
* differential output over the open-circuit source voltage, as a magnitude, and the input
* resistance per side is that of inp under the differential drive. The common-mode sweep gives
* the resistance per side when both inputs move together. ngspice sets a 0 Ohm resistor to
* 1e-12 Ohm and loses accuracy, so the 0 Ohm case uses 1 mOhm.
.control
set values = ( 1m 50 500 )
set tags = ( 0 50 500 )
foreach index 1 2 3
  alterparam rsrc = $values[$index]
  reset
  dc vdiff -0.1 0.1 0.1
  let vod = v(outp) - v(outn)
  let vid = v(sigp) - v(sign)
  let gain = abs((vod[2] - vod[0]) / (vid[2] - vid[0]))
  echo "gain_rs$tags[$index] = $&gain"
  if $index = 2
    let rin_kohm = (v(input_p)[2] - v(input_p)[0]) / (i(vsense_p)[2] - i(vsense_p)[0]) / 1k
    echo "rin_kohm = $&rin_kohm"
  end
end

alterparam rsrc = 50
reset
dc vcm_offset -0.05 0.05 0.05
let rin_cm_kohm = (v(input_p)[2] - v(input_p)[0]) / (i(vsense_p)[2] - i(vsense_p)[0]) / 1k
echo "rin_cm_kohm = $&rin_cm_kohm"
.endc
.end
