* bias_core margins: VDS - VDSAT of every mirror, cascode and feed device at codes 0 and 7
.include $ROOT/benches/digital/pd_control.sp

* The point is the end of a power-up from zero, for the reason given in core_dc.sp. Devices are
* read by their schematic names, so the bench runs on the schematic only.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vlowsr lowsr 0 0
vhighsr highsr 0 0
vrequest request 0 0
vlow low 0 0
vhigh high 0 pwl(0 0 10u {vdd})
xcontrol request pd vdd pd_control
xlow vdd 0 lowsr pd low low low low low low low lowng lowpg lowvcn lowvcp lowvsw bias_core
xhigh vdd 0 highsr pd high high high high high high high highng highpg highvcn highvcp highvsw bias_core

.control
save i(vlowsr) i(vhighsr)
foreach copy xlow xhigh
  foreach device xmp1_1 xmp2_1 xmbp
    save @m.{$copy}.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$copy}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  end
  foreach device xmnc1_1 xmnc2_1 xmn1 xmn2_1 xmvn
    save @m.{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
end
tran 0.1u 42u uic

* MARGINS
* Magnitudes, so that PMOS and NMOS read alike. A failed measure voids the run.
foreach device xmp1_1 xmp2_1 xmbp
  meas tran vds find @m.xlow.{$device}.msky130_fd_pr__pfet_01v8[vds] at=40u
  meas tran vdsat find @m.xlow.{$device}.msky130_fd_pr__pfet_01v8[vdsat] at=40u
  let margin_mv = (abs(vds) - abs(vdsat))*1e3
  echo code0_$device = $&margin_mv
  meas tran vds find @m.xhigh.{$device}.msky130_fd_pr__pfet_01v8[vds] at=40u
  meas tran vdsat find @m.xhigh.{$device}.msky130_fd_pr__pfet_01v8[vdsat] at=40u
  let margin_mv = (abs(vds) - abs(vdsat))*1e3
  echo code7_$device = $&margin_mv
end
foreach device xmnc1_1 xmnc2_1 xmn1 xmn2_1 xmvn
  meas tran vds find @m.xlow.{$device}.msky130_fd_pr__nfet_01v8[vds] at=40u
  meas tran vdsat find @m.xlow.{$device}.msky130_fd_pr__nfet_01v8[vdsat] at=40u
  let margin_mv = (abs(vds) - abs(vdsat))*1e3
  echo code0_$device = $&margin_mv
  meas tran vds find @m.xhigh.{$device}.msky130_fd_pr__nfet_01v8[vds] at=40u
  meas tran vdsat find @m.xhigh.{$device}.msky130_fd_pr__nfet_01v8[vdsat] at=40u
  let margin_mv = (abs(vds) - abs(vdsat))*1e3
  echo code7_$device = $&margin_mv
end
meas tran low find i(vlowsr) at=40u
meas tran high find i(vhighsr) at=40u
let code0_ua = low*1e6
let code7_ua = high*1e6
echo code0_core_ua = $&code0_ua
echo code7_core_ua = $&code7_ua
.endc
.end
