.subckt test_mux vdd vss test p n tfp tfn tstp tstn

* GATE DRIVE
* minimum inverter, the only load on the test pin
xinvert_n test_b test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_p test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* holds the 762 um of switch and well-tie gates firmly at vss in normal mode
xbuffer_n test_buffered test_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_p test_buffered test_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GAIN SWITCHES
* Each NMOS sits in its own p-well over deep n-well, and the well is switched with the mode below.
* At ss, -40 C and 1.62 V the switch is in weak inversion, and the DC current through Rt (which
* vcm_src = 1.1 V doubles) makes it follow its Vgs, so at 51 um the feedback factor read 0.535.
* 153 um holds it at 0.519. L=0.15 keeps the gate-to-body load on the output lowest, and fingers
* of 8.5 um stay clear of the narrow-width threshold rise below 7 um.
xgain_p_nmos tfp test_buffered p well_p sky130_fd_pr__nfet_01v8 w=153 l=0.15 nf=18 ad=22.185 as=24.65 pd=158.22 ps=175.8
xgain_n_nmos tfn test_buffered n well_n sky130_fd_pr__nfet_01v8 w=153 l=0.15 nf=18 ad=22.185 as=24.65 pd=158.22 ps=175.8

* 10 um keeps the switch under 9 kOhm up to 1.15 V at ss_cold, where the NMOS is off
xgain_p_pmos tfp test_b p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xgain_n_pmos tfn test_b n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* GAIN-SWITCH WELLS
* In normal mode the switch drain sits at the summing node (0.97 to 1.03 V) while the output
* reaches 1.3 V at full scale, so a well on the output would forward-bias the drain junction at the
* positive peaks and pass microamps into Rt when hot. The well is therefore held at vss in normal
* mode and follows the output in test mode, where the switch needs its body on its source.
* The output tie sits in the well with its body on it. At L=0.35 it conducts best per width at
* ss_cold, and 4 um is 8.9 kOhm there (single-device operating point), so with the well's 0.1 pF
* it follows the output to about 180 MHz, past the test-mode crossover.
xwell_p_output p test_buffered well_p well_p sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwell_n_output n test_buffered well_n well_n sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The vss tie is placed in the substrate outside the well, with its drain strapped to the well tap.
* Inside the well its vss diffusion would be forward-biased by the test-mode well, clamp the well
* near 0.6 V and form a vertical NPN with the deep n-well, while out here the test-mode well only
* reverse-biases its drain. Fully on, 1 um is 0.5 to 1.4 kOhm over the corners.
xwell_p_vss well_p test_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwell_n_vss well_n test_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TEST-PIN SWITCHES
* Tie the body to the pin side so that a grounded test pin in normal mode reverse-biases the
* well instead of pulling the output through the well diode.
* L=0.35 needs a third less width than L=0.15 at the slow corner, and so a third less junction
* load on the output. At ss_cold the NMOS is in weak inversion, and with a 10 pF tester pin the
* pin path's pole falls near the test-mode crossover and eats the overshoot that the screen
* reads. 224 um halves the switch to about 140 Ohm there; 336 um gained 0.5 deg of reading error
* for 1.5 deg less test-mode margin at every corner.
xpin_p_nmos p test_buffered pin_p pin_p sky130_fd_pr__nfet_01v8 w=224 l=0.35 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xpin_n_nmos n test_buffered pin_n pin_n sky130_fd_pr__nfet_01v8 w=224 l=0.35 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7

* keeps the switch under 3.5 kOhm up to 1.15 V at ss_cold, where the NMOS is off
xpin_p_pmos p test_b pin_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpin_n_pmos n test_b pin_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* pin isolation, about 200 Ohm at tt; the widest body takes pad current with the least head share
xisolate_p pin_p tstp vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xisolate_n pin_n tstn vss sky130_fd_pr__res_high_po w=5.73 l=2.3

* DEEP N-WELL JUNCTIONS
* Estimate until the mux is drawn: each switch's isolated p-well over deep n-well tied to vdd,
* sized as the device plus a 2 um tap ring (gain switch 18 x 12.5 um, pin switch 33 x 12 um), from
* the kit's pw2dn junction (0.389 fF/um2 and 0.374 fF/um at zero bias, mj 0.34, mjsw 0.23,
* pb 0.59 V). Linear capacitors stand in for the pw2dn diode, whose charge model injects tens of
* microamps of numerical noise in transient.
* The gain well is taken in test mode, on the output at 0.9 V with 0.72 V of reverse bias at
* 1.62 V, where it loads the output through its tie. In normal mode it sits at vss with 1.62 V or
* more of reverse bias (73 fF at most) on a net that the vss tie holds.
cwell_gain_p well_p vdd 86f
cwell_gain_n well_n vdd 86f
* pin well at 0.9 V with 0.7 V of reverse bias
cwell_pin_p pin_p vdd 150f
cwell_pin_n pin_n vdd 150f
.ends test_mux
