operating-point headroom of the driver at rest and at the full-scale peaks
.include $ROOT/circuits/driver.spice
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param mode=0 ramp=0

* Peak input per side, held at DC. At the gain of two, 0.2 V gives the converter's full scale of
* 1.6 V p-p differential, 0.5 to 1.3 V on each output.
.param peak_in=0.2
.csparam peak_in={peak_in}

xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 driver
vsig_p sigp 0 {vcm_src}
vsig_n sign 0 {vcm_src}

* Each margin is |Vds| - Vdsat in mV. rest has both inputs at the source common mode, pos drives
* outp high and neg drives it low.
.control
op
let input_low = v(sigp) - peak_in
let input_high = v(sigp) + peak_in
set input_low = $&input_low
set input_high = $&input_high
set states = ( rest pos neg )
foreach index 1 2 3
  set state = $states[$index]
  if $index = 2
    alter vsig_p dc = $input_low
    alter vsig_n dc = $input_high
  end
  if $index = 3
    alter vsig_p dc = $input_high
    alter vsig_n dc = $input_low
  end
  op

  * OUTPUTS
  let out_v = v(outp) - v(outn)
  echo "out_{$state}_v = $&out_v"
  let cm_error = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1000
  echo "cm_error_{$state}_mv = $&cm_error"
  let o1_v = v(xdut.xcore.o1p)
  echo "o1_{$state}_v = $&o1_v"

  * AMPLIFIER DEVICES
  let margin = (abs(@m.xdut.xcore.xinput.xpair_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xpair_p.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "pair_p_{$state}_mv = $&margin"
  let margin = (abs(@m.xdut.xcore.xinput.xpair_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xpair_n.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "pair_n_{$state}_mv = $&margin"
  let margin = (abs(@m.xdut.xcore.xinput.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "tail_{$state}_mv = $&margin"
  let margin = (abs(@m.xdut.xcore.xinput.xload_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xload_p.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "load_p_{$state}_mv = $&margin"
  let margin = (abs(@m.xdut.xcore.xinput.xload_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xload_n.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "load_n_{$state}_mv = $&margin"
  let margin = (abs(@m.xdut.xcore.xout_p.xdrive.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xout_p.xdrive.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "drive_p_{$state}_mv = $&margin"
  let margin = (abs(@m.xdut.xcore.xout_n.xdrive.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xout_n.xdrive.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "drive_n_{$state}_mv = $&margin"
  let margin = (abs(@m.xdut.xcore.xout_p.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xout_p.xsink.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "sink_p_{$state}_mv = $&margin"
  let margin = (abs(@m.xdut.xcore.xout_n.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xout_n.xsink.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "sink_n_{$state}_mv = $&margin"

  * CMFB DEVICES
  foreach device sense_p sense_n ref_p ref_n tail_p tail_n sink sink_ref
    let margin = (abs(@m.xdut.xcore.xcmfb.x{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
    echo "cmfb_{$device}_{$state}_mv = $&margin"
  end
  foreach device diode diode_ref
    let margin = (abs(@m.xdut.xcore.xcmfb.x{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.x{$device}.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
    echo "cmfb_{$device}_{$state}_mv = $&margin"
  end

  * DIVIDER GATES
  foreach gate gsp gsn grp grn
    let level = v(xdut.xcore.xcmfb.{$gate})
    echo "{$gate}_{$state}_v = $&level"
  end

  * CMFB CURRENT
  * Every path of the block to vss, and the dividers, which carry current between the outputs
  * and vocm.
  let current = @m.xdut.xcore.xcmfb.xtail_p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xcmfb.xtail_n.msky130_fd_pr__nfet_01v8[id]
  let current = current + @m.xdut.xcore.xcmfb.xkick_p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xcmfb.xkick_n.msky130_fd_pr__nfet_01v8[id]
  let current = current + @m.xdut.xcore.xcmfb.xpull_p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xcmfb.xpull_n.msky130_fd_pr__nfet_01v8[id]
  let current = current + @m.xdut.xcore.xcmfb.xsink.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xcmfb.xsink_ref.msky130_fd_pr__nfet_01v8[id]
  foreach divider div_p1 div_n1 div_rp1 div_rn1
    let current = current + abs(@r.xdut.xcore.xcmfb.x{$divider}.rbody[i])
  end
  let current_ua = current * 1e6
  echo "cmfb_current_{$state}_ua = $&current_ua"
end
.endc
.end
