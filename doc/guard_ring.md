# Guard ring rule

The specification asks for common-centroid mirrors with dummies and a guard ring, checked by a
layout rule. Sign-off's DRC and LVS do not judge rings, so the rule is the project's own:
`rules/guard_ring.py`, run with `$PYTHON_EXE` (KLayout's Python module).

    $PYTHON_EXE rules/guard_ring.py --kit sky130 build/gds/sky130/bias_generator.gds bias_generator layout/sky130/bias_generator.arrays

`make check-rules` runs it on every built layout (`bias_core` and `bias_generator` on SKY130)
and on its cases, and `.ci/run` runs `make check-rules`.

## Inputs

- The GDS and its top cell, flattened.
- The kit's layer table, from `rules/layers.toml`, which holds `sky130` and `ihp-sg13g2`: n-well,
  diffusion, tap, gate poly, resistor poly, p+ implant, the chain of cuts and conductors from the
  tap up to metal 1, and the label layers of metal 1.
- The array file: for each matched array its name, its kind (`nmos` or `pmos`), the supply that
  its ring must be tied to, and one box per unit (dummies included) that holds that unit's gate.
  The layout build writes it from the description beside the layout scripts
  (`layout/sky130/bias_core.arrays`, `layout/sky130/bias_generator.arrays`); the files are
  committed, and `.ci/run` fails when a fresh build writes other ones.

## What it checks

For each array:

| Check | Fails when |
| --- | --- |
| device | a unit's box holds no transistor, or more than one, or one of the other kind |
| closed | no hole of the merged tap surrounds the array's gates, so a ring with a gap, however short, or no ring at all fails |
| inside | a unit's gate lies partly outside the ring's hole |
| tap | the ring is not all p+ tap outside the n-well (NMOS) or n+ tap in the n-well (PMOS) |
| contacts | a side of the ring (the tap within 1 um of the hole, on each of its four sides) carries no cut of a chain layer: on SKY130 licon and mcon |
| metal | metal 1 leaves part of a side's tap bare, or a side's metal 1 is not on the ring's net |
| supply | the ring's net, found with KLayout's `LayoutToNetlist` from the tap up through the chain, does not carry the label of the array's supply |
| foreign | a transistor whose gate touches the ring's hole is in no unit of the array |

Each failure prints the array, the check and a place in um. The last line is `RING PASS` or
`RING FAIL`. A missing or garbled GDS or array file, a missing top cell, an unknown kit such as
`nokit`, wrong arguments and any exception print `FAIL input` or `FAIL rule` and end in `RING
FAIL` with a non-zero exit.

## What it does not check

- That the ring's contacts are dense: a side passes with one cut of each chain layer on it.
- Metal above metal 1, and where the ring's net goes beyond its label.
- The dummies' connections (tcltest `layout-5` and `layout-16` count those on the built layouts)
  or the units' common-centroid order.
- Resistors, and devices that are in no array: a matched set left out of the array file is not
  checked at all.
- Spacing and width rules, which are the kit's DRC in sign-off.

## Cases

`tests/cases/rings.py` draws one small case per failure on SKY130 layers: two NMOS units A and B
in a p+ ring tied to `vss`, with contacts, local interconnect and metal 1 on every side, and one
change each. `tests/rings.test` runs the rule on them (rings-1 to rings-10), on bad input
(rings-11 to rings-19) and on the layouts that it builds (rings-20, with rings-21 holding the
committed array files to the build).

| Case | Drawn | Result |
| --- | --- | --- |
| closed | as described | pass |
| strip | the ring's metal 1 as one unbroken polygon | pass |
| gap | a gap of one contact pitch (0.34 um) in the right side's tap, metal 1 over it intact | closed |
| wrong_tap | n+ implant over the ring | tap |
| wrong_net | the ring's metal labelled `vdd` | supply |
| broken | a gap of one contact pitch in the right side's metal 1, tap intact | metal |
| outside | B moved until the ring's right side crosses its gate | inside |
| missing | no ring | closed |
| foreign | a third transistor in the ring, not in the array file | foreign |
| unknown | the array file names a unit C where no transistor is | device |

| sg13g2_closed, sg13g2_gap | closed and gap on SG13G2 layers, read with that kit's table (rings-23, rings-24) | pass, closed |

Every case fails for the reason that it was drawn for; no case is a listed miss. SG13G2 has no
built layout yet, so its table has met only these two cases.

## Second opinion: what extraction sees of a cut ring

tcltest `rings-22` cuts the core's NMOS ring on a copy of the built `bias_core`: both sides are
opened just above the row's tap bar, through tap, contacts, local interconnect, metal 1 and
implant, and the via that ties the ring's upper side to the channel's `vss` track is taken out.
The rule reports that array (`core_nmos closed`). Magic's extraction of the copy is the
extraction of the core as drawn, device line for device line: Magic ties every p tap together
through the substrate, so the opened ring, and the gates of the dummies that hang on it, stay on
`vss`. A first run of the same copy with a label `ringcut` on the opened ring's metal named the
whole `vss` net `ringcut`, MN1's source included. So LVS cannot see a cut ring; the rule can.
The issue asked for Magic to show the opened tap as a net apart from `vss`; on this kit's
extraction it does not (review finding B14).
