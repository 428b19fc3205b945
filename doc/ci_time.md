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

RESULTS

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
- **Start-up bench, a block that does not start.** Before its long runs at each code the bench
  runs 110 us and reads every output of the ramp copy 100 us after the ramp against the same
  output of the kicked copy. One under half of it can only read the run length in the long run,
  so the bench prints the run length at once and leaves the long runs out. A block that starts
  from the ramp, or a first run in a false state, is run in full as before. This serves the
  fault `block_startup_removed`, whose start-up bench ran two long runs at each of five corners
  on one core, the longest chain of the sign-off. Without MS2 the ramp leaves the block off at
  four corners; at `fast_hot` it starts from leakage after 32 us and is run in full.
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
