# CHANNEL ROUTER
# Tracks run on metal 1 and drops on metal 2. Where a drop from above and one from below would meet,
# the upper net takes the higher track; tracks are filled from the top by the constrained left-edge rule.
# A terminal is {net x y m1 m2 owner}, with the direction (h or v) of each metal at its via and the
# device (or other part) that it belongs to, which an error names. The pitch is the global
# track_pitch.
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

# Returns {net {y left right}} for every track. Nothing is drawn until clearance has held every
# drop apart from the metal 2 of the other nets.
proc route {plan floor upper lower} {
    lassign $plan tracks spans
    set terminals [concat $upper $lower]

    # Tracks
    set y [expr {[ceiling $plan $floor] - [grid 0.43]}]
    set wires [dict create]
    foreach track $tracks {
        foreach net $track {
            lassign [dict get $spans $net] a b
            dict set wires $net [list $y [expr {$a - [grid 0.16]}] [expr {$b + [grid 0.16]}]]
        }
        set y [expr {$y - $::track_pitch}]
    }
    set landings [landings $terminals]
    clearance $wires $terminals $landings

    dict for {net wire} $wires {
        lassign $wire y left right
        rect m1 $left [expr {$y - [grid 0.13]}] $right [expr {$y + [grid 0.13]}]
    }

    # Drops
    foreach terminal $terminals {
        lassign $terminal net x start lower_metal upper_metal
        drop $x $start [lindex [dict get $wires $net] 0]
        via $x $start $lower_metal $upper_metal
    }

    # Landings
    foreach landing $landings {
        lassign $landing net x last
        set y [lindex [dict get $wires $net] 0]
        if {$last eq ""} {
            via $x $y h v
        } else {
            rect m2 $last [expr {$y - [grid 0.16]}] $x [expr {$y + [grid 0.16]}]
        }
    }
    return $wires
}

# LANDINGS
# Drops of one net that land too close for two vias share one, joined on metal 2. Returns
# {net x last} for each landing in turn: a via at x where last is empty, else a join from the
# via at last to x.
proc landings {terminals} {
    set xs [dict create]
    foreach terminal $terminals {
        dict lappend xs [lindex $terminal 0] [lindex $terminal 1]
    }
    set landings {}
    dict for {net list} $xs {
        set last ""
        foreach x [lsort -integer -unique $list] {
            if {$last ne "" && $x - $last < [grid 0.46]} {
                lappend landings [list $net $x $last]
            } else {
                lappend landings [list $net $x ""]
                set last $x
            }
        }
    }
    return $landings
}

# CLEARANCE
# The plan orders drops from above against drops from below, but not the drops of one side
# against each other: a terminal that stands below its own row (MBN in the core's pocket under
# MS1) lies in the path of the drops of the device above it. Every piece of metal 2 that the
# channel draws (the via at a terminal, its drop, the via or join on its track) must keep the
# spacing of metal 2, 0.14 um (met2.2), from every piece of another net, or the build fails and
# names both parts.
proc clearance {wires terminals landings} {
    set space [grid 0.14]
    set pieces {}
    set owners [dict create]
    foreach terminal $terminals {
        lassign $terminal net x start - upper owner
        set track [lindex [dict get $wires $net] 0]
        lappend pieces [list $net $owner via $x $start [via_pad $x $start $upper]]
        lappend pieces [list $net $owner drop $x $start [drop_box $x $start $track]]
        if {![dict exists $owners $net $x]} {
            dict set owners $net $x $owner
        }
    }
    foreach landing $landings {
        lassign $landing net x last
        set y [lindex [dict get $wires $net] 0]
        set owner [dict get $owners $net $x]
        if {$last eq ""} {
            lappend pieces [list $net $owner landing $x $y [via_pad $x $y v]]
        } else {
            lappend pieces [list $net $owner join $x $y \
                [list $last [expr {$y - [grid 0.16]}] $x [expr {$y + [grid 0.16]}]]]
        }
    }

    # Pieces in order of their left edge, each against those that start before it ends
    set pieces [lsort -integer -index {5 0} $pieces]
    set count [llength $pieces]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $pieces $i]
        lassign [lindex $a 5] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $pieces $j]
            lassign [lindex $b 5] bx1 by1 bx2 by2
            if {$bx1 >= $ax2 + $space} {
                break
            }
            if {[lindex $a 0] eq [lindex $b 0] || $by1 >= $ay2 + $space || $ay1 >= $by2 + $space} {
                continue
            }
            set gap [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
            if {[lindex $b 2] eq "drop" && [lindex $a 2] ne "drop"} {
                lassign [list $b $a] a b
            }
            if {$gap <= 0} {
                set how [expr {$gap < 0 ? "overlaps" : "touches"}]
                set reason "and would short [lindex $a 0] to [lindex $b 0]"
            } else {
                set how [format "comes %.3f um from" [expr {$gap / 200.0}]]
                set reason "where metal 2 of two nets needs 0.14 um"
            }
            error "in the channel, [piece $a] $how [piece $b], $reason"
        }
    }
}

# A piece in words: the via or drop of a terminal, or the via or join where a drop lands on its
# track
proc piece {piece} {
    lassign $piece net owner what x y
    set at [format "%.3f, %.3f um" [expr {$x / 200.0}] [expr {$y / 200.0}]]
    set drop [expr {$owner eq "" ? "a drop" : "the drop of $owner"}]
    switch $what {
        drop {return [format "%s on %s at x %.3f um" $drop $net [expr {$x / 200.0}]]}
        via {return "the via[expr {$owner eq "" ? "" : " of $owner"}] on $net at $at"}
        landing {return "the via that lands $drop on the $net track at $at"}
        join {return "the join that lands $drop on the $net track at $at"}
    }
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
