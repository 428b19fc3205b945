# isabias

isabias is a Tcl sizing tool for small-area bias generators. One description of a block
(`designs/bias_generator.tcl`) and one sizes file per kit give the SPICE netlists, the ngspice
benches read the same sizes, and the layout scripts draw from them, for SKY130 and, later, SG13G2.
The tool is proved on one block: a self-biased beta-multiplier current reference with start-up,
power-down and a 3-bit trim, feeding four cascoded 5 uA sinks and four sources.

Today the block `bias_generator` is built on SKY130 from the sizes that the least-area search
chose, with a few hand sizes laid over them: netlists, a Magic layout of the reference core
`bias_core` and of the whole block, benches and sign-off. Every locked row is measured on the
extracted block and met, copy mismatch over 30 samples (`doc/bank.md`, `doc/layout.md`,
`doc/mismatch.md`); the stretch drift row is missed, and `doc/datasheet_sky130.md` gives the
figures. isabias has its hand
relations (the Widlar source, its MOS counterpart and the beta multiplier), fitted device models
of both kits, the least-area search and an operating-point check against ngspice. SG13G2 has
netlists from a hand trial of its core, because no SG13G2 point passes the search yet
(`doc/sizing.md`). The SG13G2 core, its layout and its sign-off are on the open list
(`signoff/pending`).

## Set-up

| Job | Command |
| --- | --- |
| main job: emit the netlists and draw the layouts | `make` |
| tests: tcltest suites, closing with `N passed, N failed` | `make test` |

`make signoff` runs the sign-off on every configuration, and `bash .ci/run` does what CI does.
`make check-rules` runs the project's guard ring rule on every built layout and on its cases
(`doc/guard_ring.md`). `make datasheet` writes `doc/datasheet_sky130.md` and its plots from the
last sign-off run (`bin/datasheet`). `bin/run_times build/signoff/bias_generator_sky130` tables each
bench's and each fault's run time from a sign-off run, and `bin/compare_figures BEFORE AFTER`
holds two runs' figures equal to the six digits that the benches print (`doc/ci_time.md`).
`.ci/run` prints the time of each of its steps.
`make check` runs the operating-point check on both kits, and `make margins` the margin check of
the SKY130 core and of the block. `make sizes` runs the least-area search
again and rewrites the committed sizes (minutes on SKY130, longer on SG13G2, where it searches a
second time for the nearest miss), and `make bench` times the search on SKY130. A build never runs the search: netlists and layouts come from the committed sizes.
`make fits` characterises both kits again and rewrites `isabias/kits/*_fit.tcl`; `make fits-check`
does the same into `build/fits/` and fails when the result differs from the committed fits.

## Tools

The project needs `tclsh` with tcllib, `ngspice`, `magic`, `netgen`, `klayout`, the SKY130 and
SG13G2 kits under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run
signoff/bias_generator_sky130.toml` judges DRC, LVS, extraction, the specification rows on the
extracted netlist over corners, and the planted faults. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## isabias

| Command | Result |
| --- | --- |
| `bin/isabias netlist designs/bias_generator.tcl --kit sky130 [--cell bias_generator]` | the `bias_core` subcircuit for the kit, or the block with the core under it, each device given in the fingers that the layout draws (the kit's widest finger, or a size's own `fingers`) |
| `bin/isabias params designs/bias_generator.tcl --kit sky130` | the values of the sizes file as `.param` lines (the trim target that the benches read) |
| `bin/isabias widlar --iref 1m --iout 10u` | the bipolar Widlar's R2 (or I0 with `--r2`), its supply sensitivity, and the Current Sources lecture's example beside our figure |
| `bin/isabias rule-of-thumb` | `VT ln(Iref/I0)` for the lecture's four ratios |
| `bin/isabias mos-widlar --region weak\|strong\|ekv ...` | the MOS Widlar solved for R2 or I0, with device figures given or taken from a kit fit (`--kit sky130 --device nmos --w 10 --l 1`) |
| `bin/isabias beta-multiplier --region weak\|strong\|ekv ...` | the beta multiplier's current for a resistor, or the resistor for a current |
| `bin/isabias beta-multiplier --region fit --k 8 --r 33k --kit sky130 --device nmos --w 10 --l 1` | the same loop solved on the fitted kit model, body effect included (`mos-widlar --region fit` likewise) |
| `bin/isabias characterize --kit sky130` | ngspice sweeps and the fitted model of the kit, written to `isabias/kits/sky130_fit.tcl` |
| `bin/isabias size designs/bias_generator.tcl --kit sky130 --ratio 2` | the least-area search: the chosen point and ten runners-up with their area split, written to `designs/bias_generator_sky130.sizes.tcl` (`--ratio` holds the bank ratio to 1, 2 or 4; `--unmet nearest` writes the point that misses fewest rules when none meets every rule, and lists the misses in the file) |
| `bin/isabias area designs/bias_generator.tcl --kit sky130 [--sizes FILE]` | the search's area estimate of a sizes file, hand-written or searched, with its hand sizes (`*.hand.tcl` beside it) laid over it as every netlist has them |
| `bin/isabias mismatch designs/bias_generator.tcl --kit sky130 [--sizes FILE]` | the Pelgrom prediction of each output's 3 sigma deviation from the mean of all eight, from the kit fit, counting the units, the references, the source feed and the cascodes' offsets (`doc/mismatch.md`) |
| `bin/isabias check designs/bias_generator.tcl --kit sky130` | ngspice `.op` of the emitted netlist at `typical` and `slow_cold` against the predicted node voltages and branch currents (10% limit), with `VDS - VDSAT` of every mirror, cascode and feed device (`--listed signoff/pending` keeps listed misses open) |
| `bin/isabias margins designs/bias_generator.tcl --kit sky130 [--cell bias_generator]` | `VDS - VDSAT` of every mirror, cascode, feed and bank device at `slow_cold` and `fast_85c`, from the schematic bench `core_margins` or `margins` run by `signoff sim ... --schematic` (`--from DIR` reads the runs of an earlier one); a device under 50 mV or missing fails, and `--listed signoff/pending` keeps listed misses open |
| `bin/isabias bench designs/bias_generator.tcl --kit sky130` | points evaluated by the search, its run time, and the ngspice runs that a brute-force sweep would need |

Temperatures are given with their unit (`--temp 300K` or `--temp 27C`), and currents and
resistances in SPICE notation (`10u`, `11.9k`). The device model and the fits are described in
`doc/kit_fits.md`, the Widlar supply-sensitivity study in `doc/widlar_sensitivity.md`, and the
search, its choice and the check in `doc/sizing.md`.

Bad input (an unknown kit such as `nokit`, a missing or garbled file) ends with a message and a
non-zero exit. The netlister also refuses a description that breaks one of its `rail` lines: in
`bias_core`, `rail pg vsw` holds every PMOS whose gate is on `pg` to a source on `vsw`, in the
core and in every cell above it. A layout script reads the committed sizes of its kit unless `ISABIAS_SIZES` (a
sizes file) or `ISABIAS_KIT` is set in the environment, and fails on any kit but its own. It
writes its GDS under `build/gds/` unless `ISABIAS_GDS` names another file.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `designs/` | the description, the generated sizes of each kit and the hand sizes laid over them (`*.hand.tcl`) |
| `isabias/`, `bin/` | the Tcl package and its command, with the kit tables in `isabias/kits/` |
| `netlists/sky130/`, `netlists/sg13g2/` | generated netlists, committed |
| `layout/sky130/` | one Magic Tcl script for each cell (`bias_core.tcl`, `bias_generator.tcl`) on the placements `core.tcl` and `bank.tcl` and the drawing, array, routing and labelling procedures in `layout/sky130/lib/` (`doc/layout.md`), and the array files that the build writes for the ring rule (committed); GDS and the block's area split go to `build/gds/` and are never committed |
| `benches/` | ngspice benches, with the XSPICE trim decoder and power-down control in `benches/digital/` |
| `rules/` | the guard ring rule, a KLayout Python script, and the layer tables of both kits |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `bin/datasheet` | writes a datasheet and its SVG plots from a sign-off run (`make datasheet`) |
| `bin/run_times`, `bin/compare_figures` | run times of a sign-off run, and its figures against another run's |
| `tests/` | tcltest suites, test inputs in `tests/cases/` (with `rings.py`, which draws the ring rule's cases), planted faults in `tests/faults/`, and the KLayout Python count of the matched arrays' dummies and rings that `tests/layout.test` runs |
| `studies/` | our own studies that no configuration runs: `sg13g2_core/`, the SG13G2 core's headroom (`doc/sg13g2_core.md`) |
| `doc/` | design notes, the operating point and the design review table |
