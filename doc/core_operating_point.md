# Reference core operating point, SKY130

The operating point below is the extracted `bias_core` at trim code 4 and the corner's supply,
read 30 us after a power-up from zero. It comes from `signoff sim
signoff/bias_generator_sky130.toml core_op`, run on 2026-12-25 on the netlist that Magic
extracted from `build/gds/sky130/bias_core.gds`, built from the layout script as committed
with this note.

## Node voltages

| Node | typical (tt, 1.80 V, 27 C) | slow_cold (ss, high R, 1.62 V, -40 C) |
| --- | --- | --- |
| `vsw` | 1.793 V | 1.614 V |
| `ng` (MN1 and MN2 gates) | 0.578 V | 0.630 V |
| `pg` (PMOS mirror gate) | 0.648 V | 0.381 V |
| `vcn` | 0.858 V | 0.845 V |
| `vcp` | 0.604 V | 0.362 V |
| `x1` (MN1 drain) | 0.206 V | 0.151 V |
| `x2` (MN2 drain) | 0.207 V | 0.149 V |
| `rs` (top of R) | 71.7 mV | 58.2 mV |
| `su` | 6.2 mV | 3.7 mV |

## Branch currents

| Branch | typical | slow_cold | How |
| --- | --- | --- | --- |
| core branch, MN2 (in `vsr`) | 2.181 uA | 1.543 uA | measured |
| supply, from `vdd` | 7.93 uA | 5.34 uA | measured |
| MN1 branch | 2.18 uA | 1.54 uA | equal to MN2 through the 1:1 mirror |
| `vcn` feed MBP, `vcp` feed MVN | 1.09 uA each | 0.77 uA each | half of the core branch by ratio |
| start-up pull-up MS1 | 1.39 uA | 0.71 uA | supply less the four branches above |

At `slow_cold` the tightest device is MN2, with 91 mV across it against about 4 UT (80 mV) for
saturation in weak inversion. MNC2 has 232 mV.

## Hand calculation at typical

In weak inversion the loop sets `I R = n UT ln(K)`. The resistance at code 4 is RF, three
segments and four closed switches, from the model card's expressions at `tt`:

| Part | Value |
| --- | --- |
| RF, 0.69 x 8.55 um: body 2000 x 8.491 / 0.634, two heads of 188.2 / (0.634 + 1.41) | 26.97 kOhm |
| three segments, 5.73 x 5.3 um: body 2000 x 5.241 / 5.674, two heads of 188.2 / (5.674 + 1.41) | 3 x 1.900 = 5.70 kOhm |
| four switches 16/0.15 at 1.74 V of gate drive, `1 / (270 uA/V2 x 107 x 1.3 V)` | 4 x 27 = 0.11 kOhm |
| R at code 4 | 32.78 kOhm |

With UT = 25.87 mV, ln 8 = 2.079 and a slope factor n of 1.35 (a typical value for the kit's
nfet in weak inversion, until `isabias characterize` fits it), the hand figure is
72.6 mV / 32.78 kOhm = 2.215 uA, against 2.181 uA extracted, 1.6% high. The drop across R,
2.181 uA x 32.78 kOhm = 71.5 mV, agrees with the extracted 71.7 mV to 0.3%, and the simulated
slope factor is 71.7 / (25.87 x 2.079) = 1.33.

## Sign-off figures

From `signoff run signoff/bias_generator_sky130.toml` on 2026-12-25, on the extracted netlist:

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| `core_current_low` | at least 1.71 uA | 1.976 uA | slow_0c |
| `core_current_high` | at most 3.21 uA | 2.569 uA | fast_85c |
| `core_trim_reach` | 1 | 1 | every corner |
| `core_trim_monotonic` | 1 | 1 | every corner |
| `core_supply_change` | within 1.5% | 0.42% | slow_cold |
| `core_powerdown_current` | at most 1000 nA | 103.2 nA | fast_hot |
| `core_powerdown_after_run` | at most 1000 nA | 103.1 nA | fast_hot |
| `core_hold_settled` | at most 0.02% | 0.0003% | slow_cold |
| `core_startup_off` | at most 100 mV | 7.0 mV | fast_hot |
| `core_startup` | at most 20 us | 0.20 us | slow_cold |

The cell is 44.9 x 44.7 um (2007 um2) with 237 fF of extracted wiring capacitance. Both planted
faults are caught: with the resistor halved the core reaches 5.10 uA at `fast_85c`, and with MS2
removed every corner reads the 100 us run length.

SKY130 figures over temperature are optimistic, because ngspice applies no temperature
coefficient to the res_xhigh_po body (isabias architecture, Known model gap). The figures above
do not yet carry the recomputation with the model card's coefficients, which comes with the
sizing search.
