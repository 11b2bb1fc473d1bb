.subckt cmfb vdd vss senp senn vocm nbias cmfb o1p o1n

* SENSE DIVIDERS
* Each output reaches its sense gate through four resistor units to vocm, three on the output
* side, so a full-scale peak of 0.4 V moves the gate by 0.1 V. At rest the gate sits at vocm
* whatever the ratio, so the divider adds no offset and draws no current. One MIM unit across the
* three resistor units and two across the fourth keep the ratio flat past the loop crossover, the
* sense gate's own capacitance making up the third.
xdiv_p1 senp divp1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_p2 divp1 divp2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_p3 divp2 gsp vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_p4 gsp vocm vss sky130_fd_pr__res_high_po w=0.35 l=50
xcdiv_p1 gsp senp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdiv_p2 gsp vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdiv_p3 gsp vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xdiv_n1 senn divn1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_n2 divn1 divn2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_n3 divn2 gsn vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_n4 gsn vocm vss sky130_fd_pr__res_high_po w=0.35 l=50
xcdiv_n1 gsn senn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdiv_n2 gsn vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdiv_n3 gsn vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* REFERENCE DIVIDERS
* the same dividers from vocm, so each reference gate sees its sense gate's impedance
xdiv_rp1 vocm divrp1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_rp2 divrp1 divrp2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_rp3 divrp2 grp vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_rp4 grp vocm vss sky130_fd_pr__res_high_po w=0.35 l=50
xcdiv_rp1 grp vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdiv_rp2 grp vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdiv_rp3 grp vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xdiv_rn1 vocm divrn1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_rn2 divrn1 divrn2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_rn3 divrn2 grn vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv_rn4 grn vocm vss sky130_fd_pr__res_high_po w=0.35 l=50
xcdiv_rn1 grn vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdiv_rn2 grn vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcdiv_rn3 grn vocm sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* SENSE PAIRS
* Undegenerated and near weak inversion (40/0.5 at 9 uA) for the most gm per microamp, because
* every current error of the loop reaches the outputs multiplied by the attenuation. At the
* full-scale peaks each pair steers about 90% of its tail, and the two pairs' currents still add
* to a constant. Each tail is 18 uA, the diode's 20 uA less its sink.
xsense_p sense_drain gsp srcp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xref_p ref_drain grp srcp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xtail_p srcp nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xsense_n sense_drain gsn srcn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xref_n ref_drain grn srcn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xtail_n srcn nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

* DIODES
* The diode for the load gates carries 20 uA, a third of each load. A sink through one resistor
* unit lifts its drain about 90 mV above its gate, which the sense drains need at the full-scale
* peaks at ss_cold, and the MIM units keep it a diode at the loop crossover. The sink is 2.2 um
* rather than 2 because the diode runs a little above the tails' share, and 2.2 centres the idle
* common mode on vocm over the corners (settle bench). The reference drains sit on a copy, so
* sense and reference devices see the same drain voltage.
xdiode sense_drain cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xshift sense_drain cmfb vss sky130_fd_pr__res_high_po w=0.35 l=50
xcshift1 sense_drain cmfb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcshift2 sense_drain cmfb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xsink cmfb nbias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xdiode_ref ref_drain ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xshift_ref ref_drain ref_gate vss sky130_fd_pr__res_high_po w=0.35 l=50
xcshift_ref1 ref_drain ref_gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcshift_ref2 ref_drain ref_gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xsink_ref ref_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* START-UP
* Two long PMOS in series with their gates at vss pull kick up by well under a microamp, so kick
* stays high only while both outputs sit below about 0.55 V.
xkick_up1 kick_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_up2 kick vss kick_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_p kick senp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xkick_n kick senn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6

* pull-downs on o1, tens of microamps, enough against leakage of the starved first stage
xpull_p o1p kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpull_n o1n kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cmfb
