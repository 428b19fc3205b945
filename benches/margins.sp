* bias_generator margins: VDS - VDSAT of every device on vcn, vcp and the bank gates at codes 0 and 7
.include $ROOT/benches/digital/pd_control.sp

* Each output sits at its end of the compliance window: sinks at sink_min, sources at
* source_headroom below vdd. The point is the end of a power-up from zero, for the reason given
* in core_dc.sp. Devices are read by their schematic names, so the bench runs on the schematic only.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vrequest request 0 0
vlow low 0 0
vhigh high 0 pwl(0 0 10u {vdd})
xcontrol request pd vdd pd_control
vsink sink 0 {sink_min}
vsource source 0 {vdd - source_headroom}
xlow vdd 0 pd low low low low low low low sink sink sink sink source source source source bias_generator
xhigh vdd 0 pd high high high high high high high sink sink sink sink source source source source bias_generator

.control
foreach copy xlow xhigh
  foreach device xmp1_1 xmp2_1 xmbp
    save @m.{$copy}.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$copy}.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  end
  foreach device xmnc1_1 xmnc2_1 xmn1 xmn2_1 xmvn
    save @m.{$copy}.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$copy}.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach device xmfp_1 xmfpc_1 xmrpc xmrp_1 xmsp1_1 xmspc1_1 xmsp2_1 xmspc2_1 xmsp3_1 xmspc3_1 xmsp4_1 xmspc4_1
    save @m.{$copy}.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$copy}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  end
  foreach device xmrnc_1 xmrn_1 xmfnc_1 xmfn_1 xmsn1_1 xmsnc1_1 xmsn2_1 xmsnc2_1 xmsn3_1 xmsnc3_1 xmsn4_1 xmsnc4_1
    save @m.{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
end
save i(vsink) i(vsource)
tran 0.1u 42u uic

* MARGINS
* Magnitudes, so that PMOS and NMOS read alike. A failed measure voids the run.
* The copies are counted, since the control language compares no strings.
let index = 0
foreach copy xlow xhigh
  if index = 0
    set code = code0
  else
    set code = code7
  end
  let index = index + 1
  foreach device xmp1_1 xmp2_1 xmbp
    meas tran vds find @m.{$copy}.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds] at=40u
    meas tran vdsat find @m.{$copy}.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat] at=40u
    let margin_mv = (abs(vds) - abs(vdsat))*1e3
    echo {$code}_$device = $&margin_mv
  end
  foreach device xmnc1_1 xmnc2_1 xmn1 xmn2_1 xmvn
    meas tran vds find @m.{$copy}.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds] at=40u
    meas tran vdsat find @m.{$copy}.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat] at=40u
    let margin_mv = (abs(vds) - abs(vdsat))*1e3
    echo {$code}_$device = $&margin_mv
  end
  foreach device xmfp_1 xmfpc_1 xmrpc xmrp_1 xmsp1_1 xmspc1_1 xmsp2_1 xmspc2_1 xmsp3_1 xmspc3_1 xmsp4_1 xmspc4_1
    meas tran vds find @m.{$copy}.{$device}.msky130_fd_pr__pfet_01v8[vds] at=40u
    meas tran vdsat find @m.{$copy}.{$device}.msky130_fd_pr__pfet_01v8[vdsat] at=40u
    let margin_mv = (abs(vds) - abs(vdsat))*1e3
    echo {$code}_$device = $&margin_mv
  end
  foreach device xmrnc_1 xmrn_1 xmfnc_1 xmfn_1 xmsn1_1 xmsnc1_1 xmsn2_1 xmsnc2_1 xmsn3_1 xmsnc3_1 xmsn4_1 xmsnc4_1
    meas tran vds find @m.{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vds] at=40u
    meas tran vdsat find @m.{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vdsat] at=40u
    let margin_mv = (abs(vds) - abs(vdsat))*1e3
    echo {$code}_$device = $&margin_mv
  end
end

* OUTPUTS
* The four sinks and the four sources of both copies, in uA, for reading beside the margins.
meas tran sinks find i(vsink) at=40u
meas tran sources find i(vsource) at=40u
let sink_ua = sinks*1e6/8
let source_ua = -sources*1e6/8
echo mean_sink_ua = $&sink_ua
echo mean_source_ua = $&source_ua
.endc
.end
