differential output noise of the driver at gain of two
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 dc {vcm_src} ac 1
vsig_n sign 0 dc {vcm_src}

.control
set wr_singlescale
set wr_vecnames
op
let offset_p = abs(v(outp) - v(vocm))
let offset_n = abs(v(outn) - v(vocm))
if (offset_p < 0.05) & (offset_n < 0.05)
  noise v(outp, outn) vsig_p dec 40 1k 1g
  setplot noise1
  wrdata noise.dat onoise_spectrum
  setplot noise2
  let vn_uv = onoise_total * 1e6
  echo "vn_uv = $&vn_uv"
else
  echo "operating point off: outputs not within 50 mV of vocm"
end
.endc
.end
