* OPEN-LOOP RESPONSE FOR THE MODEL
* Included after gate_break.spice by the model bench. The sweep is the Tian probe's, so the
* response and the feedback ratio share their frequencies.
.control
set wr_singlescale
set wr_vecnames
save outp outn vocm gp gn
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(vocm)
wrdata op.dat outp outn vocm

ac dec 40 10 10g
let gain = (v(outp) - v(outn)) / (v(gp) - v(gn))
wrdata open.dat gain
.endc
