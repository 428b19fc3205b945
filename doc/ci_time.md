# CI run time

CI runs `.ci/run` on a fresh clone, on a machine that may have as few as two cores, and must end
within 60 minutes once both kits are signed off. One kit's part is held to 20 minutes on two
cores. `.ci/run` prints the time of each of its steps as `step NAME: N s`, and the total at its
end.

## Steps

| Step | What runs | Cores it keeps busy |
| --- | --- | --- |
| fits | `make -j2 fits-check`: both kits characterised again and compared with the committed fits | two, one a kit |
| tests | `make test`, the tcltest suites | one |
| build | netlists and both layouts from source, compared with the committed netlists and array files | one |
| rules | `make check-rules`, the guard ring rule on both layouts and its cases | one |
| check | `make check`, the operating-point check on both kits | one |
| margins | `make margins`, the margin benches of the core and the block | one or two |
| signoff | `signoff run -j N signoff/bias_generator_sky130.toml`, with N the machine's cores | all |

The fits run in the background from the start, beside the tests and the builds, and their log is
printed once sign-off has ended. Every other step runs in the order of the table.

## Where the time goes

Both runs below were made on 2026-12-26 on this project's machine, each on a clean clone with no
HOME, side by side: the commit before this work (05d9749) with `taskset -c 0,1 bash .ci/run`,
and commit a13e402 with `taskset -c 2,3 bash .ci/run`, the other four cores idle. Each had two
cores of its own; the two shared the machine's memory and caches.

| Run | Before sign-off | Spec group | Faults group | Whole `.ci/run` |
| --- | --- | --- | --- | --- |
| before (05d9749) | about 700 s, the fits first and then the tests, one after the other | 800 s | 971 s | 2486 s |
| after (a13e402) | 322 s: tests 290 s with the fits (228 s) beside them, build 2 s, rules 4 s, check 13 s, margins 12 s, lock 1 s | 720 s | 349 s | 1392 s |

The faults group gained most (622 s), then the steps before sign-off (about 380 s), then the
spec group (80 s). The issue that asked for this work measured 2020 s before on two cores of a
quiet machine of its own; this machine ran the same commit in 2486 s, about 1.23 times as long.

Each bench's runs in the after run, from `bin/run_times build/signoff/bias_generator_sky130` in
that clone: the ngspice time of each run is the time from its deck's writing to its log's last
write, summed over the bench's corners and samples, with the longest run named.

| Bench | Runs | Run time, summed (s) | Longest run | Its time (s) |
| --- | --- | --- | --- | --- |
| core_dc | 5 | 21 | slow_0c | 5 |
| core_op | 5 | 3 | slow_0c | 1 |
| core_startup | 5 | 74 | fast_85c | 15 |
| dc | 5 | 57 | slow_0c | 15 |
| mc | 90 | 326 | fast_85c sample 17 | 5 |
| powerdown | 5 | 31 | slow_0c | 6 |
| startup | 5 | 897 | fast_hot | 188 |
| temp | 1 | 7 | typical | 7 |

| Fault | Runs | Wall time (s) | Longest run | Its time (s) |
| --- | --- | --- | --- | --- |
| block_resistor_halved | 3 | 43 | dc, typical | 25 |
| block_startup_removed | 5 | 349 | startup, slow_0c | 221 |
| gn_pulldown_removed | 5 | 39 | powerdown, fast_hot | 19 |
| ng_pulldown_removed | 5 | 77 | core_startup, fast_hot | 43 |
| resistor_halved | 3 | 20 | core_dc, fast_85c | 11 |
| sink_feed_on_vdd | 0 | 0 | a command, no run | |
| startup_removed | 5 | 80 | core_startup, slow_0c | 48 |
| vcp_pullup_removed | 5 | 44 | powerdown, fast_hot | 25 |

A fault's wall time runs from its patch to the end of its own sign-off run. A run's time within
a fault runs from its deck's writing, which can come before the run gets a core, so the longest
run of `block_startup_removed` reads 221 s at `slow_0c`, where its log shows the ramp copy left
off and the rest of the run left out.

The block's start-up bench takes 897 of the spec group's 1416 s of runs, and its fault the
longest chain of the faults group. With two cores the sign-off cannot end sooner than about half
its runs' summed time, some 1030 s here, before the steps ahead of it: the 20 minutes that the
issue set for SKY130 on two cores are not met on this machine (1392 s side by side, and 1796 s
in a quiet run of commit 09713b6, before the pauses of the start-up bench). Scaled by the 1.23
between the two machines' before figures, the after run would take about 1130 s on the machine
that measured 2020 s; that machine was not available to run it. On all eight cores the after
run took 783 s and the before run 1936 s (both alone on the machine, 2026-12-26).

## What was cut

- **Kit fits.** The fit's cost loop computes the drain current inline in place of calling
  `isabias::ekv_current` for every point (`doc/kit_fits.md`). The committed fits are written
  again byte for byte, which `make fits-check` holds in every CI run.
- **Fits beside the other steps.** The tests, the builds and the checks each keep one core busy,
  so the fits run beside them rather than before them.
- **Start-up bench.** Its trim search stepped the codes through eight runs of 42 us from zero,
  each with all four copies of the block. It now steps them within one run of 115 us, as the mc
  bench does, and reads each code 0.5 us before the next. The start-up runs that follow are
  unchanged.
- **Start-up bench, a block that does not start.** The first run at each code pauses 100 us
  after the ramp (110 us) and again 100 us after the release (310 us), and at each pause reads
  every output of the copy whose event has passed against the same output of the kicked copy.
  One under half of it can only read the run length at the end of the run, so the bench prints
  the run length at once and leaves the rest of the run out. A block that starts, or a run whose
  part so far is in a false state, runs on to the end of the same transient: the pauses only
  halt and resume it (`stop when`, `resume`). This serves the fault `block_startup_removed`,
  whose start-up bench ran two long runs at each of five corners on one core, the longest chain
  of the sign-off. Without MS2 the ramp leaves the block off at three corners; at `fast_85c`
  the ramp copy starts from leakage but the release copy does not, and at `fast_hot` both start
  from leakage, some 32 us late, and that corner alone is run in full. An earlier form ran a
  separate first run of 110 us before each long run and looked at the ramp copy only; it cost a
  healthy block that run twice at each corner.
- **Fault order.** Where the machine has fewer cores than faults, sign-off gives each fault one
  core and starts them in the order of the configuration. The block's start-up fault runs the
  start-up bench at all five corners, the longest chain of the faults, so it is listed first.
- **Cores.** `signoff run` is given `-j $(nproc)`.

No row, fault, corner or sample was dropped, and no limit was changed.

## Figures before and after

`bin/compare_figures` holds two sign-off runs' figures equal to the six significant digits that
the benches print, and fails naming each figure that moved (tcltest suite `runs`). Between the
sign-off run of 2026-12-26 with the start-up bench's eight trim runs and the run after the change
(both on the extracted block with the 20/8 sink units, `signoff run
signoff/bias_generator_sky130.toml -j 6`), it found 315 of the 322 figures the same. The seven
that moved are the rows of the power-down bench, whose step was held from 0.5 to 0.2 us between
the two runs (`doc/bank.md`), and they moved in the fifth and sixth digits. The start-up bench
chose the same code at every corner, and every start-up figure that a row judges was the same
to the digit. Of the bench's own diagnostic figures, the glitch's time at `slow_cold` (8.71964
against 8.71962 us) and the dip's at `slow_cold` and `fast_85c` moved by one or two units in
the sixth digit.

Between the sign-off run with the start-up bench's separate first run of 110 us (commit 09713b6,
`signoff run signoff/bias_generator_sky130.toml -j 2`) and the run with the pauses in its long
run (the same with `-j 6`, both on 2026-12-26), it found 318 of the 322 figures the same. The four that moved are start-up
times, by one or two units in the sixth digit, at most 0.2 ns: 7.55993 against 7.55996 us at
`slow_0c`, 10.2818 against 10.2817 and the row's worst 12.8548 against 12.8546 us at `slow_cold`,
and 6.15069 against 6.1507 us at `typical`. A pause moves the time points that the solver picks
after it, and a start-up time is the last time point outside the band, so it moves by up to
the run's 0.1 us step. Of the bench's own diagnostic figures, which `bin/compare_figures` does
not read, the blip's and the glitch's moved by at most 0.1 ns and the dip's by up to 52 ns (5.56989
against 5.62202 us at `slow_cold`, code 0); the dip sets no figure of the `startup` row, being
under the blip at every corner and code in both runs. Every corner chose the same code.

