* bias_generator start-up bench: supply ramp and power-down releases, every output against a kicked copy
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

.csparam settle_band=0.05
.csparam run_length=100e-6
.csparam vdd_level={vdd}
.csparam target={output_target_ua*1e-6}
.csparam trim_temperature={trim_temp}

* Four copies of the block start from zero together (uic), as in core_startup.sp: copy ramp sees
* the supply ramp, copy release leaves a settled power-down, copy pulse leaves a 1 ms power-down
* after running, and copy kicked has the core's pg pulled down for 5 us, so it runs whatever the
* start-up does. Once running, copy release also leaves a 5 us power-down at 1045 us (event
* blip), long enough for MPD1 to take ng down and too short for vcn to fall far through MBN, so
* the pull-up, whose gates are on vcn, restarts the core at part strength (review finding B7).
* Copy ramp sees its supply dip to 0.5 V from 600 to 605 us (event dip, from 605.1 us) and a
* 50 ns power-down ending at 1045.06 us (event glitch); both can leave vcn charged before the
* core latches (finding D2). The trim lines of every copy come from the kicked copy's decoder,
* so they do not dip. Every output of a copy must reach the same output of the kicked copy. The
* outputs sit in the middle of their windows.
vramp vdd_ramp 0 pwl(0 0 10u {vdd} 600u {vdd} 600.1u 0.5 605u 0.5 605.1u {vdd})
vrelease vdd_release 0 pwl(0 0 10u {vdd})
vpulse vdd_pulse 0 pwl(0 0 10u {vdd})
vkicked vdd_kicked 0 pwl(0 0 10u {vdd})
ikick xkicked.pg 0 pwl(0 0 12u 0 12.1u 20u 17u 20u 17.1u 0)

vrequest_low request_low 0 0
vrequest_release request_release 0 pwl(0 {vdd} 210u {vdd} 210.01u 0 1040u 0 1040.01u {vdd} 1045u {vdd} 1045.01u 0)
vrequest_pulse request_pulse 0 pwl(0 0 50u 0 50.01u {vdd} 1050u {vdd} 1050.01u 0)
vrequest_ramp request_ramp 0 pwl(0 0 1045u 0 1045.01u {vdd} 1045.05u {vdd} 1045.06u 0)
xcontrol_ramp request_ramp pd_ramp vdd_ramp pd_control
xcontrol_release request_release pd_release vdd_release pd_control
xcontrol_pulse request_pulse pd_pulse vdd_pulse pd_control
xcontrol_kicked request_low pd_kicked vdd_kicked pd_control

* TRIM DRIVE
* While mode is 0 the code steps from 0 to 7 within the trim run: code 0 until 45 us, then each
* later code for 10 us. Once the bench sets mode to 1 the decoder takes the code held on vb0 to
* vb2, and the stepping sources are made flat, so that they add no breakpoint to the start-up runs.
vmode mode 0 0
vstep0 step0 0 pwl(0 0 45u 0 45.01u {vdd} 55u {vdd} 55.01u 0 65u 0 65.01u {vdd} 75u {vdd} 75.01u 0 85u 0 85.01u {vdd} 95u {vdd} 95.01u 0 105u 0 105.01u {vdd})
vstep1 step1 0 pwl(0 0 55u 0 55.01u {vdd} 75u {vdd} 75.01u 0 95u 0 95.01u {vdd})
vstep2 step2 0 pwl(0 0 75u 0 75.01u {vdd})
vb0 hold0 0 0
vb1 hold1 0 0
vb2 hold2 0 0
bb0 b0 0 v = v(mode) > 0.5 ? v(hold0) : v(step0)
bb1 b1 0 v = v(mode) > 0.5 ? v(hold1) : v(step1)
bb2 b2 0 v = v(mode) > 0.5 ? v(hold2) : v(step2)
xdecoder b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd_kicked trim_decoder
btemperature temperature 0 v=temper

* Outputs: a 0 V source in each, positive out of a source and into a sink
bsink_ramp sink_ramp 0 v = 0.5*(sink_min + v(vdd_ramp))
bsource_ramp source_ramp 0 v = 0.5*(v(vdd_ramp) - source_headroom)
vs1_ramp sink_ramp k1_ramp 0
vs2_ramp sink_ramp k2_ramp 0
vs3_ramp sink_ramp k3_ramp 0
vs4_ramp sink_ramp k4_ramp 0
vr1_ramp o1_ramp source_ramp 0
vr2_ramp o2_ramp source_ramp 0
vr3_ramp o3_ramp source_ramp 0
vr4_ramp o4_ramp source_ramp 0
xramp vdd_ramp 0 pd_ramp t1 t2 t3 t4 t5 t6 t7 k1_ramp k2_ramp k3_ramp k4_ramp o1_ramp o2_ramp o3_ramp o4_ramp bias_generator

bsink_release sink_release 0 v = 0.5*(sink_min + v(vdd_release))
bsource_release source_release 0 v = 0.5*(v(vdd_release) - source_headroom)
vs1_release sink_release k1_release 0
vs2_release sink_release k2_release 0
vs3_release sink_release k3_release 0
vs4_release sink_release k4_release 0
vr1_release o1_release source_release 0
vr2_release o2_release source_release 0
vr3_release o3_release source_release 0
vr4_release o4_release source_release 0
xrelease vdd_release 0 pd_release t1 t2 t3 t4 t5 t6 t7 k1_release k2_release k3_release k4_release o1_release o2_release o3_release o4_release bias_generator

bsink_pulse sink_pulse 0 v = 0.5*(sink_min + v(vdd_pulse))
bsource_pulse source_pulse 0 v = 0.5*(v(vdd_pulse) - source_headroom)
vs1_pulse sink_pulse k1_pulse 0
vs2_pulse sink_pulse k2_pulse 0
vs3_pulse sink_pulse k3_pulse 0
vs4_pulse sink_pulse k4_pulse 0
vr1_pulse o1_pulse source_pulse 0
vr2_pulse o2_pulse source_pulse 0
vr3_pulse o3_pulse source_pulse 0
vr4_pulse o4_pulse source_pulse 0
xpulse vdd_pulse 0 pd_pulse t1 t2 t3 t4 t5 t6 t7 k1_pulse k2_pulse k3_pulse k4_pulse o1_pulse o2_pulse o3_pulse o4_pulse bias_generator

bsink_kicked sink_kicked 0 v = 0.5*(sink_min + v(vdd_kicked))
bsource_kicked source_kicked 0 v = 0.5*(v(vdd_kicked) - source_headroom)
vs1_kicked sink_kicked k1_kicked 0
vs2_kicked sink_kicked k2_kicked 0
vs3_kicked sink_kicked k3_kicked 0
vs4_kicked sink_kicked k4_kicked 0
vr1_kicked o1_kicked source_kicked 0
vr2_kicked o2_kicked source_kicked 0
vr3_kicked o3_kicked source_kicked 0
vr4_kicked o4_kicked source_kicked 0
xkicked vdd_kicked 0 pd_kicked t1 t2 t3 t4 t5 t6 t7 k1_kicked k2_kicked k3_kicked k4_kicked o1_kicked o2_kicked o3_kicked o4_kicked bias_generator

.control
setplot const
let corner_temperature = 0
let mean = vector(8)
let codes = vector(2)
let worst = vector(2)*0
let blip = vector(2)*0
let glitch = vector(2)*0
let dip = vector(2)*0
let attempt = 0
let skipped = 0
let started = 1
let look = 0
let retry = 0
let step = 0
let step_us = 0
let steps = vector(3)
let steps[0] = 0.1e-6
let steps[1] = 0.07e-6
let steps[2] = 0.13e-6
let code = 0
let chosen = 0
let complete = 1

* CORNER TEMPERATURE
op
let corner_temperature = v(temperature)

* TRIM SEARCH
* As in dc.sp, on the kicked copy at trim_temp: the code whose mean output comes nearest the
* target. The supply is the corner's here, where dc.sp trims at vdd_nom. The codes step within
* one run (review finding BK5), each read 0.5 us before its end.
*   code    0     1     2     3     4     5     6     7
*   read   44.5  54.5  64.5  74.5  84.5  94.5  104.5 114.5 us
option temp=$&trim_temperature
tran 0.1u 115u uic
while code < 8
  let at = 44.5e-6 + 10e-6*code
  let sum = 0
  let count = 0
  * Each reading has a name of its own, so that a failed measure leaves no stale value.
  foreach output vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4
    let found = 0
    meas tran reading_{$output}_$&code find i({$output}_kicked) at=$&at
    let found = reading_{$output}_$&code*0 + 1
    if found eq 1
      let sum = sum + reading_{$output}_$&code
      let count = count + 1
    end
  end
  if count eq 8
    let const.mean[code] = sum/8
  else
    let complete = 0
  end
  let code = code + 1
end
let error = abs(const.mean - target)
let best = error[0]
let code = 1
while code < 8
  if error[code] < best
    let best = error[code]
    let chosen = code
  end
  let code = code + 1
end

* START-UP AT THE CHOSEN CODE AND AT CODE 0
* Code 0 puts every segment in, so the core starts at its least current. Steps are held to
* 0.1 us: at 0.2 us the kicked copy landed on the res_xhigh_po false state during the ramp at
* slow_0c and code 7 (85 V across RF), as core_startup.sp describes. A run where any copy's rs
* leaves the rails or its supply passes 1 mA (some sixty times the block's greatest supply
* current) is run again with the next step, at most three times; the run that is used prints
* its step, and a code where all three land there gives no figure.
let const.codes[0] = chosen
let const.codes[1] = 0
alter vmode dc = 1
alter @vstep0[pwl] = [ 0 0 1 0 ]
alter @vstep1[pwl] = [ 0 0 1 0 ]
alter @vstep2[pwl] = [ 0 0 1 0 ]
let attempt = 0
while attempt < 2
  let code = const.codes[attempt]
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let level0 = bit0*vdd_level
  let level1 = bit1*vdd_level
  let level2 = bit2*vdd_level
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  option temp=$&corner_temperature

  * LOOKS ON THE WAY
  * A block that the ramp or the release leaves off can only read the run length, so the rest
  * of its long run is not made. The first run of each code pauses 100 us after the ramp (at
  * 110 us) and reads every output of the ramp copy against the same output of the kicked copy,
  * and pauses again 100 us after the release (at 310 us) and reads the release copy the same
  * way. One under half of it can only read the run length at the end of the run, so the bench
  * prints the run length at once and leaves the rest of the run out. A copy that starts, or a
  * first run whose part so far is in a false state, runs on to the end. The pauses only halt
  * and resume the one transient.
  let const.started = 1
  let retry = 0
  let clean = 0
  while retry < 3
    let step = const.steps[retry]
    if retry eq 0
      stop when time > 110u
      tran 0.1u 1150u 0 $&step uic
      let look = 0
      while look < 2
        let look_clean = 1
        meas tran look_peak_ramp max v(xramp.xcore.rs)
        meas tran look_floor_ramp min v(xramp.xcore.rs)
        meas tran look_peak_release max v(xrelease.xcore.rs)
        meas tran look_floor_release min v(xrelease.xcore.rs)
        meas tran look_peak_pulse max v(xpulse.xcore.rs)
        meas tran look_floor_pulse min v(xpulse.xcore.rs)
        meas tran look_peak_kicked max v(xkicked.xcore.rs)
        meas tran look_floor_kicked min v(xkicked.xcore.rs)
        foreach copy ramp release pulse kicked
          let found = 0
          meas tran look_drawn_$copy min i(v$copy)
          let found = look_peak_$copy*0 + look_floor_$copy*0 + look_drawn_$copy*0 + 1
          if found eq 0
            let look_clean = 0
          else
            if look_peak_$copy > vdd_level
              let look_clean = 0
            end
            if look_floor_$copy < -vdd_level
              let look_clean = 0
            end
            if look_drawn_$copy < -1e-3
              let look_clean = 0
            end
          end
        end
        * Look 0 reads copy ramp at 110 us, look 1 copy release at 310 us.
        set copy = ramp
        let look_at = 110e-6
        if look eq 1
          set copy = release
          let look_at = 310e-6
        end
        foreach output vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4
          let found = 0
          meas tran look_{$output}_$&look find i({$output}_{$copy}) at=$&look_at
          meas tran look_reference_{$output}_$&look find i({$output}_kicked) at=$&look_at
          let found = look_{$output}_$&look*0 + look_reference_{$output}_$&look*0 + 1
          if found eq 1
            let copy_level = abs(look_{$output}_$&look)
            let reference_level = abs(look_reference_{$output}_$&look)
            if copy_level lt 0.5*reference_level
              if look_clean eq 1
                let const.started = 0
              end
            end
          end
        end
        delete all
        if const.started eq 0
          break
        end
        if look eq 0
          stop when time > 310u
        end
        resume
        let look = look + 1
      end
      if const.started eq 0
        break
      end
    else
      tran 0.1u 1150u 0 $&step uic
    end
    let clean = 1
    * The inner net rs of each copy is written out, so that sign-off finds it in the extracted
    * netlist.
    meas tran peak_ramp max v(xramp.xcore.rs)
    meas tran floor_ramp min v(xramp.xcore.rs)
    meas tran peak_release max v(xrelease.xcore.rs)
    meas tran floor_release min v(xrelease.xcore.rs)
    meas tran peak_pulse max v(xpulse.xcore.rs)
    meas tran floor_pulse min v(xpulse.xcore.rs)
    meas tran peak_kicked max v(xkicked.xcore.rs)
    meas tran floor_kicked min v(xkicked.xcore.rs)
    foreach copy ramp release pulse kicked
      let found = 0
      meas tran drawn_$copy min i(v$copy)
      let found = peak_$copy*0 + floor_$copy*0 + drawn_$copy*0 + 1
      if found eq 0
        let clean = 0
      else
        if peak_$copy > vdd_level
          let clean = 0
        end
        if floor_$copy < -vdd_level
          let clean = 0
        end
        if drawn_$copy < -1e-3
          let clean = 0
        end
      end
    end
    let step_us = step*1e6
    if clean eq 1
      echo "step_us_code$&code = $&step_us"
      break
    end
    echo "false_state_code$&code = $&step_us"
    let retry = retry + 1
  end
  if const.started eq 0
    echo "not_started_code$&code = 1"
    let const.worst[attempt] = run_length
    let const.skipped = 1
    let attempt = attempt + 1
    continue
  end
  if clean eq 0
    let complete = 0
  end
  let index = vector(length(time))
  let event_ramp = 10e-6
  let event_release = 210e-6
  let event_pulse = 1050e-6
  let event_blip = 1045e-6
  let event_glitch = 1045.06e-6
  let event_dip = 605.1e-6

  * The time is the last sample outside the band after the event. An output that ends outside
  * the band has not started, and reads the run length.
  foreach output vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4
    let found = 0
    meas tran running_$output find i({$output}_kicked) at=1150u
    let found = running_$output*0 + 1
    let running = running_$output
    if found eq 0
      let complete = 0
    else
      * The blip is an event of copy release, the glitch and the dip of copy ramp; the events
      * are counted, since the control language compares no strings.
      let which = 0
      foreach what ramp release pulse blip glitch dip
        set copy = $what
        if which eq 3
          set copy = release
        end
        if which ge 4
          set copy = ramp
        end
        let which = which + 1
        let found = 0
        let event = event_$what
        let finish = event + run_length
        meas tran final_{$output}_{$what} find i({$output}_{$copy}) at=$&finish
        let found = final_{$output}_{$what}*0 + 1
        let final = final_{$output}_{$what}
        if found eq 0
          let complete = 0
        else
          let current = i({$output}_{$copy})
          let outside = (abs(current - running) gt settle_band*abs(running)) * (time ge event) * (time le finish)
          let last = vecmax(outside*index)
          let settle = time[last] - event
          if settle < 0
            let settle = 0
          end
          if abs(final - running) gt settle_band*abs(running)
            let settle = run_length
          end
          if settle > const.worst[attempt]
            let const.worst[attempt] = settle
          end
          if which eq 4
            if settle > const.blip[attempt]
              let const.blip[attempt] = settle
            end
          end
          if which eq 5
            if settle > const.glitch[attempt]
              let const.glitch[attempt] = settle
            end
          end
          if which eq 6
            if settle > const.dip[attempt]
              let const.dip[attempt] = settle
            end
          end
        end
      end
    end
  end
  let attempt = attempt + 1
end

if complete eq 1
  let chosen_us = const.worst[0]*1e6
  let least_us = const.worst[1]*1e6
  echo "startup_code = $&chosen"
  echo "time_us = $&chosen_us"
  echo "time_us = $&least_us"
end

* The short power-downs' own worst at each code, within the times above, where both codes ran
* in full
if complete eq 1
  if skipped eq 0
    let blip_chosen_us = const.blip[0]*1e6
    let blip_least_us = const.blip[1]*1e6
    echo "blip_us = $&blip_chosen_us"
    echo "blip_us = $&blip_least_us"
    let glitch_chosen_us = const.glitch[0]*1e6
    let glitch_least_us = const.glitch[1]*1e6
    echo "glitch_us = $&glitch_chosen_us"
    echo "glitch_us = $&glitch_least_us"
    let dip_chosen_us = const.dip[0]*1e6
    let dip_least_us = const.dip[1]*1e6
    echo "dip_us = $&dip_chosen_us"
    echo "dip_us = $&dip_least_us"
  end
end
.endc
.end
