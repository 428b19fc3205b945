# Bank and top cell (SKY130)

The top cell `bias_generator` holds the reference core as the instance `CORE` and the bank of
four sinks and four sources. It is described in `designs/bias_generator.tcl` and has a netlist, a
dc bench, a start-up bench and a margin bench, and its layout (`doc/layout.md`), on whose
extracted netlist sign-off measures every locked row but copy mismatch, which waits for its
mismatch bench.

## Topology

Both references are in the wide-swing cascode form, with the reference's gate taken at the top
of its cascode, so that the mirror device in the reference and in every output sees the same
drain voltage. Each output is two mirror units behind two cascode units, so it carries twice the
core current `Ic`, 4.18 uA at the trim target.

| Devices | Role | Size (um) | Sizes from |
| --- | --- | --- | --- |
| MFP, MFPC | cascoded PMOS copy of the core on `vsw`, feeding the sink reference | 4/4, 40/0.25 | search, hand |
| MRN, MRNC | sink reference and its cascode on `vcn`, gate `gn` | 20/8, 12/0.5 | hand, hand |
| MFN, MFNC | cascoded NMOS copy of the sink reference, feeding the source reference | 20/8, 12/0.5 | hand, hand |
| MRP, MRPC | source reference on `vdd` and its cascode on `vcp`, gate `gp` | 20/8, 10/0.5 | hand |
| MSN1 ... MSN4, MSNC1 ... MSNC4 | sinks, each two units behind two cascode units | 2 x 20/8, 2 x 12/0.5 | hand, hand |
| MSP1 ... MSP4, MSPC1 ... MSPC4 | sources, each two units behind two cascode units | 2 x 20/8, 2 x 10/0.5 | hand |
| MVP (in the core) | `vcp` diode on `vdd`, fed by MVN | 3.5/8 | hand |
| MPD3 | pulls `gn` to `vss` in power-down | 0.42/0.5 | kit table |
| MIN, MIP | inverter giving `pdb` | 0.42/0.5 each | kit table |
| MPU1, MPU2 | pull `gp` and `vcp` to `vdd` in power-down | 0.42/0.5 | kit table |

Sizes are given for the whole device. The netlist splits a device wider than 10 um into equal
fingers, as the layout draws it (MFPC as four 10/0.25 fingers, the 20/8 NMOS units and source
units as two of 10/8, the 12 um NMOS cascodes as two of 6 um). MFP copies the core's PMOS mirror and takes its 2 um
fingers, because the kit bins its models by finger width, and a copy in another bin carries
another ratio: with MFP as one 4 um finger the outputs fell 15% and the trim ran out of range
at `slow_0c` (3.34 uA at code 7, `signoff run` of 2026-12-25). The feed MFP keeps the size that the least-area search wrote
(`designs/bias_generator_sky130.sizes.tcl`, `doc/sizing.md`). The PMOS side, the sink feed's
cascode and the `vcp` diode are set by the hand calculation below (review finding B8), and the
NMOS units by the copy mismatch that sign-off must measure from 30 samples (finding B17,
`doc/mismatch.md`). They are written in `designs/bias_generator_sky130.hand.tcl`, which
`bin/isabias` lays over the searched sizes and names in every netlist's title line. The NMOS
cascodes keep the 12/0.5 of the first search.

Every PMOS copy of `pg` (MP1, MP2, MBP, MFP) has its source on `vsw`, which `bias_core` brings
out as a port. The source units and MRP sit on `vdd`, and on SKY130, where the core's PMOS
mirror is not cascoded, `vcp` serves only them, so its diode MVP has its source on `vdd` too
(review finding BK3). Where the core's mirror is cascoded on `vcp`, the form that the plan gives
SG13G2, MVP stays on `vsw` (tcltest `netlist-32`). The SG13G2 hand trial has no PMOS cascodes
yet, so both kits' netlists have MVP on `vdd`.

The netlister enforces the rule. The core's description carries the line `rail pg vsw`, and
`bin/isabias netlist` fails on either cell and kit when a PMOS with its gate on `pg` has its
source on any net but `vsw`, in the core or in the block, where it follows the nets that `CORE`
ties to those ports. The tcltest suite `rails` holds the check to its cases, and the planted fault
`sink_feed_on_vdd` (tcltest `faults-5`) moves MFP to `vdd` and must stop `make -B netlists`.

## PMOS side from a hand calculation

The search placed `vcp` with its closed-form `VDSAT` (finding S5) and left the first netlist's
source units (5/8) 5 mV into triode at `slow_cold` and their cascodes (5/0.5) 21 mV into triode at
`fast_85c`. A source at the bottom of its window, 0.5 V below `vdd`, splits those 0.5 V between
its unit and its cascode, and both need `VDSAT + 50 mV`. The unit's share is set by `vcp`:
`VSD(MSP) = VSG(MVP) - VSG(MSPC)`.

With the first netlist's units the unit ran at a `VDSAT` of 224 mV at `slow_cold` and the cascode
at 129 mV at `fast_85c`. In strong inversion `VDSAT` falls with the square root of `W/L` at a
given current, so four times the unit's width (20/8) should bring the unit to about 112 mV and
twice the cascode's width (10/0.5) the cascode to about 91 mV. That leaves
`0.5 V - 112 mV - 91 mV - 100 mV`, about 0.2 V, for the spread of the split over the corners,
which the first netlist did not have. The margin bench at code 7 reads 117 mV for the unit at
`slow_cold` and 98 mV for the cascode at `fast_85c`, within 5% and 8% of the hand figures
(`signoff sim` of a copy of the margin bench that also prints `VDS` and `VDSAT`, on the
schematic with every device in its fingers, 2026-12-25). The `vcp` diode was widened from 2/8
to 3.5/8, which lowers `VSG(MVP)` and moves the split toward the cascode. With it the split is
188/312 mV at `slow_cold` and 335/165 mV at `fast_85c` (unit/cascode, code 7).

The sink feed MFP copies the core at the core's own density, denser than the sink units on the
same `vcp`. Its cascode was made wide and short (40/0.25) instead of raising `vcp`, as the bank
review asked (BK1). The NMOS side needed no change for its margins. Its units later went from
12/4 to 20/8 for copy mismatch, and at 20/8 they keep 66 mV or more over `VDSAT`, where a 12/8
unit fell to 43 mV at `fast_85c`.

## Margins

`make margins` runs the block's schematic bench `margins`, which holds every sink at `sink_min`
(0.5 V) and every source at `source_headroom` (0.5 V) below `vdd`, the ends of the compliance
window, and reads two copies of the block at codes 0 and 7. It fails when any device is under
50 mV or missing. It runs on the schematic, whose operating point the extracted block shares
(`doc/layout.md`). The netlist gives every device in the fingers that the layout draws (at
most 10 um wide, review finding B11), and the bench reads the first finger. From `bin/isabias
margins designs/bias_generator.tcl --kit sky130 --cell bias_generator` on 2026-12-26, with the
20/8 sink units, the least margin of each group (the lesser of the two codes):

| Devices | slow_cold | fast_85c |
| --- | --- | --- |
| MFP, MFPC (sink reference feed) | 135 mV, 600 mV | 244 mV, 767 mV |
| MRN, MRNC (sink reference) | 69 mV, 465 mV | 67 mV, 313 mV |
| MFN, MFNC (source reference feed) | 67 mV, 160 mV | 70 mV, 548 mV |
| MRP, MRPC (source reference) | 75 mV, 1019 mV | 141 mV, 715 mV |
| MSN, MSNC (sink units and cascodes) | 68 mV, 317 mV | 67 mV, 228 mV |
| MSP, MSPC (source units and cascodes) | 71 mV, 249 mV | 136 mV, 61 mV |

The tightest in the bank are the source cascodes at `fast_85c` (61 mV) and the sink units and
references at `fast_85c` (67 mV). The core's own devices are in `doc/core_operating_point.md`, with MNC2 at
62 mV at `slow_cold` the tightest of the block.

## Figures after extraction

`benches/dc.sp` trims the block in production order: each code at `trim_temp` and `vdd_nom`,
judged on the mean of the eight outputs in the middle of their windows, the nearest to the
4.18 uA target taken. At the corner's temperature it then holds `vdd_min`, `vdd_nom` with the
outputs at the middle, the bottom and the top of their windows, and `vdd_max`, and last reads
the supply current with `pd` high. `supply_current`, `powerdown_current` and `powerdown_output`
are read at `vdd_nom` at every corner, and `supply_change` with each output in the middle of its
window. Its holds are read with Gear integration (review finding B12). The table sets the
sign-off run of 2026-12-26 on the extracted block with the 20/8 sink units (every row met,
SIGNOFF PASS) beside the extracted block of the same day's earlier run with the 12/4 units:

| Row | Limit | Worst, extracted | Where | 12/4 sink units |
| --- | --- | --- | --- | --- |
| `iout_low` | at least 3.25 uA | 3.810 uA | slow_0c | 3.810 uA |
| `iout_high` | at most 6.75 uA | 5.008 uA | fast_85c | 5.009 uA |
| `supply_change` | at most 3% | 0.72% | slow_cold | 0.73% |
| `compliance` | at most 2% | 0.85% | slow_cold | 0.85% |
| `startup` | at most 20 us | 12.85 us | slow_cold | 10.95 us |
| `supply_current` | at most 30 uA | 14.00 uA | fast_hot | 14.00 uA |
| `powerdown_current` | at most 1000 nA | 47.3 nA | fast_hot | 47.2 nA |
| `trim_monotonic` | 1 | 1 | every corner | 1 |
| `area` | at most 20000 um2 | 13696 um2 | the block's box | 12606 um2 |
| `powerdown_output` (own) | at most 125 nA | 1.15 nA | fast_hot | 0.99 nA |
| `powerdown_bank_gates` (own) | at most 50 mV | 0.01 mV | fast_hot | no bench |
| `powerdown_entry_output` (own) | at most 125 nA | 1.18 nA | fast_hot | no bench |

The sink units set only the bank, so every row of the core's current stays where it was; the
start-up at `slow_cold` takes 1.9 us longer, and `gn` carries 3.3 times the gate area.

The copy mismatch rows and the trim under mismatch are in `doc/mismatch.md`.

`powerdown_output` is the greatest output current with `pd` high and each output in the middle
of its window. With `pd` high `gn` goes to `vss` and `gp` and `vcp` to `vdd`, so an output passes
only its own off devices' leakage, and each may take an eighth of the block's 1000 nA limit.

## Power-down from a running block

The dc bench holds `pd` high from the start. `benches/powerdown.sp` powers the block up at code
4, runs it to 50 us and holds it in power-down for 1 ms. At 1000 us it reads each bank gate's
distance from its off rail (`gn` from `vss`, `gp` and `vcp` from `vdd`) and every output's
current, with the outputs in the middle of their windows. A block whose least output is under
1 uA at 45 us, before the power-down, gives no figure, because a block that never ran holds its
gates at the rails anyway. The own row `powerdown_bank_gates` holds the gates to 50 mV, as
`core_powerdown_gate` holds `ng`, and `powerdown_entry_output` the outputs to 125 nA.

No output row sees a missing pull: with the cascode gates at their off rails the outputs stay
off whatever their mirror gates do. The gate rows do. Without MPD3, `gn` is left on leakage and
sits 375 mV above `vss` at `slow_cold` (15 mV at `fast_hot`), and without MPU2 `vcp` sits 481 to
761 mV below `vdd` (the faults' runs in the sign-off run of 2026-12-26, review finding B18). The
bench holds its steps to 0.2 us. At 0.5 us the extracted copy without MPD3 stopped at typical
with its time step too small, in the power-down control's output source, and the run gave no
figure. tcltest `block-powerdown-1` to `block-powerdown-7` hold the bench's arithmetic on a
stand-in block.

## Supply current against a hand figure

Every branch that `vdd` feeds carries a known share of `Ic`: the core's two branches (2 `Ic`),
the `vcn` and `vcp` feeds (`Ic`/2 each, half the mirror and half the unit), the sink reference
feed MFP (`Ic`, the mirror's size) and the source reference MRP (`Ic`, fed by MFN, the sink
reference's size), with the start-up pull-up on top. The sinks draw from their loads and the
sources' currents are taken off, so `idd = 5 Ic + I(pull-up)`. At `typical` the trim takes
code 5, where the outputs give 4.25 uA, so `Ic` = 2.127 uA, and the pull-up carries about
0.02 uA (`core_op`, code 4). The hand figure is 5 x 2.127 + 0.02 = 10.66 uA, against 10.71 uA
from the dc bench in the same run, 0.5% under it. The bench's own arithmetic is held by tcltest
`block-dc-1` to `block-dc-6` on a stand-in block with a known supply current.

## Start-up

`benches/startup.sp` runs four copies of the block from zero as the core's start-up bench does
(a supply ramp, a release from a settled power-down, a release after a 1 ms power-down, and a
copy whose core `pg` is pulled down for 5 us), and judges every output of each copy against the
same output of the kicked copy, within 5%. Once running, the release copy also sees a 5 us
power-down (the blip), and the ramp copy a dip of its supply to 0.5 V for 5 us and a 50 ns
power-down (the glitch), each judged from its end. The bench runs at the code that its own trim
search picks at `trim_temp` and at code 0, and prints the blip's, the dip's and the glitch's
own times beside the worst. The trim lines of every copy come from one decoder on the kicked
copy's supply, so they do not dip. The trim search steps the codes within one run of 115 us, as
the mc bench does, in place of one 42 us run for each code. The first long run at each code
pauses 100 us after the ramp and 100 us after the release, and a block whose ramp copy, or
release copy, has any output under half of the kicked copy's there reads the run length
(100 us) at once, without the rest of the run and without the blip's, dip's and glitch's
figures (`doc/ci_time.md`).

A step of the transient can carry the solution onto the res_xhigh_po false state (review
finding B5). A run in which any copy's `rs` leaves the rails or its supply passes 1 mA is run
again at the next step (0.1, 0.07 and 0.13 us), and the run used prints its step. The bench
names the inner net `rs` of each copy in full (`v(xramp.xcore.rs)`), so that sign-off finds it
in the extracted netlist. From the sign-off run of 2026-12-26 on the extracted block with the
20/8 sink units, every corner ran clean at 0.1 us (figures at code 0, the worse of the two codes
everywhere), beside the worst of the 12/4 block's sign-off run of the same day:

| Corner | Worst | Blip | Dip | Glitch | 12/4 sink units |
| --- | --- | --- | --- | --- | --- |
| typical | 6.15 us | 6.15 us | 4.04 us | 4.04 us | 4.82 us |
| slow_cold | 12.85 us | 12.85 us | 6.68 us | 8.72 us | 10.95 us |
| fast_hot | 3.89 us | 3.89 us | 2.42 us | 2.73 us | 3.03 us |
| slow_0c | 9.55 us | 9.55 us | 5.49 us | 6.39 us | 7.93 us |
| fast_85c | 4.34 us | 4.34 us | 2.49 us | 2.99 us | 3.33 us |

The wiring capacitance of the extracted block adds some 2 us at `slow_cold`. The blip sets the
worst at every corner. After it `vcn` has fallen only part way
through MBN, so the pull-up, whose gates are on `vcn`, restarts the core at part strength. With
the `vcn` pull-down MPD2 in place the worst at `slow_cold` was 8.04 us, set by the dip, and the
blip took 6.35 us (sign-off run of 2026-12-25 with MPD2). Review finding B7 explains why MPD2
was taken out, and what is still open about it.

## Faults

The core's three faults run against its rows and the block's four against its rows, all after
extraction: each fault's build draws both layouts again from the patched description. The
eighth fault is a command that must fail. From the sign-off run of 2026-12-26 with the 20/8
sink units (verdict SIGNOFF PASS):

| Fault | Patch | Caught by | Worst |
| --- | --- | --- | --- |
| `startup_removed` | MS2 removed | `core_startup` | 100 us (no start) at typical |
| `ng_pulldown_removed` | MPD1 removed | `core_powerdown_gate` | 278 mV at fast_hot |
| `resistor_halved` | RF (hand sizes) and the segments at half their length | `core_current_high` | 4.67 uA at fast_85c |
| `block_resistor_halved` | the same | `iout_high` | 9.27 uA at fast_85c |
| `block_startup_removed` | MS2 removed | `startup` | 100 us (no start) at typical |
| `gn_pulldown_removed` | MPD3 removed | `powerdown_bank_gates` | 375 mV at slow_cold |
| `vcp_pullup_removed` | MPU2 removed | `powerdown_bank_gates` | 761 mV at slow_cold |
| `sink_feed_on_vdd` | MFP's source on `vdd` | `make -B netlists` fails on the rail of `pg` | |

In the run before it the resistor patch still halved RF in the searched sizes, which the hand
sizes override, and neither resistor fault was caught (review finding B16).
