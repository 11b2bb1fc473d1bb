start-up detector of the CMFB block against the sensed output level
xbias 0 ibias nbias bias
xcmfb vdd 0 sense sense vocm nbias cmfb o1p o1n cmfb
vdd vdd 0 {vdd}
ibias vdd ibias 20u
vsense sense 0 0
vocm vocm 0 0.9

* first-stage outputs and load gates held where they sit in operation
vo1p o1p 0 0.5
vo1n o1n 0 0.5
vcmfb cmfb 0 0.5

.control
dc vsense 0 1.2 0.005
let pull_ua = -i(vo1p) * 1e6
meas dc threshold_v find v(sense) when v(xcmfb.kick)=0.8 fall=1
meas dc pull_low_ua find pull_ua at=0
meas dc pull_off_ua find pull_ua at=0.65
echo "threshold_v = $&threshold_v"
echo "pull_low_ua = $&pull_low_ua"
echo "pull_off_ua = $&pull_off_ua"
.endc
.end
