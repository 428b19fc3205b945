# Mismatch, trim under mismatch and temperature (SKY130)

## The mc bench

`benches/mc.sp` is one mismatch sample per run; sign-off draws the sample with its own fixed
seeds and keeps it through the run. The bench trims as in production, at `trim_temp` (27 C) and
`vdd_nom` on the corner's process, with the outputs in the middle of their windows: the code
steps from 0 to 7 within one transient from zero (review finding BK5), each code held 10 us and
read 0.5 us before its end, and the code nearest the target by the mean of the eight outputs is
kept. A second transient at the corner's temperature and the chosen code holds the outputs in
the middle, at the bottom and at the top of their windows. It prints each output's deviation
from the mean of all eight at the middle (`sink1_pct` ... `source4_pct`), whether the chosen
code lies within half a step of the target (`trim_reached`, the step taken toward the target as
in `core_dc.sp`), and the least and greatest output over both ends of the windows
(`iout_min_ua`, `iout_max_ua`). Both transients read with Gear integration (finding B12).

The locked rows `mismatch_sink1` ... `mismatch_source4` take 30 samples at `typical` with the
`3sigma` statistic. The project's own rows `mc_trim_reach`, `mc_iout_low` and `mc_iout_high` take
30 samples at `slow_0c` and at `fast_85c`, and every sample must hold.

tcltest `mc-1` to `mc-7` run the bench's own control section on a stand-in block of known
currents: unequal outputs in both orders (a +0.1 uA output reads +2.326% of a 4.3 uA mean), the
least and greatest over the window, a target just within and just past half a step above the
highest code, an output just past 6.75 uA, and a missing output reading, which prints no figure.

## Prediction

`bin/isabias mismatch designs/bias_generator.tcl --kit sky130` gives the Pelgrom prediction of
each output's 3 sigma deviation from the mean of all eight, from the kit fit's `AVT` and `ABETA`
at the nearest fitted length: the two mirror units of each output, its cascode's offset through
the mirror's drain (the bank review's BK2), the sink reference, and for the sources the source
reference and the source feed MFN, which copies the sink reference. Errors common to all eight
outputs drop out of the deviation. The source reference and the source feed reach the sinks too,
through the mean, each with half its weight.

Sign-off estimates each row's 3 sigma from 30 samples, and that estimate spreads widely: a row
whose true 3 sigma is 2.5% reads over 3% on about one draw in eight, and at 2.0% on about one
in a thousand. The 12/4 sink units were predicted at 2.31% and read 2.27 to 2.52% over 200
samples (review finding B17), so the sink units, the sink reference and the source feed are now
20/8 in two 10 um fingers. The prediction is 1.45% for each sink and 1.61% for each source, and
the least-area search holds its prediction to 2.0% (`doc/sizing.md`).

| Sink units | Sinks | Sources | Least margin of the units | Block area |
| --- | --- | --- | --- | --- |
| 12/4 (signed off before) | 2.31% | 1.99% | 69.0 mV | 12606 um2 |
| 24/6, three 8 um fingers | 1.58% | 1.66% | 73.8 mV | not drawn (an odd finger count for MRN and MFN) |
| 24/6, four 6 um fingers | 1.58% | 1.66% | 73.8 mV | 18016 um2 |
| 12/8 | 1.59% | 1.66% | 42.9 mV | not drawn |
| 20/6 | 1.65% | 1.69% | 71.1 mV | not drawn |
| 20/8 (kept) | 1.45% | 1.61% | 66.5 mV | 13696 um2 |

The margins are the least of MRN, MFN and the sink units at `slow_cold` and `fast_85c` from the
block's margin bench on the schematic (`bin/isabias margins ... --cell bias_generator`,
2026-12-26). The areas are sign-off's box for the kept and the earlier units, and the build's
own figure (`build/gds/sky130/bias_generator.area`) for the 24/6 trial.

From `signoff run signoff/bias_generator_sky130.toml` of 2026-12-26 on the extracted block with
the 20/8 units, the `3sigma` row's greater bound about the mean over 30 samples, beside the run
with the 12/4 units of the same day:

| Output | 20/8, 30 samples | Prediction | 12/4, 30 samples | Prediction |
| --- | --- | --- | --- | --- |
| sink 1 | 1.58% | 1.45% | 2.70% | 2.31% |
| sink 2 | 1.34% | 1.45% | 2.65% | 2.31% |
| sink 3 | 1.49% | 1.45% | 2.37% | 2.31% |
| sink 4 | 1.79% | 1.45% | 2.63% | 2.31% |
| source 1 | 1.45% | 1.61% | 1.78% | 1.99% |
| source 2 | 1.37% | 1.61% | 2.22% | 1.99% |
| source 3 | 1.60% | 1.61% | 2.31% | 1.99% |
| source 4 | 1.55% | 1.61% | 2.04% | 1.99% |

Every row is met; the tightest is sink 4, at 1.79% against 3%. tcltest `mc-8` runs 30 samples
of the bench on the schematic at `typical` and holds the samples' 3 sigma at sink 1 within a
factor of 1.5 of the prediction either way.

## 200 samples at three corners

`signoff sim signoff/bias_generator_sky130.toml mc --samples 200 --seed 5150 --corner
typical,slow_0c,fast_85c` on the extracted block with the 20/8 units (2026-12-26, 600 runs, a
seed that sign-off's own draw does not use) gives each output's `3sigma` bound about the mean,
the figure that the rows judge and that holds the 3 sigma itself:

| Output | typical | slow_0c | fast_85c |
| --- | --- | --- | --- |
| sink 1 | 1.47% | 1.58% | 1.25% |
| sink 2 | 1.37% | 1.48% | 1.17% |
| sink 3 | 1.40% | 1.51% | 1.19% |
| sink 4 | 1.40% | 1.51% | 1.20% |
| source 1 | 1.48% | 1.60% | 1.27% |
| source 2 | 1.48% | 1.60% | 1.27% |
| source 3 | 1.46% | 1.57% | 1.25% |
| source 4 | 1.47% | 1.59% | 1.26% |

Every output stays within 2.0% at every corner, so no corner is a miss. The prediction is made
at `typical` and reads 1.45% and 1.61% there, and the samples read 0.94 to 1.01 times it at the
sinks and 0.91 to 0.92 times at the sources. In the same run every one of the 600 samples reached its trim target, and the outputs
stayed between 3.65 uA (`slow_0c`) and 5.12 uA (`fast_85c`) over both ends of their windows.
The 12/4 units read 2.27 to 2.52% at the sinks over 200 samples at `typical` and up to 2.74% at
`slow_0c` (seed 2718, figures given with the issue that asked for this change, not rerun here).

## Trim under mismatch

The search's resistor left the slow corners at the top of the trim range. Each attempt was run
on the schematic with `signoff sim signoff/bias_generator_sky130.toml mc --corner C --schematic`
(30 samples, 2026-12-26), and the one kept in the sign-off run:

| Attempt | RF (0.69 um wide) | slow_0c | fast_85c |
| --- | --- | --- | --- |
| the search's | 7.81 um | sample 10 missed: code 7 gave a mean of 3.94 uA, 0.24 uA under the 4.18 uA target, where half a step was 0.16 uA; the others reached | every sample reached |
| 1 | 7.17 um, one segment's resistance shorter | every sample reached, codes 5 to 7 | every sample reached, but 6 of 30 at code 0, the bottom of the range |
| 2 (kept) | 7.49 um, half a segment's resistance shorter | every sample reached, codes 5 to 7 | every sample reached, codes 1 to 3 |

RF is shortened in `designs/bias_generator_sky130.hand.tcl`. In the sign-off run of 2026-12-26,
on the extracted block with the 20/8 sink units, every sample reached its target at both
corners (`mc_trim_reach` 1 in all 60). The codes were 5 (2 samples), 6 (26) and 7 (2) at
`slow_0c` and 1 (16), 2 (13) and 3 (1) at `fast_85c`, and the outputs stayed between 3.66 uA
(`slow_0c`, sample 15) and 5.05 uA (`fast_85c`, sample 17). The range now spans the process corners with about one code to spare
at each end for mismatch, which is all that a 3-bit trim of 5.7 to 8.5% steps gives (finding
B15).

## Temperature

`benches/temp.sp` trims at 27 C as `mc.sp` does, then reads sink 1 at -40, -20, 0, 27, 50, 85,
105 and 125 C, each from a transient from zero at the chosen code, and prints the box-method
drift: the greatest less the least current over the 27 C current and 165 C. Beside it,
`drift_card_ppm` is the same figure with each current scaled by the model card's resistor
change, `(R_card(T) / R_card(27 C))^-alpha`, where the card's body gives tc1 = -2.47e-3/K and
tc2 = 2.7e-6/K2 about 25 C and `alpha = -d ln I / d ln R` is read at 27 C from the chosen code and
its neighbour (the plan's known model gap: ngspice applies no coefficient to res_xhigh_po).

From the sign-off run of 2026-12-26 on the extracted block: code 4, `alpha` 0.984, 2854 ppm/C as
simulated and 5720 ppm/C with the card's coefficients, against the stretch row's 300 ppm/C. The
row is missed by the block's nature: the beta multiplier's current is `n UT ln K / R` in weak
inversion, so `d ln I / dT = 1/T - alpha tc1`, which is 1/300 K = 3333 ppm/C with the simulated
resistor and 3333 + 0.984 x 2470 = 5764 ppm/C with the card's, beside the bench's 2854 and 5720
ppm/C (the box figure of a curve that is not straight reads below its slope at 27 C). tcltest
`temp-1` holds the bench's arithmetic on a stand-in whose outputs rise 0.3% a degree: 3000 ppm/C,
and the card's figure against a hand calculation within 0.1%. A stretch row gates nothing;
meeting it needs a PTAT-cancelling reference (the plan's later PTAT and bandgap option,
`roadmap:ptat_bandgap`).

## Run time

The mc bench's 90 runs (30 at each of three corners) and the temp bench added little to the
sign-off: the whole spec group ran in 217 s, against 194 s before them (both on the extracted
block, `signoff run` of 2026-12-26). The dc bench still runs one transient per code.
