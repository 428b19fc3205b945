# Reference core operating point, SKY130

The operating point below is the extracted `bias_core` at trim code 4 and the corner's supply,
read 30 us after a power-up from zero. It comes from `signoff sim
signoff/bias_generator_sky130.toml core_op`, run on 2026-12-25 on the netlist that Magic
extracted from `build/gds/sky130/bias_core.gds`, built from the layout script and the searched sizes as
committed with this note.

## Node voltages

| Node | typical (tt, 1.80 V, 27 C) | slow_cold (ss, high R, 1.62 V, -40 C) |
| --- | --- | --- |
| `vsw` | 1.794 V | 1.615 V |
| `ng` (MN1 and MN2 gates) | 0.575 V | 0.627 V |
| `pg` (PMOS mirror gate) | 0.556 V | 0.320 V |
| `vcn` | 0.760 V | 0.785 V |
| `vcp` | 0.444 V | 0.246 V |
| `x1` (MN1 drain) | 0.186 V | 0.155 V |
| `x2` (MN2 drain) | 0.186 V | 0.151 V |
| `rs` (top of R) | 61.8 mV | 50.4 mV |
| `su` | 6.7 mV | 4.0 mV |

## Branch currents

| Branch | typical | slow_cold | How |
| --- | --- | --- | --- |
| core branch, MN2 (in `vsr`) | 1.999 uA | 1.419 uA | measured |
| supply, from `vdd` | 7.36 uA | 4.95 uA | measured |
| MN1 branch | 2.00 uA | 1.42 uA | equal to MN2 through the 1:1 mirror |
| `vcn` feed MBP, `vcp` feed MVN | 1.00 uA each | 0.71 uA each | half of the core branch by ratio |
| start-up pull-up MS1 | 1.37 uA | 0.69 uA | supply less the four branches above |

At `slow_cold` the tightest device is MN2, with 101 mV across it, and MNC2 has 169 mV. The
margins over ngspice's own `VDSAT` are printed by `bin/isabias check` (`doc/sizing.md`).

## Margins

`make margins` runs the schematic bench `core_margins` through `signoff sim ... --schematic` and
judges `VDS - VDSAT` of every mirror, cascode and feed device, with ngspice's own `VDSAT`, at
`slow_cold` and `fast_85c`. The bench reads two copies of the core, at codes 0 and 7, 40 us
after a power-up from zero, and each device's margin is the lesser of the two. It runs on the
schematic because extraction renumbers the devices; the extracted netlist adds wiring
capacitance only, so its operating point is the schematic's. From the run of 2026-12-25:

| Device | slow_cold | fast_85c |
| --- | --- | --- |
| MP1, MP2 | 798 mV, 1147 mV | 1120 mV, 943 mV |
| MNC1, MNC2 | 419 mV, 62 mV | 241 mV, 399 mV |
| MN1, MN2 (first unit) | 120 mV, 74 mV | 145 mV, 92 mV |
| MBP (`vcn` feed), MVN (`vcp` feed) | 589 mV, 172 mV | 852 mV, 487 mV |

The tightest device is MNC2 at `slow_cold` and code 7, 62 mV from `VDSAT`. `bin/isabias check`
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
| `core_powerdown_current` | at most 1000 nA | 95.5 nA | fast_hot |
| `core_powerdown_after_run` | at most 1000 nA | 95.4 nA | fast_hot |
| `core_hold_settled` | at most 0.02% | 0.0047% | slow_cold |
| `core_startup_off` | at most 100 mV | 7.3 mV | fast_hot |
| `core_startup` | at most 20 us | 0.21 us | slow_0c |

The cell is 45.7 x 40.3 um (1841 um2) with 217 fF of extracted wiring capacitance. Both planted
faults are caught: with the resistor halved the core reaches 4.54 uA at `fast_85c`, and with MS2
removed the corners read from 44.8 us (a start by leakage) to the 100 us run length.

SKY130 figures over temperature are optimistic, because ngspice applies no temperature
coefficient to the res_xhigh_po body (isabias architecture, Known model gap). The search's trim
target is computed with the model card's coefficients, but the ngspice figures above are not.
