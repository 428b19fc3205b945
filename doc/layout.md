# SKY130 layout: the core and the block

Both cells are drawn in Magic from the description and the committed sizes, so the layout holds
the devices, nets and finger counts of the netlist. `make layout` writes
`build/gds/sky130/bias_core.gds` and `build/gds/sky130/bias_generator.gds`; neither is committed.
Sign-off (`signoff run signoff/bias_generator_sky130.toml`) judges both cells' DRC, LVS and
extraction and simulates every row on the extracted netlist.

## Scripts

| File | Draws |
| --- | --- |
| `layout/sky130/bias_core.tcl` | the cell `bias_core` alone, for its own sign-off |
| `layout/sky130/bias_generator.tcl` | the block: the core and the bank in one Magic run, both as subcells of `bias_generator`, and the block's port labels |
| `layout/sky130/core.tcl` | the core's placement: NMOS row, trim bank, PMOS row and one channel |
| `layout/sky130/bank.tcl` | the bank's placement: NMOS row, PMOS row and one channel, and the joins to the core |
| `layout/sky130/lib/` | the library: grid, paint, vias, taps and rings (`geometry`); description, sizes, exits and output (`cell`); kit devices, placement, channel hookup and dummy ties (`devices`); the channel router (`router`); label places (`ports`); matched arrays (`arrays`) |

The core draws the same cell in both runs. Its ports that the bank's devices use (`pd`, `pg`,
`vcn`, `vcp`, `vsw`, found from the description by `exit_nets`) run on their channel tracks to
the core's right edge, whether the core is drawn alone or in the block.

The channel router draws nothing until every piece of metal 2 that it would draw (a terminal's via,
its drop, the via or join on its track) stands 0.14 um (met2.2) from every other net's, and
otherwise fails the build naming both devices: MBN stands in a pocket under MS1, so MS1's drops
run past MBN's vias, and with the start-up pull-ups at 0.42/0.8 in place of 0.42/8 MS1's gate drop
on `vcn` crossed the via of MBN's source on `vss` and the build drew the short without an error
(review finding B20). With MBN at 0.42/2 the pull-ups now build from 1.65 to 2.08 um long and from
2.76 um to the committed 8 um, and fail below 1.65 um and between (`tests/layout.test`, layout-19
to layout-22).

## Floor plan of the block

The bank stands right of the core as one channel between two rows:

- the lower row stands on a substrate tap bar on `vss`: the power-down devices MPD3 and MIN, the
  sink cascode array and the sink mirror array;
- the upper row hangs from an n-well tap bar on `vdd`: the power-down devices MIP, MPU1 and MPU2,
  the sink feed MFP and its cascode MFPC, the source cascode array and the source mirror array.

The core's five exits run on from its edge on metal 1, each to a column of its own, and drop on
metal 2 into the bank's channel, whose top lies 0.5 um under the lowest exit. `vdd` joins the
two n-well tap bars on metal 1 beside the bank; `vss` runs from the core's substrate tap bar down
a strap right of the trim bank to the bank's bar. `vsr`, the lower end of the resistor chain,
meets `vss` only at the foot of MN1's source strip on the core's tap bar: its track runs on past
its end, rises on metal 3 and runs along the tap bar to MN1's source, where it drops onto the bar
(a Kelvin connection, under "Wire resistance" below). The eight outputs run on channel tracks
and carry their labels there. No output's wire runs over another array's gates: the only metal over a gate is
the metal 2 drop from a device's own contact column, which crosses its own array's gate bar on
the way to the channel.

## Matched arrays

Each matched set is a row of one-finger units in common-centroid order, with a dummy unit at
each end (every terminal on the ring's net) and a closed ring of tap diffusion with contacts and
metal 1, whose side toward the row's bar is that bar. The left half of the row takes half of each
device's units in turn and the right half is its mirror image; a device with an odd count stands
one unit in the middle. Units left of the middle have their source on the left, those right of
it on the right.

| Array | Devices and units | Unit | Ring |
| --- | --- | --- | --- |
| core NMOS pair | MN1 1, MN2 6 | 10/1 | p+ on `vss` |
| core PMOS pair | MP1 2, MP2 2 (fingers A B B A) | 2/4 | n+ on `vdd` |
| sink mirror | MRN 2, MFN 2, MSN1 to MSN4 4 each | 10/8 | p+ on `vss` |
| sink cascodes | MRNC 2, MFNC 2, MSNC1 to MSNC4 4 each | 6/0.5 | p+ on `vss` |
| source mirror | MRP 2, MSP1 to MSP4 4 each | 10/8 | n+ on `vdd` |
| source cascodes | MRPC 1 (in the middle), MSPC1 to MSPC4 2 each | 10/0.5 | n+ on `vdd` |

The sink mirror's order is MRN MFN MSN1 MSN2 MSN3 MSN4 MSN1 MSN2 MSN3 MSN4 and its mirror image;
the others follow the same rule. The sink feed MFP copies the core's MP1 and MP2 from another
place, so its offset moves all eight outputs together, which the trim takes out; MFP, MFPC and
the power-down switches are single devices and stand in no ring. `tests/layout.test` counts, on
the GDS of each build, every array's dummies, ring sides and working units against the
description (layout-5, layout-16), and fails on a described finger count that the drawing does
not hold (layout-17). Each build also writes the array file that the guard ring rule reads
(`layout/sky130/bias_core.arrays`, `layout/sky130/bias_generator.arrays`): each array's name,
kind, supply and the box of each unit's gate (`doc/guard_ring.md`).

## Area

`layout/sky130/bias_generator.tcl` writes the split beside the GDS
(`build/gds/sky130/bias_generator.area`), from Magic's box of each part. From the build of
2026-12-26, with the 20/8 sink units (review finding B17), beside the build of the same day with
12/4 units:

| Part | um2, 20/8 sink units | um2, 12/4 sink units |
| --- | --- | --- |
| core without its resistor | 2274.0 | 2274.0 |
| resistor (boxes of RF and the seven segments) | 401.5 | 401.5 |
| inside the bank's four rings | 4888.4 | 3404.8 |
| the bank's four rings | 279.6 | 226.3 |
| the rest: channel, power-down devices, feed, joins and spacing | 5779.6 | 6230.8 |
| total (Magic's box) | 13623.0 | 12537.3 |

Sign-off's figure is 13696 um2 (`signoff run` of 2026-12-26), against the row's 20000 um2, and
was 12606 um2 with the 12/4 units; its box is that of the GDS, where the resistors' marker
layer, which Magic adds only at output, reaches 0.46 um beyond the poly. The sink mirror array,
of 20 units 8 um long, is now about as long as the source mirror array of 18 such units, so the
NMOS row fills the channel's length and the rest shrinks. A trial with 24/6 units in four 6 um fingers made the sink array the longest row
and the block 18016 um2. `bin/isabias area designs/bias_generator.tcl --kit sky130` estimates
9912 um2 for the block with the hand sizes laid over the searched ones (1894 um2 of it for the
core and resistor), so the drawn block is 1.38 times the estimate (13696 / 9912) and the drawn
core 1.42 times its part (2698.3 / 1894), both far from the project's aim of 15% (review finding
B13). The rest is two fifths of the block: one long channel under the two mirror arrays, each
some 180 um long, and the empty corner under the core's PMOS row.

## Extraction and the schematic

`VDSAT` is judged on the schematic (`make margins`), because extraction renumbers the devices and
the margin benches read them by name. The extracted netlist adds wiring capacitance only
(parasitics `c`, no resistance), and the netlist gives every device in the fingers that the
layout draws, so its operating point is the schematic's. One run holds this for the block: the
bench `op` (code 4, a power-up from zero, each output in the middle of its window, Gear
integration) at `slow_cold` on the extracted block and on the schematic (`signoff sim
signoff/bias_generator_sky130.toml op --corner slow_cold`, with and without `--schematic`,
2026-12-26, with the 20/8 sink units) printed the same node voltages to the six digits that it
prints:

| Net | mV |
| --- | --- |
| `vcn` | 788.153 |
| `vcp` | 295.881 |
| `gn`, `gp` | 637.666, 358.510 |
| under each sink's cascode, `sn1` to `sn4` | 137.631 |
| under each source's cascode, `sp1` to `sp4` | 1437.41 |

and 2.89822 uA out of each source in both, with 2.90433 uA into each sink extracted and
2.90432 uA on the schematic, so every node is within 1 uV and every output within 0.01 nA of
the other. With the trapezoidal rule the same run read the
extracted outputs up to 0.7% apart from the schematic's, from ringing of the wiring
capacitance in the leads of the output sources (review finding B12); the block's dc bench now
reads its holds with Gear integration as the core's does.

## Wire resistance

Sign-off extracts wiring capacitance only (parasitics `c`). To see what the wires' resistance
does, the block and the core were extracted with parasitics `rc` on both cells and the benches
run on them: `signoff sim` of a copy of `signoff/bias_generator_sky130.toml` with
`parasitics = "rc"` on both cells, at each row's corners and samples. The issue's rule: where a
row moves by more than a tenth of its room to the limit, the block is signed off with `rc`.

### First comparison, and its cause

On the layout of commit e21c37b (2026-12-26), with the benches dc, powerdown, temp, mc, core_dc,
core_op and core_startup, every row moved by under a tenth of its room but `iout_low`, which fell
from 3.810 to 3.751 uA at `slow_0c`, 10.5% of its room to 3.25 uA. The output currents fell by 1
to 1.5% with resistance, the core's by about 1%.

To find where, `studies/sky130_wire_resistance/zero_nets.py` takes the op bench's run at typical
(code 4) on the `rc` netlist, sets the wire resistors of one group of nets at a time to 1 mOhm,
and reads sink and source output 1 (layout of commit 7e0707d, built from the same layout
scripts, description and sizes as at e21c37b):

| Wire resistors set to 1 mOhm | Sink 1 | Source 1 |
| --- | --- | --- |
| none (`rc` as extracted) | 4.05177 uA | 4.04927 uA |
| all (as `c`) | 4.10777 uA | 4.10374 uA |
| the chain's nodes `rs`, `r1` to `r7` | 4.08212 uA | 4.07962 uA |
| `vss` | 4.07594 uA | 4.06999 uA |
| `vsw` | 4.05507 uA | 4.05257 uA |
| `vdd` | 4.04948 uA | 4.04896 uA |
| the bias nets `gn gp vcn vcp ng pg` | 4.05173 uA | 4.04922 uA |
| the outputs' inner nodes `sn sp fp fn rn rp` | 4.05188 uA | 4.04933 uA |

The chain's own wiring and `vss` took nearly all of it. The chain's lower end, `vsr`, met `vss`
on the strap that carries the bank's return current up to the core's tap bar and along it to the
vss port in the bar's middle. In the same run the node at R7's lower end stood at 298.7 uV and
MN1's source at 25.7 uV: the loop of MN1, MN2 and the chain read those 0.27 mV as part of the
chain's 61.5 mV, and the current fell to match.

### The Kelvin connection

`vsr` now meets `vss` only at the foot of MN1's source strip, on a metal 3 wire that carries only
the chain's current (`layout/sky130/bank.tcl`, tcltest `layout-23` to `layout-26`). The core's
layout is the same on every layer as before; the block differs only in the wire on metal 1,
via, metal 2, via2 and metal 3. With it the same study reads:

| Wire resistors set to 1 mOhm | Sink 1 | Source 1 |
| --- | --- | --- |
| none (`rc` as extracted) | 4.06761 uA | 4.06512 uA |
| all (as `c`) | 4.10777 uA | 4.10375 uA |
| the chain's nodes | 4.09820 uA | 4.09570 uA |
| `vss` | 4.07594 uA | 4.06999 uA |

so the outputs fall by 1.0% in place of 1.4%, and the chain's own wiring, the drops from the
trim switches' fingers to the trim channel and the route from RF's head, holds 0.75% of it.

### Second comparison

On the layout with the Kelvin connection (commit 09713b6): the capacitance-only figures from its
sign-off run (`signoff run signoff/bias_generator_sky130.toml -j 2`, SIGNOFF PASS, 2026-12-26),
the `rc` figures from `signoff sim` of the copy with the block benches dc, powerdown, temp and
mc. The core's rows come from the first comparison, as its layout did not change. Each row's
worst figure, and its move as a share of the room that the capacitance-only figure leaves:

| Row | `c` | `rc` | Move / room |
| --- | --- | --- | --- |
| `iout_low` | 3.810 uA | 3.766 uA | 7.9% |
| `iout_high` | 5.008 uA | 4.967 uA | 2.4% |
| `supply_change` | 0.718% | 0.716% | 0.1% |
| `compliance` | 0.850% | 0.855% | 0.5% |
| `supply_current` | 14.00 uA | 13.90 uA | 0.6% |
| `powerdown_current` | 47.36 nA | 47.34 nA | under 0.1% |
| copy mismatch, the eight rows | 1.34 to 1.79% | 1.34 to 1.74% | 4.3% at most (`mismatch_sink4`) |
| `mc_iout_low`, `mc_iout_high` | 3.661, 5.049 uA | 3.675, 5.074 uA | 3.2%, 1.5% |
| `powerdown_output`, `powerdown_entry_output`, `powerdown_bank_gates` | 1.151 nA, 1.177 nA, 0.010 mV | 1.151 nA, 1.177 nA, 0.011 mV | under 0.1% |
| `core_current_low`, `core_current_high` | 1.923, 2.520 uA | 1.905, 2.504 uA | 8.4%, 2.2% |
| `startup_pull` | 0.160 uA | 0.162 uA | 5.1% |
| `core_supply_change` | 0.491% | 0.486% | 0.5% |
| `core_startup` | 3.34 us | 3.35 us | 0.1% |
| core power-down rows, `core_startup_off`, `core_hold_settled` | | | under 0.1% |
| `drift` (stretch) | 2854 ppm/C | 2857 ppm/C | missed either way |
| `trim_monotonic`, the trim reach rows | 1 | 1 | |

Every row compared moves by under a tenth of its room, so the block stays signed off with `c`.
The block's `startup` row was not compared: its bench was not run with `rc`, as its first run of
115 us alone had not ended after 23 min at one corner on the `rc` netlist of four copies of the
block (5696 resistors and 1555 capacitors in each), where the whole bench takes about 2 min with
capacitance only. The core's own start-up row, `core_startup`, moves by 0.1% of its room. The
capacitance-only figures before the wire (the sign-off step of a CI run of commit 7e0707d on a
clean clone) and after it differ, by `bin/compare_figures`, in 26 of 322 figures: the start-up
bench's times by up to 1.3% (7.66 to 7.56 us at `slow_0c`), the `startup` row's worst from
12.8501 to 12.8548 us at `slow_cold`, and the power-down leakage figures in their third to sixth
digits; every row is met in both.
