# Bank, first netlist (SKY130)

The bank is described in `designs/bias_generator.tcl` as the cell `bias_generator`, which holds
the core as the instance `CORE` and the four sinks and four sources. Its sizes are the bank units
that the least-area search picked with the core (`doc/sizing.md`). It has a netlist and the
margin check, but no dc, start-up or mismatch bench yet, so none of the specification's rows is
measured on it.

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
