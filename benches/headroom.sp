operating-point headroom of the driver at rest
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn driver
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* Each margin is |Vds| - Vdsat of one device of a matched pair, in mV.
.control
op
let pair_margin_mv = (abs(@m.xdut.xcore.xinput.xpair_p.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xcore.xinput.xpair_p.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "pair_margin_mv = $&pair_margin_mv"
let tail_margin_mv = (abs(@m.xdut.xcore.xinput.xtail.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xcore.xinput.xtail.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "tail_margin_mv = $&tail_margin_mv"
let load_margin_mv = (abs(@m.xdut.xcore.xinput.xload_p.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xcore.xinput.xload_p.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
echo "load_margin_mv = $&load_margin_mv"
let drive_margin_mv = (abs(@m.xdut.xcore.xout_p.xdrive.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xcore.xout_p.xdrive.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
echo "drive_margin_mv = $&drive_margin_mv"
let sink_margin_mv = (abs(@m.xdut.xcore.xout_p.xsink.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xcore.xout_p.xsink.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "sink_margin_mv = $&sink_margin_mv"
let sense_margin_mv = (abs(@m.xdut.xcore.xcmfb.xsense_p.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xcore.xcmfb.xsense_p.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "sense_margin_mv = $&sense_margin_mv"
let cmfb_tail_margin_mv = (abs(@m.xdut.xcore.xcmfb.xtail_p1.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xcore.xcmfb.xtail_p1.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "cmfb_tail_margin_mv = $&cmfb_tail_margin_mv"
let o1_v = v(xdut.xcore.o1p)
echo "o1_v = $&o1_v"
.endc
.end
