* bias_core dc bench: trim search at trim_temp, supply steps and power-down at the corner
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

.csparam vdd_top={vdd_max}
.csparam vdd_nominal={vdd_nom}
.csparam trim_temperature={trim_temp}
.csparam target={core_target_ua*1e-6}

* The supply steps through vdd_min, vdd_nom and vdd_max after a power-up ramp from zero (uic),
* and each figure is read at the end of a hold. The kit's res_xhigh_po turns negative at tens of
* volts, and an operating point can land on a false state that such a resistor holds up with a
* switch, even with no supply, so no figure comes from an operating point.
* The holds are read with Gear integration: with the trapezoidal rule the extracted core at the
* slow corners rang by some 3 nA from one time point to the next in the first hold, which read
* as 0.023% of drift at slow_cold (review finding B10).
.option method=gear
vdd vdd 0 dc {vdd_max} pwl(0 0 10u {vdd_min} 30u {vdd_min} 31u {vdd_nom} 50u {vdd_nom} 51u {vdd_max} 70u {vdd_max})
vsr vsr 0 0
vrequest request 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xcontrol request pd vdd pd_control
xdecoder b0 b1 b2 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 vdd trim_decoder
xdut vdd 0 vsr pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 ng pg vcn vcp vsw bias_core
btemperature temperature 0 v=temper

.control
* Vectors made in the const plot outlive the plot of each analysis.
setplot const
let corner_temperature = 0
let current = vector(8)
let code = 0
let chosen = 0
let best = 0
let monotonic = 1
let reached = 0
let trim_error = 0
let chosen_current = 0
let code_step = 0
let corner_reading = 0
let core_readings = vector(3)
let supply_readings = vector(3)
let change = 0
let drift_pct = 0
let su_mv = 0
let pd_reading = 0
let leakage = 0

* A figure is printed only when every reading that it rests on was found, because the
* arithmetic below would otherwise go on with stale or zero vectors.
let complete = 1

* CORNER TEMPERATURE
* This operating point is read for its temperature only.
op
let corner_temperature = v(temperature)

* TRIM SEARCH
* Codes are stepped with alter and the temperature is set before every analysis, because
* reset would bring back the deck's .temp.
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let level0 = bit0*vdd_nominal
  let level1 = bit1*vdd_nominal
  let level2 = bit2*vdd_nominal
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  option temp=$&trim_temperature
  tran 0.1u 52u uic
  let found = 0
  meas tran trim_point find i(vsr) at=50u
  meas tran trim_analysis find v(temperature) at=50u
  let found = trim_point*0 + trim_analysis*0 + 1
  if found eq 0
    let complete = 0
  else
    let const.current[code] = trim_point
    let step_current = trim_point*1e6
    echo "trim_temp_c = $&trim_analysis"
    echo "trim_step_ua = $&step_current"
  end
  let code = code + 1
end

* CHOSEN CODE
let error = abs(const.current - target)
let best = error[0]
let code = 1
while code < 8
  if error[code] < best
    let best = error[code]
    let chosen = code
  end
  if const.current[code] <= const.current[code - 1]
    let monotonic = 0
  end
  let code = code + 1
end

* TRIM REACH
* The target is reached when it lies within half a step of the chosen code, the step taken
* toward the target where one exists.
let chosen_current = const.current[chosen]
if chosen_current < target
  if chosen < 7
    let code_step = const.current[chosen + 1] - chosen_current
  else
    let code_step = chosen_current - const.current[chosen - 1]
  end
else
  if chosen > 0
    let code_step = chosen_current - const.current[chosen - 1]
  else
    let code_step = const.current[chosen + 1] - chosen_current
  end
end
let reached = 0
if abs(chosen_current - target) <= 0.5*abs(code_step)
  let reached = 1
end
let trim_error = 100*(chosen_current - target)/target

* SUPPLY STEPS AT THE CORNER
let bit0 = chosen - 2*floor(chosen/2)
let bit1 = floor(chosen/2) - 2*floor(chosen/4)
let bit2 = floor(chosen/4)
let level0 = bit0*vdd_nominal
let level1 = bit1*vdd_nominal
let level2 = bit2*vdd_nominal
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
option temp=$&corner_temperature
tran 0.1u 72u uic
let found = 0
meas tran corner_analysis find v(temperature) at=70u
meas tran icore_low find i(vsr) at=30u
meas tran icore_nominal find i(vsr) at=50u
meas tran icore_high find i(vsr) at=70u
meas tran early_low find i(vsr) at=29u
meas tran early_nominal find i(vsr) at=49u
meas tran early_high find i(vsr) at=69u
meas tran startup_node find v(xdut.su) at=50u
meas tran idd_low find i(vdd) at=30u
meas tran idd_nominal find i(vdd) at=50u
meas tran idd_high find i(vdd) at=70u
let found = corner_analysis*0 + icore_low*0 + icore_nominal*0 + icore_high*0 + early_low*0 + early_nominal*0 + early_high*0 + startup_node*0 + idd_low*0 + idd_nominal*0 + idd_high*0 + 1
if found eq 0
  let complete = 0
end
let change = 100*(icore_high - icore_low)/icore_nominal
let corner_reading = corner_analysis
let const.core_readings[0] = icore_low
let const.core_readings[1] = icore_nominal
let const.core_readings[2] = icore_high
let const.supply_readings[0] = -idd_low
let const.supply_readings[1] = -idd_nominal
let const.supply_readings[2] = -idd_high

* Each hold must have settled, or the readings above are not running values.
foreach hold low nominal high
  let moved = 100*abs(icore_$hold - early_$hold)/icore_nominal
  if moved > drift_pct
    let drift_pct = moved
  end
end
let su_mv = startup_node*1e3

* POWER-DOWN
alter vrequest dc = $&vdd_top
option temp=$&corner_temperature
tran 0.1u 72u uic
let found = 0
meas tran pd_analysis find v(temperature) at=70u
meas tran pd_supply find i(vdd) at=70u
let found = pd_analysis*0 + pd_supply*0 + 1
if found eq 0
  let complete = 0
end
let pd_reading = pd_analysis
let leakage = -pd_supply*1e9

* FIGURES
if complete eq 1
  echo "trim_code = $&chosen"
  echo "trim_error_pct = $&trim_error"
  echo "trim_reached = $&reached"
  echo "trim_monotonic = $&monotonic"
  echo "corner_temp_c = $&corner_reading"
  let point = 0
  while point < 3
    let icore = const.core_readings[point]*1e6
    let idd = const.supply_readings[point]*1e6
    echo "icore_ua = $&icore"
    echo "idd_ua = $&idd"
    let point = point + 1
  end
  echo "change_pct = $&change"
  echo "hold_drift_pct = $&drift_pct"
  echo "su_mv = $&su_mv"
  echo "pd_temp_c = $&pd_reading"
  echo "pd_na = $&leakage"
end
.endc
.end
