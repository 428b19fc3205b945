* SG13G2 off leakage at ff, 125 C, 1.32 V: gate on source, drain across the supply. Run in a folder whose .spiceinit loads the OSDI models (studies/sg13g2_core/simlib.py writes one): ngspice -b leakage.sp
.lib "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ff
.temp 125
vdd vdd 0 1.32
vp1 vdd s1 0
xp1 0 vdd s1 vdd sg13_lv_pmos w=4u l=0.13u
vp2 vdd s2 0
xp2 0 vdd s2 vdd sg13_lv_pmos w=4u l=0.5u
vp3 vdd s3 0
xp3 0 vdd s3 vdd sg13_lv_pmos w=4u l=1u
vn1 n1 0 0
xn1 vdd 0 n1 0 sg13_lv_nmos w=1u l=0.13u
vn2 n2 0 0
xn2 vdd 0 n2 0 sg13_lv_nmos w=10u l=1u
vn3 n3 0 0
xn3 vdd 0 n3 0 sg13_lv_nmos w=0.42u l=0.5u
.control
op
let p_4_013 = i(vp1)*1e9
let p_4_05 = i(vp2)*1e9
let p_4_1 = i(vp3)*1e9
let n_1_013 = -i(vn1)*1e9
let n_10_1 = -i(vn2)*1e9
let n_042_05 = -i(vn3)*1e9
print p_4_013 p_4_05 p_4_1 n_1_013 n_10_1 n_042_05
.endc
.end
