* BENCH FIXTURE
* Everything around the driver that every bench shares. A deck defines the signal sources on
* sigp and sign and the parameters mode (0 normal, 1 test) and ramp (1 for a 1 us supply ramp).
* cpin is the tester's capacitance on each test pin, 1 to 20 pF in production. code is the output
* trim code on trim2 to trim0, held like the mode pin by the chip's trim register. The source
* resistance, the vocm level, the bias current and the load are parameters for the datasheet's
* sweeps and the converter benches; their defaults are the operating conditions.
.param cpin=1p rsrc=50 vocm_dc=0.9 ibias_dc=20u cload=2p code=0

* supply and bias
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1u {vdd})
ibias vdd ibias dc {ibias_dc} pwl(0 {ibias_dc*(1-ramp)} 1u {ibias_dc})

* source impedance, 50 Ohm per side
rsrc_p sigp inp {rsrc}
rsrc_n sign inn {rsrc}

* output common mode through 1 kOhm
vocm_src vocm_drive 0 {vocm_dc}
rocm vocm_drive vocm 1k

* mode pin through 100 Ohm, 1 ns edges
vmode mode_drive 0 dc {mode*vdd} pwl(0 {mode*vdd*(1-ramp)} 1u {mode*vdd})
rmode mode_drive test 100

* trim code, static
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
vtrim0 trim0 0 dc {bit0*vdd} pwl(0 {bit0*vdd*(1-ramp)} 1u {bit0*vdd})
vtrim1 trim1 0 dc {bit1*vdd} pwl(0 {bit1*vdd*(1-ramp)} 1u {bit1*vdd})
vtrim2 trim2 0 dc {bit2*vdd} pwl(0 {bit2*vdd*(1-ramp)} 1u {bit2*vdd})

* converter sampling capacitor
cload_p outp 0 {cload}
cload_n outn 0 {cload}

* test pins, tester capacitance and active probe
ctst_p tstp 0 {cpin}
rtst_p tstp 0 1meg
ctst_n tstn 0 {cpin}
rtst_n tstn 0 1meg

* DC START
* The operating point starts its search with both outputs and both test pins at 0.9 V. Without
* this the solver failed on the extracted core (the open-loop deck at ff_cold, the screen deck
* with some mismatch samples) and fell back on a transient operating point, which takes every
* source at its time-zero value and can leave slow nodes unsettled.
.nodeset v(outp)=0.9 v(outn)=0.9 v(tstp)=0.9 v(tstn)=0.9
