# Review of the b1 reference core for SG13G2

An independent review of the proposal in `../REPORT.md`, given only the plan and the proposal.
Its scripts ran in a scratch folder, /work/review_b1, whose path they name; their run folders
are not committed. `mc_slow_cold.txt` and `mc_fast_85c.txt` are printed results of `mc.py`.

The b1 core replaces the plan's cascode gate `vcn` with a diode-connected MNC1 stacked on MN1, so
the left branch is two NMOS diodes under a cascoded 1:1 PMOS mirror, and `vcp` comes from a
tracking branch (MVN, MVQ, MVP). The review rebuilt the core from the proposal's sizes in its own decks
and checked its claims, then looked for the cases that it fails. Start-up, power-down and trim
parts are the review's own stand-ins (kit devices, plus ideal switches where noted), because the proposal
leaves them out. Every figure below names the script and run folder that made it, all under this
folder. Nothing under the main tree or the study tree was read or run.

## Claims rechecked

Lengths of the rhigh 0.5 um strip stand in for the trim. The proposal's figures are reproduced
with 9.5 um at `typical`, 7.61 um at the slow corners and 12.64 um at the fast corners, which are
the lengths that give 2.08 uA at 27 C and 1.2 V for each process (`trim.py`, `trim/`).

| Claim | Review | Run |
| --- | --- | --- |
| 2.08 uA at `typical` | 2.081 uA | `run.py 9.5 typical` |
| 1.32 uA at `slow_cold` after trim | 1.318 uA | `run.py 7.61 slow_cold` |
| 3.0 uA at `fast_85c` after trim | 3.023 uA (4.36 uA untrimmed) | `run.py 12.64 fast_85c` |
| `vcp` 0.2 mV inside its window at `fast_85c` | MP2 at 50.2 mV | same |
| `vcp` 1.3 mV inside its window at `slow_cold` | MPC1 at 51.5 mV | `run.py 7.61 slow_cold` |
| `slow_0c`: MNC2 32 mV, MPC1 44 mV | 32.6 and 43.7 mV | `run.py 7.61 slow_0c` |
| `fast_hot`: MN2 and MNC1 23 mV | 22.7 and 23.3 mV (MP2 47.3 mV too) | `run.py 12.64 fast_hot` |

Margins are `VDS - VDSAT` with VDSAT from the PSP `vdss` output, at the end of a transient from
zero. MVQ runs in triode by design and is left out of every least-margin figure.

## Findings

| No. | Failing case | Severity | Proposed fix |
| --- | --- | --- | --- |
| G2 | `vcp` has no tolerance. At `slow_cold` the window is 26 mV wide and `vcp` sits 1.5 mV from its MPC1 edge; at `fast_85c` it is 44 mV wide and `vcp` sits 0.2 mV from its MP2 edge. The tight edges lie on opposite sides, so any fixed shift of `vcp` fails one corner and the two corners share 1.7 mV of slack. With kit mismatch (30 samples each, R fixed), 14 of 30 fail at `slow_cold` (MPC1 down to 33.3 mV, MNC2 to 45.4 mV) and 12 of 30 at `fast_85c` (MP2 down to 40.6 mV, MN2 and MP1 too). With the core current's share regressed out, the margins keep a residual spread of 4.2 mV (MPC1, `slow_cold`) and 2.8 mV (MP2, `fast_85c`), so `vcp` needs about 13 mV and 9 mV of room on those sides (`mc.py`, `mc/`, `mc_slow_cold.txt`, `mc_fast_85c.txt`). Cross corners are easier (least 54 mV, MP1 with `mos_fs` at -40 C and 1.08 V). | high | Widen the window rather than tune `vcp`. The stack takes `n1` to 0.71 V at 1.08 V and -40 C, and MP1/MP2 at 4/4 need 156 mV of VDSAT. Lower MP's VDSAT (a wider mirror device) and lower `n1` (a wider MNC1, or its gate back on a bias line), then size MVQ/MVP for the centre of the window, with 65 mV or more nominal on both sides at both corners. Recheck with the 30-sample run. Not simulated here. |
| G3 | The margins hold only at one resistor value. MPC1's margin at `slow_cold` falls by about 2.5 mV per 1% of core current. At the plan's trim target (core 2.15 uA at 27 C, strip 7.40 um) MPC1 has 47.3 mV at `slow_cold`. One trim step high (7.2 um, +6.8%) gives MPC1 43.2 mV and MNC2 47.9 mV (`run.py 7.40` and `run.py 7.2`, `corners/`). The proposal's figures use a trim to 2.08 uA with no quantization. | high | The margin bench must run at the code that the trim search picks at each corner, and the core must keep 50 mV with the current half a step high. This falls out of the G2 fix if the window is widened by about 15 mV. |
| G4 | Trim range and temperature span. The 3/1 unit sits near moderate inversion, so the current goes as about R^-1.3 and its 0 to 85 C span is 0.83 to 1.45 of the 27 C value (plan: 0.85 to 1.40). Hitting 2.15 uA at 27 C needs 7.40 um (`res_wcs`), 9.25 um (typical) and 12.34 um (`res_bcs`). The MOS corner barely moves the needed resistance. Seven equal segments of 0.71 um make the first step 9.5% in R and about 12% in current, so the trimmed current can sit 6% off target. With a 4.3 uA output target the outputs then reach 3.36 uA at `slow_0c` and 6.61 uA at `fast_85c`, against 3.25 and 6.75 uA, before supply change, bank copy error and mismatch (3 sigma of 2.4% alone) (`trim.py`, `temp.py`, `temp/`). The stretch drift row fails as in the plan (1.38 to 4.04 uA over -40 to 125 C at `typical`). | medium | Make the trim finer where R is short (geometric segments, or a fourth bit), and move MN1 and MN2 further into weak inversion (wider units at the same current) to bring back the `UT/R` slope. Recompute the centred trim target from the b1 slopes. |
| G5 | Start-up needs the `vcp` injector. With only MS2 on `pg`, the core settles 46.7 us after a 10 us supply ramp at `slow_cold` (limit 20 us), because `vcp` sits near the supply in the zero state and MPC1 stays off. With an injector on `vcp` driven by `su`, it settles before the ramp ends at `slow_cold`, `typical` and `fast_85c`. The sense device on `x1` releases cleanly (`su` ends at 9 to 10 mV). The plan's pull-up on `vcn` has no node left in the core (`startup.py`, `startup/`). | medium | Keep the `vcp` injector as a required part of the b1 core and list it in the plan; drop or move the `vcn` pull-up to the bank. |
| G6 | Power-down conflicts with the `vcp` injector. If `vcp` goes to its off rail (`vdd`) in power-down, the injector, still driven by `su`, pulls it down from the same rail: the block draws 13.7 uA at `typical` and 8.3 uA at `fast_hot` with `pd` high, against 1000 nA. Without the `vcp` pull-up, `vsw` falls to 46 to 56 mV through the left branch and the block draws 14 pA at `typical` and 5 nA at `fast_hot`. The core then starts within 0.11 us of `pd` falling at `slow_cold` and `fast_hot` (`pd/pd.py`, `pd/rel.py`, `pd/`). | high if `vcp` is pulled to `vdd`, else none | Leave `vcp` free in power-down, or gate the injector with `pd`. Bank cascode gates on other bias lines keep their off rails. |
| G7 | Uniqueness. With the loop broken at `x1`, the return ratio crosses 1 exactly once at each corner (`x1` of 0.285, 0.350, 0.335, 0.225 and 0.220 V at `typical`, `slow_cold`, `slow_0c`, `fast_85c`, `fast_hot`), with no second state from the diode stack or the cascodes. It stays above 6 down to `x1` = 40 mV, and at `x1` = 0 the left branch still delivers 8 pA (`slow_cold`) to 260 nA (`fast_hot`) because MN2's six units leak through R while MN1 has no drain voltage, so the zero state is not an equilibrium. With no start-up and `x1` released from `vss`, the core starts by itself in 3.95 us at `typical` and 0.27 us at `fast_85c`, and stays off for 100 us at `slow_cold` (`loop/gen.py`, `loop/`, `startup.py ... none`). The start-up-removed fault is therefore caught only at the slow corners. | low | Keep the fault. Record that it fails at the slow corners only, and that a transient from zero with a supply step proves nothing about start-up. |
| G8 | `x1` against `x2`. MNC2 (10/0.5) runs below MNC1's density, so `x2` sits 17 mV (`slow_cold`) to 51 mV (`fast_hot`) above `x1`, and MN2's drain is 34 to 45 mV below MN1's. The current moves 0.06% per mV of offset between the MNC gates at every corner, so mismatch (about 2.9 mV sigma) gives 0.17% and the corner-to-corner change of `x2 - x1` about 2%, which adds to the temperature span. The MN2 and MNC2 margins move one for one with that offset: MNC2 at `slow_cold` goes from 55.7 to 46.2 mV at +10 mV, MN2 at `fast_85c` from 54.7 to 46.1 mV at -10 mV (`vos.py`, `vos/`). | low | Count the MNC1/MNC2 offset in the margin budget (it is in the G2 samples). Matching the MNC densities would centre `x2` but costs MNC2 headroom at `slow_cold`. |
| G9 | Supply change of the core over 1.08 to 1.32 V is 0.76%, 0.74%, 0.82%, 0.72% and 0.87% at `typical`, `slow_cold`, `slow_0c`, `fast_85c` and `fast_hot`, under the 1.5% limit. MP2's margin at `fast_85c` drops to 38.5 mV at 1.08 V, outside the rule's supply point (`supply.py`, `supply/`). | none | None for the core. The bank's share still has to fit in the remaining 0.6%. |

## Verdict

Do not adopt b1 as proposed. The operating point is unique, the core rejects the supply well
and it starts and leaves power-down quickly once a `vcp` injector is present, so the form is sound.
But its margin claims hold only at one exact resistor value and with no mismatch. The `vcp`
window has 1.7 mV of slack shared between `slow_cold` and `fast_85c`, about half of the mismatch
samples fail the 50 mV rule at each corner, and one trim step breaks it at `slow_cold` (G2, G3).
The moderate-inversion unit widens the temperature span and coarsens the trim step until the
output window has almost nothing left for the bank (G4). Power-down must be settled before the
`vcp` injector is kept (G6). A revised b1 with a wider `vcp` window (65 mV or more on both sides,
checked over 30 samples at the trim code actually picked), a finer trim and a defined power-down
state for `vcp` should be brought back for review.

## Decks

| Script | Shows |
| --- | --- |
| `core.inc` | the b1 core as proposed, kit devices only |
| `run.py LENGTH CORNER...` | operating point and margins at the end of a transient from zero, `corners/` |
| `trim.py`, `temp.py` | current against strip length at 27 C, and against temperature |
| `supply.py` | current and least margin at 1.08, 1.2 and 1.32 V |
| `mc.py CORNER LENGTH N` | N mismatch samples (`mos_*_mismatch`, seeds 1 to N), one ngspice run each |
| `vos.py` | ideal offset source on the MNC2 gate (`core_vos.inc`) |
| `loop/gen.py` | loop broken at `x1` by an ideal source, return ratio swept |
| `startup.py CORNER full/novcp/none` | 10 us supply ramp with stand-in start-up, or release of `x1` with none |
| `pd/pd.py`, `pd/rel.py` | stand-in header, pull-downs and injectors with `pd` high, then `pd` falling |

Every ngspice run used one thread and ran one at a time. The stand-in start-up sizes (MS1 0.3/30,
MS2 and the `vcp` injector 1/1, MS3 3/1), the header (4/0.5) and the pull-down sizes are the review's,
not the project's.
