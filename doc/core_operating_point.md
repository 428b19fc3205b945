# Reference core operating point, SKY130

The operating point below is the extracted `bias_core` at trim code 4 and the corner's supply,
read 30 us after a power-up from zero. It comes from `signoff sim
signoff/bias_generator_sky130.toml core_op`, run on 2026-12-25 on the netlist that Magic
extracted from `build/gds/sky130/bias_core.gds`, built from the layout script and the searched
sizes with the hand sizes laid over them, as committed with this note.

## Node voltages

| Node | typical (tt, 1.80 V, 27 C) | slow_cold (ss, high R, 1.62 V, -40 C) |
| --- | --- | --- |
| `vsw` | 1.796 V | 1.616 V |
| `ng` (MN1 and MN2 gates) | 0.575 V | 0.627 V |
| `pg` (PMOS mirror gate) | 0.558 V | 0.322 V |
| `vcn` | 0.760 V | 0.785 V |
| `vcp` (diode MVP on `vdd`) | 0.519 V | 0.299 V |
| `x1` (MN1 drain) | 0.186 V | 0.155 V |
| `x2` (MN2 drain) | 0.186 V | 0.151 V |
| `rs` (top of R) | 61.8 mV | 50.4 mV |
| `su` | 0.095 mV | 0.001 mV |

## Branch currents

| Branch | typical | slow_cold | How |
| --- | --- | --- | --- |
| core branch, MN2 (in `vsr`) | 1.999 uA | 1.419 uA | measured |
| supply, from `vdd` | 6.03 uA | 4.22 uA | measured |
| MN1 branch | 2.00 uA | 1.42 uA | equal to MN2 through the 1:1 mirror |
| `vcn` feed MBP, `vcp` feed MVN | 1.00 uA each | 0.71 uA each | half of the core branch by ratio |
| start-up pull-up MS1 and MS5 | 0.021 uA | 0.0002 uA | model current of a replica of MS3 (`startup_pull_ua`) |

The four branches and the pull-up add up to 6.02 uA at `typical` against 6.03 uA measured, and to
4.26 uA at `slow_cold` against 4.22 uA. At `slow_cold` the tightest device is MN2, with 101 mV
across it, and MNC2 has 171 mV. The margins over ngspice's own `VDSAT` are printed by
`bin/isabias check` (`doc/sizing.md`).

The pull-up's gates sit on `vcn`, 0.8 to 1.2 V under `vsw`, and the upper device's source falls
until the pair carries only a small current, so `su` stays within a fraction of a millivolt of
`vss`. At `fast_hot` the pull-up
carries 0.164 uA, the greatest of the five corners and the figure of the own row
`startup_pull`. The replica was compared with the devices themselves on the schematic, where
their names survive: a copy of the bench that also reads the model currents of MS1, MS5 and MS3
gave 0.01685 uA for each at `typical` and 0.1493 uA at `fast_hot`, against 0.01685 and
0.1500 uA from the replica in the same runs (`signoff sim ... --schematic`, 2026-12-25). The
replica reads its model current, not the current in its drain lead, for the reason of review
finding B10.

## Margins

`make margins` runs the schematic bench `core_margins` through `signoff sim ... --schematic` and
judges `VDS - VDSAT` of every mirror, cascode and feed device, with ngspice's own `VDSAT`, at
`slow_cold` and `fast_85c`. The bench reads two copies of the core, at codes 0 and 7, 40 us
after a power-up from zero, and each device's margin is the lesser of the two. It runs on the
schematic because extraction renumbers the devices. The extracted netlist adds wiring
capacitance only (parasitics `c`), and the netlist gives every device in the fingers that the
layout draws, so the two share one operating point. One run holds this: `core_op` at
`slow_cold` on the schematic and on the extracted core (`signoff sim ... core_op --corner
slow_cold`, with and without `--schematic`, 2026-12-25) put every node within 4 uV of the other
(`pg` 0.322169 and 0.322173 V, `vcn` 0.785066 V in both). Before the netlist gave the fingers,
the two differed by up to 21 mV (review finding B11). From `make margins` on 2026-12-26, with RF at 7.49 um (a
fingered device at its first finger):

| Device | slow_cold | fast_85c |
| --- | --- | --- |
| MP1, MP2 | 800 mV, 1147 mV | 1123 mV, 943 mV |
| MNC1, MNC2 | 419 mV, 64 mV | 241 mV, 403 mV |
| MN1, MN2 (first unit) | 120 mV, 74 mV | 145 mV, 92 mV |
| MBP (`vcn` feed), MVN (`vcp` feed) | 591 mV, 233 mV | 855 mV, 603 mV |

The tightest device is MNC2 at `slow_cold` and code 7, 64 mV from `VDSAT` (62 mV inside the
block, whose bank loads `vcn` and `vcp`). With RF at the search's 7.81 um (`make margins` of
2026-12-25) it was MN2, at 59 mV: the shorter RF drops less across the resistor. `bin/isabias check`
reads the same figures from its own deck at the code that the model picks (code 6 at
`slow_cold`): 75 mV for MNC2 and 87 mV for MN2, between this bench's two codes.

## Hand calculation at typical

The loop sets `VGS(MN1) - VGS(MN2) = I R`. The resistance at code 4 is RF, three segments and
four closed switches, from the model card's expressions at `tt`:

| Part | Value |
| --- | --- |
| RF, 0.69 x 7.81 um: body 2000 x 7.751 / 0.634, two heads of 188.2 / (0.634 + 1.41) | 24.64 kOhm |
| three segments, 5.73 x 5.65 um: body 2000 x 5.591 / 5.674, two heads of 188.2 / (5.674 + 1.41) | 3 x 2.024 = 6.07 kOhm |
| four switches 16/0.15 at 1.74 V of gate drive, `1 / (270 uA/V2 x 107 x 1.3 V)` | 4 x 27 = 0.11 kOhm |
| R at code 4 | 30.81 kOhm |

In the all-region form each `VGS` is `VT + n UT 2 ln(exp(sqrt(IC)) - 1)`, and MN2's threshold
rises with its source above the bulk by `gamma (sqrt(psi + v(rs)) - sqrt(psi))`. With the fitted
n = 1.443, kp = 562.1 uA/V2, gamma = 0.436 and psi = 0.8 of the 10/1 unit at `tt` and 27 C, the
unit's specific current is 10.86 uA, so at 2.0 uA MN1 runs at IC = 0.184 and each MN2 unit at
0.031. The gate difference is 1.443 x 25.87 mV x (-1.247 + 3.306) = 76.9 mV, and
`v(rs) + 0.436 (sqrt(0.8 + v(rs)) - sqrt(0.8)) = 76.9 mV` gives v(rs) = 62.0 mV, against 61.8 mV
extracted (0.4% high). The current is then 62.0 mV / 30.81 kOhm = 2.012 uA, against 1.999 uA
extracted (0.6% high). The drain terms are left out. tcltest `size-32` makes the same hand
calculation at the check's own code and holds it to the check's prediction.

## Sign-off figures

From `signoff run signoff/bias_generator_sky130.toml` on 2026-12-25, on the extracted netlist:

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| `core_current_low` | at least 1.71 uA | 2.003 uA | slow_0c |
| `core_current_high` | at most 3.21 uA | 2.442 uA | fast_85c |
| `core_trim_reach` | 1 | 1 | every corner |
| `core_trim_monotonic` | 1 | 1 | every corner |
| `core_supply_change` | within 1.5% | 0.52% | slow_cold |
| `core_powerdown_current` | at most 1000 nA | 68.9 nA | fast_hot |
| `core_powerdown_after_run` | at most 1000 nA | 64.9 nA | fast_hot |
| `core_powerdown_gate` (own) | at most 50 mV | 0.16 mV | fast_hot |
| `core_hold_settled` | at most 0.02% | 0 | every corner |
| `core_startup_off` | at most 100 mV | 0.33 mV | fast_hot |
| `core_startup` | at most 20 us | 3.34 us | slow_cold |
| `startup_pull` (own) | at most 0.2 uA | 0.163 uA | fast_hot |

With Gear integration the dc bench's two readings of each hold agree to every printed digit, so
`core_hold_settled` reads 0 (review finding B10). The slowest start-up is the release after the
1 ms power-down at `slow_cold`, where `vcn` has fallen only part way through MBN and the pull-up
runs below full strength (finding B7).

The cell is 2698.3 um2 (`signoff run` of 2026-12-26, with RF at 7.49 um). The tracks of its
five ports that the block's bank uses run on to its right edge (`doc/layout.md`); before they
did, it was 66.4 x 40.3 um (2677 um2). It was 45.7 um wide before the second pull-up device MS5
and the wider `vcp` diode MVP, both 8 um long, were added to the top row, and 54.8 um (2208 um2)
before the PMOS pair took a dummy finger on each side and its ring of n-well tap.

Both matched sets are drawn as dummy, working devices, dummy, inside a closed ring of tap with
contacts and metal 1: MN1 and the six MN2 units in a ring of substrate tap on `vss`, and the four
fingers A B B A of MP1 and MP2 in a ring of n-well tap on `vdd`. Every terminal of a dummy is on
the ring's net, so LVS drops the dummies as shorted devices. The extracted netlist keeps them,
each with all four terminals on its rail. Every other device extracts with the sizes and
diffusions it had, and the wiring capacitance moved with the rerouted channel. Against a run of
the same commands on the layout before the change, the power-down current at `fast_hot` went from
72.2 to 68.9 nA and the slowest start-up from 3.19 to 3.34 us, and the other rows read the same to
every printed digit.

The core's three planted faults are caught (`signoff run`, 2026-12-25). With the resistor
halved the core reaches 4.54 uA at `fast_85c`. With MS2 removed the corners read from 27.5 us (a
start by leakage) to the 100 us run length. With MPD1 removed `ng` stays at 146 to 278 mV 950 us
into the power-down, against the 50 mV of `core_powerdown_gate`.

SKY130 figures over temperature are optimistic, because ngspice applies no temperature
coefficient to the res_xhigh_po body (isabias architecture, Known model gap). The search's trim
target is computed with the model card's coefficients, but the ngspice figures above are not.
