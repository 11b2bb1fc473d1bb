.subckt output_stage vdd vss in out nbias trim0 trim1 trim2

* common source, 250 uA at Vsg near 1.16 V at ss_cold, which keeps in (o1) near 0.46 V; L = 0.35 for gain
xdrive out in vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.35 nf=25 ad=37.7 as=37.7 pd=268 ps=268

* SINK AND TRIM UNITS
* The sink current places p2 and so the damping of the loop, while the input pair and Cc set the
* crossover. At 500 uA the test-mode margin was 73 to 79 deg and the screening step did not
* overshoot enough to read. The trim code moves the current from 0.68 to 1.24 times 250 uA in
* steps of 0.08, about 1.2 to 2.5 deg of test-mode margin each. Every part is made of the 10 um
* fingers at L = 1 of the reference diode, so the ratios hold by finger count, and at code zero the
* fixed part and the top unit are the 25 fingers (12.5 reference units) of the untrimmed sink.
* Fingers of 5 um, which steps of 0.1 would need, carried 4.8 to 7.4% less current at the same gate.
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 nf=17 ad=26.1 as=26.1 pd=185.2 ps=185.2   $ 0.68, the least, at code 4
xunit0 out gate0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ 0.08
xunit1 out gate1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ 0.16
xunit2 out gate2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ 0.32, on at code zero

* UNIT GATE SWITCHES
* Each unit's gate is switched between nbias and vss, so that no switch sits in the output's
* current path at the low end of the swing. The top unit takes the inverted top bit, so an
* unprogrammed trim register (all zero) leaves today's 250 uA. The pins are static levels.
xinvert0_n bar0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert0_p bar0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert1_n bar1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert1_p bar1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert2_n bar2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert2_p bar2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The NMOS of each gate passes nbias (0.6 to 0.8 V); the PMOS is nearly off there and stays for
* the kit's transmission gate. An on unit's drain couples the output onto its gate, so the gate
* must sit hard on nbias: with 1 um switches the step settled in 35.7 ns at ss_cold against
* 28.8 ns with 4 um (29.2 ns as four fingers of 1 um, as drawn), and wider gave nothing more.
xpass0_n gate0 trim0 nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.87 as=0.58 pd=7.74 ps=5.16
xpass0_p gate0 bar0 nbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xpull0 gate0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass1_n gate1 trim1 nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.87 as=0.58 pd=7.74 ps=5.16
xpass1_p gate1 bar1 nbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xpull1 gate1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass2_n gate2 bar2 nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.87 as=0.58 pd=7.74 ps=5.16
xpass2_p gate2 trim2 nbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xpull2 gate2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MILLER COMPENSATION
* Cc is 1.5 pF rather than 1 pF because the output noise of the amplifier goes as kT/Cc.
* Rz (about 700 Ohm) is 1/gm2 plus the value that puts the zero within a factor of two above
* p2, which a hand estimate puts near 145 MHz at tt.
* The MIM's top plate is listed first and sits on the Rz side, so the bottom plate's parasitic
* lands on the low-impedance output.
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrz zero in vss sky130_fd_pr__res_high_po w=2.85 l=4.9
.ends output_stage
