* BENCH FIXTURE
* Everything around the driver that every bench shares. A deck defines the signal sources on
* sigp and sign and the parameters mode (0 normal, 1 test) and ramp (1 for a 1 us supply ramp).
* cpin is the tester's capacitance on each test pin, 1 to 10 pF in production.
.param cpin=1p

* supply and bias
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1u {vdd})
ibias vdd ibias dc 20u pwl(0 {20u*(1-ramp)} 1u 20u)

* source impedance, 50 Ohm per side
rsrc_p sigp inp 50
rsrc_n sign inn 50

* output common mode through 1 kOhm
vocm_src vocm_drive 0 0.9
rocm vocm_drive vocm 1k

* mode pin through 100 Ohm, 1 ns edges
vmode mode_drive 0 dc {mode*vdd} pwl(0 {mode*vdd*(1-ramp)} 1u {mode*vdd})
rmode mode_drive test 100

* converter sampling capacitor
cload_p outp 0 2p
cload_n outn 0 2p

* test pins, tester capacitance and active probe
ctst_p tstp 0 {cpin}
rtst_p tstp 0 1meg
ctst_n tstn 0 {cpin}
rtst_n tstn 0 1meg
