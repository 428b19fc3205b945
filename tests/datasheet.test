source [file join [file dirname [file normalize [info script]]] common.tcl]

# DATASHEET GENERATOR
# bin/datasheet on a run folder drawn here: every row of the configuration in table.md and
# values.csv with made-up figures, report.json, and the logs of the temp, dc and mc benches.
set stand_in_run {
import json, pathlib, sys, tomllib
root, folder = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
config = tomllib.loads((root / "signoff/bias_generator_sky130.toml").read_text())
rows = tomllib.loads((root / config["include"]).read_text()).get("spec", []) + config.get("spec", [])
spec = folder / "spec"
spec.mkdir(parents=True, exist_ok=True)
table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
values = ["row,where,value,unit,netlist"]
for index, row in enumerate(rows):
    table.append(f"| {row.get('about', '')} | at most 9 | 2 | {row.get('unit', '')} | slow_0c | 1 | 2 | met |")
    values.append(f"{row['name']},slow_0c,{1 + index},{row.get('unit', '')},layout")
    values.append(f"{row['name']},fast_85c,{2 + index},{row.get('unit', '')},layout")
(spec / "table.md").write_text("\n".join(table) + "\n")
(spec / "values.csv").write_text("\n".join(values) + "\n")
(folder / "report.json").write_text(json.dumps({"version": "test", "name": "bias_generator_sky130", "top": "bias_generator", "verdict": "OPEN"}))
names = ["m40", "m20", "0", "27", "50", "85", "105", "125"]
temp = [f"sink_ua_{n} = {4 + i * 0.1}" for i, n in enumerate(names)] + [f"card_ua_{n} = {4 + i * 0.2}" for i, n in enumerate(names)]
(spec / "temp" / "typical").mkdir(parents=True)
(spec / "temp" / "typical" / "run.log").write_text("\n".join(temp + ["drift_ppm = 1000", "drift_card_ppm = 2000"]) + "\n")
for corner in ("slow_0c", "typical", "fast_85c"):
    (spec / "dc" / corner).mkdir(parents=True)
    lines = [f"curve_vs1_{hold}_ua = {4 + i * 0.01}" for i, hold in enumerate(["low", "nominal", "high", "bottom", "top"])]
    (spec / "dc" / corner / "run.log").write_text("\n".join(lines) + "\n")
for sample in range(1, 4):
    (spec / "mc" / f"typical_sample_{sample}").mkdir(parents=True)
    lines = [f"{output}_pct = {0.3 * (i - 3.5) * sample / 3}" for i, output in enumerate(["sink1", "sink2", "sink3", "sink4", "source1", "source2", "source3", "source4"])]
    (spec / "mc" / f"typical_sample_{sample}" / "run.log").write_text("\n".join(lines) + "\n")
}

proc datasheet_run {name} {
    global root stand_in_run
    set folder [scratch_dir datasheet_$name]
    klayout_python - $root [file join $folder run] << $stand_in_run
    return $folder
}

proc datasheet {folder} {
    global root
    set status 0
    if {[catch {exec sh -c {cd "$0" && exec python3 bin/datasheet "$@"} $root signoff/bias_generator_sky130.toml \
            [file join $folder run] [file join $folder sheet.md] [file join $folder svg] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test datasheet-1 {a complete run gives the table, with the least and greatest and their corners, and four plots} -body {
    set folder [datasheet_run good]
    lassign [datasheet $folder] status output
    set text [isabias::read_file [file join $folder sheet.md]]
    list $status [regexp -line {^\| `iout_low` \| .* \| at most 9 uA \| 1 uA \(slow_0c\) \| 2 uA \(fast_85c\) \| met \|$} $text] \
        [lsort [lmap path [glob [file join $folder svg *.svg]] {file tail $path}]]
} -result {0 1 {mismatch.svg output.svg supply.svg temperature.svg}}

test datasheet-2 {a missing values.csv fails} -setup {
    set folder [datasheet_run missing]
    file delete [file join $folder run spec values.csv]
} -body {
    datasheet $folder
} -match glob -result {1 {datasheet: cannot read */values.csv*}}

test datasheet-3 {a values.csv with another header fails} -setup {
    set folder [datasheet_run header]
    set handle [open [file join $folder run spec values.csv] w]
    puts $handle "name,value\niout_low,4"
    close $handle
} -body {
    datasheet $folder
} -match glob -result {1 {datasheet: */values.csv: the header is not row,where,value,unit,netlist}}

test datasheet-4 {a values.csv with a value that is no number fails} -setup {
    set folder [datasheet_run garbled]
    set handle [open [file join $folder run spec values.csv] a]
    puts $handle "iout_low,typical,four,uA,layout"
    close $handle
} -body {
    datasheet $folder
} -match glob -result {1 {datasheet: */values.csv line *: 'four' is not a number}}

test datasheet-5 {a temp log without its curve fails} -setup {
    set folder [datasheet_run temp]
    set handle [open [file join $folder run spec temp typical run.log] w]
    puts $handle "drift_ppm = 1000"
    close $handle
} -body {
    datasheet $folder
} -result {1 {datasheet: the temp bench's log has no sink_ua_* figures}}

cleanupTests
