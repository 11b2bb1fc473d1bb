.subckt input_stage vdd vss sp sn o1p o1n nbias cmfb

* input pair, W L = 50 um2 for flicker noise; gm near 0.8 mS at 50 uA holds the ugb above 60 MHz at ss_hot
xpair_p o1p sp tail vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5
xpair_n o1n sn tail vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5

* tail, five reference units for 100 uA; wide so Vdsat fits the 0.15 V left at ss_cold
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=103 ps=123

* loads, 2.5 times the CMFB diode; L = 0.5 keeps the cmfb node pole high
xload_p o1p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
xload_n o1n cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
.ends input_stage
