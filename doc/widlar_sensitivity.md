# Widlar supply sensitivity, SG13G2 npn13G2

The study bench `benches/widlar_npn13g2.sp` is the bipolar Widlar current source of the Current
Sources lecture (section Widlar Current Source, under Supply & Temperature Independent Biasing),
built from the SG13G2 `npn13G2` HBT with the kit's typical HBT models (`hbt_typ`) at 27 C. Q1 is
diode-connected and fed from Vcc through R1. Q2 shares Q1's base and has R2 in its emitter. Both
transistors are the same device, so their saturation currents match as the lecture assumes.

Q2's collector is held at 1.0 V by its own source rather than by a load on Vcc. Q2's Early effect
therefore plays no part in the supply sensitivity, and only the path through Iref and Q1 is
measured. Q1's collector sits at its own VBE, which moves by about 3 mV between 28.5 and 31.5 V.

| Part | Value | Role |
| --- | --- | --- |
| `vcc` | 30 V, swept from 28.5 to 33 V in 1.5 V steps | supply, the lecture's example value |
| R1 | 29.2 kOhm, ideal | sets Iref to 1.000 mA at 30 V |
| Q1, Q2 | `npn13G2`, Nx = 10, kit self-heating on | matched pair |
| R2 | 11.9 kOhm, ideal | the lecture's value |
| `vout` | 1.0 V | Q2's collector |
| `vr1`, `vc1`, `vc2` | 0 V | sense Iref, IC1 and I0 |

At 30 V every device stays inside the model card's stated range (VBE 0.65 to 0.96 V, VCE 0.4 to
2.0 V, IC below 3 mA per unit of Nx). Q1 sits at 0.790 V for both VBE and VCE, and Q2 at 0.666 V VBE
and 0.876 V VCE. The rest of the supply falls across R1. R1 and R2 are ideal resistors, so no kit
resistor coefficient enters.

The control section runs one dc sweep of `vcc`. If the sweep returns fewer than its four points,
ngspice exits with status 1 before printing any figure. Otherwise every figure is printed as a
`name = number` line. The sensitivities are central differences between 28.5 and 31.5 V, a 10%
change centred on 30 V. Each run has one ngspice thread (`set num_threads=1` in the run folder's
`.spiceinit`).

## Device size

At 1 mA the minimum device (Nx = 1) is close to high injection, and its emitter resistance drops
more than VT. The model card's knee current IKF is 0.009 x Nx / 4 A, which is 2.25 mA at Nx = 1, so
1 mA is 44% of it. The emitter resistance is 28.5 Ohm, or 28.5 mV at 1 mA. In run `nx1` Q1's
incremental ideality at 1 mA was 2.12, I0 came out at 12.2 uA instead of 10 uA, and the I0 change
was 2.1 times the lecture's relation. We use Nx = 10, the largest value the model allows. IKF is
then 22.5 mA (1 mA is 4% of it) and the emitter resistance is 2.85 Ohm.

Parallel copies would cut the emitter resistance further, but Q2 would then run at a lower current
density. Four copies of Nx = 10 would lower Q2's VBE by VT ln 4 = 36 mV to about 0.630 V, below the
model's stated range. We computed this and did not simulate it.

| Run | Nx | Self-heating | I0 | Q1 ideality | Q1 rise | I0 change | Lecture relation |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `main` | 10 | on | 10.376 uA | 1.131 | 1.13 K | 2.001% | 1.777% |
| `isothermal` | 10 | off | 10.453 uA | 1.184 | 0 | 2.080% | 1.766% |
| `nx1` | 1 | on | 12.208 uA | 2.117 | 9.93 K | 3.268% | 1.554% |
| `nx1_isothermal` | 1 | off | 12.750 uA | 2.418 | 0 | 3.593% | 1.498% |

The last column is the lecture's relation S(I0) = S(Iref) / (1 + I0 R2 / VT) times the 10% step,
taken at each run's own I0, R2, temperature (300.15 K) and simulated S(Iref). It is computed with
`isabias::widlar_sensitivity I0 R2 300.15 S_IREF`.

## Results

| Figure | I0 change for a 10% supply change | Where from |
| --- | --- | --- |
| Quoted | 1.39% | Current Sources lecture, Widlar Current Source |
| Recomputed, first order | 1.784% | `bin/isabias widlar --iref 1m --iout 10u` (300 K, S(Iref) = 1) |
| Recomputed, +10% step solved again | 1.703% | same command |
| Lecture relation at the simulated I0, R2, T and S(Iref) | 1.777% | `isabias::widlar_sensitivity 10.3755e-6 11.9e3 300.15 1.02602`, from run `main` |
| Simulated, 28.5 to 31.5 V | 2.001% | run `main` |
| Simulated, 30 to 33 V | 1.916% | run `main` |

| Run `main` at 30 V | Value |
| --- | --- |
| Iref | 1000.34 uA |
| IC1 | 999.08 uA |
| I0 | 10.3755 uA |
| VBE1, VBE2 | 789.98 mV, 666.33 mV |
| Drop across R2 | 123.65 mV |
| S(Iref) | 1.02602 |
| S(IC1) | 1.02603 |
| Q1, Q2 incremental ideality | 1.131, 1.025 |
| beta of Q1, Q2 | 799, 681 |
| Q1, Q2 temperature rise | 1.13 K, 0.013 K |

All four runs were made on 2026-12-25 with ngspice-45, each in its own folder.

```
mkdir -p build/widlar_study/main && cd build/widlar_study/main && echo "set num_threads=1" > .spiceinit && ngspice -b ../../../benches/widlar_npn13g2.sp
```

Each command is run from the repository root. The other three runs use the same deck with one `sed`
edit.

```
mkdir -p build/widlar_study/NAME && cd build/widlar_study/NAME && echo "set num_threads=1" > .spiceinit && sed 'EDIT' ../../../benches/widlar_npn13g2.sp > deck.sp && ngspice -b deck.sp
```

| Run | Edit |
| --- | --- |
| `isothermal` | `s/self_heating=1/self_heating=0/` |
| `nx1` | `s/nx=10/nx=1/` |
| `nx1_isothermal` | `s/nx=10 self_heating=1/nx=1 self_heating=0/` |

The suite `tests/widlar_sim.test` runs the committed deck once more and checks the points below.
`tclsh tests/all.tcl -file widlar_sim.test` passed all six cases on 2026-12-25.

## Why the figures differ

### The quoted figure

A change of 1.39% needs 1 + I0 R2 / VT = 7.19, so I0 R2 / VT = 6.19. With I0 R2 = 119 mV that is
VT = 19.2 mV, which is kT/q at 223 K. The example's own R2 corresponds to VT = 119 mV / ln
100 = 25.84 mV, and at that VT the relation gives 1 / (1 + 4.61) = 0.178, so 1.78%. We could not
reproduce 1.39% from the lecture's relation. Solving the step again lowers it only to 1.70%, and the
effects seen in the simulation together raise it.

### First order against a solved step

S(I0) is a derivative. Solving I0 R2 = VT ln(Iref / I0) again for Iref 10% higher gives 1.703%, 4.5%
below the first-order 1.784%. Solved for a step of 5% either side of 1 mA it gives 1.785%, within
0.1% of first order. The bench's main figure is a central difference, so it compares with the
first-order relation. Its one-sided figure (30 to 33 V) sits 4.3% below its central one, close to
the hand solution's 4.6% (1.703% against 1.785%).

### S(Iref) above 1

The lecture takes S(Iref) = 1 because Vcc is much larger than VBE. With Iref = (Vcc - VBE1) / R1 the
sensitivity is Vcc / (Vcc - VBE1) = 30 / 29.21 = 1.0270, divided by 1 + n1 VT / (Iref R1) = 1.0010
because VBE1 itself rises with Iref. That gives 1.0260, and run `main` gives 1.02602. I0's change
grows by the same 2.6%.

### I0 itself

The simulated I0 is 10.376 uA, not 10 uA. VBE1 - VBE2 is 123.65 mV where VT ln(IC1 / I0) gives
118.14 mV. The larger I0 R2 lowers the relation's figure to 1.732% with S(Iref) = 1, and to 1.777%
with the simulated S(Iref).

### Base currents

At these currents beta is about 800 for Q1 and 680 for Q2. The base currents take 0.13% of Iref, and
S(IC1) differs from S(Iref) by 0.00001. The emitter current of Q2 exceeds I0 by 0.15%. Neither is
visible in the figures above.

### Ideality and series resistance

This is the main gap. The lecture's relation assumes VBE = VT ln(IC / IS) for both transistors. With
the incremental idealities n1 and n2 (the change in VBE divided by VT times the change in ln IC) it
becomes S(I0) = S(IC1) n1 VT / (n2 VT + IE2 R2). With run `main`'s n1 = 1.131, n2 = 1.025 and IE2
R2 = 123.65 mV this gives 1.999% against 2.001% simulated, so Q1's excess ideality accounts for the
12.6% between the simulation and the lecture's relation. Q2 at 10 uA is close to the model's forward
ideality NF of 1.018. For Q1 at 1 mA, NF plus the emitter resistance term RE IC / VT = 2.85 Ohm x
1 mA / 25.86 mV = 0.110 gives 1.128 of the 1.184 measured in run `isothermal`. We did not separate
the remaining 0.056 between the knee current and the base resistance.

### Self-heating

Q1 dissipates about 0.79 mW and warms by 1.13 K, while Q2 warms by 0.013 K. As Iref rises Q1 warms
further, so its VBE rises less than the current alone would make it. This lowers Q1's apparent
ideality from 1.184 to 1.131 and the I0 change from 2.080% to 2.001%. Each device has its own
thermal node in the model, so heat that Q1 would pass to a nearby Q2 on the die is not included.

## Checks in the test suite

| Case | Check |
| --- | --- |
| `widlar-1` | every figure is printed once as a number, at 300.15 K and 30 V, with Iref within 2% of 1 mA and I0 between 5 and 20 uA |
| `widlar-2` | the simulated I0 change is within 20% of the lecture's relation at the simulated I0, R2, T and S(Iref) |
| `widlar-3` | S(Iref) is above 1 and within 0.1% of Vcc / (Vcc - VBE1) / (1 + n1 VT / (Iref R1)) |
| `widlar-4` | the simulated I0 change is within 1% of the relation with the measured idealities |
| `widlar-5` | a figure line that is missing, empty, garbled, NaN, followed by a second number or repeated is an error |
| `widlar-6` | a sweep that does not run ends ngspice with an error and no figures |

The 20% bound leaves room for the 12.6% seen in run `main`. It still catches an error the size of
the quoted figure's (22% low) and the Nx = 1 deck of run `nx1`, which is 2.1 times the relation. The
latter was checked by running the suite on a copy of the tree with that `sed` edit applied.

## Not run

- Only the typical HBT section at 27 C. No corner, mismatch library or temperature sweep.
- No kit resistors for R1 and R2.
- No thermal coupling between Q1 and Q2.
- No parallel devices. The VBE figure for four copies above is arithmetic.
- We did not find how the lecture arrived at 1.39%.
