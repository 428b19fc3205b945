# Least-area sizing

`bin/isabias size designs/bias_generator.tcl --kit KIT` sizes the reference core, its two bias
branches and the bank units for least area, and writes `designs/bias_generator_KIT.sizes.tcl`.
Netlists and layouts are built from that committed file and never run the search, so a planted
fault that edits a size stays in the build. The search runs no ngspice. It works on the fitted
device model of `doc/kit_fits.md`, first with closed forms to screen a point and then with a full
DC solve of the described netlist to confirm the least-area points.

## Search

A point is a bank ratio, a ratio `K` and a unit NMOS (MN1, and each of the `K` units of MN2). The
ratio is 1, 2 or 4, so that `Ic` times the ratio is the 5 uA output. `K` runs from 2 to 16 and the
unit over the kit's grid of lengths (0.5 to 8 um) and widths. For each point the search takes, in
this order:

1. the trim target that centres the 0 to 85 C span of the output on the window's geometric
   centre, using the model card's resistor coefficients on SKY130 (review finding R2);
2. the drawn resistance for that target at the typical, slow and fast corners, and the loop's
   state at `typical`, `slow_cold`, `fast_hot` and `fast_85c`;
3. the output at 0 and 85 C at each process and sheet corner, and the supply current at
   `fast_hot`;
4. the least-area PMOS mirror, with or without a cascode where the kit table allows one, that
   keeps its headroom at `slow_cold`, the supply change and the largest trim step;
5. the trim network (a fixed RF and seven equal segments) and the least-area resistor widths;
6. the core cascode, the feeds and the two bias diodes, each diode placed deepest inside the
   window that every device on `vcn` or `vcp` sets at `slow_cold` and `fast_85c`;
7. the bank units that meet the copy mismatch budget, counted as the deviation of each output
   from the mean of all eight (finding R7).

The area is the sum of `(W + 2a)(L + 2b)` over every device, with the kit table's footprint
margins `a` and `b`, and each part is then multiplied by the kit's overhead factor for diffusion
extensions, dummies and ring. The report splits it into resistor, core, bank and overhead.

The eleven least-area points are then solved whole at `typical`, `slow_cold`, `fast_hot` and
`fast_85c`, with the trim code that the kit's switches give at each corner. A point whose solve
fails, or misses a margin, the supply change or the supply current, is set aside and reported.

## Rules

| Rule | Limit | Where it is judged |
| --- | --- | --- |
| headroom | `VDS - VDSAT` of 50 mV or more for every mirror and cascode device, body effect included | `slow_cold` (screen and full solve), `fast_85c` (cascode windows and full solve) |
| supply change | 1.5% at most from `vdd_min` to `vdd_max` | `typical`, `slow_cold`, `fast_hot` |
| supply current | 20 uA at most, core, feeds, start-up and both bank references | `fast_hot` |
| copy mismatch | 3 sigma of 2.0% at most | Pelgrom's law on the fitted AVT and ABETA |
| trim step | 10% at most, the largest current step between codes | `typical` |
| output | 3.41 to 6.41 uA over 0 to 85 C after trim, with half a step | `typical`, `slow_cold`, `fast_hot` |
| bank ratio | whole, with `Ic` times the ratio equal to 5 uA | every point |
| `K` | even, so that MN1 sits at the centre of the common-centroid row | every point |
| resistor pieces | at least the kit table's shortest length (5 um on SKY130, 2 um on SG13G2) | every point |

The output limits are the specification's 3.25 to 6.75 uA, narrowed by 5% on each side for the
bank's own copy error.

The mismatch limit is 2.0% against the specification's 3% because sign-off estimates each
output's 3 sigma from 30 samples, and that estimate spreads widely about the true figure. A row
whose true 3 sigma is 2.5% reads over 3% on about one 30-sample draw in eight, so one of four
such rows fails on about two draws in five, and a change that only draws the samples anew can
fail CI. At 2.0% a row reads over 3% on about one draw in a thousand. The limit was 2.4% until
the sinks of the signed-off block, predicted at 2.31%, read 2.27 to 2.52% over 200 samples
(review finding B17). tcltest `size-49` holds the screen just inside and just past 2.0%, and
`size-50` every bank that the search keeps.

## SKY130

The committed sizes come from `bin/isabias size designs/bias_generator.tcl --kit sky130 --ratio 2`
(run on 2026-12-25 with the 2.4% mismatch limit, report below, and again on 2026-12-26 with the
2.0% limit, as in the next section). The search was held to bank ratio 2 because the block of the
plan copies a 2.5 uA core by two and the bank issue that follows builds two mirror units behind
each cascode, and because the core's own rows (1.71 to 3.21 uA) are the output window divided by
two. Over all three ratios the least-area point has ratio 4, so a core of a quarter of the
output current (see the benchmark below). It would change the core's current, its own rows and the bank, so it is not
taken without a review of that change.

The report of `make sizes` (2026-12-25), which reran the same command and wrote the same file:

```
least-area search for sky130
points evaluated 1050, bank unit pairs 4900, points meeting every screen 121, search 201.5 s
points set aside by the screen:
    131  supply current N uA at fast_hot
     89  no PMOS mirror meets the headroom, the supply change and the trim step
     22  output N uA at typical/N over the window
      7  output N uA at slow_cold/N over the window
     12  output N uA at slow_cold/N under the window
     38  no width gives a trim segment of the shortest length
    490  K is odd, so the mirror units cannot sit evenly about the diode unit
     67  output N uA at fast_hot/N under the window with half a step
     71  output N uA at slow_cold/N under the window with half a step
      2  output N uA at fast_hot/N over the window

rank   ratio   K unit_n    mirror_p bank_n    bank_p    resistor     core     bank overhead    total
least    2   6 10/1      4/4      12/4      5/8            425      615     1450     2278     4768
1        2   6 16/0.5    4/4      12/4      5/8            429      638     1450     2303     4821
2        2   6 12/1      6/2      12/4      5/8            433      641     1451     2308     4833
3        2   6 20/0.5    3/2      12/4      5/8            436      658     1436     2312     4843
4        2   6 16/1      3/2      12/4      5/8            431      683     1436     2334     4884
5        2   8 10/0.5    4/4      12/4      5/8            481      636     1450     2327     4894
6        2   8 10/1      3/2      12/4      5/8            476      655     1436     2329     4896
7        2   8 12/0.5    4/2      12/4      5/8            483      645     1441     2328     4897
8        2   6 24/0.5    2/2      12/4      5/8            432      701     1432     2348     4913
9        2  16 6/0.5     2/2      5/8       8/8            593      551     1467     2314     4925
10       2   8 12/1      2/2      12/4      5/8            472      689     1432     2356     4948

chosen point (areas in um2, estimates before layout):
  output target at 27 C 4.179 uA, core target 2.090 uA (0 C factor 0.886, 85 C factor 1.418, card resistor coefficients)
  resistor 24632 + 7 x 2025 ohm, step 9.0%, core offset 3 sigma 7.7%
  predicted supply change 0.15% (screen), 0.45% at slow_cold (full solve)
  supply current at fast_hot 19.1 uA (screen), 14.9 uA (full solve, core and two bank references)
  least margin at slow_cold and fast_85c 65 mV (MN2 at slow_cold, full solve); vcn diode 3 mV and vcp diode 48 mV inside their windows
  copy mismatch 3 sigma 2.36% (worst sink2)
```

With the mismatch limit at 2.0% (run of 2026-12-26, search 275.1 s; a second run of the
committed code wrote the committed file again byte for byte) the search keeps the same core
point and the same resistor, and its least-area point changes only where the bank reaches:

```
rank   ratio   K unit_n    mirror_p bank_n    bank_p    resistor     core     bank overhead    total
least    2   6 10/1      4/4      5/8       8/8            425      553     1486     2251     4714
  copy mismatch 3 sigma 1.93% (worst source1)
```

The bank units move to 5/8 and 8/8, and with them the core cascode from 24/0.5 to 5/0.5 and the
`vcn` diode from 0.42/2 to 0.42/4, both on `vcn` with the sink units. The block does not take
the search's bank. Its PMOS side was already sized over the search (finding B8), and its sink
units are 20/8, from the 200-sample runs of `doc/mismatch.md`. The hand sizes therefore keep
the core cascode and the `vcn` diode at the sizes with which the core was signed off, and the
netlists differ from the earlier ones only in the sink units.

The search's own figures for the committed point, against simulation:

| Figure | Search | Simulated | Simulation |
| --- | --- | --- | --- |
| largest trim step | 9.0% (closed form, `typical`) | 8.5% (code 6 to 7; the steps run from 5.7%) | `signoff sim ... core_dc --schematic`, `typical`, `slow_cold` and `fast_hot` alike |
| supply change, worst | 0.45% at `slow_cold` (full solve) | 0.52% at `slow_cold` | `signoff run`, extracted |
| least margin at `slow_cold` | 65 mV, MN2 (full solve) | 75 mV MNC2, 87 mV MN2 | `make check`, ngspice `.op` at code 6 |
| core current at `typical` | 2.150 uA (check's prediction, code 5) | 2.148 uA | `make check`, ngspice `.op` |
| core and resistor area | 1867 um2 | 1841 um2 drawn | `signoff run`, `bias_core.area_um2` |

The supply current that the search gives at `fast_hot` (14.9 uA) counts both bank references,
which are not built yet, so it has no simulated counterpart.

The searched sizes against the hand-chosen ones of `doc/core_sizing.md` before this change:

| | Hand-chosen (commit 50c021d) | Searched |
| --- | --- | --- |
| K, unit | 8, 10/1 | 6, 10/1 |
| NMOS cascodes | 5/0.5 | 24/0.5 |
| PMOS mirror | 16/4 | 4/4 |
| `vcn` feed and diode | 8/4, 0.84/8 | 2/4, 0.42/2 |
| `vcp` feed and diode | 5/1, 2/2.5 | 5/1, 2/8 |
| RF, segments | 0.69 x 8.55, 5.73 x 5.3 | 0.69 x 7.81, 5.73 x 5.65 |
| core target | 2.16 uA | 2.09 uA |
| area estimate, core and resistor with overhead | 2113 um2 | 1867 um2 |
| drawn bounding box of `bias_core` | 44.9 x 44.7 um, 2007 um2 | 45.7 x 40.3 um, 1841 um2 |
| estimate over drawn | 1.05 | 1.01 |
| extracted wiring capacitance | 237 fF | 217 fF |
| core current after trim, least and greatest | 1.976 uA (slow_0c), 2.569 uA (fast_85c) | 2.003 uA (slow_0c), 2.442 uA (fast_85c) |
| supply change, worst | 0.42% (slow_cold) | 0.52% (slow_cold) |
| power-down current, worst | 103.2 nA (fast_hot) | 95.5 nA (fast_hot) |
| start-up time, worst | 0.20 us (slow_cold) | 0.21 us (slow_0c) |
| `su` at the running point, worst | 7.0 mV | 7.3 mV |
| supply current at code 4, typical and fast_hot | 7.93 and 12.25 uA | 7.36 and 11.37 uA |

The estimates come from `bin/isabias area designs/bias_generator.tcl --kit sky130 --sizes FILE`,
the hand-chosen file being `tests/cases/hand_sky130.sizes.tcl`, which has no bank sizes, so the
comparison leaves out the bank. The drawn areas and the figures come from `signoff run
signoff/bias_generator_sky130.toml` on 2026-12-25, once on a checkout of commit 50c021d and once
on the searched sizes, both on the extracted netlist, and the supply currents from `signoff sim
signoff/bias_generator_sky130.toml core_op` on each. Both runs ended `SIGNOFF OPEN` with every
core row met and both faults caught. The hand-chosen run used the start-up bench as it was then,
with 0.5 us steps (finding B4).

The searched core is 8% smaller drawn and draws 7% less supply current, mostly because the PMOS
mirror and the `vcn` feed are a quarter of their earlier size. Its supply change is 0.1 point
higher, and it is still a third of the core's 1.5% limit.

The table is the comparison made when the search's sizes were first committed. The core has
changed since: a hand-sized `vcp` diode (3.5/8, on `vdd`), a start-up pull-up of two devices with
their gates on `vcn`, dummies and a ring around the PMOS pair, and a netlist that gives every
device in its fingers (review findings B8, B9 and B11). Hand sizes live in
`designs/bias_generator_sky130.hand.tcl`, which `bin/isabias` lays over the generated file and
names in each netlist's title. The core's present figures are in
`doc/core_operating_point.md`.

## Operating-point check

`bin/isabias check designs/bias_generator.tcl --kit KIT` solves the emitted `bias_core` netlist on
the fitted model at `typical` and `slow_cold`, at the trim code that the model picks, and runs
ngspice `.op` on the same netlist and code. Because a res_xhigh_po core can hold a false
operating point, the check also runs a transient from zero and takes every figure from it when
the two core currents differ by more than 1%. Each node voltage and branch current more than 10%
from ngspice fails, and the report names it. The report also gives ngspice's `VDS`, `VDSAT` and
their difference for every mirror, cascode and feed device beside the predicted margin. With
`--listed signoff/pending`, as `make check` and CI run it, a miss that stands in the open list
keeps the check open, and an unlisted miss or a listed figure now within 10% fails it.

A node more than 0.1 V outside the rails marks a false state in either analysis. At SKY130
`slow_cold` the transient from zero now lands on one (259 uA, with `rs` at 174 kV), and the check
takes its figures from the `.op`, whose core current of 1.65 uA is within 0.5% of the
model's. tcltest `check-39` to `check-42` hold the rule.

From `make check` on 2026-12-25:

| Kit, corner | Figures beyond 10% | Least margin in ngspice |
| --- | --- | --- |
| SKY130, typical (code 5) | `v(su)` -31.5%, `i(MS1)`, `i(MS5)` and `i(MS3)` -25.1% | MN2, 82 mV |
| SKY130, slow_cold (code 6) | `v(su)` -79.5%, `i(MS1)` -75.2%, `i(MS5)` -76.6%, `i(MS3)` -77.0% | MN2, 72 mV |
| SG13G2 trial, typical (code 4) | none | MNC1, -79 mV |
| SG13G2 trial, slow_cold (code 6) | `v(su)` +19.0% | MN2, -10 mV |

The pull-up carries some 19 nA at `typical` and 110 pA at `slow_cold`, with its gates on `vcn`,
deep in weak inversion and below the currents of the fit, and `su` sits microvolts above `vss`
with MS3 in deep triode, where the fitted model is weakest (finding F8 of the model review).
Every miss stands in `signoff/pending` with its figures. On SKY130 every other figure is within
2.6% at `typical` and 10% at `slow_cold` (`i(MVN)`, 9.70%). Both the check's model and its
netlist take every device in its fingers (review finding B11).

The check is held to a hand calculation at one node by tcltest `size-32`: at `typical` the loop
sets `VGS(MN1) - VGS(MN2) = v(rs)`, and the all-region form with the fitted n, kp, gamma and psi
of the 10/1 unit gives 62.3 mV, where the check predicts 62.2 mV and ngspice gives 62.0 mV.

## SG13G2

No SG13G2 point passes the search's screen. In `bin/isabias size designs/bias_generator.tcl
--kit sg13g2 --ratio 2 --unmet nearest` (run on 2026-12-25) the 560 points of even `K` are set
aside on the supply current at `fast_hot` (428), on the output window (111) and on the PMOS
mirror (21). The 0.42/8 start-up pull-up alone takes 2.3 uA of the 20 uA at `fast_hot` in the
fitted model. The first run of the search over all three ratios found no point either.

With `--unmet nearest` the search then runs again, noting each rule that a point misses. Its
eleven nearest points miss three rules: a trim step of 15 to 17% (seven equal segments cannot span the
rhigh corners within 10%, finding S3), the output at `slow_cold` and 0 C with half a step, and
the `vcn` and `vcp` windows, which close by 220 to 260 mV at 1.08 V. All of them take the
least-area 1/0.5 PMOS mirror, and the full solve of the nearest does not converge. An earlier run
of the nearest-miss search gave the same points, and none of its 31 nearest solved, so none of
them is a usable core.

The reason is the core's form at 1.08 V. With the unit's diode connection behind the cascode
MNC1, `ng` carries both drain voltages, and every device needs 50 mV over its `VDSAT`:
`VGS(MN1) >= VDSAT(MN1) + VDSAT(MNC1) + 100 mV`, about 0.33 V at `typical`, where the lv NMOS
10/1 at 2 uA has a `VGS` of 0.21 V (ngspice's figures in `bin/isabias check` of the trial below).
A narrower unit raises `VGS` but raises `VDSAT` with it.

`designs/bias_generator_sg13g2.sizes.tcl` is therefore a hand trial of the core, with the
resistor and trim target that the search computes for K = 8 and a 10/1 unit, so that the SG13G2
netlists can be emitted and checked. `bin/isabias check` tracks it within 10% at every figure
except `su` at `slow_cold` (+11.2%), and prints the margins that it misses: MNC1 at -79 mV and
MN2 at 31 mV at `typical`, MN1 at 24 mV and MN2 at -10 mV at `slow_cold`. The trial and the
core's form stay under `roadmap:sg13g2_sizing`.

## Benchmark

`make bench` runs the search over all three bank ratios on SKY130 and counts what a brute-force
sweep would simulate. From the run of 2026-12-25:

| Figure | Value |
| --- | --- |
| points evaluated | 3150, with 14700 bank unit pairs |
| points through the screen | 284 |
| points solved whole | 11 |
| run time | 660 s (screen 579 s), no ngspice run |
| least area over all ratios | 4063 um2, bank ratio 4, K = 6, 10/1 unit |
| brute force | 1.36e15 combinations x 69 ngspice runs = 9.4e16 runs |

A brute-force sweep simulates every combination that the search enumerates or picks (ratio, K,
unit, mirror, cascode option, core cascode, both diodes, both resistor widths and both bank
units) and judges each point as the search does: eight trim codes at three process and sheet
corners, the two supply ends at three corners, `fast_hot`, the output at 0 and 85 C at three
corners, the margins at `slow_cold` and `fast_85c`, and 30 mismatch samples. The count is
computed, not run. The benchmark gates nothing.
