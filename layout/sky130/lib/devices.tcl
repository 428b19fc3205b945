# DEVICE GENERATORS
# Each kit cell is made once for its model and parameters and kept in the global generated. Making
# or measuring a cell leaves Magic in that cell, so both return to the global layout_cell.
set generated [dict create]

proc generate {model args} {
    global generated layout_cell
    set parameters [sky130::${model}_check [magic::gencell_defaults $model sky130 $args]]
    set key [list $model $parameters]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$model {*}$parameters]
        load $layout_cell
    }
    return [dict get $generated $key]
}

# An empty selection reports the box 0 0 1 1, so ask only for layers that the cell has.
proc extent {cell layer {region {}}} {
    global layout_cell
    load $cell
    if {$region eq ""} {
        set region [list [grid -1000] [grid -1000] [grid 1000] [grid 1000]]
    }
    box values {*}$region
    select clear
    if {$layer eq "all"} {
        select top cell
    } else {
        select area $layer
    }
    set found [select bbox]
    select clear
    load $layout_cell
    return $found
}

# The metal 1 strip on a contact column is 0.06 um longer than the contact at each end.
proc mos {model w l fingers gate} {
    set cell [generate $model w $w l $l nf $fingers guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
    set contact [expr {[string match *pfet* $model] ? "pdc" : "ndc"}]
    lassign [extent $cell $contact] x1 y1 x2 y2
    lassign [extent $cell pc] gx1 gy1 gx2 gy2
    set pitch [expr {($x2 - $x1 - [grid 0.17]) / $fingers}]

    # Gate pads above and below
    set middle [expr {($y1 + $y2) / 2}]
    set sides [dict create]
    foreach side {top bottom} region [list [list [grid -1000] $middle [grid 1000] [grid 1000]] \
            [list [grid -1000] [grid -1000] [grid 1000] $middle]] {
        lassign [extent $cell pc $region] px1 py1 px2 py2
        if {$py2 - $py1 > 1} {
            dict set sides $side [list [expr {($py1 + $py2) / 2}] [expr {$px1 - [grid 0.06]}] [expr {$px2 + [grid 0.06]}]]
        }
    }
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$x1 + [grid 0.085] + $k * $pitch}]
    }
    return [dict create cell $cell bounds [extent $cell all] columns $columns pitch $pitch \
        fingers $fingers low [expr {$y1 - [grid 0.06]}] high [expr {$y2 + [grid 0.06]}] \
        gate [expr {($gy1 + $gy2) / 2}] gate_left [expr {$gx1 - [grid 0.06]}] \
        gate_right [expr {$gx2 + [grid 0.06]}] sides $sides x 0 y 0]
}

# The model follows the width, as in the kit table: 0.69 um is res_xhigh_po_0p69.
proc resistor {w l} {
    set model sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]
    set cell [generate $model w $w l $l guard 0]
    lassign [extent $cell xpc] x1 y1 x2 y2
    return [dict create cell $cell bounds [extent $cell all] center [expr {($x1 + $x2) / 2}] \
        half [expr {($x2 - $x1) / 2}] bottom $y1 top $y2 x 0 y 0]
}

# PLACEMENT
proc arrange {device left bottom} {
    lassign [dict get $device bounds] x1 y1
    dict set device x [expr {$left - $x1}]
    dict set device y [expr {$bottom - $y1}]
    return $device
}

proc arrange_below {device left top} {
    lassign [dict get $device bounds] x1 y1 x2 y2
    dict set device x [expr {$left - $x1}]
    dict set device y [expr {$top - $y2}]
    return $device
}

proc place {device} {
    getcell [dict get $device cell] child 0 0 parent [dict get $device x] [dict get $device y]
}

proc edge {device side} {
    lassign [dict get $device bounds] x1 y1 x2 y2
    set x [dict get $device x]
    set y [dict get $device y]
    switch $side {
        left {return [expr {$x + $x1}]}
        bottom {return [expr {$y + $y1}]}
        right {return [expr {$x + $x2}]}
        top {return [expr {$y + $y2}]}
    }
}

proc column {device k} {
    return [expr {[dict get $device x] + [lindex [dict get $device columns] $k]}]
}

proc level {device key} {
    return [expr {[dict get $device y] + [dict get $device $key]}]
}

proc finger {device k} {
    return [expr {([column $device $k] + [column $device [expr {$k + 1}]]) / 2}]
}

# GATE LINK
# The kit puts the contacts of gates under 0.26 um long on alternate sides. Both gate bars then run
# left to a link 0.45 um beside the first column. Returns {x link_x top y bottom y}, the link's x
# and each bar's y; dry only measures.
proc gate_link {device {dry 0}} {
    set link [dict create x [expr {[column $device 0] - [grid 0.45]}]]
    set x [dict get $link x]
    dict for {side pad} [dict get $device sides] {
        lassign $pad y left right
        set y [expr {$y + [dict get $device y]}]
        if {!$dry} {
            rect m1 [expr {$x - [grid 0.13]}] [expr {$y - [grid 0.13]}] \
                [expr {$right + [dict get $device x]}] [expr {$y + [grid 0.13]}]
        }
        dict set link $side $y
    }
    set low [expr {min([dict get $link top], [dict get $link bottom])}]
    set high [expr {max([dict get $link top], [dict get $link bottom])}]
    if {!$dry} {
        rect m1 [expr {$x - [grid 0.13]}] [expr {$low - [grid 0.13]}] [expr {$x + [grid 0.13]}] [expr {$high + [grid 0.13]}]
    }
    return $link
}

# CHANNEL TERMINALS
# Strips on the tap net run to the tap bar, the rest and the gate get vias for channel drops. The
# terminals are {net x y m1 m2 owner}, the owner being the device's name where the caller has set
# it (name in the device); dry only lists them. A gate too short to take its via between the drops
# of its strips takes it beside the device (west or east).
proc hookup {device nets gate toward tap_net tap_y {gate_via middle} {dry 0}} {
    set owner [expr {[dict exists $device name] ? [dict get $device name] : ""}]
    set terminals {}
    set half [grid 0.115]
    set k 0
    foreach net $nets {
        set x [column $device $k]
        incr k
        if {$net eq $tap_net} {
            if {!$dry} {
                if {$toward eq "up"} {
                    rect m1 [expr {$x - $half}] $tap_y [expr {$x + $half}] [level $device low]
                } else {
                    rect m1 [expr {$x - $half}] [level $device high] [expr {$x + $half}] $tap_y
                }
            }
        } elseif {$toward eq "up"} {
            lappend terminals [list $net $x [expr {[level $device high] - [grid 0.16]}] v v $owner]
        } else {
            lappend terminals [list $net $x [expr {[level $device low] + [grid 0.16]}] v v $owner]
        }
    }

    # Gates on both sides: the via sits on the bar toward the channel, at the link. No strip may
    # cross the far bar to a tap.
    if {[dict size [dict get $device sides]] == 2} {
        if {$tap_net in $nets} {
            error "a device with gate contacts on both sides cannot take its strips to the tap"
        }
        set link [gate_link $device $dry]
        lappend terminals [list $gate [dict get $link x] [dict get $link [expr {$toward eq "up" ? "top" : "bottom"}]] h h $owner]
        return $terminals
    }

    # Gate bar and via
    set count [dict get $device fingers]
    switch $gate_via {
        middle {set x [finger $device [expr {$count / 2}]]}
        west {set x [expr {[column $device 0] - [grid 0.45]}]}
        east {set x [expr {[column $device $count] + [grid 0.45]}]}
    }
    set y [level $device gate]
    set left [expr {min([dict get $device x] + [dict get $device gate_left], $x - [grid 0.16])}]
    set right [expr {max([dict get $device x] + [dict get $device gate_right], $x + [grid 0.16])}]
    if {!$dry} {
        rect m1 $left [expr {$y - [grid 0.13]}] $right [expr {$y + [grid 0.13]}]
    }
    lappend terminals [list $gate $x $y h h $owner]
    return $terminals
}

# DUMMIES
# Every terminal of a dummy goes to its rail on metal 1: the contact strips run to the level
# columns_to and the gate pad to the level gate_to, above or below the device.
proc tie {device columns_to gate_to} {
    set half [grid 0.115]
    for {set k 0} {$k <= [dict get $device fingers]} {incr k} {
        set x [column $device $k]
        if {$columns_to < [level $device low]} {
            rect m1 [expr {$x - $half}] $columns_to [expr {$x + $half}] [level $device low]
        } else {
            rect m1 [expr {$x - $half}] [level $device high] [expr {$x + $half}] $columns_to
        }
    }
    set y [level $device gate]
    set left [expr {[dict get $device x] + [dict get $device gate_left]}]
    set right [expr {[dict get $device x] + [dict get $device gate_right]}]
    if {$gate_to > $y} {
        rect m1 $left [expr {$y - $half}] $right $gate_to
    } else {
        rect m1 $left $gate_to $right [expr {$y + $half}]
    }
}
