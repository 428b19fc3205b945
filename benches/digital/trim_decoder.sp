* 3-bit binary to 7-line thermometer trim decoder, XSPICE digital, powered from vdd
.subckt trim_decoder b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd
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

* OUTPUT STAGE
* The lines swing to the decoder's own supply, so the switches' on resistance follows vdd as it
* would in the block.
alines [dt1 dt2 dt3 dt4 dt5 dt6 dt7] [l1 l2 l3 l4 l5 l6 l7] trim_dac
bt1 t1 0 v = v(l1)*v(vdd)
bt2 t2 0 v = v(l2)*v(vdd)
bt3 t3 0 v = v(l3)*v(vdd)
bt4 t4 0 v = v(l4)*v(vdd)
bt5 t5 0 v = v(l5)*v(vdd)
bt6 t6 0 v = v(l6)*v(vdd)
bt7 t7 0 v = v(l7)*v(vdd)

.model trim_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model trim_dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model trim_or d_or(rise_delay=1n fall_delay=1n)
.model trim_and d_and(rise_delay=1n fall_delay=1n)
.model trim_buffer d_buffer(rise_delay=1n fall_delay=1n)
.ends trim_decoder
