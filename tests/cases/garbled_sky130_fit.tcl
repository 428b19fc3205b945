fit sky130
conditions {width_um 5}
mos nmos 1 {vt0 0.62 n 1.4x kp 5e-4 gamma 0.44 psi 0.8 theta 1.5 sigma 0.006 lambda 0.01 dvt0_dt -5e-4 dn_dt -9e-4 bex -1.1}
