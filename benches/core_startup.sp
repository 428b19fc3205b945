* bias_core start-up bench: supply ramp, power-down release, release after a 1 ms power-down
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

.csparam settle_band=0.05
.csparam run_length=100e-6
.csparam vdd_level={vdd}

* Four copies start from zero together (uic). Copy ramp sees the supply ramp, copy release leaves
* a settled power-down, and copy pulse leaves a 1 ms power-down after running. Copy kicked has its
* pg pulled down by the bench for 5 us, so it runs whatever the start-up does, and its current is
* the running value that the others must reach.
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
vrelease vdd_release 0 pwl(0 0 10u {vdd})
vpulse vdd_pulse 0 pwl(0 0 10u {vdd})
vkicked vdd_kicked 0 pwl(0 0 10u {vdd})
ikick pg_kicked 0 pwl(0 0 12u 0 12.1u 20u 17u 20u 17.1u 0)

vsr_ramp vsr_ramp 0 0
vsr_release vsr_release 0 0
vsr_pulse vsr_pulse 0 0
vsr_kicked vsr_kicked 0 0

vrequest_low request_low 0 0
vrequest_release request_release 0 pwl(0 {vdd} 210u {vdd} 210.01u 0)
vrequest_pulse request_pulse 0 pwl(0 0 50u 0 50.01u {vdd} 1050u {vdd} 1050.01u 0)
xcontrol_ramp request_low pd_ramp vdd_ramp pd_control
xcontrol_release request_release pd_release vdd_release pd_control
xcontrol_pulse request_pulse pd_pulse vdd_pulse pd_control
xcontrol_kicked request_low pd_kicked vdd_kicked pd_control

* Code 0 puts every segment in, so the core starts at its least current.
vb b 0 0
xdecoder b b b t1 t2 t3 t4 t5 t6 t7 vdd_kicked trim_decoder

xramp vdd_ramp 0 vsr_ramp pd_ramp t1 t2 t3 t4 t5 t6 t7 ng_ramp pg_ramp vcn_ramp vcp_ramp vsw_ramp bias_core
xrelease vdd_release 0 vsr_release pd_release t1 t2 t3 t4 t5 t6 t7 ng_release pg_release vcn_release vcp_release vsw_release bias_core
xpulse vdd_pulse 0 vsr_pulse pd_pulse t1 t2 t3 t4 t5 t6 t7 ng_pulse pg_pulse vcn_pulse vcp_pulse vsw_pulse bias_core
xkicked vdd_kicked 0 vsr_kicked pd_kicked t1 t2 t3 t4 t5 t6 t7 ng_kicked pg_kicked vcn_kicked vcp_kicked vsw_kicked bias_core

.control
* FALSE STATE
* The res_xhigh_po body resistance falls with the voltage across it and turns negative past some
* tens of volts, so a step can carry the solution onto a state that no supply within the rails
* can reach (review finding B5): with 0.5 us steps RF of one layout took 89 V at fast_85c, and
* with 0.2 us steps the ramp copy took 311 V across the chain at slow_0c, with 19 mA out of vsr.
* A run in which any copy's rs leaves the rails or its vsr passes over 100 uA (some thirty times
* the greatest core current of any corner) is run again with the next step, at most three
* times; the run that is used prints its step, and a corner where all three land there gives no
* figure.
setplot const
let steps = vector(3)
let steps[0] = 0.2e-6
let steps[1] = 0.15e-6
let steps[2] = 0.1e-6
let attempt = 0
let step = 0
let step_us = 0
let clean = 0
while attempt < 3
  let step = const.steps[attempt]
  tran 0.1u 1150u 0 $&step uic
  let clean = 1
  foreach copy ramp release pulse kicked
    let found = 0
    meas tran high_$copy max v(x{$copy}.rs)
    meas tran low_$copy min v(x{$copy}.rs)
    meas tran most_$copy max i(vsr_$copy)
    meas tran least_$copy min i(vsr_$copy)
    let found = high_$copy*0 + low_$copy*0 + most_$copy*0 + least_$copy*0 + 1
    if found eq 0
      let clean = 0
    else
      if high_$copy > vdd_level
        let clean = 0
      end
      if low_$copy < -vdd_level
        let clean = 0
      end
      if most_$copy > 100e-6
        let clean = 0
      end
      if least_$copy < -100e-6
        let clean = 0
      end
    end
  end
  if clean eq 1
    let step_us = step*1e6
    echo "step_us = $&step_us"
    break
  end
  let step_us = step*1e6
  echo "false_state_step_us = $&step_us"
  let const.attempt = const.attempt + 1
end

* A figure is printed only when every current that it rests on was found, because the
* arithmetic below would otherwise go on with stale or zero vectors.
let complete = 0

* RUNNING VALUE
meas tran running find i(vsr_kicked) at=1150u
let complete = running*0 + clean
let running_ua = running*1e6

* SETTLING AFTER EACH EVENT
* The time is the last sample outside the band after the event. A copy that ends outside the
* band has not started, and reads the run length.
let index = vector(length(time))
let event_ramp = 10e-6
let event_release = 210e-6
let event_pulse = 1050e-6
let worst = 0
foreach copy ramp release pulse
  let found = 0
  let event = event_$copy
  let finish = event + run_length
  meas tran final_$copy find i(vsr_$copy) at=$&finish
  let found = final_$copy*0 + 1
  if found*complete eq 0
    let complete = 0
  else
    let current = i(vsr_$copy)
    let outside = (abs(current - running) gt settle_band*abs(running)) * (time ge event) * (time le finish)
    let last = vecmax(outside*index)
    let settle = time[last] - event
    if settle < 0
      let settle = 0
    end
    let final = final_$copy
    if abs(final - running) gt settle_band*abs(running)
      let settle = run_length
    end
    let settle_us = settle*1e6
    let final_ua = final*1e6
    echo final_ua_$copy = $&final_ua
    echo time_us_$copy = $&settle_us
    if settle_us > worst
      let worst = settle_us
    end
  end
end

* POWER-DOWN OF A RUNNING CORE
* The supply current and the NMOS gate ng of the pulse copy, 950 us into its power-down.
let found = 0
meas tran pd_supply find i(vpulse) at=1000u
meas tran pd_gate find v(ng_pulse) at=1000u
let found = pd_supply*0 + pd_gate*0 + 1
if found eq 0
  let complete = 0
end

if complete eq 1
  let leakage = -pd_supply*1e9
  let gate_mv = pd_gate*1e3
  echo "running_ua = $&running_ua"
  echo "time_us = $&worst"
  echo "pd_na = $&leakage"
  echo "pd_ng_mv = $&gate_mv"
end
.endc
.end
