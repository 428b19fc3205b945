# SG13G2 reference core: where it stands

The SG13G2 core is not built. `studies/sg13g2_core/REPORT.md` holds a schematic study of how
the plan's core fits the lv devices of SG13G2 at 1.08 to 1.32 V, with every figure tied to a deck
that its scripts write (ngspice-45, PSP 103 and R3 OSDI models, one thread a run, 2026-12-26).
Its conclusions:

- The plan's form, with MN1's gate at the top of its cascode, cannot hold the 50 mV
  `VDS - VDSAT` rule: `VGS(MN1)` must exceed `VDSAT(MN1) + VDSAT(MNC1) + 100 mV`, and misses
  by 124 mV at `typical` and 254 mV at `fast_85c` for a 10/1 unit at 2.1 uA. PSP puts `VDSAT`
  at 0.09 to 0.15 V in weak inversion.
- MN1 diode-connected at its own drain, under MNC1 with its gate on `vcn`, leaves the drain of
  MNC1 undefined: at `typical` it moved about 20 V per volt of `vcn`, and the core current
  followed `vcn` outside a 20 mV window.
- With MNC1 diode-connected as well and MNC2's gate on its drain (form b1), a 4/4 PMOS mirror
  cascoded by 16/0.5 devices, K = 6, a 3/1 unit and rhigh 0.5/9.5 um, every core device holds
  50 mV at `slow_cold` and `fast_85c` with a `vcp` branch made of transistors, but with no
  tolerance: `vcp` sits 0.2 mV and 1.3 mV inside its windows, MP2 has 50.2 mV and MPC1 51.3 mV.
  At `slow_0c` MNC2 has 32 mV, and at `fast_hot` MN2 and MNC1 have 23 mV.

Form b1 changes the core's topology (MNC1 as a diode, MNC2 on its drain, `vcp` fed from `x1`,
no `vcn` in the core) and K, so it went to an independent review
(`studies/sg13g2_core/review/REVIEW.md`, findings G2 to G9 in `doc/design_review.rst`). Its
verdict is not to adopt it as proposed: the operating point is unique, the core keeps its
current within 0.72 to 0.87% over 1.08 to 1.32 V, and with a `vcp` injector it starts and leaves
power-down quickly, but about half of 30 mismatch samples break the 50 mV rule at `slow_cold` and
`fast_85c`, one trim step breaks it at `slow_cold`, the moderate-inversion unit coarsens the
trim to a 12% first step, and `vcp` needs a defined power-down state. A revised form returns for
review with 65 mV or more on both sides of the `vcp` window over 30 samples at the picked code, a
finer trim and a power-down state for `vcp`.

A first revision, form b2 (`studies/sg13g2_core/b2/REPORT.md`), keeps b1's topology with longer
NMOS cascodes (6/2, 10/2), a 5/4 mirror, 32/0.5 PMOS cascodes, a fixed rhigh strip in the `vcp`
branch, a real segmented trim (rhigh 1.5/25.6 um and seven 1.5/2.45 um segments behind 16/0.13
switches), a 4/0.13 header and `vcp` left free in power-down. At the code that the 27 C trim
picks every ruled device keeps 55 mV or more at `slow_cold` and `fast_85c`, and the `vcp`
window's sides keep 64 to 78 mV; over 30 mismatch samples, each trimmed anew, 3 fail at
`slow_cold` (least 45.5 mV) and 1 at `fast_85c` (49.9 mV). The power-down draws 0.01 to 58.9 nA
and the core restarts within 0.31 us. Still open: the trim's steps reach 12 to 13% and the slow
and fast processes land on the two end codes, the core moves 0.84 to 1.45 times over 0 to 85 C,
`slow_0c` and `fast_hot` miss the rule, cross corners and resistor mismatch were not run, and b2
has not been reviewed. The revision also found that a seed set with `set rndseed` in
`.spiceinit` did not repeat a mismatch draw while `.option seed` in the deck did, so the review's
mismatch counts for b1 may not be repeatable. The study left out the
start-up, the header, the segmented trim, the supply sweep, mismatch and the bank's `vcn`
branch. Until then the SG13G2 rows, its configuration and its layout stay in `signoff/pending`.

## Power-down leakage (review finding R6)

`studies/sg13g2_core/leakage.sp` reads the off current of single lv devices at `ff`, 125 C and
1.32 V, gate on source and drain across the supply (`.op`, 2026-12-26):

| Device | Off current |
| --- | --- |
| PMOS 4/0.13, the kit table's header | 50.3 nA |
| PMOS 4/0.5 | 4.57 nA |
| PMOS 4/1 | 2.59 nA |
| NMOS 1/0.13 | 7.10 nA |
| NMOS 10/1 | 706 nA |
| NMOS 0.42/0.5 | 23.1 nA |

The NMOS figures are those of the issue on the SG13G2 core (7.1 and 706 nA): per micron of
width the 10/1 NMOS leaks ten times what the 1/0.13 one does. With the header off the core sees no supply, so its off current is the header's,
some 50 nA, against the 1000 nA of `core_powerdown_current`; no SG13G2 bench reads
`core_pd_na` yet to set beside it. Every NMOS that holds a supply in power-down leaks on this
scale: a bank sink unit of W/L about 2 to 10 with its gate pulled to `vss` would pass tens to
hundreds of nA into its output, against the own row `powerdown_output`'s 125 nA, so the SG13G2
bank needs its output devices' leakage counted when it is sized.
