source [file join [file dirname [file normalize [info script]]] common.tcl]

test layout-1 {a missing sizes file fails} -body {
    layout_run missing [list ISABIAS_SIZES=[file join $cases no_such_sky130.sizes.tcl]]
} -match glob -result {1 {layout failed: cannot read */no_such_sky130.sizes.tcl}}

test layout-2 {a garbled sizes file fails} -body {
    layout_run garbled [list ISABIAS_SIZES=[file join $cases garbled_sky130.sizes.tcl]]
} -match glob -result {1 {layout failed: */garbled_sky130.sizes.tcl: value K: 'three' is not a number}}

test layout-3 {an unknown kit fails} -body {
    layout_run nokit {ISABIAS_KIT=nokit}
} -match glob -result {1 {layout failed: unknown kit 'nokit'*}}

test layout-4 {a kit that the script does not draw fails} -body {
    layout_run sg13g2 {ISABIAS_KIT=sg13g2}
} -result {1 {layout failed: the bias_core layout is drawn for sky130, not sg13g2}}

# MATCHED ARRAYS
# The drawn arrays are counted on the GDS by KLayout's device extraction. Each ring is listed by
# its well, its net, the sides that carry tap, contacts and metal 1, its dummies (every terminal
# on one net) and its working devices grouped by terminal nets.
proc array_counts {gds} {
    global root
    return [split [string trim [klayout_python [file join $root tests matched_arrays.py] $gds]] \n]
}

# Each array of a cell, from left to right in each well: its ring's well and net and its devices
# by cell and name. In the block the core's vsr is joined to vss, and the labels of both name the
# net. A device counts repeat x fingers units, as the netlist gives it; the core's
# NMOS array thus holds MN1 and the K units of MN2, and its PMOS pair two fingers each of MP1 and
# MP2.
set matched_arrays {
    bias_core {
        {n vdd bias_core {MP1 MP2}}
        {p vss bias_core {MN1 MN2}}
    }
    bias_generator {
        {n vdd bias_core {MP1 MP2}}
        {n vdd bias_generator {MRPC MSPC1 MSPC2 MSPC3 MSPC4}}
        {n vdd bias_generator {MRP MSP1 MSP2 MSP3 MSP4}}
        {p vsr,vss bias_core {MN1 MN2}}
        {p vsr,vss bias_generator {MRNC MFNC MSNC1 MSNC2 MSNC3 MSNC4}}
        {p vsr,vss bias_generator {MRN MFN MSN1 MSN2 MSN3 MSN4}}
    }
}

proc described_arrays {sizes_path {top bias_core}} {
    global root matched_arrays
    set kit [isabias::load_kit sky130]
    set design [isabias::load_design [file join $root designs bias_generator.tcl] $sizes_path]
    set described {}
    foreach array [dict get $matched_arrays $top] {
        lassign $array well net cell names
        set units [lmap name $names {
            set device [dict get $design cells $cell devices $name]
            expr {[dict get $device repeat] * [isabias::device_fingers $design $kit $device]}
        }]
        lappend described "ring $well net $net sides 4 dummies 2 working [join [lsort -integer $units] ,]"
    }
    return $described
}

proc hold_arrays {gds sizes_path {top bias_core}} {
    set drawn [array_counts $gds]
    set described [described_arrays $sizes_path $top]
    if {$drawn ne $described} {
        error "drawn: [join $drawn {; }]; described: [join $described {; }]"
    }
    return "[llength $drawn] arrays as described"
}

# One build serves every case.
proc arrays_gds {} {
    global arrays_gds root
    if {![info exists arrays_gds]} {
        lassign [layout_run arrays {}] status output
        if {$status} {
            error "the layout build failed: $output"
        }
        set arrays_gds [file join $root build test_runs layout_arrays bias_core.gds]
    }
    return $arrays_gds
}

# Plants on a copy of the GDS, in the n-well ring: the diffusion of its leftmost gate removed, or
# a 0.4 um gap cut in its tap below the array.
set plant {
import sys
import klayout.db as db
what, source, target = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
well = region(64, 20)
holes = [db.Polygon(list(p.each_point_hole(i))) for p in (region(65, 44) & well).merged().each() for i in range(p.holes())]
if len(holes) != 1:
    sys.exit(f"{len(holes)} n-well rings")
inside = holes[0].bbox()
diffusion = top.shapes(layout.layer(65, 20))
tap = top.shapes(layout.layer(65, 44))
if what == "dummy":
    gates = [g for g in (region(65, 20) & region(66, 20) & well).each() if g.bbox().inside(inside)]
    first = min(gates, key=lambda g: g.bbox().left).bbox()
    for shape in [s for s in diffusion.each_overlapping(first)]:
        diffusion.erase(shape)
else:
    x = inside.center().x
    cut = region(65, 44) - db.Region(db.Box(x - 200, inside.bottom - 1000, x + 200, inside.bottom))
    tap.clear()
    tap.insert(cut)
layout.write(target)
}

proc planted_gds {what} {
    global plant
    set source [arrays_gds]
    set target [file join [file dirname $source] planted_$what.gds]
    klayout_python - $what $source $target << $plant
    return $target
}

test layout-5 {the drawn matched arrays hold their dummies and rings as the committed sizes describe} -body {
    hold_arrays [arrays_gds] [file join $root designs bias_generator_sky130.sizes.tcl]
} -result {2 arrays as described}

test layout-6 {a described K other than the drawn one fails} -setup {
    set sizes [file join [file dirname [arrays_gds]] k8_sky130.sizes.tcl]
    set text [isabias::read_file [file join $root designs bias_generator_sky130.sizes.tcl]]
    set handle [open $sizes w]
    puts -nonewline $handle [regsub -line {^value K +6$} $text {value K 8}]
    close $handle
    file copy -force [file join $root designs bias_generator_sky130.hand.tcl] \
        [file join [file dirname [arrays_gds]] k8_sky130.hand.tcl]
} -body {
    hold_arrays [arrays_gds] $sizes
} -returnCodes error -result {drawn: ring n net vdd sides 4 dummies 2 working 2,2; ring p net vss sides 4 dummies 2 working 1,6; described: ring n net vdd sides 4 dummies 2 working 2,2; ring p net vss sides 4 dummies 2 working 1,8}

test layout-7 {a PMOS pair that lacks a dummy fails} -body {
    hold_arrays [planted_gds dummy] [file join $root designs bias_generator_sky130.sizes.tcl]
} -returnCodes error -match glob -result {drawn: ring n net vdd sides 4 dummies 1 working 2,2; ring p *}

test layout-8 {a PMOS ring with a gap fails} -body {
    hold_arrays [planted_gds gap] [file join $root designs bias_generator_sky130.sizes.tcl]
} -returnCodes error -match glob -result {drawn: ring p net vss sides 4 dummies 2 working 1,6; described: *}

test layout-9 {a missing GDS fails} -body {
    array_counts [file join [file dirname [arrays_gds]] no_such.gds]
} -returnCodes error -match glob -result {matched_arrays: cannot read */no_such.gds*}

test layout-10 {a garbled GDS fails} -setup {
    set garbled [file join [file dirname [arrays_gds]] garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a stream file"
    close $handle
} -body {
    array_counts $garbled
} -returnCodes error -match glob -result {matched_arrays: cannot read *garbled.gds*}

test layout-11 {a GDS with no tap ring fails} -setup {
    set bare [file join [file dirname [arrays_gds]] bare.gds]
    klayout_python - $bare << {
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("bare")
top.shapes(layout.layer(65, 44)).insert(db.Box(0, 0, 2000, 290))
layout.write(sys.argv[1])
}
} -body {
    array_counts $bare
} -returnCodes error -match glob -result {matched_arrays: *bare.gds has no closed tap ring}

# FINGERS
# The layout draws each device in the fingers that the netlist gives it, and refuses a count
# that its drawing cannot follow.
test layout-12 {a PMOS mirror given one finger, where the pair is drawn as A B B A, fails} -setup {
    set folder [scratch_dir layout_fingers_sizes]
    set sizes [file join $folder case_sky130.sizes.tcl]
    file copy [file join $root designs bias_generator_sky130.sizes.tcl] $sizes
    set hand [isabias::read_file [file join $root designs bias_generator_sky130.hand.tcl]]
    regsub -line {^size mirror_p .*$} $hand "size mirror_p w 4 l 4 fingers 1" hand
    set handle [open [file join $folder case_sky130.hand.tcl] w]
    puts $handle $hand
    close $handle
} -body {
    lassign [layout_run fingers [list ISABIAS_SIZES=$sizes]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {layout failed: MP1 is drawn in 2 fingers, where the netlist gives 1}}

# THE BLOCK
# The block's script draws the core and the bank in one run and fails as the core's does.
test layout-13 {the block: a missing sizes file fails} -body {
    layout_run block_missing [list ISABIAS_SIZES=[file join $cases no_such_sky130.sizes.tcl]] bias_generator
} -match glob -result {1 {layout failed: cannot read */no_such_sky130.sizes.tcl}}

test layout-14 {the block: a garbled sizes file fails} -body {
    layout_run block_garbled [list ISABIAS_SIZES=[file join $cases garbled_sky130.sizes.tcl]] bias_generator
} -match glob -result {1 {layout failed: */garbled_sky130.sizes.tcl: value K: 'three' is not a number}}

test layout-15 {the block: an unknown kit fails} -body {
    layout_run block_nokit {ISABIAS_KIT=nokit} bias_generator
} -match glob -result {1 {layout failed: unknown kit 'nokit'*}}

proc block_gds {} {
    global block_gds root
    if {![info exists block_gds]} {
        lassign [layout_run block {} bias_generator] status output
        if {$status} {
            error "the block's layout build failed: $output"
        }
        set block_gds [file join $root build test_runs layout_block bias_generator.gds]
    }
    return $block_gds
}

test layout-16 {every matched array of the block holds its dummies, closed ring and units as described} -body {
    hold_arrays [block_gds] [file join $root designs bias_generator_sky130.sizes.tcl] bias_generator
} -result {6 arrays as described}

test layout-17 {sink mirror units described in three fingers, where two are drawn, fail} -setup {
    set folder [scratch_dir layout_block_fingers]
    set sizes [file join $folder case_sky130.sizes.tcl]
    file copy [file join $root designs bias_generator_sky130.sizes.tcl] $sizes
    set handle [open [file join $folder case_sky130.hand.tcl] w]
    puts $handle [isabias::read_file [file join $root designs bias_generator_sky130.hand.tcl]]
    puts $handle "size bank_n w 12 l 4 fingers 3"
    close $handle
} -body {
    hold_arrays [block_gds] $sizes bias_generator
} -returnCodes error -match glob -result {drawn: *working 2,2,4,4,4,4; described: *working 3,3,6,6,6,6}

# AREA
# The split that the block's script writes adds up to its total, and the total is Magic's box of
# the cell: KLayout's box of the GDS may exceed it only by the resistor marker that Magic adds at
# output, 0.46 um beyond the poly on the left and below (some 40 um2 here), never by a factor.
proc area_split {gds} {
    set split [dict create]
    foreach line [split [isabias::read_file [file rootname $gds].area] \n] {
        if {[regexp {^([a-z]+) +([0-9.]+)$} $line -> part area]} {
            dict set split $part $area
        } elseif {$line ne "" && ![string match #* $line]} {
            error "unread line in the area split: $line"
        }
    }
    return $split
}

test layout-18 {the block's area split adds up, and its total is the GDS's box within 1%} -body {
    set split [area_split [block_gds]]
    set parts 0.0
    foreach part {core resistor arrays rings rest} {
        set parts [expr {$parts + [dict get $split $part]}]
    }
    set box [klayout_python - [block_gds] << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(box.width() * box.height())
}]
    set total [dict get $split total]
    list [expr {abs($parts - $total) < 0.5}] [expr {$box >= $total && $box < 1.01 * $total}]
} -result {1 1}

# LEGAL DRAWING
# The start-up pull-ups MS1 and MS5 at 0.42/0.8 in place of 0.42/8 once drew vcn shorted to vss
# and ended without an error (issue 17, item 6): MBN stands under MS1, and MS1's gate drop on vcn
# ran down through the via of MBN's source on vss. The router now holds every piece of metal 2 of
# a channel 0.14 um (met2.2) from the pieces of every other net and fails the build otherwise.
# Each case is the committed sizes, with the hand sizes beside them, and the pull-ups' length.
proc startup_pull_case {length} {
    global root
    set folder [scratch_dir layout_sizes_startup_pull_$length]
    set sizes [file join $folder case_sky130.sizes.tcl]
    set text [isabias::read_file [file join $root designs bias_generator_sky130.sizes.tcl]]
    if {![regsub -line {^size startup_pull +w 0\.42 +l [0-9.]+$} $text "size startup_pull       w 0.42   l $length" text]} {
        error "the committed sizes give no startup_pull 0.42 um wide"
    }
    set handle [open $sizes w]
    puts -nonewline $handle $text
    close $handle
    file copy [file join $root designs bias_generator_sky130.hand.tcl] [file join $folder case_sky130.hand.tcl]
    return $sizes
}

# Magic's extraction of a built cell: each device as {model w l d g s b}
proc extracted_devices {gds cell} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join [file dirname $gds] extract]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder extract.tcl] w]
    puts $handle [join [list "gds read [list $gds]" "load $cell" "extract all" "ext2spice lvs" ext2spice "quit -noprompt"] \n]
    close $handle
    exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" extract.tcl < /dev/null > extract.log 2>&1} sh \
        $folder [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    set devices {}
    foreach line [split [isabias::read_file [file join $folder $cell.spice]] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) .* w=(\S+) l=(\S+)} $line -> d g s b model w l]} {
            lappend devices [list $model $w $l $d $g $s $b]
        }
    }
    return $devices
}

test layout-19 {pull-ups MS1 and MS5 at 0.42/0.8 fail the core's build: MS1's gate drop would short vcn to vss} -body {
    lassign [layout_run startup_pull_short [list ISABIAS_SIZES=[startup_pull_case 0.8]]] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {layout failed: in the channel, the drop of MS1 on vcn at x * um overlaps the via of MBN on vss at * um, and would short vcn to vss}}

test layout-20 {the block fails the same on pull-ups at 0.42/0.8} -body {
    lassign [layout_run block_startup_pull_short [list ISABIAS_SIZES=[startup_pull_case 0.8]] bias_generator] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {layout failed: in the channel, the drop of MS1 on vcn at x * um overlaps the via of MBN on vss at * um, and would short vcn to vss}}

# The limit: at 1.65 um MS1's drain drop on sm passes MBN's gate via 0.145 um away, at 1.64 um
# 0.135 um, under the spacing of metal 2.
test layout-21 {pull-ups at 0.42/1.64 fail: MS1's drain drop passes MBN's gate via closer than metal 2 allows} -body {
    lassign [layout_run startup_pull_close [list ISABIAS_SIZES=[startup_pull_case 1.64]]] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {layout failed: in the channel, the drop of MS1 on sm at x * um comes 0.135 um from the via of MBN on vcn at * um, where metal 2 of two nets needs 0.14 um}}

test layout-22 {pull-ups at 0.42/1.65 build, and Magic's extraction holds sm, vcn and vss apart} -body {
    lassign [layout_run startup_pull_clear [list ISABIAS_SIZES=[startup_pull_case 1.65]]] status output
    if {$status} {
        error "the build failed: $output"
    }
    set pulls {}
    set diodes {}
    foreach device [extracted_devices [file join $root build test_runs layout_startup_pull_clear bias_core.gds] bias_core] {
        lassign $device model w l d g s b
        set terminals [list $g $b [lsort [list $d $s]]]
        if {$w == 0.42 && $l == 1.65 && [string match *pfet* $model]} {
            lappend pulls $terminals
        } elseif {$w == 0.42 && $l == 2 && [string match *nfet* $model]} {
            lappend diodes $terminals
        }
    }
    # MS1 and MS5 share sm, a net without a label
    set shared [lmap node [lindex $pulls 0 2] {expr {$node in [lindex $pulls 1 2] ? $node : [continue]}}]
    list [lsort [string map [list $shared sm] $pulls]] $diodes
} -result {{{vcn vdd {sm su}} {vcn vdd {sm vsw}}} {{vcn vss {vcn vss}}}}

# KELVIN GROUND OF THE RESISTOR CHAIN
# The chain's lower end, vsr, meets vss only at the foot of MN1's source strip, on a metal 3 wire
# of its own (review finding B21). In the block's GDS: one piece of metal 3 between two via2 cuts,
# each over a via cut; under the first the metal 1 of vsr's track, apart from every other piece,
# under the second the metal 1 of vss, within MN1's unit in x. Prints the via2 cuts, the metal 3
# pieces, whether the two pieces of metal 1 are apart, and whether the second cut stands on MN1.
# With join the program first adds 1 um of metal 1 from the first cut to the right, where the vss
# strap runs, as the layout drew it before; the pieces are then joined.
set kelvin {
import sys
import klayout.db as db
gds, arrays, join = sys.argv[1], sys.argv[2], sys.argv[3] == "join"
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
m1, via1, via2, m3 = region(68, 20), region(68, 44), region(69, 44), region(70, 20)
cuts = sorted(via2.each(), key=lambda p: p.bbox().center().y)
if len(cuts) != 2:
    sys.exit(f"{len(cuts)} via2 cuts, where the Kelvin wire has 2")
def probe(cut):
    c = cut.bbox().center()
    return db.Region(db.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
if join:
    c = cuts[0].bbox().center()
    m1 = (m1 + db.Region(db.Box(c.x, c.y - 130, c.x + 1000, c.y + 130))).merged()
for cut in cuts:
    if via1.interacting(probe(cut)).count() != 1:
        sys.exit("a via2 cut without a via cut under it")
wires = m3.interacting(probe(cuts[0])).interacting(probe(cuts[1])).count()
track = list(m1.interacting(probe(cuts[0])).each())
ground = list(m1.interacting(probe(cuts[1])).each())
if len(track) != 1 or len(ground) != 1:
    sys.exit("a via2 cut off metal 1")
apart = "apart" if track[0] != ground[0] else "joined"
units = [line.split() for line in open(arrays) if line.startswith("unit MN1 ")]
if len(units) != 1:
    sys.exit(f"{len(units)} MN1 units in {arrays}")
left, right = (round(float(units[0][k]) * 1000) for k in (2, 4))
x = cuts[1].bbox().center().x
print(len(cuts), wires, apart, "on MN1" if left <= x <= right else f"off MN1 at x {x / 1000} um")
}

proc kelvin_wire {gds {join keep}} {
    global kelvin root
    klayout_python - $gds [file join $root layout sky130 bias_generator.arrays] $join << $kelvin
}

test layout-23 {the chain's end meets vss on one metal 3 wire, at MN1's source and nowhere else} -body {
    kelvin_wire [block_gds]
} -result {2 1 apart on MN1}

test layout-24 {metal 1 from the chain's end to the vss strap, as drawn before, joins the two pieces} -body {
    kelvin_wire [block_gds] join
} -result {2 1 joined on MN1}

test layout-25 {a missing GDS fails} -body {
    kelvin_wire [file join $root build test_runs no_such.gds]
} -returnCodes error -match glob -result {*Unable to open file: */no_such.gds*}

test layout-26 {the core alone, without the Kelvin wire, fails} -body {
    kelvin_wire [arrays_gds]
} -returnCodes error -result {0 via2 cuts, where the Kelvin wire has 2}

cleanupTests
