Slarix pump steering amplifier operating point

.param control=1.3
vsup vdd 0 {vdd}
ireference vdd bias_ref 20u
xbias_diode bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
xbias_mirror ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vcontrol vctrl 0 {control}
xdut vdd 0 up upb dn dnb vctrl ibias en pump
.control
set num_threads=1
foreach level 0.85 1.3
  alterparam control = $level
  reset
  op
  let vds_cascode = @m.xdut.xsteer.xcasp2.msky130_fd_pr__pfet_01v8[vds]
  let vdsat_cascode = @m.xdut.xsteer.xcasp2.msky130_fd_pr__pfet_01v8[vdsat]
  let vds_source = @m.xdut.xsteer.xtop2.msky130_fd_pr__pfet_01v8[vds]
  let vdsat_source = @m.xdut.xsteer.xtop2.msky130_fd_pr__pfet_01v8[vdsat]
  let steer_error_mv = (v(xdut.steer) - v(vctrl)) * 1000
  echo "at $level V: cascode vds $&vds_cascode vdsat $&vdsat_cascode, folding source vds $&vds_source vdsat $&vdsat_source, steering node error $&steer_error_mv mV"
end
.endc
.end
