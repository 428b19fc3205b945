* bias_generator operating point at the corner's supply, code 4: bias nets, bank gates, the node
* under each output's cascode and each output current
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

* Sinks draw current out of their sources, sources push it in; both print as positive.
* The point is the end of a power-up from zero, for the reason given in core_dc.sp. Each output
* sits in the middle of its compliance window, on a source of its own that reads its current.
* Read with Gear integration: with the trapezoidal rule the output currents of the extracted
* block, read in the leads of their sources, rang by up to 0.7% at slow_cold (review finding B10).
.option method=gear
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vrequest request 0 0
vlow low 0 0
vhigh high 0 {vdd}
xcontrol request pd vdd pd_control
xdecoder low low high trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 vdd trim_decoder
vsink1 sink1 0 {(sink_min + vdd)/2}
vsink2 sink2 0 {(sink_min + vdd)/2}
vsink3 sink3 0 {(sink_min + vdd)/2}
vsink4 sink4 0 {(sink_min + vdd)/2}
vsource1 source1 0 {(vdd - source_headroom)/2}
vsource2 source2 0 {(vdd - source_headroom)/2}
vsource3 source3 0 {(vdd - source_headroom)/2}
vsource4 source4 0 {(vdd - source_headroom)/2}
xdut vdd 0 pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 sink1 sink2 sink3 sink4 source1 source2 source3 source4 bias_generator

.control
tran 0.1u 42u uic
foreach node vcn vcp pg vsw gn gp fp rn rp sn1 sn2 sn3 sn4 sp1 sp2 sp3 sp4
  meas tran point find v(xdut.$node) at=40u
  let point_mv = point*1e3
  echo op_{$node}_mv = $&point_mv
end
* An inner net of the core, written out so that sign-off finds it in the extracted netlist
meas tran point find v(xdut.xcore.rs) at=40u
let point_mv = point*1e3
echo op_rs_mv = $&point_mv
foreach copy 1 2 3 4
  meas tran sink find i(vsink$copy) at=40u
  meas tran source find i(vsource$copy) at=40u
  let sink_ua = -sink*1e6
  let source_ua = source*1e6
  echo op_isnk{$copy}_ua = $&sink_ua
  echo op_isrc{$copy}_ua = $&source_ua
end
.endc
.end
