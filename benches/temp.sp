* bias_generator temperature bench: trimmed at trim_temp, sink 1 from -40 to 125 C, box-method drift, as simulated and with the model card's resistor coefficients
.include $ROOT/benches/digital/trim_decoder.sp
.include $ROOT/benches/digital/pd_control.sp

.csparam vdd_nominal={vdd_nom}
.csparam trim_temperature={trim_temp}
.csparam target={output_target_ua*1e-6}
.csparam fixed_squares={res_fixed_l/res_fixed_w}
.csparam segment_squares={res_segment_l/res_segment_w}

* The trim steps the code from 0 to 7 within one transient at trim_temp, as benches/mc.sp does,
* and keeps the code nearest the target by the mean of the eight outputs. Each temperature is
* then a transient from zero (uic) at that code, read at 30 us, with Gear integration (review
* finding B12). Outputs sit in the middle of their windows at vdd_nom.
*
* MODEL GAP
* The kit's res_xhigh_po keeps its resistance over temperature in ngspice, where its model card
* gives the body tc1 = -1.47e-3 - 5e-7 x 2000 (the typical sheet) = -2.47e-3/K and tc2 = 2.7e-6/K2
* about 25 C (the plan's Known model gap). The card's figure scales each current by
* (R_card(T) / R_card(27 C))^-alpha, where alpha = -d ln I / d ln R is read at 27 C from the chosen
* code and its neighbour, the resistance of a code counted in squares (RF and the segments left
* in; the heads, some 2% of a segment, and the switches are left out). The card's figure is an
* estimate beside the simulated one; it assumes alpha holds over temperature.
.option method=gear
.include $ROOT/benches/trim_steps.sp

bsink sinkbus 0 v = sink_min + 0.5*(v(vdd) - sink_min)
bsource sourcebus 0 v = 0.5*(v(vdd) - source_headroom)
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

.control
setplot const
let mean = vector(8)
let temperatures = vector(8)
let temperatures[0] = -40
let temperatures[1] = -20
let temperatures[2] = 0
let temperatures[3] = 27
let temperatures[4] = 50
let temperatures[5] = 85
let temperatures[6] = 105
let temperatures[7] = 125
let sink = vector(8)
let chosen = 0
let best = 0
let neighbour = 0
let alpha = 0
let index = 0
let celsius = 0
let complete = 1

* TRIM SEARCH
option temp=$&trim_temperature
tran 0.1u 95u uic
let code = 0
while code < 8
  let at = 24.5e-6 + 10e-6*code
  let sum = 0
  let count = 0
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

* Sensitivity to the resistor at 27 C: a higher code leaves one segment less in.
let neighbour = chosen + 1
if chosen eq 7
  let neighbour = 6
end
let squares_chosen = fixed_squares + (7 - chosen)*segment_squares
let squares_neighbour = fixed_squares + (7 - neighbour)*segment_squares
let alpha = -ln(const.mean[neighbour]/const.mean[chosen])/ln(squares_neighbour/squares_chosen)

* SWEEP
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
let index = 0
while index < 8
  let celsius = const.temperatures[index]
  option temp=$&celsius
  tran 0.1u 31u uic
  let found = 0
  meas tran point find i(vs1) at=30u
  let found = point*0 + 1
  if found eq 0
    let complete = 0
  else
    let const.sink[index] = point
  end
  let index = index + 1
end

* FIGURES
* Box method: (greatest - least) / (the 27 C current x 165 C), in ppm/C.
if complete eq 1
  let card = vector(8)
  let index = 0
  while index < 8
    let celsius = const.temperatures[index]
    let factor = (1 - 2.47e-3*(celsius - 25) + 2.7e-6*(celsius - 25)^2)/(1 - 2.47e-3*2 + 2.7e-6*4)
    let card[index] = const.sink[index]*factor^(-alpha)
    let index = index + 1
  end
  let drift = 1e6*(vecmax(const.sink) - vecmin(const.sink))/(const.sink[3]*165)
  let drift_card = 1e6*(vecmax(card) - vecmin(card))/(card[3]*165)
  echo "trim_code = $&chosen"
  echo "alpha = $&alpha"
  echo "drift_ppm = $&drift"
  echo "drift_card_ppm = $&drift_card"
  let index = 0
  foreach name m40 m20 0 27 50 85 105 125
    let value = const.sink[index]*1e6
    echo "sink_ua_$name = $&value"
    let value = card[index]*1e6
    echo "card_ua_$name = $&value"
    let index = index + 1
  end
end
.endc
.end
