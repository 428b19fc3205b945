# GRID
# Coordinates are integers on the 5 nm internal grid.
proc grid {microns} {
    return [expr {int(round($microns * 200.0))}]
}

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Each metal reaches 0.03 um further along one axis (h or v), as via.5a and met2.5 ask.
proc via {x y {lower v} {upper v}} {
    set half [grid 0.13]
    foreach layer {m1 m2} direction [list $lower $upper] {
        rect $layer {*}[via_pad $x $y $direction]
    }
    rect m2c [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The box of one metal of a via
proc via_pad {x y direction} {
    set half [grid 0.13]
    set long [grid 0.16]
    if {$direction eq "v"} {
        return [list [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]]
    }
    return [list [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]]
}

# A via from metal 2 to metal 3: the cut 0.28 um square in Magic's terms, its metal 2 0.045 um
# further along the y axis (via2.4a) and its metal 3 a square 0.33 um across (met3.4).
proc via2 {x y} {
    set half [grid 0.14]
    rect m2 [expr {$x - $half}] [expr {$y - [grid 0.185]}] [expr {$x + $half}] [expr {$y + [grid 0.185]}]
    rect m3 [expr {$x - [grid 0.165]}] [expr {$y - [grid 0.165]}] [expr {$x + [grid 0.165]}] [expr {$y + [grid 0.165]}]
    rect m3c [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc drop {x y1 y2} {
    rect m2 {*}[drop_box $x $y1 $y2]
}

proc drop_box {x y1 y2} {
    return [list [expr {$x - [grid 0.07]}] [expr {min($y1, $y2)}] [expr {$x + [grid 0.07]}] [expr {max($y1, $y2)}]]
}

# TAPS
# Tap bar 0.29 um thick
proc tap {well x1 y1 x2 y2 {inset 0.12}} {
    if {$well eq "psub"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    set half [grid 0.085]
    set in [grid $inset]
    set more [expr {$in + [grid 0.08]}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2}]
        rect li $x1 [expr {$middle - $half}] $x2 [expr {$middle + $half}]
        rect $contact [expr {$x1 + $in}] [expr {$middle - $half}] [expr {$x2 - $in}] [expr {$middle + $half}]
        rect m1 $x1 $y1 $x2 $y2
        rect mcon [expr {$x1 + $more}] [expr {$middle - $half}] [expr {$x2 - $more}] [expr {$middle + $half}]
    } else {
        set middle [expr {($x1 + $x2) / 2}]
        rect li [expr {$middle - $half}] $y1 [expr {$middle + $half}] $y2
        rect $contact [expr {$middle - $half}] [expr {$y1 + $in}] [expr {$middle + $half}] [expr {$y2 - $in}]
        rect m1 $x1 $y1 $x2 $y2
        rect mcon [expr {$middle - $half}] [expr {$y1 + $more}] [expr {$middle + $half}] [expr {$y2 - $more}]
    }
}

# GUARD RING
# Tap bars on the sides listed, drawn on the outer edge of the box; a side left out is a tap bar
# that the caller draws across the row. The sides overlap the top and bottom, with their contacts
# clear of the corners.
proc ring {well x1 y1 x2 y2 {sides {top bottom left right}}} {
    set bar [grid 0.29]
    if {"top" in $sides} {
        tap $well $x1 [expr {$y2 - $bar}] $x2 $y2
    }
    if {"bottom" in $sides} {
        tap $well $x1 $y1 $x2 [expr {$y1 + $bar}]
    }
    if {"left" in $sides} {
        tap $well $x1 $y1 [expr {$x1 + $bar}] $y2 0.55
    }
    if {"right" in $sides} {
        tap $well [expr {$x2 - $bar}] $y1 $x2 $y2 0.55
    }
}
