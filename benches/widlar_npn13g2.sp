* Widlar current source on SG13G2 npn13G2, supply sensitivity at 30 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27

* Nx=10 keeps 1 mA at 4% of the device's knee current (IKF), where Nx=1 sits at 44%.
.param nx=10 self_heating=1 r1=29.2k r2=11.9k vout=1.0
.csparam r2_ohm={r2}

* REFERENCE
vcc vcc 0 30
vr1 vcc top 0
r1 top ref {r1}
vc1 ref c1 0
xq1 c1 ref 0 0 npn13G2 Nx={nx} selft={self_heating}

* OUTPUT
* Q2's collector sits on its own source, so its Early effect stays out of the sensitivity.
xq2 c2 ref e2 0 npn13G2 Nx={nx} selft={self_heating}
r2 e2 0 {r2}
vc2 out c2 0
vout out 0 {vout}

btemperature temperature 0 v=temper

.control
dc vcc 28.5 33 1.5
if length(v(ref)) = 4
  echo "widlar_npn13g2: sweep done"
else
  echo "widlar_npn13g2: the supply sweep did not complete"
  quit 1
end

* 28.5, 30, 31.5 and 33 V
let vcc_v = v(vcc)
let iref = i(vr1)
let ic1 = i(vc1)
let i0 = i(vc2)
let ie2 = v(e2)/r2_ohm
let vbe2 = v(ref) - v(e2)
let vt = 1.380649e-23*(v(temperature) + 273.15)/1.602176634e-19

let temp_c = v(temperature)[1]
let temp_k = temp_c + 273.15
let vcc_nom = vcc_v[1]
let iref_ua = 1e6*iref[1]
let ic1_ua = 1e6*ic1[1]
let i0_ua = 1e6*i0[1]
let vbe1_mv = 1e3*v(ref)[1]
let vbe2_mv = 1e3*vbe2[1]
let ie2r2_mv = 1e3*v(e2)[1]

* Central differences over 28.5 to 31.5 V, a 10% change
let supply_step = (vcc_v[2] - vcc_v[0])/vcc_v[1]
let supply_step_pct = 100*supply_step
let s_iref = (iref[2] - iref[0])/iref[1]/supply_step
let s_ic1 = (ic1[2] - ic1[0])/ic1[1]/supply_step
let i0_change_pct = 100*(i0[2] - i0[0])/i0[1]
let i0_step_up_pct = 100*(i0[3]/i0[1] - 1)

* Incremental ideality, VBE change over VT ln of the collector current change
let q1_ideality = (v(ref)[2] - v(ref)[0])/(vt[1]*ln(ic1[2]/ic1[0]))
let q2_ideality = (vbe2[2] - vbe2[0])/(vt[1]*ln(i0[2]/i0[0]))
let beta2 = i0[1]/(ie2[1] - i0[1])
let beta1 = ic1[1]/(iref[1] - ic1[1] - (ie2[1] - i0[1]))
let base_share_pct = 100*(iref[1] - ic1[1])/iref[1]
let q1_rise_k = v(xq1.t)[1]
let q2_rise_k = v(xq2.t)[1]

echo "temp_c = $&temp_c"
echo "temp_k = $&temp_k"
echo "vcc_nom = $&vcc_nom"
echo "iref_ua = $&iref_ua"
echo "ic1_ua = $&ic1_ua"
echo "i0_ua = $&i0_ua"
echo "r2_ohm = $&r2_ohm"
echo "vbe1_mv = $&vbe1_mv"
echo "vbe2_mv = $&vbe2_mv"
echo "ie2r2_mv = $&ie2r2_mv"
echo "supply_step_pct = $&supply_step_pct"
echo "s_iref = $&s_iref"
echo "s_ic1 = $&s_ic1"
echo "i0_change_pct = $&i0_change_pct"
echo "i0_step_up_pct = $&i0_step_up_pct"
echo "q1_ideality = $&q1_ideality"
echo "q2_ideality = $&q2_ideality"
echo "beta1 = $&beta1"
echo "beta2 = $&beta2"
echo "base_share_pct = $&base_share_pct"
echo "q1_rise_k = $&q1_rise_k"
echo "q2_rise_k = $&q2_rise_k"
.endc
.end
