.subckt output_stage vdd vss in out nbias

* common source, 250 uA at Vsg near 1.16 V at ss_cold, which keeps in (o1) near 0.46 V; L = 0.35 for gain
xdrive out in vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.35 nf=25 ad=37.7 as=37.7 pd=268 ps=268

* sink, 12.5 reference units for 250 uA
* The current also places p2. At 500 uA the test-mode margin was 73 to 79 deg and the screening
* step did not overshoot enough to read; at 250 uA it is 56 to 65 deg on the extracted core.
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=25 ad=37.7 as=37.7 pd=268 ps=268

* MILLER COMPENSATION
* Cc is 1.5 pF rather than 1 pF because the output noise of the amplifier goes as kT/Cc.
* Rz (about 700 Ohm) is 1/gm2 plus the value that puts the zero within a factor of two above
* p2, which a hand estimate puts near 145 MHz at tt.
* The MIM's top plate is listed first and sits on the Rz side, so the bottom plate's parasitic
* lands on the low-impedance output.
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrz zero in vss sky130_fd_pr__res_high_po w=2.85 l=4.9
.ends output_stage
