* bias_generator mismatch bench: one sample per run, trimmed as in production, each output's deviation from the mean of all eight
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

.csparam vdd_nominal={vdd_nom}
.csparam trim_temperature={trim_temp}
.csparam target={output_target_ua*1e-6}

* Two transients from zero (uic), for the reason given in core_dc.sp, read with Gear integration
* (review finding B12). Sign-off draws the sample's mismatch once, and it holds through both.
*
* TRIM, at trim_temp and vdd_nom, the outputs in the middle of their windows: the code steps from
* 0 to 7 within the one run (review finding BK5), code 0 from the start and each later code for
* 10 us, and each code is read 0.5 us before its end.
*   code    0     1     2     3     4     5     6     7
*   read   24.5  34.5  44.5  54.5  64.5  74.5  84.5  94.5 us
* The code nearest the target by the mean of the eight outputs is kept.
*
* HOLDS, at the corner's temperature and the chosen code, vdd_nom:
*   hold      place   read at
*   nominal   0.5     30 us     the deviations from the mean
*   bottom    0       45 us
*   top       1       60 us     with bottom, the least and greatest output
.option method=gear
.include $ROOT/benches/trim_steps.sp

vplace held 0 pwl(0 0.5 30u 0.5 31u 0 45u 0 46u 1 60u 1)
bplace place 0 v = v(mode) > 0.5 ? v(held) : 0.5
bsink sinkbus 0 v = sink_min + v(place)*(v(vdd) - sink_min)
bsource sourcebus 0 v = v(place)*(v(vdd) - source_headroom)

* A 0 V source in each output reads its current, positive out of a source and into a sink.
vs1 sinkbus isnk1 0
vs2 sinkbus isnk2 0
vs3 sinkbus isnk3 0
vs4 sinkbus isnk4 0
vr1 isrc1 sourcebus 0
vr2 isrc2 sourcebus 0
vr3 isrc3 sourcebus 0
vr4 isrc4 sourcebus 0

vrequest request 0 0
xcontrol request pd vdd pd_control
xdecoder b0 b1 b2 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 vdd trim_decoder
xdut vdd 0 pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4 bias_generator
btemperature temperature 0 v=temper

.control
* Vectors made in the const plot outlive the plot of each analysis.
setplot const
let corner_temperature = 0
let mean = vector(8)
let reading = vector(8)
let chosen = 0
let best = 0
let reached = 0
let code_step = 0
let chosen_current = 0
let least = 0
let greatest = 0

* A figure is printed only when every reading that it rests on was found.
let complete = 1

* CORNER TEMPERATURE
* This operating point is read for its temperature only.
op
let corner_temperature = v(temperature)

* TRIM SEARCH
option temp=$&trim_temperature
tran 0.1u 95u uic
let code = 0
while code < 8
  let at = 24.5e-6 + 10e-6*code
  let sum = 0
  let count = 0
  * Each reading has a name of its own, so that a failed measure leaves no stale value.
  foreach output vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4
    let found = 0
    meas tran code_$output find i($output) at=$&at
    let found = code_$output*0 + 1
    if found eq 0
      let complete = 0
    else
      let sum = sum + code_$output
      let count = count + 1
    end
  end
  if count eq 8
    let const.mean[code] = sum/8
  end
  let code = code + 1
end

* CHOSEN CODE
* The target is reached when it lies within half a step of the chosen code, the step taken
* toward the target where one exists, as in core_dc.sp.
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
let chosen_current = const.mean[chosen]
if chosen_current < target
  if chosen < 7
    let code_step = const.mean[chosen + 1] - chosen_current
  else
    let code_step = chosen_current - const.mean[chosen - 1]
  end
else
  if chosen > 0
    let code_step = chosen_current - const.mean[chosen - 1]
  else
    let code_step = const.mean[chosen + 1] - chosen_current
  end
end
if abs(chosen_current - target) <= 0.5*abs(code_step)
  let reached = 1
end

* HOLDS AT THE CORNER
let bit0 = chosen - 2*floor(chosen/2)
let bit1 = floor(chosen/2) - 2*floor(chosen/4)
let bit2 = floor(chosen/4)
let level0 = bit0*vdd_nominal
let level1 = bit1*vdd_nominal
let level2 = bit2*vdd_nominal
alter vhold0 dc = $&level0
alter vhold1 dc = $&level1
alter vhold2 dc = $&level2
alter vmode dc = 1
option temp=$&corner_temperature
tran 0.1u 61u uic
let index = 0
let first = 1
let sum = 0
foreach output vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4
  let found = 0
  meas tran nominal_$output find i($output) at=30u
  meas tran bottom_$output find i($output) at=45u
  meas tran top_$output find i($output) at=60u
  let found = nominal_$output*0 + bottom_$output*0 + top_$output*0 + 1
  let at_nominal = nominal_$output
  let at_bottom = bottom_$output
  let at_top = top_$output
  if found eq 0
    let complete = 0
  else
    let const.reading[index] = at_nominal
    let sum = sum + at_nominal
    let low_end = at_bottom
    let high_end = at_top
    if at_top < at_bottom
      let low_end = at_top
      let high_end = at_bottom
    end
    if first eq 1
      let least = low_end
      let greatest = high_end
      let first = 0
    end
    if low_end < least
      let least = low_end
    end
    if high_end > greatest
      let greatest = high_end
    end
  end
  let index = index + 1
end

* FIGURES
if complete eq 1
  let all_mean = sum/8
  let pct = 100*(const.reading - all_mean)/all_mean
  let value = pct[0]
  echo "sink1_pct = $&value"
  let value = pct[1]
  echo "sink2_pct = $&value"
  let value = pct[2]
  echo "sink3_pct = $&value"
  let value = pct[3]
  echo "sink4_pct = $&value"
  let value = pct[4]
  echo "source1_pct = $&value"
  let value = pct[5]
  echo "source2_pct = $&value"
  let value = pct[6]
  echo "source3_pct = $&value"
  let value = pct[7]
  echo "source4_pct = $&value"
  let chosen_ua = chosen_current*1e6
  let least_ua = least*1e6
  let greatest_ua = greatest*1e6
  echo "trim_code = $&chosen"
  echo "trim_chosen_ua = $&chosen_ua"
  echo "trim_reached = $&reached"
  echo "iout_min_ua = $&least_ua"
  echo "iout_max_ua = $&greatest_ua"
  echo "corner_temperature = $&corner_temperature"
end
.endc
.end
