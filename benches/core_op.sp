* bias_core operating point at the corner's supply, code 4, and the start-up pull-up's current
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

.csparam startup_sense_fingers={startup_sense_fingers}

* The point is the end of a power-up from zero, for the reason given in core_dc.sp.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsr vsr 0 0
vrequest request 0 0
vlow low 0 0
vhigh high 0 {vdd}
xcontrol request pd vdd pd_control
xdecoder low low high trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 vdd trim_decoder
xdut vdd 0 vsr pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 ng pg vcn vcp vsw bias_core

* START-UP PULL-UP CURRENT
* The pull-up's current leaves su only through the sense device MS3, since MS2's gate takes none.
* A replica of one finger of MS3, the bench's own and sized from the description, sees the same
* gate and drain voltages through two followers, and carries that current over the finger count. It reads by nets, which the
* extracted core keeps, where the schematic's device names are renumbered. The figure is the
* replica's channel current from the model, not the current in its drain lead: at some 100 pA
* and a few microvolts across it, the lead's current in the transient is ringing of the gate
* charge through the trapezoidal rule, which read 0.12 uA at slow_cold on the extracted core
* (review finding B10).
esense_d sense_d 0 xdut.su 0 1
esense_g sense_g 0 ng 0 1
xsense sense_d sense_g 0 0 sky130_fd_pr__nfet_01v8 w={startup_sense_w/startup_sense_fingers} l={startup_sense_l}

.control
save all @m.xsense.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 42u uic
foreach node ng pg vcn vcp vsw
  meas tran point find v($node) at=40u
  echo op_v_$node = $&point
end
foreach node x1 x2 rs su
  meas tran point find v(xdut.$node) at=40u
  echo op_v_$node = $&point
end
meas tran core find i(vsr) at=40u
meas tran supply find i(vdd) at=40u
let core_ua = core*1e6
let supply_ua = -supply*1e6
echo "op_core_ua = $&core_ua"
echo "op_supply_ua = $&supply_ua"
meas tran pull find @m.xsense.msky130_fd_pr__nfet_01v8[id] at=40u
let pull_ua = pull*1e6*startup_sense_fingers
echo "startup_pull_ua = $&pull_ua"
.endc
.end
