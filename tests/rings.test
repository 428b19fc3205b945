source [file join [file dirname [file normalize [info script]]] common.tcl]

# THE GUARD RING RULE
# rules/guard_ring.py on the drawn cases of tests/cases/rings.py, on bad input, and on the built
# layouts. Each run returns {status lines}, the lines being the rule's failures and its verdict.
proc ring_rule {args} {
    global root env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set status 0
    if {[catch {exec $python [file join $root rules guard_ring.py] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines [lsearch -all -inline -not -regexp [split $output \n] {^[0-9]+ arrays, }]
    return [list $status $lines]
}

# One drawing of the cases serves every test.
proc ring_cases {} {
    global ring_cases root
    if {![info exists ring_cases]} {
        set ring_cases [scratch_dir ring_cases]
        klayout_python [file join $root tests cases rings.py] $ring_cases
    }
    return $ring_cases
}

proc ring_case {name} {
    set folder [ring_cases]
    return [ring_rule --kit sky130 [file join $folder $name.gds] ring [file join $folder $name.arrays]]
}

# CASES
test rings-1 {a closed ring with contacts and metal 1 on every side, tied to vss, passes} -body {
    ring_case closed
} -result {0 {{RING PASS}}}

test rings-2 {a closed ring whose metal 1 is one unbroken strip passes} -body {
    ring_case strip
} -result {0 {{RING PASS}}}

test rings-3 {a gap of one contact pitch in the ring's tap fails as not closed} -body {
    ring_case gap
} -result {1 {{FAIL pair closed: no closed ring of tap surrounds the array at (-0.200, 0.000)} {RING FAIL}}}

test rings-4 {a ring of n+ tap around NMOS fails on its tap type} -body {
    ring_case wrong_tap
} -result {1 {{FAIL pair tap: the ring is not all p+ tap outside the n-well at (-1.790, -1.490)} {RING FAIL}}}

test rings-5 {a ring tied to vdd where the array names vss fails on its supply} -body {
    ring_case wrong_net
} -result {1 {{FAIL pair supply: the ring is on vdd, not vss at (-1.500, -1.200)} {RING FAIL}}}

test rings-6 {a gap of one contact pitch in the ring's metal 1 fails on its metal} -body {
    ring_case broken
} -result {1 {{FAIL pair metal: metal 1 leaves the right side's tap bare at (3.500, 0.500)} {RING FAIL}}}

test rings-7 {a unit whose gate the ring crosses fails as not inside} -body {
    ring_case outside
} -result {1 {{FAIL pair inside: a unit's gate lies partly or wholly outside the ring at (3.200, 0.000)} {RING FAIL}}}

test rings-8 {an array with no ring fails as not closed} -body {
    ring_case missing
} -result {1 {{FAIL pair closed: no closed ring of tap surrounds the array at (-0.200, 0.000)} {RING FAIL}}}

test rings-9 {a transistor inside the ring that the array does not name fails as foreign} -body {
    ring_case foreign
} -result {1 {{FAIL pair foreign: a transistor inside the ring is in no unit of the array at (1.000, 1.500)} {RING FAIL}}}

test rings-10 {a unit where the layout has no transistor fails} -body {
    ring_case unknown
} -result {1 {{FAIL pair device: unit C holds 0 transistors, not one at (5.000, 5.000)} {RING FAIL}}}

# The same closed ring and gap drawn on SG13G2 layers, read with that kit's table
test rings-23 {SG13G2: a closed ring passes} -body {
    set folder [ring_cases]
    ring_rule --kit ihp-sg13g2 [file join $folder sg13g2_closed.gds] ring [file join $folder sg13g2_closed.arrays]
} -result {0 {{RING PASS}}}

test rings-24 {SG13G2: a gap of one contact pitch in the ring fails as not closed} -body {
    set folder [ring_cases]
    ring_rule --kit ihp-sg13g2 [file join $folder sg13g2_gap.gds] ring [file join $folder sg13g2_gap.arrays]
} -result {1 {{FAIL pair closed: no closed ring of tap surrounds the array at (-0.200, 0.000)} {RING FAIL}}}

# BAD INPUT
test rings-11 {a missing GDS fails} -body {
    set folder [ring_cases]
    ring_rule --kit sky130 [file join $folder no_such.gds] ring [file join $folder closed.arrays]
} -match glob -result {1 {{FAIL input: cannot read */no_such.gds*} {RING FAIL}}}

test rings-12 {a garbled GDS fails} -setup {
    set garbled [file join [ring_cases] garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a stream file"
    close $handle
} -body {
    ring_rule --kit sky130 $garbled ring [file join [ring_cases] closed.arrays]
} -match glob -result {1 {{FAIL input: cannot read *garbled.gds*} {RING FAIL}}}

test rings-13 {a missing top cell fails} -body {
    set folder [ring_cases]
    ring_rule --kit sky130 [file join $folder closed.gds] no_such_cell [file join $folder closed.arrays]
} -match glob -result {1 {{FAIL input: *closed.gds has no cell no_such_cell} {RING FAIL}}}

test rings-14 {an unknown kit fails} -body {
    set folder [ring_cases]
    ring_rule --kit nokit [file join $folder closed.gds] ring [file join $folder closed.arrays]
} -result {1 {{FAIL input: unknown kit 'nokit' (the layer table has ihp-sg13g2, sky130)} {RING FAIL}}}

test rings-15 {a garbled array file fails} -setup {
    set arrays [file join [ring_cases] garbled.arrays]
    set handle [open $arrays w]
    puts $handle "array pair nmos vss\nunit A 0 0 1"
    close $handle
} -body {
    ring_rule --kit sky130 [file join [ring_cases] closed.gds] ring $arrays
} -match glob -result {1 {{FAIL input: *garbled.arrays line 2: expected 'unit DEVICE X1 Y1 X2 Y2', not 'unit A 0 0 1'} {RING FAIL}}}

test rings-16 {a missing array file fails} -body {
    ring_rule --kit sky130 [file join [ring_cases] closed.gds] ring [file join [ring_cases] no_such.arrays]
} -match glob -result {1 {{FAIL input: cannot read the array file *no_such.arrays*} {RING FAIL}}}

test rings-17 {an array file with no array fails} -setup {
    set arrays [file join [ring_cases] empty.arrays]
    set handle [open $arrays w]
    puts $handle "# nothing"
    close $handle
} -body {
    ring_rule --kit sky130 [file join [ring_cases] closed.gds] ring $arrays
} -match glob -result {1 {{FAIL input: *empty.arrays names no array} {RING FAIL}}}

test rings-18 {wrong arguments fail} -body {
    ring_rule --kit sky130 [file join [ring_cases] closed.gds]
} -result {1 {{FAIL input: usage: guard_ring.py --kit KIT GDS TOP ARRAYS} {RING FAIL}}}

# The rule's own code raising an exception, which a copy of the rule run from stdin forces by
# replacing its search for rings with a division by zero, ends in RING FAIL as well.
test rings-19 {an exception inside the rule fails} -body {
    set folder [ring_cases]
    set status 0
    if {[catch {klayout_python - [file join $root rules] [file join $folder closed.gds] [file join $folder closed.arrays] << {
import sys
sys.path.insert(0, sys.argv[1])
import guard_ring
guard_ring.holes = lambda drawing: 1 / 0
sys.exit(guard_ring.main(["guard_ring.py", "--kit", "sky130", sys.argv[2], "ring", sys.argv[3]]))
}} output]} {
        set status 1
    }
    list $status [lrange [split $output \n] end-1 end]
} -result {1 {{FAIL rule: ZeroDivisionError: division by zero} {RING FAIL}}}

# BUILT LAYOUTS
# Each layout script writes its array file beside its GDS.
proc built_layout {cell} {
    global built root
    if {![info exists built($cell)]} {
        lassign [layout_run rings_$cell {} $cell] status output
        if {$status} {
            error "the $cell layout build failed: $output"
        }
        set built($cell) [file join $root build test_runs layout_rings_$cell $cell]
    }
    return $built($cell)
}

test rings-20 {every matched array of the core and of the block lies in a closed, tied ring} -body {
    set verdicts {}
    foreach cell {bias_core bias_generator} {
        set base [built_layout $cell]
        lappend verdicts [ring_rule --kit sky130 $base.gds $cell $base.arrays]
    }
    set verdicts
} -result {{0 {{RING PASS}}} {0 {{RING PASS}}}}

test rings-21 {the committed array files are the ones that the layout build writes} -body {
    lmap cell {bias_core bias_generator} {
        expr {[isabias::read_file [built_layout $cell].arrays] eq [isabias::read_file [file join $root layout sky130 $cell.arrays]]}
    }
} -result {1 1}

# SECOND OPINION
# A copy of the core with the NMOS array's ring cut: both sides opened just above the row's bar
# (tap, contacts, local interconnect, metal 1 and implant), and the via that ties the ring's
# upper side to the channel's vss track taken out. The rule reports that array. Magic's
# extraction of the copy is the extraction of the core as drawn, device for device and net for
# net: it ties every p tap together through the substrate, so the cut ring and its dummies' gates
# stay on vss, and LVS cannot see the cut (doc/guard_ring.md).
set cut_ring {
import sys
import klayout.db as db
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
tap = region(65, 44).merged() - region(64, 20)
holes = [db.Polygon(list(p.each_point_hole(i))).bbox() for p in tap.each() for i in range(p.holes())]
if len(holes) != 1:
    sys.exit(f"{len(holes)} p rings")
hole = holes[0]
sides = db.Region()
for x1, x2 in ((hole.left - 400, hole.left), (hole.right, hole.right + 400)):
    sides.insert(db.Box(x1, hole.bottom + 200, x2, hole.bottom + 700))
upper = db.Region(db.Box(hole.left - 400, hole.top, hole.right + 400, hole.top + 400))
for (layer, datatype), cut in (((65, 44), sides), ((66, 44), sides), ((67, 20), sides), ((67, 44), sides),
                               ((68, 20), sides), ((94, 20), sides), ((68, 44), upper)):
    shapes = region(layer, datatype) - cut
    index = layout.layer(layer, datatype)
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
layout.write(target)
}

# Magic's extraction of a GDS: its device lines without their instance names, sorted
proc magic_devices {gds folder} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set name [file rootname [file tail $gds]]
    set script [file join $folder extract_$name.tcl]
    set handle [open $script w]
    puts $handle "gds read $gds\nload bias_core\nextract all\next2spice lvs\next2spice -o [file join $folder $name.spice]\nquit -noprompt"
    close $handle
    exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null > "$3.log" 2>&1} sh \
        $folder [file join $pdk sky130A libs.tech magic sky130A.magicrc] $script
    set devices {}
    foreach line [split [isabias::read_file [file join $folder $name.spice]] \n] {
        if {[regexp {^X\S+ (.*)$} $line -> rest]} {
            lappend devices $rest
        }
    }
    return [lsort $devices]
}

test rings-22 {a cut ring: the rule reports its array, and Magic extracts the copy as the core as drawn} -body {
    global cut_ring
    set base [built_layout bias_core]
    set folder [file dirname $base]
    set cut [file join $folder cut.gds]
    klayout_python - $base.gds $cut << $cut_ring
    set rule [ring_rule --kit sky130 $cut bias_core $base.arrays]
    set drawn [magic_devices $base.gds $folder]
    set opened [magic_devices $cut $folder]
    list $rule [llength $drawn] [expr {$drawn eq $opened}]
} -result {{1 {{FAIL core_nmos closed: no closed ring of tap surrounds the array at (10.730, 0.905)} {RING FAIL}}} 70 1}

cleanupTests
