* power-down control, XSPICE digital, powered from vdd: holds pd high while the request is high
.subckt pd_control request pd vdd
arequest [request] [drequest] pd_adc
ahold drequest dpd pd_buffer
adrive [dpd] [level] pd_dac
bdrive pd 0 v = v(level)*v(vdd)

.model pd_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model pd_dac dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
.model pd_buffer d_buffer(rise_delay=1n fall_delay=1n)
.ends pd_control
