* bias_core operating point at the corner's supply, code 4
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

* The point is the end of a power-up from zero, for the reason given in core_dc.sp.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsr vsr 0 0
vrequest request 0 0
vlow low 0 0
vhigh high 0 {vdd}
xcontrol request pd vdd pd_control
xdecoder low low high trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 vdd trim_decoder
xdut vdd 0 vsr pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 ng pg vcn vcp vsw bias_core

.control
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
.endc
.end
