switch and feedback network bench
xfb vss inp inn sp sn p n tfp tfn feedback
xmux vdd vss test p n tfp tfn tstp tstn test_mux

* second mux with every terminal forced, to measure the switches alone
xswitch vdd vss test out_p out_n end_p end_n pin_p pin_n test_mux

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vtest test 0 0

* FEEDBACK NETWORK SOURCES
* inputs at the source common mode, outputs at mid-rail, test pins grounded
vinp inp 0 {vcm_src}
vinn inn 0 {vcm_src}
vp p 0 0.9
vn n 0 0.9
vtstp tstp 0 0
vtstn tstn 0 0

* SWITCH SOURCES
* Rt ends start at the normal-mode summing-node level, one third of the way from input to output
vout_p out_p 0 0.9
vout_n out_n out_p 0
vend_p end_p 0 {(2*vcm_src + 0.9)/3}
vend_n end_n 0 {(2*vcm_src + 0.9)/3}
vpin_p pin_p 0 0
vpin_n pin_n 0 0

.control
set num_threads=1

* NORMAL MODE
op
let unit_kohm = (v(inp) - v(sn)) / (-i(vinp)) / 1k
let roff_gain_mohm = (v(end_p) - v(out_p)) / abs(i(vend_p)) / 1meg
echo "unit_kohm = $&unit_kohm"
echo "roff_gain_mohm = $&roff_gain_mohm"

* An ideal amplifier holds sn at sp, so the closed-loop gain is the input-to-sn transfer over
* the output-to-sn transfer.
tf v(sn) vp
let beta_p = transfer_function
tf v(sp) vn
let beta_n = transfer_function
tf v(sn) vinp
let alpha_p = transfer_function
tf v(sp) vinn
let alpha_n = transfer_function
let beta_normal = (tf1.beta_p + tf2.beta_n) / 2
let gain_normal = (tf3.alpha_p + alpha_n) / (tf1.beta_p + tf2.beta_n)
echo "beta_normal = $&beta_normal"
echo "gain_normal = $&gain_normal"

* off across the converter's full scale, test pins grounded
dc vout_p 0.5 1.3 0.01
let ileak_gain_na = vecmax(abs(i(vend_p))) / 1n
let ileak_pin_na = vecmax(abs(i(vpin_p))) / 1n
echo "ileak_gain_na = $&ileak_gain_na"
echo "ileak_pin_na = $&ileak_pin_na"

* TEST MODE
* 1 mV across each switch at 0.9 V
alter vtest dc = $&op1.v(vdd)
alter vend_p dc = 0.901
alter vend_n dc = 0.901
alter vpin_p dc = 0.899
alter vpin_n dc = 0.899
op
let ron_gain_p = 1m / abs(i(vend_p))
let ron_gain_n = 1m / abs(i(vend_n))
let ron_pin_p = 1m / abs(i(vpin_p))
let ron_pin_n = 1m / abs(i(vpin_n))
let ron_gain_kohm = ron_gain_p / 1k
if ron_gain_n > ron_gain_p
  let ron_gain_kohm = ron_gain_n / 1k
end
let ron_pin_ohm = ron_pin_p
if ron_pin_n > ron_pin_p
  let ron_pin_ohm = ron_pin_n
end
echo "ron_gain_kohm = $&ron_gain_kohm"
echo "ron_pin_ohm = $&ron_pin_ohm"

tf v(sn) vp
let beta_p = transfer_function
tf v(sp) vn
let beta_n = transfer_function
tf v(sn) vinp
let alpha_p = transfer_function
tf v(sp) vinn
let alpha_n = transfer_function
let beta_test = (tf5.beta_p + tf6.beta_n) / 2
let gain_test = (tf7.alpha_p + alpha_n) / (tf5.beta_p + tf6.beta_n)
echo "beta_test = $&beta_test"
echo "gain_test = $&gain_test"
.endc
.end
