* bias_generator dc bench: trim search on the outputs at trim_temp, supply and compliance holds at the corner, power-down
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

.csparam vdd_top={vdd_max}
.csparam vdd_nominal={vdd_nom}
.csparam trim_temperature={trim_temp}
.csparam target={output_target_ua*1e-6}

* The supply steps through vdd_min, vdd_nom and vdd_max after a power-up ramp from zero (uic),
* for the reason given in core_dc.sp, and each figure is read at the end of a hold. At vdd_nom
* the outputs also visit both ends of their windows: place runs 0 at the bottom of each window,
* 0.5 in the middle and 1 at the top.
*   hold          supply   place   read at
*   low           vdd_min  0.5     30 us
*   nominal       vdd_nom  0.5     50 us
*   bottom        vdd_nom  0       70 us
*   top           vdd_nom  1       90 us
*   high          vdd_max  0.5     110 us
* The holds are read with Gear integration, as in core_dc.sp: with the trapezoidal rule the
* output currents of the extracted block, read in the leads of their sources, rang by up to 0.7%
* in the op bench at slow_cold (review finding B10).
.option method=gear
vdd vdd 0 dc {vdd_max} pwl(0 0 10u {vdd_min} 30u {vdd_min} 31u {vdd_nom} 90u {vdd_nom} 91u {vdd_max} 112u {vdd_max})
vplace place 0 pwl(0 0.5 50u 0.5 51u 0 70u 0 71u 1 90u 1 91u 0.5 112u 0.5)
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
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xcontrol request pd vdd pd_control
xdecoder b0 b1 b2 trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 vdd trim_decoder
xdut vdd 0 pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4 bias_generator
btemperature temperature 0 v=temper

.control
* Vectors made in the const plot outlive the plot of each analysis.
setplot const
let corner_temperature = 0
let mean = vector(8)
let code = 0
let chosen = 0
let best = 0
let monotonic = 1
let least = 0
let greatest = 0
let compliance = 0
let change = 0
let delivered = 0
let idd = 0
let leakage = 0
let off_greatest = 0
let complete = 1

* CORNER TEMPERATURE
op
let corner_temperature = v(temperature)

* TRIM SEARCH
* Production order: each code at trim_temp and vdd_nom, judged on the mean of the eight outputs
* in the middle of their windows. Codes are stepped with alter and the temperature is set before
* every analysis, because reset would bring back the deck's .temp.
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
  let sum = 0
  let count = 0
  * Each reading has a name of its own, so that a failed measure leaves no stale value.
  foreach output vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4
    let found = 0
    meas tran reading_$output find i($output) at=50u
    let found = reading_$output*0 + 1
    if found eq 0
      let complete = 0
    else
      let sum = sum + reading_$output
      let count = count + 1
    end
  end
  if count eq 8
    let const.mean[code] = sum/8
    let step_current = sum/8*1e6
    echo "trim_step_ua = $&step_current"
  end
  let code = code + 1
end

* CHOSEN CODE
let error = abs(const.mean - target)
let best = error[0]
let code = 1
while code < 8
  if error[code] < best
    let best = error[code]
    let chosen = code
  end
  if const.mean[code] <= const.mean[code - 1]
    let monotonic = 0
  end
  let code = code + 1
end

* HOLDS AT THE CORNER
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
tran 0.1u 112u uic
let first = 1
foreach output vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4
  let found = 0
  meas tran low_$output find i($output) at=30u
  meas tran nominal_$output find i($output) at=50u
  meas tran bottom_$output find i($output) at=70u
  meas tran top_$output find i($output) at=90u
  meas tran high_$output find i($output) at=110u
  let found = low_$output*0 + nominal_$output*0 + bottom_$output*0 + top_$output*0 + high_$output*0 + 1
  let at_low = low_$output
  let at_nominal = nominal_$output
  let at_bottom = bottom_$output
  let at_top = top_$output
  let at_high = high_$output
  if found eq 0
    let complete = 0
  else
    * The least and greatest output over both ends of each window, at vdd_nom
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
    let moved = 100*abs(at_top - at_bottom)/at_nominal
    if moved > compliance
      let compliance = moved
    end
    let moved = 100*abs(at_high - at_low)/at_nominal
    if moved > change
      let change = moved
    end
  end
end

* CURVES
* Sink 1 and source 1 at each hold, for the datasheet's plots: against the supply (vdd_min,
* vdd_nom, vdd_max, in the middle of the window) and against the output's place in its window
* (bottom, middle, top, at vdd_nom).
if complete eq 1
  foreach output vs1 vr1
    foreach hold low nominal high bottom top
      let value = {$hold}_{$output}*1e6
      echo "curve_{$output}_{$hold}_ua = $&value"
    end
  end
end

* SUPPLY CURRENT
* What vdd delivers at vdd_nom in the middle of the windows, less the four sources' currents.
let found = 0
meas tran supply find i(vdd) at=50u
meas tran source1 find i(vr1) at=50u
meas tran source2 find i(vr2) at=50u
meas tran source3 find i(vr3) at=50u
meas tran source4 find i(vr4) at=50u
let found = supply*0 + source1*0 + source2*0 + source3*0 + source4*0 + 1
if found eq 0
  let complete = 0
end
let delivered = source1 + source2 + source3 + source4
let idd = (-supply - delivered)*1e6

* POWER-DOWN
* The supply current at the bottom of the windows, and the greatest output current in the
* middle of them.
alter vrequest dc = $&vdd_top
option temp=$&corner_temperature
tran 0.1u 72u uic
let found = 0
meas tran pd_supply find i(vdd) at=70u
let found = pd_supply*0 + 1
if found eq 0
  let complete = 0
end
let leakage = -pd_supply*1e9
foreach output vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4
  let found = 0
  meas tran off_$output find i($output) at=50u
  let found = off_$output*0 + 1
  if found eq 0
    let complete = 0
  else
    if abs(off_$output) > off_greatest
      let off_greatest = abs(off_$output)
    end
  end
end
let off_na = off_greatest*1e9

* FIGURES
if complete eq 1
  let least_ua = least*1e6
  let greatest_ua = greatest*1e6
  echo "trim_code = $&chosen"
  echo "trim_monotonic = $&monotonic"
  echo "iout_min_ua = $&least_ua"
  echo "iout_max_ua = $&greatest_ua"
  echo "compliance_pct = $&compliance"
  echo "change_pct = $&change"
  echo "idd_ua = $&idd"
  echo "pd_na = $&leakage"
  echo "pd_out_na = $&off_na"
end
.endc
.end
