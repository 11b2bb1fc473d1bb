operating-point headroom of the driver at rest and at the full-scale peaks
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn driver
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* Each margin is |Vds| - Vdsat in mV, at rest for one device of each matched pair.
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
let ref_margin_mv = (abs(@m.xdut.xcore.xcmfb.xref_p.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xcore.xcmfb.xref_p.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "ref_margin_mv = $&ref_margin_mv"
let cmfb_tail_margin_mv = (abs(@m.xdut.xcore.xcmfb.xtail_p1.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xcore.xcmfb.xtail_p1.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "cmfb_tail_margin_mv = $&cmfb_tail_margin_mv"
let o1_v = v(xdut.xcore.o1p)
echo "o1_v = $&o1_v"
let cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1000
echo "cm_error_mv = $&cm_error_mv"

* FULL-SCALE PEAKS
* The distortion run's peak input, 0.125 V per side, held at DC: pos drives outp high (about +0.5 V
* differential) and neg drives it low.
let input_low = v(sigp) - 0.125
let input_high = v(sigp) + 0.125
set input_low = $&input_low
set input_high = $&input_high
set peaks = ( pos neg )
foreach index 1 2
  set peak = $peaks[$index]
  if $index = 1
    alter vsig_p dc = $input_low
    alter vsig_n dc = $input_high
  else
    alter vsig_p dc = $input_high
    alter vsig_n dc = $input_low
  end
  op
  let out_v = v(outp) - v(outn)
  echo "out_{$peak}_v = $&out_v"
  let cm_error = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1000
  echo "cm_error_{$peak}_mv = $&cm_error"
  let pair_p = (abs(@m.xdut.xcore.xinput.xpair_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xpair_p.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "pair_p_{$peak}_mv = $&pair_p"
  let pair_n = (abs(@m.xdut.xcore.xinput.xpair_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xpair_n.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "pair_n_{$peak}_mv = $&pair_n"
  let tail = (abs(@m.xdut.xcore.xinput.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "tail_{$peak}_mv = $&tail"
  let load_p = (abs(@m.xdut.xcore.xinput.xload_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xload_p.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "load_p_{$peak}_mv = $&load_p"
  let load_n = (abs(@m.xdut.xcore.xinput.xload_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xload_n.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "load_n_{$peak}_mv = $&load_n"
  let drive_p = (abs(@m.xdut.xcore.xout_p.xdrive.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xout_p.xdrive.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "drive_p_{$peak}_mv = $&drive_p"
  let drive_n = (abs(@m.xdut.xcore.xout_n.xdrive.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xout_n.xdrive.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "drive_n_{$peak}_mv = $&drive_n"
  let sink_p = (abs(@m.xdut.xcore.xout_p.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xout_p.xsink.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "sink_p_{$peak}_mv = $&sink_p"
  let sink_n = (abs(@m.xdut.xcore.xout_n.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xout_n.xsink.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "sink_n_{$peak}_mv = $&sink_n"
  let sense_p = (abs(@m.xdut.xcore.xcmfb.xsense_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xsense_p.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "sense_p_{$peak}_mv = $&sense_p"
  let sense_n = (abs(@m.xdut.xcore.xcmfb.xsense_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xsense_n.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "sense_n_{$peak}_mv = $&sense_n"
  let ref_p = (abs(@m.xdut.xcore.xcmfb.xref_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xref_p.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "ref_p_{$peak}_mv = $&ref_p"
  let ref_n = (abs(@m.xdut.xcore.xcmfb.xref_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xref_n.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "ref_n_{$peak}_mv = $&ref_n"
  let cmfb_tail_p1 = (abs(@m.xdut.xcore.xcmfb.xtail_p1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xtail_p1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "cmfb_tail_p1_{$peak}_mv = $&cmfb_tail_p1"
  let cmfb_tail_p2 = (abs(@m.xdut.xcore.xcmfb.xtail_p2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xtail_p2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "cmfb_tail_p2_{$peak}_mv = $&cmfb_tail_p2"
  let cmfb_tail_n1 = (abs(@m.xdut.xcore.xcmfb.xtail_n1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xtail_n1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "cmfb_tail_n1_{$peak}_mv = $&cmfb_tail_n1"
  let cmfb_tail_n2 = (abs(@m.xdut.xcore.xcmfb.xtail_n2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xtail_n2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "cmfb_tail_n2_{$peak}_mv = $&cmfb_tail_n2"
end
.endc
.end
