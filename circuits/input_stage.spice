.subckt input_stage vdd vss sp sn o1p o1n nbias cmfb

* input pair, W L = 50 um2 for flicker noise; eight fingers, so four finger pairs a device fill
* the two-row common centroid (ABBA over BAAB)
xpair_p o1p sp tail vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=8 ad=7.25 as=9.06 pd=52.3 ps=65.4
xpair_n o1n sn tail vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=8 ad=7.25 as=9.06 pd=52.3 ps=65.4

* tail, six reference units for 120 uA; the extra 20 uA over the first cut buys the gm1 that
* holds the ugb above 60 MHz at ss_hot once layout loads the core; wide so Vdsat fits the
* 0.15 V left at ss_cold
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* loads, 3 times the CMFB diode at its current density; L = 0.5 keeps the cmfb node pole high
xload_p o1p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.7 ps=18.3
xload_n o1n cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.7 ps=18.3
.ends input_stage
