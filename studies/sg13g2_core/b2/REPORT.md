# Reference core on SG13G2: form b2

A revision of form b1 after its review (`../review/REVIEW.md`). Its scripts ran in a scratch
folder, /work/sg13_b2, whose path some of them name; their run folders are not committed, and
the `.txt` files are their printed results.

Form b2 keeps the topology of form b1 (MN1 diode-connected at `x1`, MN2 as K units on the
trimmed resistor, MNC1 diode-connected at `n1`, MNC2 with its gate on `n1`, a cascoded 1:1 PMOS
mirror with the cascode gates on `vcp`, and `vcp` made by MVN, MVQ and MVP). The changes are in
the sizes, in the `vcp` branch, which gains a fixed rhigh strip (RV), and in the parts that b1
left ideal: the trim is a real rhigh network (fixed part and seven equal segments shorted by NMOS
switches), the core hangs from `vsw` behind a PMOS header, and a start-up with a `vcp` injector
is included. `vcp` is left free in power-down.

With the trim code that the 27 C trim picks, every ruled device holds 50 mV at `slow_cold` and
`fast_85c` in the nominal run, and both sides of the `vcp` window are at 64 mV or more. Over 30
mismatch samples with the trim redone for each sample, 3 of 30 fail at `slow_cold`
(least 45.5 mV) and 1 of 30 at `fast_85c` (49.9 mV), against about half of the samples for b1.
G4 (temperature span and trim step) is not fixed: the largest step is 13%.

## Method

Every figure comes from ngspice with the PSP 103 and R3 OSDI models of the PDK, one thread a run
and one run at a time (`.spiceinit` in every run folder). The one exception was the seed check
under Mismatch: two short runs overlapped with the running batch for a few seconds. The operating point is read at the end
of a 120 us transient from zero (`uic`) with a 10 us supply ramp. The margin is `VDS - VDSAT`
with VDSAT from the PSP output `vdss`. Ruled devices are MN1, every MN2 unit, MNC1, MNC2, MP1,
MP2, MPC1, MPC2, MVN and MVP. MVQ runs in triode by design and is left out, as are the trim
switches, the header and the start-up devices.

| Corner | MOS | rhigh | Temperature | Supply |
| --- | --- | --- | --- | --- |
| typical | mos_tt | res_typ | 27 C | 1.20 V |
| slow_cold | mos_ss | res_wcs | -40 C | 1.08 V |
| fast_hot | mos_ff | res_bcs | 125 C | 1.32 V |
| slow_0c | mos_ss | res_wcs | 0 C | 1.08 V |
| fast_85c | mos_ff | res_bcs | 85 C | 1.32 V |

The trim is picked per process corner at 27 C and 1.2 V (same MOS and sheet corner as the rule
corner), as the code whose core current is nearest 2.1 uA in ratio. The rule corner is then run
at that code.

## Sizes

| Device | W/L (um) | Connection | Change from b1 |
| --- | --- | --- | --- |
| MN1 | 3/1 | diode, `x1` | none |
| MN2 | 6 instances of 3/1 | gate `x1`, source `rs` | none |
| MNC1 | 6/2 | diode, `n1` over `x1` | 6/0.5 |
| MNC2 | 10/2 | gate `n1`, drain `pg`, source `x2` | 10/0.5 |
| MP1, MP2 | 5/4 | gate `pg`, source `vsw` | 4/4 |
| MPC1, MPC2 | 32/0.5 | gate `vcp` | 16/0.5 |
| MVN | 3/4 | gate `x1`, drain `vcp` | none |
| MVQ | 2/8 | gate `vcp`, source `vsw` | none |
| MVP | 0.42/1 | diode at `vg`, source on MVQ | 2/0.5 |
| RV | rhigh 0.5/20 | `vg` to `vcp` | new |
| RF | rhigh 1.5/25.6 | `rs` to `r1`, fixed part | new (b1 had one ideal length) |
| R1 ... R7 | rhigh 1.5/2.45 each | segments in series, R7 to `vss` | new |
| MT1 ... MT7 | 16/0.13 | short R1 ... R7, gates `t1` ... `t7` | new |
| MH | 4/0.13 | header, `vdd` to `vsw`, gate `pd` | new |
| MPD1 | 0.42/0.5 | pulls `x1` to `vss` in power-down | new |
| MS1, MS5 | 0.42/8 | series pull-up of `su` from `vsw`, gates `vss` | stand-in |
| MS2 | 0.42/1 | `su` injector on `pg` | stand-in |
| MS4 | 0.42/1 | `su` injector on `vcp` | stand-in |
| MS3 | 40/1 | sense, gate `x1`, pulls `su` down | stand-in |

Header, switch, pull-down and start-up sizes are the fixed sizes of the kit table. The segment
length is above the kit's 2 um minimum, which is why the strip is 1.5 um wide. The code is the
number of thermometer lines that are high, so code 0 is the longest resistor.

## Sizing steps

The sizes were found with `explore.py` (ideal strip length trimmed to 2.1 uA, then both rule
corners) and `gen.py` (the `vcp` branch at fixed lengths). The window is read from the margins
of MP1/MP2 (top edge) and MPC1/MPC2 (bottom edge), moved linearly with `vcp`.

| Step | Run | Effect |
| --- | --- | --- |
| b1 sizes, w = 1.5 strip | `runs/b1` | windows 21.6 mV (`slow_cold`) and 45.1 mV (`fast_85c`), MPC1 47.3 mV |
| MNC1 long channel, 6/2 | `runs/vL` | `n1` at `slow_cold` from 0.712 to 0.694 V, MNC1 keeps 69.6 mV at `fast_85c`. 8/2 gives 0.678 V but 51.6 mV (`runs/vO`). 12/4 and 16/8 fall to 41 and 40 mV (`runs/vM`, `runs/vN`) |
| MP 5/4 and MPC 32/0.5 | `runs/vP` | windows 50.7 and 39.9 mV. MP 6/4 alone closes `fast_85c` to 23.7 mV (`runs/vD`) |
| MNC2 10/2 | `runs/vP`, `runs/vR` | 8/2 leaves MN2 at 40.8 mV at `fast_85c` |
| MVP 0.42/1 and RV 0.5/20 | `runs/g_MVQ28MVP0421RV20` | `vcp` sides 77.5/74.8 mV (`slow_cold`) and 72.3/65.7 mV (`fast_85c`) |

The single-device table of `diodes.py` (`runs/diodes`) is what pointed to long channels for
MNC1: at the same margin at `fast_85c` (3 uA), a longer channel gives a lower `VGS` at `slow_cold`
(1.33 uA). 6/4 gives 0.316 V with 58 mV, 3/1 gives 0.347 V with 69 mV, 3/0.5 gives 0.361 V with
69 mV. Short channels have the higher threshold and the larger corner spread.

Raising `vdd - vcp` with the b1 stack alone (narrower MVP, narrower MVQ, more feed current) lost
the tracking. At the b1 sizes `vdd - vcp` fell by 43 mV from `slow_cold` to `fast_85c`, close to
the 41 mV that the window centres need, but it sat 90 mV too low. Every change that added the
90 mV took the fall to between -3 and 25 mV (`runs/g_*`). RV adds about 55 mV at `slow_cold`
and less at `fast_85c`, because the sheet corner and rhigh's temperature coefficient lower it
more than the feed current raises it. The cost is that RV ties `vcp` to the sheet corner, so
the cross corners (`mos_ss` with `res_bcs`, `mos_ff` with `res_wcs`) need a check that was not
run. A feed of 1/8 left the core off at `slow_cold` (`runs/g_MVN18MVP105`), so the start-up
with a weak feed is not safe.

## Trim

Current at 27 C and 1.2 V against code (`final.py`, `final.txt`, `runs/final/trim_*`):

| Process | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | picked |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss, res_wcs | 1.122 | 1.203 | 1.296 | 1.403 | 1.530 | 1.682 | 1.865 | 2.091 | 7 |
| tt, res_typ | 1.458 | 1.565 | 1.689 | 1.833 | 2.003 | 2.206 | 2.453 | 2.759 | 4 |
| ff, res_bcs | 2.039 | 2.193 | 2.372 | 2.582 | 2.830 | 3.129 | 3.495 | 3.951 | 0 |

The steps run from 7.2% (code 0 to 1) to 12.1 to 13.0% (code 6 to 7), so the aim of 10% is
not reached at the short end. Seven equal segments must cover the sheet ratio of 1.67
(1700 to 1020 Ohm/sq), which makes the last step 9.6% in R, and the current goes as about
R^-1.22 because the 3/1 unit is in moderate inversion. The two rule processes sit at the two
ends of the range (code 7 at 2.091 uA, code 0 at 2.039 uA), so there is no spare code beyond
either corner.

## Operating point at the picked code

Nominal runs, `final.py`, `runs/final/CORNER_cCODE`. Node voltages in V, margins in mV.
All six MN2 units were read and agree in the nominal run.

| | slow_cold, code 7 | fast_85c, code 0 | typical, code 4 | slow_0c, code 7 | fast_hot, code 0 |
| --- | --- | --- | --- | --- | --- |
| core current (uA) | 1.331 | 2.963 | 2.003 | 1.742 | 3.830 |
| `vsw` | 1.0773 | 1.3168 | 1.1970 | 1.0766 | 1.3159 |
| `pg` | 0.519 | 0.802 | 0.662 | 0.501 | 0.775 |
| `n1` | 0.694 | 0.444 | 0.557 | 0.666 | 0.431 |
| `x1`, `x2` | 0.347, 0.369 | 0.222, 0.270 | 0.279, 0.314 | 0.334, 0.359 | 0.216, 0.269 |
| `rs` | 0.048 | 0.082 | 0.064 | 0.058 | 0.096 |
| `vcp` | 0.266 | 0.556 | 0.418 | 0.240 | 0.506 |
| MN1 | 253.2 | 68.6 | 154.7 | 222.5 | **38.8** |
| MN2 | 234.8 | 55.2 | 137.9 | 200.5 | **24.6** |
| MNC1 | 253.1 | 68.2 | 154.6 | 221.9 | **38.3** |
| MNC2 | 58.7 | 390.3 | 231.3 | **35.4** | 344.4 |
| MP1 | 74.6 | 66.0 | 65.8 | 77.7 | 81.5 |
| MP2 | 75.5 | 64.3 | 65.3 | 78.8 | 79.2 |
| MPC1 | 78.1 | 428.7 | 269.6 | 56.6 | 368.7 |
| MPC2 | 252.2 | 72.4 | 164.9 | 220.7 | **26.8** |
| MVN | 156.7 | 392.0 | 281.6 | 112.9 | 317.5 |
| MVP | 455.5 | 293.8 | 375.6 | 440.5 | 278.3 |

At the rule corners the `vcp` window sides are MPC1 78.1 and MP1 74.6 mV at `slow_cold`, and
MPC2 72.4 and MP2 64.3 mV at `fast_85c`. The least margins are MNC2 (58.7 mV, `slow_cold`) and
MN2 (55.2 mV, `fast_85c`), both set by the step from `x1` to `x2`. `slow_0c` and `fast_hot` fail,
as in b1; the rule is judged at `slow_cold` and `fast_85c` only.

One code high at `fast_85c` (code 1, 3.195 uA) raises every small margin (MN2 58.2, MP2 68.3 mV),
because at that corner the margins grow with the current. At `slow_cold` the picked code is the
last one, so a step high cannot be run there. The mismatch runs below show the effect of a
current that ends high after trim.

## Mismatch

`mctrim.py CORNER START N` draws `mos_ss_mismatch` or `mos_ff_mismatch` (rhigh without
mismatch) with `.option seed=N` for seeds 1 to 30. For each sample the trim is redone at 27 C and
1.2 V with the same draw, then the rule corner is run at the code found. Runs are in
`runs/mctrim/CORNER/`, results in `mctrim_slow_cold.txt` and `mctrim_fast_85c.txt`.

| Corner | Samples | Codes picked | Under 50 mV | Least margin |
| --- | --- | --- | --- | --- |
| slow_cold | 30 | 6, 7 | 3 | MPC1 45.5 mV (seed 19) |
| fast_85c | 30 | 0, 1 | 1 | MP2 49.9 mV (seed 3) |

The `slow_cold` failures are seeds 7 (MNC2 47.8 mV), 13 (MNC2 48.4 mV) and 19 (MPC1 45.5,
MNC2 49.7 mV). All three end at 1.36 to 1.42 uA at -40 C against 1.331 uA nominal, with `vcp`
low (0.238 to 0.249 V). MNC2 at `slow_cold` falls with the current, about 1.5 mV per percent,
and its nominal 58.7 mV is too little for the spread of the trimmed current at -40 C
(1.21 to 1.42 uA over the samples).

At `fast_85c` the one failure is MP2 at 49.9 mV (seed 3, MP1 50.3 mV), where `vcp` ends at
0.575 V, 19 mV above nominal. Every other sample keeps 53 mV or more, with an MN2 unit as the
least device in most of them (53.4 to 59.7 mV).

A seed given as `set rndseed` in `.spiceinit` did not repeat the draw: the same deck gave
2.047 and 2.068 uA in two runs, while `.option seed` in the deck gave the same figure twice.
The first pass of this study used `.spiceinit` seeds (`runs/mctrim_unseeded`,
`mctrim_unseeded_slow_cold.txt`, and `mc.py` with `mc_slow_cold.txt`, `mc_fast_85c.txt`, R fixed
at the nominal code). Its samples are random but not repeatable, and the per-sample trim in it
was wrong, because every trim run drew new values. It is kept only as a listed miss. The
review of b1 gave its seeds the same way, so its samples are likely not repeatable either. That
was not checked in the review's own folder.

## Temperature and supply

`temp.py`, `temp.txt`, `runs/temp`, `runs/supply`. Core current at 1.2 V and the picked code:

| Process | 0 C | 27 C | 85 C | span to 27 C |
| --- | --- | --- | --- | --- |
| tt, res_typ, code 4 | 1.681 | 2.003 | 2.901 | 0.839 to 1.448 |
| ss, res_wcs, code 7 | 1.750 | 2.091 | 3.042 | 0.837 to 1.455 |
| ff, res_bcs, code 0 | 1.712 | 2.039 | 2.956 | 0.839 to 1.450 |

The span is the same as b1's (0.83 to 1.45) and wider than the plan's 0.85 to 1.40.

Supply change of the core current from 1.08 to 1.32 V at the corner's temperature and code:
0.61% (typical), 0.76% (`slow_cold`), 0.84% (`slow_0c`), 0.53% (`fast_85c`) and 0.69%
(`fast_hot`).

## Power-down

`pd.py`, `pd.txt`, `runs/pd`. `pd` is high from time zero, then falls at 200 us. `vcp` has no
pull-up. | Corner | Supply current, `pd` high | `vsw` | `vcp` | MN1 at 1 uA after `pd` falls |
| --- | --- | --- | --- | --- |
| typical | 0.39 nA | 0.302 V | 0.099 V | 0.31 us |
| slow_cold | 0.01 nA | 0.352 V | 0.925 V | 0.14 us |
| fast_85c | 11.6 nA | 0.335 V | 0.007 V | 0.26 us |
| fast_hot | 58.9 nA | 0.349 V | 0.008 V | 0.18 us |

`su` stays at 0 V in power-down, so neither injector conducts and `vcp` floats wherever the
leakage leaves it. After release every corner settles at its normal current.

## What holds and what does not

| Finding of the b1 review | Status in b2 |
| --- | --- |
| G2, `vcp` window | Nominal sides 74.6/78.1 mV (`slow_cold`) and 64.3/72.4 mV (`fast_85c`); MP2 misses the 65 mV aim by 0.7 mV. Mismatch: 3 of 30 fail at `slow_cold` and 1 of 30 at `fast_85c`. Better than b1 but not closed. |
| G3, margins against trimmed current | At `fast_85c` the margins grow with current. At `slow_cold` MNC2 and MPC1 fall with it, and the three mismatch failures are the samples whose trimmed current ends high. Not closed at `slow_cold`. |
| G4, span and trim step | Not fixed. Unit kept at 3/1, span 0.84 to 1.45, largest step 13.0%. A 3/0.5 unit lowers the exponent from 1.22 to 1.15 (`runs/vB`) but raises `n1` at `slow_cold` by 15 mV, which the window could not spare. |
| G6, `vcp` in power-down | Closed in simulation: `vcp` free, 0.01 to 58.9 nA in power-down, release within 0.31 us. |

Further open points:

- MNC2 (`slow_cold`) and MN2 (`fast_85c`) are the least margins. Both sit on the step from `x1`
  to `x2`, which moves by the MNC1/MNC2 offset (review finding G8). A 9/2 MNC2 is not in the
  kit's width list; a second step in W or L would be the next trial.
- `slow_0c` (MNC2 35.4, MPC1 56.6 mV) and `fast_hot` (MN1 38.8, MN2 24.6, MNC1 38.3, MPC2
  26.8 mV) fail.
- RV ties `vcp` to the sheet corner. Cross corners were not run, and rhigh mismatch was not
  drawn.
- The start-up stand-in was only exercised by the 10 us ramp at the five corners and by the
  power-down release. The start-up bench of the review was not rerun, and a weak `vcp` feed
  (1/8) left the core off at `slow_cold`.
- The trim range has no spare code beyond `ss`/`res_wcs` or `ff`/`res_bcs`.
- Settling was not checked apart from reading the end of a 120 us transient, and the window
  figures of the sizing steps come from linear extrapolation of margins.
- No layout or extraction. The header drop (3 to 4 mV) is in every figure.

## Files

| File | Content |
| --- | --- |
| `b2lib.py` | corner table, core netlist with trim, header and start-up, deck and run helpers |
| `one.py`, `explore.py`, `gen.py`, `diodes.py`, `batch*.sh`, `batch*.txt` | sizing runs |
| `final.py`, `final.txt` | trim tables and operating points at the picked codes |
| `mctrim.py`, `mctrim_*.txt` | mismatch with per-sample trim |
| `mc.py`, `mc_*.txt`, `mctrim_unseeded_slow_cold.txt` | first mismatch pass, seeds not repeatable |
| `temp.py`, `temp.txt` | temperature and supply |
| `pd.py`, `pd.txt` | power-down and release |
