# Bank, first netlist (SKY130)

The bank is described in `designs/bias_generator.tcl` as the cell `bias_generator`, which holds
the core as the instance `CORE` and the four sinks and four sources. Its sizes are the bank units
that the least-area search picked with the core (`doc/sizing.md`). It has a netlist, a dc bench,
a start-up bench and the margin check. The mismatch bench and the layout are not built yet, so
the rows are measured on the schematic only (sign-off's `ROW/schematic` items).

## Topology

Both references are in the wide-swing cascode form, with the reference's gate taken at the top
of its cascode, so that the mirror device in the reference and in every output sees the same
drain voltage.

| Devices | Role | Size (um) |
| --- | --- | --- |
| MFP, MFPC | cascoded PMOS copy of the core on `vsw`, feeding the sink reference | 4/4, 4/0.5 |
| MRN, MRNC | sink reference and its cascode on `vcn`, gate `gn` | 12/4, 12/0.5 |
| MFN, MFNC | cascoded NMOS copy of the sink reference, feeding the source reference | 12/4, 12/0.5 |
| MRP, MRPC | source reference on `vdd` and its cascode on `vcp`, gate `gp` | 5/8, 5/0.5 |
| MSN1 ... MSN4, MSNC1 ... MSNC4 | sinks, each two units behind two cascode units | 2 x 12/4, 2 x 12/0.5 |
| MSP1 ... MSP4, MSPC1 ... MSPC4 | sources, each two units behind two cascode units | 2 x 5/8, 2 x 5/0.5 |
| MPD3 | pulls `gn` to `vss` in power-down | 0.42/0.5 |
| MIN, MIP | inverter giving `pdb` | 0.42/0.5 each |
| MPU1, MPU2 | pull `gp` and `vcp` to `vdd` in power-down | 0.42/0.5 |

MFP is the only PMOS copy of `pg` in the bank, and it sits on `vsw`, which `bias_core` brings out
as a port for it (review finding BK3). Each output copies the reference by two, so the output
current is twice the core's, 4.18 uA at the trim target.

## Margins

`make margins` also runs the block's schematic bench `margins`, which holds every sink at
`sink_min` (0.5 V) and every source at `source_headroom` (0.5 V) below `vdd`, the ends of the
compliance window, and reads two copies of the block at codes 0 and 7. From the run of
2026-12-25, the devices under 50 mV (the lesser of the two codes, code 7 for each):

| Device | slow_cold | fast_85c |
| --- | --- | --- |
| MFP (sink reference feed) | 27.9 mV | 80.7 mV |
| MFNC (source reference feed cascode) | 25.6 mV | 318.8 mV |
| MRP (source reference) | 0.3 mV | 27.1 mV |
| MSP1 ... MSP4 (source units) | -4.8 mV | 12.2 mV |
| MSPC1 ... MSPC4 (source cascodes) | 204.5 mV | -21.1 mV |

The sinks, their cascodes, the sink reference and the feed MFN keep 85 mV or more at both
corners. The PMOS side does not: the 5/8 source unit runs at a `VDSAT` of 224 mV at `slow_cold`,
and its cascode at `fast_85c` has 108 mV across it against a `VDSAT` of 129 mV, so with these
units no `vcp` serves both corners. This is the
failing case of review finding BK2, and the search missed it because it placed `vcp` with its
closed-form `VDSAT` (finding S5). Each of the sixteen misses stands in `signoff/pending` with its
figure, and `make margins` fails if any other device falls under 50 mV or a listed one is met.

`vcp` comes from the core's diode MVP on `vsw`, so the source cascodes on `vdd` are biased from
the other rail, about 10 mV apart while the core runs. BK3 asks for a bias referenced to the rail
of the devices that it cascodes, which is still open.

## Figures on the schematic

`benches/dc.sp` trims the block in production order: each code at `trim_temp` and `vdd_nom`,
judged on the mean of the eight outputs in the middle of their windows, the nearest to the
4.18 uA target taken. At the corner's temperature it then holds `vdd_min`, `vdd_nom` with the
outputs at the middle, the bottom and the top of their windows, and `vdd_max`, and last reads
the supply current with `pd` high. From `signoff run signoff/bias_generator_sky130.toml` on
2026-12-25 (every row met on the schematic):

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| `iout_low` | at least 3.25 uA | 3.902 uA | slow_0c |
| `iout_high` | at most 6.75 uA | 4.808 uA | fast_85c |
| `supply_change` | at most 3% | 1.25% | slow_cold |
| `compliance` | at most 2% | 0.52% | slow_cold |
| `supply_current` | at most 30 uA | 15.2 uA | fast_hot |
| `powerdown_current` | at most 1000 nA | 71.1 nA | fast_hot |
| `trim_monotonic` | 1 | 1 | every corner |
| `powerdown_output` (own) | at most 125 nA | 0.167 nA | fast_hot |

`powerdown_output` is the greatest output current with `pd` high and each output in the middle
of its window. With `pd` high `gn` goes to `vss` and `gp` and `vcp` to `vdd`, so an output passes
only its own off devices' leakage, and each may take an eighth of the block's 1000 nA limit.

The compliance row passes with the source units in triode, as review finding BK2 warned: a
triode mirror behind a working cascode still holds its output, so only the margin check sees it.

## Supply current against a hand figure

Every branch that `vdd` feeds carries a known share of the core current `Ic`: the core's two
branches (2 `Ic`), the `vcn` and `vcp` feeds (`Ic`/2 each, half the mirror and the unit), the
sink reference feed MFP (`Ic`, the mirror's size) and the source reference MRP (`Ic`, fed by MFN,
the sink reference's size), with the start-up pull-up MS1 on top. The sinks draw from their
loads and the sources' currents are taken off, so `idd = 5 Ic + I(MS1)`. At `typical` the trim
takes code 5, where the outputs give 4.20 uA, so `Ic` = 2.10 uA, and MS1 draws 1.37 uA
(`doc/core_operating_point.md`, at code 4). The hand figure is 5 x 2.10 + 1.37 = 11.87 uA,
against 12.18 uA from the dc bench, 2.5% under it. The bench's own arithmetic is held by tcltest
`block-dc-1` to `block-dc-6` on a stand-in block with a known supply current.

## Start-up

`benches/startup.sp` runs four copies of the block from zero as the core's start-up bench does
(a supply ramp, a release from a settled power-down, a release after a 1 ms power-down, and a
copy whose core `pg` is pulled down for 5 us), and judges every output of each copy against the
same output of the kicked copy, within 5%. It runs at the code that its own trim search picks at
`trim_temp` and at code 0. From `signoff run` on 2026-12-25, every output starts within 2.4 us at
every corner and both codes but one: at `slow_cold` and code 0 three copies land on the
res_xhigh_po false state during the ramp (review finding B5), and the bench gives no figure
there. That corner stays in `signoff/pending`.

## Faults

Both planted faults also run against the block, on its rows on the schematic until it has a
layout. `block_resistor_halved` applies `tests/faults/resistor_halved.patch` and is caught by
`iout_high` on the schematic, with 8.94 uA at `fast_85c` (`signoff run --only faults`,
2026-12-25). `block_startup_removed` applies `tests/faults/startup_removed.patch` against
`startup` on the schematic, which cannot catch it while the row itself is unmeasured at
`slow_cold` (finding B5).

