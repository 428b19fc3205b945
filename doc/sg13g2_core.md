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
no `vcn` in the core) and K, so it needs the design review that every change of the
architecture gets before the description takes it (review finding G1). The study left out the
start-up, the header, the segmented trim, the supply sweep, mismatch and the bank's `vcn`
branch. Until then the SG13G2 rows, its configuration and its layout stay in `signoff/pending`.
