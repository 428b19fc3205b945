# CHANNEL ROUTER
# Tracks run on metal 1 and drops on metal 2. Where a drop from above and one from below would meet,
# the upper net takes the higher track; tracks are filled from the top by the constrained left-edge rule.
# A terminal is {net x y m1 m2}, with the direction (h or v) of each metal at its via. The pitch is
# the global track_pitch.
set track_pitch [grid 0.48]

proc plan {upper lower} {
    # Net spans
    set spans [dict create]
    foreach terminal [concat $upper $lower] {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    # Vertical constraints
    set above [dict create]
    foreach high $upper {
        foreach low $lower {
            lassign $high high_net high_x
            lassign $low low_net low_x
            if {$high_net ne $low_net && abs($high_x - $low_x) < [grid 0.46]} {
                dict lappend above $low_net $high_net
            }
        }
    }

    # Tracks from the top
    set waiting [lsort -command [list apply {{spans a b} {
        expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}
    }} $spans] [dict keys $spans]]
    set placed {}
    set tracks {}
    while {[llength $waiting]} {
        set track {}
        set end {}
        foreach net $waiting {
            set ready 1
            if {[dict exists $above $net]} {
                foreach other [dict get $above $net] {
                    if {$other ni $placed} {
                        set ready 0
                    }
                }
            }
            lassign [dict get $spans $net] a b
            if {$ready && ($end eq "" || $a - $end >= [grid 0.46])} {
                lappend track $net
                set end $b
            }
        }
        if {![llength $track]} {
            error "the channel drops form a cycle among $waiting"
        }
        lappend tracks $track
        lappend placed {*}$track
        set waiting [lmap net $waiting {expr {$net in $track ? [continue] : $net}}]
    }
    return [list $tracks $spans]
}

proc ceiling {plan floor} {
    set count [llength [lindex $plan 0]]
    return [expr {$floor + [grid 0.86] + ($count - 1) * $::track_pitch}]
}

# Returns {net {y left right}} for every track.
proc route {plan floor upper lower} {
    lassign $plan tracks spans
    set y [expr {[ceiling $plan $floor] - [grid 0.43]}]
    set wires [dict create]
    set landings [dict create]

    # Tracks
    foreach track $tracks {
        foreach net $track {
            lassign [dict get $spans $net] a b
            set left [expr {$a - [grid 0.16]}]
            set right [expr {$b + [grid 0.16]}]
            rect m1 $left [expr {$y - [grid 0.13]}] $right [expr {$y + [grid 0.13]}]
            dict set wires $net [list $y $left $right]
        }
        set y [expr {$y - $::track_pitch}]
    }

    # Drops
    foreach terminal [concat $upper $lower] {
        lassign $terminal net x start lower_metal upper_metal
        drop $x $start [lindex [dict get $wires $net] 0]
        via $x $start $lower_metal $upper_metal
        dict lappend landings $net $x
    }

    # Drops of one net that land too close for two vias share one, joined on metal 2.
    dict for {net xs} $landings {
        set track_y [lindex [dict get $wires $net] 0]
        set last ""
        foreach x [lsort -integer -unique $xs] {
            if {$last ne "" && $x - $last < [grid 0.46]} {
                rect m2 $last [expr {$track_y - [grid 0.16]}] $x [expr {$track_y + [grid 0.16]}]
            } else {
                via $x $track_y h v
                set last $x
            }
        }
    }
    return $wires
}

# ROW OFFSET
# The upper row slides right, by up to 4 um, to the offset that leaves no cycle of drops and needs
# the fewest tracks. The plan counts the stubs of the ports, and the exits: nets whose tracks run
# on to the channel's right end, 0.3 um past the upper row (its right edge, right, moves with it)
# and the lower row (its right edge, floor). Returns {shift plan exit_x}.
proc slide {upper lower ports {exits {}} {right 0} {floor 0}} {
    set best {}
    for {set shift 0} {$shift <= [grid 4]} {incr shift [grid 0.05]} {
        set shifted [lmap terminal $upper {lreplace $terminal 1 1 [expr {[lindex $terminal 1] + $shift}]}]
        set exit_x [expr {max($right + $shift, $floor) + [grid 0.3]}]
        set ends [lmap net $exits {list $net $exit_x}]
        if {[catch {plan [concat $shifted [stubs [concat $shifted $lower] $ports] $ends] $lower} found]} {
            continue
        }
        if {$best eq "" || [llength [lindex $found 0]] < [llength [lindex $best 1 0]]} {
            set best [list $shift $found $exit_x]
        }
    }
    if {$best eq ""} {
        error "no offset of the upper row gives a routable channel"
    }
    return $best
}

# STUBS
# A port with a single drop gets a stub that lengthens its track 0.7 um past the drop, so that
# its label can sit on the track clear of the via. The stub has no drop of its own.
proc stubs {terminals ports} {
    set count [dict create]
    foreach terminal $terminals {
        dict incr count [lindex $terminal 0]
    }
    set stubs {}
    foreach terminal $terminals {
        lassign $terminal net x
        if {$net in $ports && [dict get $count $net] == 1} {
            lappend stubs [list $net [expr {$x + [grid 0.7]}]]
        }
    }
    return $stubs
}
