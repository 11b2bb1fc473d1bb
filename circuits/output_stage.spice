.subckt output_stage vdd vss in out nbias

* common source, 500 uA at Vsg near 1.21 V at ss_cold, which keeps in (o1) near 0.41 V; L = 0.35 for gain
xdrive out in vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.35 nf=25 ad=37.7 as=37.7 pd=268 ps=268

* sink, 25 reference units for 500 uA
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514 ps=535

* MILLER COMPENSATION
* Cc is 1.5 pF rather than 1 pF because the output noise of the amplifier goes as kT/Cc.
* Rz (about 700 Ohm) is 1/gm2 plus the value that puts the zero near p2.
xcc out zero sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrz zero in vss sky130_fd_pr__res_high_po w=2.85 l=4.9
.ends output_stage
