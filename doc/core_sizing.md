# Reference core sizing, SKY130

The sizes in `designs/bias_generator_sky130.sizes.tcl` were written by the least-area search
(`doc/sizing.md`). This note gives the topology and the analysis behind the search's rules, and the
figures of the searched core. The hand-chosen sizes that came before it are kept as a test input
in `tests/cases/hand_sky130.sizes.tcl` and compared in `doc/sizing.md`.

## Topology

The core is a beta multiplier. MN1 is a diode-connected unit NMOS, MN2 is K = 6 repeated units with
its source on the degeneration resistor R, and the 1:1 PMOS mirror MP1 and MP2 closes the loop.
Both NMOS branches are cascoded by MNC1 and MNC2 on `vcn`, so that MN2's drain no longer follows
`vdd` (review finding R1). The PMOS side is not cascoded, because the full stack
`|VGS(MP2)| + VDSAT(MPC2) + VDSAT(MNC2) + VDSAT(MN2) + I R` needs about 1.64 V at 1.62 V. MP1 and
MP2 are long (4 um) instead, so that their share of the supply change stays well under 0.5%.

The core and its bias branches run from `vsw`, behind the header MH. With `pd` high MH is off and
MPD1 pulls `ng` to `vss`, so no NMOS holds the supply (R6). `vcn` falls through its diode MBN
(review finding B7). The resistor's
bottom end is the port `vsr`. The block ties it to `vss`, and the core benches measure the core
branch current in it.

| Device | Role | Size (um) |
| --- | --- | --- |
| MN1, MN2 x 6 | core pair, unit | 10/1 |
| MNC1, MNC2 | NMOS cascodes on `vcn` | 24/0.5 |
| MP1, MP2 | PMOS mirror | 4/4 |
| MH | header switch, gate `pd` | 4/0.15 |
| MPD1 | power-down pull-down on `ng` | 0.42/0.5 |
| MBP, MBN | `vcn` feed (half of MP) and diode | 2/4, 0.42/2 |
| MVN, MVP | `vcp` feed (half of MN1) and diode on `vdd` | 5/1, 3.5/8 |
| MS1, MS5 | start-up pull-up on `su`, in series, gates on `vcn` | 0.42/8 each |
| MS2 | start-up injector on `pg`, gate `su` | 0.42/1 |
| MS3 | start-up sense, gate `ng` | 40/1 |
| RF | fixed resistor, res_xhigh_po 0.69 wide | l = 7.81 |
| R1 ... R7 | trim segments, res_xhigh_po 5.73 wide | l = 5.65 |
| MT1 ... MT7 | segment switches on `trim_t1` ... `trim_t7` | 16/0.15 |

The header, the pull-down, the switches and the start-up devices are fixed sizes of the kit
table, which the search does not vary. MVP is sized with the bank's PMOS side, by the hand
calculation in `doc/bank.md`.

## Current and resistor

In weak inversion the core current is `n UT ln(K) / R`. The 10/1 unit at 2.1 uA runs in moderate
inversion (an inversion level of 0.2 for MN1), and the loop holds 62 mV across R at 27 C. The core
target of 2.09 uA is the output trim target of 4.18 uA divided by the bank ratio of 2. The output
target centres the 0 to 85 C span on the geometric centre of the output window, 4.68 uA, using the
loop's current factors of 0.886 at 0 C and 1.418 at 85 C, which the search computes with the model
card's resistor coefficients (review finding R2): 4.68 / sqrt(0.886 x 1.418) = 4.18 uA.

## Trim range

The trim is sized around the target, not around the untrimmed 2.5 uA (case 2 of the second
review). The search spans the resistance that gives the target at the typical, slow and fast
process and sheet corners, widened by the core's own 3-sigma offset (7.7%), with seven equal
segments: RF of 24.6 kOhm and segments of 2.03 kOhm, a largest step of 9.0% on the model. The
segments are 5.73 um wide
because the kit's res_xhigh_po model turns negative once the voltage across a device passes about
9 / (1.3 Efac), where Efac grows as the device gets short and narrow. A 0.69 um wide segment
0.64 um long turned negative at about 7 V, and operating points landed on false states of
hundreds of microamperes that such a segment holds up with its own switch. At 5.73 um the
threshold is about 39 V, but such states still exist (design review B1 and C1), so no figure of
the core benches comes from an operating point. Each is read from a transient that starts from
zero.

The core currents at 27 C and nominal supply for each code, from `signoff sim
signoff/bias_generator_sky130.toml core_dc --schematic` (run on 2026-12-25 with the searched
sizes):

| Corner (process, passives) | Code 0 | Code 7 | Chosen code | Error from 2.09 uA |
| --- | --- | --- | --- | --- |
| typical (tt, typical) | 1.573 uA | 2.513 uA | 5 | +2.8% |
| slow_0c, slow_cold (ss, high) | 1.360 uA | 2.170 uA | 7 | +3.8% |
| fast_85c, fast_hot (ff, low) | 1.864 uA | 2.984 uA | 2 | -0.04% |

Each corner reaches the target within half a step (`core_trim_reach`). The slow corner needs the
last code, so no spare code is left there. The search replaced the spare codes by the 3-sigma
offset in the span (review finding S4).

## Own rows

The configuration holds the core to these rows at every corner unless a row says otherwise.

| Row | Limit | Where it comes from |
| --- | --- | --- |
| `core_current_low`, `core_current_high` | 1.71 to 3.21 uA at `typical`, `slow_0c`, `fast_85c` | the output window of 3.25 to 6.75 uA divided by the bank ratio of 2, narrowed by 5% on each side for the bank's own copy error (3% copy mismatch and 2% compliance) |
| `core_trim_reach` | 1 | the chosen code within half a step of the target at 27 C (case 2 of the second review) |
| `core_trim_monotonic` | 1 | every code step raises the current |
| `core_supply_change` | within 1.5% | half of the block's 3%, the figure that the sizing search holds each point to |
| `core_powerdown_current` | 1000 nA | the block's limit, which the core alone must meet |
| `core_powerdown_after_run` | 1000 nA | the same limit, 950 us after `pd` rises on a running core |
| `core_startup` | 20 us | the block's limit |
| `core_startup_off` | 100 mV | `su` at the running point, so that MS2 stays off |
| `core_hold_settled` | 0.02% | the dc bench's own check that each supply hold has settled |

## Figures

The figures after extraction, with the operating point at `typical` and `slow_cold`, are in
`doc/core_operating_point.md`.

## Start-up sizing

The pull-up must stay weaker than MS3 at every corner, or `su` rises with the supply and MS2
injects into `pg` while the core runs. A first MS3 of one unit lost to a pull-up with its gate on
`vss` at `slow_cold` and 1.98 V (`su` at 0.63 V), and the current moved by 1.7 to 1.8% over the
supply range. MS3 of four units held `su` under 10 mV at every corner.

That pull-up drew 0.75 to 2.1 uA at the running point, against the plan's 0.1 uA, and could not
be made longer, because the kit's 0.42/20 PMOS bin has a negative `pclm` at -40 C in the `ss`
corner, which ngspice refuses. The pull-up is now two 0.42/8 devices in series with their gates
on `vcn` (review finding B9). While the core is off, `vcn` sits at `vss` and both are fully on.
Once the core runs they carry 0.164 uA at `fast_hot` and far less elsewhere, and `su` stays
under 1 mV (`core_startup_off`). One device with its gate on `vcn` still drew 0.31 uA at
`fast_hot`.

## Supply current

The core draws twice the core current for its two branches, half of it for each of the `vcn`
and `vcp` feeds, and the pull-up's current. At code 4 the extracted core draws 6.03 uA at
`typical`, of which the pull-up takes 0.02 uA (`doc/core_operating_point.md`). The search's
supply model still counts the pull-up with its gate on `vss`, so it overstates the supply
current by up to 2 uA.
