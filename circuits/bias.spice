.subckt bias vss ibias nbias

* reference diode at 1 uA per square, so every mirror keeps Vdsat near 0.1 V at ss_cold
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* gate-line filter, one 5 kOhm unit against the mirror gates, keeps pin noise off nbias
xfilter ibias nbias vss sky130_fd_pr__res_high_po w=2.85 l=42.64
.ends bias
