differential noise at the test pins in test mode over the tester's bandwidth
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=1 ramp=0

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 dc {vcm_src} ac 1
vsig_n sign 0 dc {vcm_src}

* pin load in pF, for the record
vload load_pf 0 dc {cpin*1e12}

.control
set wr_singlescale
set wr_vecnames
op
let load = v(load_pf)
set loadplot = $curplot
let offset_p = abs(v(outp) - v(vocm))
let offset_n = abs(v(outn) - v(vocm))
if (offset_p < 0.05) & (offset_n < 0.05)
  noise v(tstp, tstn) vsig_p dec 40 1k 500meg
  setplot noise1
  wrdata noise_pins_spectrum.dat onoise_spectrum
  setplot noise2
  let cpin_pf = {$loadplot}.load
  wrdata noise_pins.dat onoise_total cpin_pf
  let vn_pins_uv = onoise_total * 1e6
  echo "vn_pins_uv = $&vn_pins_uv"
else
  echo "operating point off: outputs not within 50 mV of vocm"
end
.endc
.end
