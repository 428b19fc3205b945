* 3-bit binary to 7-line thermometer trim decoder, XSPICE digital
.subckt trim_decoder b0 b1 b2 t1 t2 t3 t4 t5 t6 t7
abits [b0 b1 b2] [d0 d1 d2] trim_adc

* THERMOMETER LINES
ao1 [d0 d1 d2] dt1 trim_or
ao2 [d1 d2] dt2 trim_or
aa3 [d1 d0] d10 trim_and
ao3 [d2 d10] dt3 trim_or
ab4 d2 dt4 trim_buffer
ao5 [d1 d0] d1o0 trim_or
aa5 [d2 d1o0] dt5 trim_and
aa6 [d2 d1] dt6 trim_and
aa7 [d2 d1 d0] dt7 trim_and

alines [dt1 dt2 dt3 dt4 dt5 dt6 dt7] [t1 t2 t3 t4 t5 t6 t7] trim_dac

.model trim_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model trim_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model trim_or d_or(rise_delay=1n fall_delay=1n)
.model trim_and d_and(rise_delay=1n fall_delay=1n)
.model trim_buffer d_buffer(rise_delay=1n fall_delay=1n)
.ends trim_decoder
