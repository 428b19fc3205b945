* power-down control, XSPICE digital: holds pd high while the request is high
.subckt pd_control request pd
arequest [request] [drequest] pd_adc
ahold drequest dpd pd_buffer
adrive [dpd] [pd] pd_dac

.model pd_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model pd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
.model pd_buffer d_buffer(rise_delay=1n fall_delay=1n)
.ends pd_control
