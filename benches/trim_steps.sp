* Supply and trim-code drive shared by the benches that step the trim codes inside one run
* (mc.sp, temp.sp), powered up from zero. While mode is 0 the code steps from 0 to 7: code 0 from
* the start and each later code for 10 us, changing at 25, 35, ... 85 us. Once the bench sets mode
* to 1 the code is the one that the bench holds on hold0 to hold2 (one bit each, 0 or vdd_nom).
vmode mode 0 0
vramp ramp 0 pwl(0 0 10u {vdd_nom})
bvdd vdd 0 v = v(ramp)

vstep0 step0 0 pwl(0 0 25u 0 25.01u {vdd_nom} 35u {vdd_nom} 35.01u 0 45u 0 45.01u {vdd_nom} 55u {vdd_nom} 55.01u 0 65u 0 65.01u {vdd_nom} 75u {vdd_nom} 75.01u 0 85u 0 85.01u {vdd_nom})
vstep1 step1 0 pwl(0 0 35u 0 35.01u {vdd_nom} 55u {vdd_nom} 55.01u 0 75u 0 75.01u {vdd_nom})
vstep2 step2 0 pwl(0 0 55u 0 55.01u {vdd_nom})
vhold0 hold0 0 0
vhold1 hold1 0 0
vhold2 hold2 0 0
bb0 b0 0 v = v(mode) > 0.5 ? v(hold0) : v(step0)
bb1 b1 0 v = v(mode) > 0.5 ? v(hold1) : v(step1)
bb2 b2 0 v = v(mode) > 0.5 ? v(hold2) : v(step2)
