* OPEN-LOOP GAIN AT THE GATE BREAK
* Included after gate_break.spice by the open-loop decks.
.control
op
let offset_p = abs(v(outp) - v(vocm))
let offset_n = abs(v(outn) - v(vocm))
if (offset_p < 0.05) & (offset_n < 0.05)
  ac dec 40 1 10g
  let gain = db((v(outp) - v(outn)) / (v(gp) - v(gn)))
  let gain_db = gain[0]
  let frequency_mhz = frequency / 1e6
  setscale frequency_mhz
  meas ac ugb_mhz when gain=0 fall=last
  echo "gain_db = $&gain_db"
else
  echo "operating point off: outputs not within 50 mV of vocm"
end
.endc
