fit sg13g2
mos nmos 1 {vt0 0.22 n 1.1 kp 3e-4 gamma 0.3 psi 0.8 theta 0 sigma 0.016 lambda 0.08 dvt0_dt -8e-4 dn_dt -1e-4 bex -1.9}
