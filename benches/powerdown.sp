* bias_generator power-down bench: the bank gates and the outputs in a long power-down entered from a running block
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

.csparam vdd_level={vdd}

* The block powers up from zero (uic) at code 4, runs until 50 us, and is held in power-down
* from 50 to 1050 us. The running outputs are read at 45 us and the power-down at 1000 us, with
* the outputs in the middle of their windows.
*   reading    what                                          at
*   running    least output current                          45 us
*   gates      gn above vss, gp and vcp below vdd            1000 us
*   outputs    greatest output current                       1000 us
* Read with Gear integration, as in op.sp (review finding B12).
.option method=gear
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vrequest request 0 pwl(0 0 50u 0 50.01u {vdd} 1050u {vdd} 1050.01u 0)
vlow low 0 0
vhigh high 0 {vdd}
xcontrol request pd vdd pd_control
xdecoder low low high trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 vdd trim_decoder

* Outputs: a 0 V source in each, positive out of a source and into a sink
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
setplot const
let complete = 1
let running = 0
let gate = 0
let leak = 0
let first = 1

* The step is held to 0.2 us, so that the ramp cannot carry res_xhigh_po onto its false state
* (review finding B5); a run whose rs leaves the rails gives no figure. At 0.5 us one extracted
* copy without MPD3 stopped at 15.8 us at typical with its time step too small.
tran 0.1u 1050u 0 0.2u uic
let found = 0
meas tran peak max v(xdut.xcore.rs)
meas tran floor min v(xdut.xcore.rs)
let found = peak*0 + floor*0 + 1
if found eq 0
  let complete = 0
else
  if peak > vdd_level
    let complete = 0
  end
  if floor < -vdd_level
    let complete = 0
  end
end

* RUNNING
* A block that never started would hold its gates at the off rails, so the power-down readings
* count only after a running block.
foreach output vsink1 vsink2 vsink3 vsink4 vsource1 vsource2 vsource3 vsource4
  let found = 0
  meas tran on_$output find i($output) at=45u
  let found = on_$output*0 + 1
  if found eq 0
    let complete = 0
  else
    let value = abs(on_$output)
    if first eq 1
      let running = value
      let first = 0
    end
    if value < running
      let running = value
    end
  end
end

* GATES
* Each gate's distance from its off rail, in mV, taken either side of the rail
let found = 0
meas tran at_gn find v(xdut.gn) at=1000u
meas tran at_gp find v(xdut.gp) at=1000u
meas tran at_vcp find v(xdut.vcp) at=1000u
meas tran at_vdd find v(vdd) at=1000u
let found = at_gn*0 + at_gp*0 + at_vcp*0 + at_vdd*0 + 1
if found eq 0
  let complete = 0
else
  let gn_mv = abs(at_gn)*1e3
  let gp_mv = abs(at_vdd - at_gp)*1e3
  let vcp_mv = abs(at_vdd - at_vcp)*1e3
  let gate = gn_mv
  if gp_mv > gate
    let gate = gp_mv
  end
  if vcp_mv > gate
    let gate = vcp_mv
  end
end

* OUTPUTS
foreach output vsink1 vsink2 vsink3 vsink4 vsource1 vsource2 vsource3 vsource4
  let found = 0
  meas tran off_$output find i($output) at=1000u
  let found = off_$output*0 + 1
  if found eq 0
    let complete = 0
  else
    if abs(off_$output) > leak
      let leak = abs(off_$output)
    end
  end
end

* FIGURES
if complete eq 1
  if running > 1e-6
    let running_ua = running*1e6
    let leak_na = leak*1e9
    echo "running_ua = $&running_ua"
    echo "gn_mv = $&gn_mv"
    echo "gp_mv = $&gp_mv"
    echo "vcp_mv = $&vcp_mv"
    echo "gate_mv = $&gate"
    echo "out_na = $&leak_na"
  end
end
.endc
.end
