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
a strap right of the trim bank to the bank's bar, and `vsr`, the lower end of the resistor chain,
meets that strap on its own track. The eight outputs run on channel tracks and carry their
labels there. No output's wire runs over another array's gates: the only metal over a gate is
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
`parasitics = "rc"` on both cells, benches dc, powerdown, temp, mc, core_dc, core_op and
core_startup, at each row's corners and samples, on the layout of commit e21c37b (2026-12-26).
The capacitance-only figures are those of the sign-off run of the same commit. Each row's worst
figure, and its move as a share of the room that the capacitance-only figure leaves to the
limit:

| Row | `c` | `rc` | Move / room |
| --- | --- | --- | --- |
| `iout_low` | 3.810 uA | 3.751 uA | 10.5% |
| `iout_high` | 5.008 uA | 4.947 uA | 3.5% |
| `supply_change` | 0.718% | 0.714% | 0.2% |
| `compliance` | 0.850% | 0.857% | 0.6% |
| `supply_current` | 14.00 uA | 13.84 uA | 1.0% |
| `powerdown_current` | 47.29 nA | 47.28 nA | under 0.1% |
| copy mismatch, the eight rows | 1.34 to 1.79% | 1.34 to 1.73% | 4.6% at most |
| `mc_iout_low`, `mc_iout_high` | 3.661, 5.049 uA | 3.669, 5.062 uA | 1.9%, 0.8% |
| `powerdown_output`, `powerdown_entry_output`, `powerdown_bank_gates` | 1.150 nA, 1.177 nA, 0.010 mV | 1.149 nA, 1.177 nA, 0.011 mV | under 0.1% |
| `core_current_low`, `core_current_high` | 1.923, 2.520 uA | 1.905, 2.504 uA | 8.4%, 2.2% |
| `startup_pull` | 0.160 uA | 0.162 uA | 5.1% |
| `core_supply_change` | 0.491% | 0.486% | 0.5% |
| `core_startup` | 3.34 us | 3.35 us | 0.1% |
| core power-down rows, `core_startup_off`, `core_hold_settled` | | | under 0.1% |
| `drift` (stretch) | 2854 ppm/C | 2857 ppm/C | missed either way |
| `trim_monotonic`, the trim reach rows | 1 | 1 | |

The output and core currents fall by 1 to 1.5% with resistance, and `iout_low` moves by just
over a tenth of its room. The resistor chain's nodes `r1` to `r7` carry tens of ohms of wiring
to each trim switch, in series with the switch that shorts each segment. That wiring was not
isolated as the cause of the fall. The block's start-up bench was not run with `rc`: its first run of 115 us
alone had not ended after 23 min at one corner on the `rc` netlist of four copies of the block
(5696 resistors and 1555 capacitors in each), where the whole bench takes about 2 min with
capacitance only, so a sign-off with `rc` cannot end within CI's hour. The block stays signed
off with `c`, and a sign-off with `rc` is on the open list (`roadmap:sky130_rc_signoff`).
