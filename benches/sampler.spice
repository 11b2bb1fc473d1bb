* CONVERTER SWITCH
* Bench-only model of one side of the converter's input switch: a bootstrapped NMOS whose boost
* capacitor is charged to vdd while the switch is off and placed across gate and source while it
* is on. The gate and boost devices see up to vdd plus the input across some terminals, as in any
* bootstrapped switch; the benches do not judge that stress, since the switch is not the IP's.
.subckt sampler vdd vss clock in out

* CLOCK
xinvert_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST CAPACITOR
* 0.2 pF against about 35 fF on the gate leaves 1.40 V across the switch gate at 1.62 V (ss_cold)
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbottom bottom clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE DRIVE
* The PMOS wells sit on the top plate, which rises to vdd plus the input while the switch is on.
xpass gate hold top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_up hold gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_down hold clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput bottom gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pulled to vss through a cascode on vdd, which keeps vdd plus the input off the pull-down
xcascode gate vdd gate_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdischarge gate_low clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH
* 10 um gives a time constant with 2 pF of at most 0.37 ns: on ideal sources the switch alone
* recovers to 0.1% in 2.6 ns or less at the four corners (sample bench), against 80 ns allowed.
* The shared middle drain faces the driver, which sees the smaller junction.
xswitch in gate out vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends sampler
