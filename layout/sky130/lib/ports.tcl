# LABEL PLACES
# A label on a track sits between two of its vias, since Magic moves a label onto a contact under it.
# A net listed in stubbed may instead take its label on the stub of its track. The first place
# found for a net is kept.
proc track_places {places wires terminals {stubbed {}}} {
    dict for {name wire} $wires {
        lassign $wire y
        set xs [lsort -integer -unique [lmap terminal $terminals {
            expr {[lindex $terminal 0] eq $name ? [lindex $terminal 1] : [continue]}
        }]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a >= [grid 0.6] && ![dict exists $places $name]} {
                dict set places $name [list [expr {($a + $b) / 2}] $y]
            }
        }
        if {$name in $stubbed && ![dict exists $places $name]} {
            dict set places $name [list [expr {[lindex $xs 0] + [grid 0.35]}] $y]
        }
    }
    return $places
}

# LABELS
# Labels go on metal 1 at their places, in the cell loaded.
proc label_net {places name what} {
    if {![dict exists $places $name]} {
        error "$what $name has no metal to carry its label"
    }
    lassign [dict get $places $name] x y
    box values $x $y $x $y
    label $name c m1
}

proc label_ports {places names} {
    foreach name $names {
        label_net $places $name port
        port make
    }
}

proc label_inner {places names} {
    foreach name $names {
        label_net $places $name "inner net"
    }
}
