test-mode entry from normal mode with the test pins held at 0 V by the probe
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0
.options reltol=1e-5 method=gear
.csparam supply={vdd}

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 dc {vcm_src}
vsig_n sign 0 dc {vcm_src}

* A tester's two pins never load exactly alike, so cskew adds capacitance to tstp alone, which
* turns part of the common-mode disturbance into a differential one at the pins.
.param cskew=0
cskew_p tstp 0 {cskew}

* The run starts from the normal-mode operating point, where the probe's 1 MOhm holds each pin
* near 0 V, and the mode pin rises at 100 ns with a 1 ns edge. With 20 pF pins every output and
* pin settled to 1 mV within 177 ns of the edge (signoff sim of this bench at the four corners, at
* their own supplies and at 1.8 V from -40 to 125 C), so the run stops 1 us after the edge and the
* post's 200 ns final window lies well clear of the return.
.control
set wr_singlescale
set wr_vecnames
save outp outn vocm tstp tstn test
let high = supply
alter @vmode[pwl] = [ 0 0 100n 0 101n $&high ]
tran 0.02n 1100n 0 0.1n
let mode = v(test)
wrdata entry.dat outp outn vocm tstp tstn mode
.endc
.end
