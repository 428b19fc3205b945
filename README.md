# isabias

isabias is a Tcl sizing tool for small-area bias generators. One description of a block
(`designs/bias_generator.tcl`) and one sizes file per kit give the SPICE netlists, the ngspice
benches read the same sizes, and the layout scripts draw from them, for SKY130 and, later, SG13G2.
The tool is proved on one block: a self-biased beta-multiplier current reference with start-up,
power-down and a 3-bit trim, feeding four cascoded 5 uA sinks and four sources.

Today the reference core `bias_core` is built on SKY130: netlist, Magic layout, benches and
sign-off. isabias has its hand relations (the Widlar source, its MOS counterpart and the beta
multiplier) and fitted device models of both kits. The sizing search, the bank, the top cell and
the SG13G2 block are on the open list (`signoff/pending`).

## Set-up

| Job | Command |
| --- | --- |
| main job: emit the netlists and draw the layouts | `make` |
| tests: tcltest suites, closing with `N passed, N failed` | `make test` |

`make signoff` runs the sign-off on every configuration, and `bash .ci/run` does what CI does.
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
| `bin/isabias netlist designs/bias_generator.tcl --kit sky130` | the `bias_core` subcircuit for the kit |
| `bin/isabias params designs/bias_generator.tcl --kit sky130` | the values of the sizes file as `.param` lines (the trim target that the benches read) |
| `bin/isabias widlar --iref 1m --iout 10u` | the bipolar Widlar's R2 (or I0 with `--r2`), its supply sensitivity, and the Current Sources lecture's example beside our figure |
| `bin/isabias rule-of-thumb` | `VT ln(Iref/I0)` for the lecture's four ratios |
| `bin/isabias mos-widlar --region weak\|strong\|ekv ...` | the MOS Widlar solved for R2 or I0, with device figures given or taken from a kit fit (`--kit sky130 --device nmos --w 10 --l 1`) |
| `bin/isabias beta-multiplier --region weak\|strong\|ekv ...` | the beta multiplier's current for a resistor, or the resistor for a current |
| `bin/isabias beta-multiplier --region fit --k 8 --r 33k --kit sky130 --device nmos --w 10 --l 1` | the same loop solved on the fitted kit model, body effect included (`mos-widlar --region fit` likewise) |
| `bin/isabias characterize --kit sky130` | ngspice sweeps and the fitted model of the kit, written to `isabias/kits/sky130_fit.tcl` |

Temperatures are given with their unit (`--temp 300K` or `--temp 27C`), and currents and
resistances in SPICE notation (`10u`, `11.9k`). The device model and the fits are described in
`doc/kit_fits.md`, and the Widlar supply-sensitivity study in `doc/widlar_sensitivity.md`.

Bad input (an unknown kit such as `nokit`, a missing or garbled file) ends with a message and a
non-zero exit.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `designs/` | the description and the committed sizes of each kit |
| `isabias/`, `bin/` | the Tcl package and its command, with the kit tables in `isabias/kits/` |
| `netlists/sky130/` | generated netlists, committed |
| `layout/sky130/` | Magic Tcl layout scripts; GDS goes to `build/` and is never committed |
| `benches/` | ngspice benches, with the XSPICE trim decoder and power-down control in `benches/digital/` |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `tests/` | tcltest suites, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the operating point and the design review table |
