# MATCHED ARRAYS
# A matched set is a row of one-finger units of one size, a dummy at each end, inside a ring of tap
# whose side toward the row's tap bar is that bar. An array is planned first (unit_array, where only
# its x places are known) and painted once its row's height is known (paint_array).

# COMMON-CENTROID ORDER
# counts is {name units ...}. The left half takes half of each device's units in turn, and the
# right half is its mirror image, so every device's centroid lies in the middle. A device with an
# odd count stands one unit in the middle, and only one device may.
proc centroid_order {counts} {
    set half {}
    set middle {}
    set left [dict create]
    dict for {name units} $counts {
        if {$units < 1} {
            error "$name has $units units in its array"
        }
        if {$units % 2} {
            if {$middle ne ""} {
                error "$middle and $name both have an odd number of units; only one can stand in the middle"
            }
            set middle $name
        }
        dict set left $name [expr {$units / 2}]
    }
    while {[llength [dict filter $left value {[1-9]*}]]} {
        dict for {name units} $left {
            if {$units > 0} {
                lappend half $name
                dict set left $name [expr {$units - 1}]
            }
        }
    }
    return [concat $half [expr {$middle eq "" ? {} : [list $middle]}] [lreverse $half]]
}

# UNITS OF A DEVICE
# A device of the cell, drawn as its netlist gives it, counts repeat x fingers units.
proc unit_count {name} {
    set part [part $name]
    return [expr {[dict get $part repeat] * [dict get $part fingers]}]
}

# PLAN
# names: the devices of the array, all of one size and kind, sharing their gate. The array stands
# on its row's bar (facing up, NMOS, gates on top) or hangs from it (facing down, PMOS, gates
# below); y is measured from the bar's middle. rail is the ring's net. Units left of the middle
# have their source on the left, those right of it on the right.
proc unit_array {label names left facing rail} {
    global pfet nfet
    set first [lindex $names 0]
    set sizing [sizing $first]
    set gate [net $first g]
    set counts [dict create]
    foreach name $names {
        if {[sizing $name] ne $sizing || [net $name g] ne $gate || [net $name b] ne [net $first b]} {
            error "$name does not share the size, gate and body of $first, so it cannot join its array"
        }
        set w [width $sizing]
        set fingers [drawn_fingers $name]
        dict set counts $name [unit_count $name]
    }
    set unit_w [isabias::finger_width $w $fingers]
    set order [centroid_order $counts]
    set bar [grid 0.29]
    set tap_half [grid 0.145]
    if {$facing eq "up"} {
        set unit [mos $nfet $unit_w [length $sizing] 1 top]
        lassign [dict get $unit bounds] ux1 uy1 ux2 uy2
        set pitch [expr {$ux2 - $ux1 + [grid 0.61]}]
        set inner [grid 0.35]
        set y [expr {$tap_half + [grid 0.76] - [dict get $unit low]}]
    } else {
        set unit [mos $pfet $unit_w [length $sizing] 1 bottom]
        lassign [dict get $unit bounds] ux1 uy1 ux2 uy2
        set pitch [expr {$ux2 - $ux1 + [grid 0.1]}]
        set inner [grid 0.2]
        set y [expr {-$tap_half - [grid 0.35] - $uy2}]
    }
    set units {}
    set slots [concat dummy $order dummy]
    set count [llength $slots]
    for {set i 0} {$i < $count} {incr i} {
        dict set unit x [expr {$left + $bar + $inner + $i * $pitch - $ux1}]
        dict set unit y $y
        lappend units $unit
    }
    set right [expr {[edge [lindex $units end] right] + $inner + $bar}]
    set gate_y [level $unit gate]
    if {$facing eq "up"} {
        set far [expr {$gate_y + [grid 0.63] + 2 * $tap_half}]
    } else {
        set far [expr {$gate_y - [grid 0.13] - [grid 0.2] - $bar}]
    }

    # Terminals, with y from the bar
    set terminals {}
    set ties {}
    set half [expr {($count - 2) / 2}]
    for {set i 1} {$i < $count - 1} {incr i} {
        set name [lindex $slots $i]
        set device [lindex $units $i]
        set columns [list [column $device 0] [column $device 1]]
        if {$i > $half} {
            set columns [lreverse $columns]
        }
        lassign $columns source drain
        set end [expr {$facing eq "up" ? [level $device high] - [grid 0.16] : [level $device low] + [grid 0.16]}]
        if {[net $name s] eq $rail} {
            lappend ties $source
        } else {
            lappend terminals [list [net $name s] $source $end v v $name]
        }
        lappend terminals [list [net $name d] $drain $end v v $name]
    }

    # Gate via
    # On the middle unit between its two columns, where its drops leave room; else on a column
    # whose source is tied to the rail, which has no drop.
    set middle [expr {$count / 2}]
    set device [lindex $units $middle]
    set gate_x [finger $device 0]
    if {[column $device 1] - [column $device 0] < [grid 0.74]} {
        set gate_x [column $device [expr {$middle > $half ? 1 : 0}]]
        if {$gate_x ni $ties} {
            error "the units of [join $names {, }] are too short to take their gate via between their drops"
        }
    }
    lappend terminals [list $gate $gate_x $gate_y h h "the array $label"]
    # The n-well reaches 0.18 um past the ring's lower side.
    set reach [expr {$facing eq "up" ? $far : $far - [grid 0.18]}]
    return [dict create label $label names $names slots $slots units $units left $left right $right far $far reach $reach \
        facing $facing rail $rail gate_y $gate_y terminals $terminals ties $ties]
}

# The array's terminals moved to its row's place
proc array_terminals {array base} {
    return [lmap terminal [dict get $array terminals] {lreplace $terminal 2 2 [expr {[lindex $terminal 2] + $base}]}]
}

# PAINT
# base is the y of the bar's middle. Units join the global devices list; the ring's three sides,
# the ties of the sources on the rail, the dummies and the gate bar are painted.
proc paint_array {array base} {
    global devices
    set tap_half [grid 0.145]
    set strip [grid 0.115]
    set units [lmap unit [dict get $array units] {dict set unit y [expr {[dict get $unit y] + $base}]}]
    lappend devices {*}$units
    set left [dict get $array left]
    set right [dict get $array right]
    set far [expr {[dict get $array far] + $base}]
    set up [expr {[dict get $array facing] eq "up"}]
    set well [expr {$up ? "psub" : "nwell"}]
    set bar [grid 0.29]

    # Ring
    if {$up} {
        ring $well $left [expr {$base - $tap_half}] $right $far {top left right}
        set ring_side [expr {$far - $tap_half}]
    } else {
        ring $well $left $far $right [expr {$base + $tap_half}] {bottom left right}
        set ring_side [expr {$far + $bar}]
    }

    # Sources on the rail, to the bar
    set sample [lindex $units 1]
    foreach x [dict get $array ties] {
        if {$up} {
            rect m1 [expr {$x - $strip}] $base [expr {$x + $strip}] [level $sample low]
        } else {
            rect m1 [expr {$x - $strip}] [level $sample high] [expr {$x + $strip}] [expr {$base - $tap_half}]
        }
    }

    # Dummies: every terminal on the ring's net
    foreach dummy [list [lindex $units 0] [lindex $units end]] {
        tie $dummy [expr {$up ? $base : $base - $tap_half}] $ring_side
    }

    record_array [dict get $array label] [expr {$up ? "nmos" : "pmos"}] [dict get $array rail] \
        [lmap slot [dict get $array slots] unit $units {unit_box $slot $unit 0}]

    # Gate bar over the working units
    set gate_y [expr {[dict get $array gate_y] + $base}]
    rect m1 [expr {[dict get [lindex $units 1] x] + [dict get $sample gate_left]}] [expr {$gate_y - [grid 0.13]}] \
        [expr {[dict get [lindex $units end-1] x] + [dict get $sample gate_right]}] [expr {$gate_y + [grid 0.13]}]
    return [array_terminals $array $base]
}

# ARRAY FILE
# Each array drawn is kept in the global matched as {label kind supply units}, a unit being
# {device x1 y1 x2 y2}: the box, in internal units, between a finger's two contact columns and
# over their length, which holds that finger's gate alone. The cell's script writes the file that
# the guard ring rule reads (rules/guard_ring.py).
set matched {}

proc unit_box {device unit finger} {
    return [list $device [column $unit $finger] [level $unit low] [column $unit [expr {$finger + 1}]] [level $unit high]]
}

proc record_array {label kind supply units} {
    global matched
    lappend matched [list $label $kind $supply $units]
}

# ISABIAS_ARRAYS in the environment names the file; otherwise it goes beside the GDS.
proc write_arrays {gds cell} {
    global env matched
    set path [expr {[info exists env(ISABIAS_ARRAYS)] ? $env(ISABIAS_ARRAYS) : "[file rootname $gds].arrays"}]
    set handle [open $path w]
    puts $handle "# Matched arrays of $cell for rules/guard_ring.py, in um. Generated by the layout build"
    puts $handle "# (layout/sky130/$cell.tcl) from the description; do not edit."
    foreach array $matched {
        lassign $array label kind supply units
        puts $handle "array $label $kind $supply"
        foreach unit $units {
            lassign $unit device x1 y1 x2 y2
            puts $handle [format "unit %s %.3f %.3f %.3f %.3f" $device \
                [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $handle
}
