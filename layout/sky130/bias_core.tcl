# DESCRIPTION AND SIZES
# The layout reads the description and the committed sizes through isabias, so that it draws the
# devices and the nets of the netlist. Each device is placed by its name below.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
lappend auto_path $root
package require isabias

set design [isabias::load_design [file join $root designs bias_generator.tcl] \
    [file join $root designs bias_generator_sky130.sizes.tcl]]
set sizes [dict get $design sizes devices]
set values [dict get $design sizes values]
set core [dict get $design cells bias_core]
set port_names [dict get $core ports]
set parts [dict create]
dict for {name device} [dict get $core devices] {
    set pins [expr {[dict get $device kind] eq "rhigh" ? {a b sub} : {d g s b}}]
    set nets [dict create]
    foreach pin $pins net [dict get $device nets] {
        dict set nets $pin $net
    }
    dict set parts $name [dict create kind [dict get $device kind] sizing [dict get $device size] \
        nets $nets repeat [dict get $device repeat]]
}

proc width {sizing} {
    return [dict get $::sizes $sizing w]
}

proc length {sizing} {
    return [dict get $::sizes $sizing l]
}

proc present {name} {
    return [dict exists $::parts $name]
}

proc part {name} {
    if {![present $name]} {
        error "the description has no $name, which the layout needs"
    }
    dict set ::drawn $name 1
    return [dict get $::parts $name]
}

proc net {name pin} {
    return [dict get [part $name] nets $pin]
}

proc sizing {name} {
    return [dict get [part $name] sizing]
}

set drawn [dict create]

# GRID AND PAINT
# A run that stops early must leave no GDS behind for make to take as built.
set gds [file join $root build gds sky130 bias_core.gds]
file delete $gds
units internal
snap internal
drc off

set top bias_core_parts
load $top

# Coordinates are integers on the 5 nm internal grid.
proc grid {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Each metal reaches 0.03 um further along one axis (h or v), as via.5a and met2.5 ask.
proc via {x y {lower v} {upper v}} {
    set half [grid 0.13]
    set long [grid 0.16]
    foreach layer {m1 m2} direction [list $lower $upper] {
        if {$direction eq "v"} {
            rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
        } else {
            rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
        }
    }
    rect m2c [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc drop {x y1 y2} {
    rect m2 [expr {$x - [grid 0.07]}] $y1 [expr {$x + [grid 0.07]}] $y2
}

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

# DEVICE GENERATORS
set generated [dict create]

proc generate {model args} {
    global generated top
    set parameters [sky130::${model}_check [magic::gencell_defaults $model sky130 $args]]
    set key [list $model $parameters]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$model {*}$parameters]
        load $top
    }
    return [dict get $generated $key]
}

# An empty selection reports the box 0 0 1 1, so ask only for layers that the cell has.
proc extent {cell layer {region {}}} {
    global top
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
    load $top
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

# Fingers at most 10 um wide
proc fingers {w} {
    return [expr {max(1, int(ceil($w / 10.0 - 1e-9)))}]
}

proc finger_width {w count} {
    return [expr {round($w / $count * 200.0) / 200.0}]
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

# Strips on the tap net run to the tap bar, the rest and the gate get vias for channel drops. The
# terminals are {net x y m1 m2}; dry only lists them. A gate too short to take its via between the
# drops of its strips takes it beside the device (west or east).
proc hookup {device nets gate toward tap_net tap_y {gate_via middle} {dry 0}} {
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
            lappend terminals [list $net $x [expr {[level $device high] - [grid 0.16]}] v v]
        } else {
            lappend terminals [list $net $x [expr {[level $device low] + [grid 0.16]}] v v]
        }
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
    lappend terminals [list $gate $x $y h h]
    return $terminals
}

proc contacts {name count} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [net $name [expr {$k % 2 ? "d" : "s"}]]
    }
    return $nets
}

# CHANNEL ROUTER
# Tracks run on metal 1 and drops on metal 2. Where a drop from above and one from below would meet,
# the upper net takes the higher track; tracks are filled from the top by the constrained left-edge rule.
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

# NMOS ROW
# The row stands on its substrate tap bar at y = 0 and faces the channel above.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set ground [net MN1 b]
set gap [grid 0.6]
set floor [grid 0.5]
set tap_half [grid 0.145]
set strip [grid 0.115]
set lower {}
set devices {}
set places [dict create]

# RF stands first in the row: its upper end meets the channel and its lower end drops to the bank below.
set fixed [resistor [width [sizing RF]] [length [sizing RF]]]
set fixed_center [grid 0.4]
dict set fixed x [expr {$fixed_center - [dict get $fixed center]}]
dict set fixed y [expr {$tap_half + [grid 0.6] - [dict get $fixed bottom]}]
lappend devices $fixed
set fixed_low [expr {[dict get $fixed y] + [dict get $fixed bottom] + [grid 0.4]}]
lappend lower [list [net RF a] $fixed_center [expr {[dict get $fixed y] + [dict get $fixed top] - [grid 0.4]}] v v]
# The resistor marker is drawn at GDS output, 0.46 um beyond the poly, and N+ diffusion must stay
# 0.525 um from it (rpm.3, rpm.6, nsd.5a). A narrow RF has a narrow contact head, so the row goes
# on from whichever is further.
set cursor [expr {max($fixed_center + [dict get $fixed half] + [grid 0.7],
    $fixed_center + [grid [expr {[width [sizing RF]] / 2.0 + 1.0}]])}]

proc nmos_group {names} {
    global nfet floor gap cursor devices lower ground
    foreach name $names {
        if {![present $name]} {
            continue
        }
        set w [width [sizing $name]]
        set count [fingers $w]
        set device [mos $nfet [finger_width $w $count] [length [sizing $name]] $count top]
        set device [arrange $device $cursor $floor]
        lappend devices $device
        lappend lower {*}[hookup $device [contacts $name $count] [net $name g] up $ground 0]
        set cursor [expr {[edge $device right] + $gap}]
    }
}

# Pull-downs and cascodes
nmos_group {MPD1 MNC1 MNC2}

# MATCHED ARRAY
# Dummy, K/2 units of MN2, MN1, K/2 units of MN2, dummy, in a ring of substrate tap whose lower side is
# the row's tap bar. MN2 units left of MN1 have their source on the left, those right of it on the right.
set repeat [dict get [part MN2] repeat]
if {$repeat % 2} {
    error "the common-centroid array needs an even number of MN2 units, not $repeat"
}
if {[sizing MN1] ne [sizing MN2]} {
    error "MN1 and MN2 must share one unit size"
}
set unit_drain [net MN2 d]
set unit_source [net MN2 s]
set unit_gate [net MN2 g]
set reference_drain [net MN1 d]
if {[net MN1 g] ne $unit_gate || [net MN1 s] ne $ground} {
    error "the array expects MN1 to share the gate of MN2 and to have its source on $ground"
}

# Units
set unit [mos $nfet [width [sizing MN2]] [length [sizing MN2]] 1 top]
set count [expr {$repeat + 3}]
set middle [expr {$repeat / 2 + 1}]
lassign [dict get $unit bounds] ux1 uy1 ux2 uy2
set unit_pitch [expr {$ux2 - $ux1 + [grid 0.61]}]
set ring_left $cursor
set ring_bar [grid 0.29]
set source_y [expr {$tap_half + [grid 0.43]}]
set strip_bottom [expr {$source_y + [grid 0.33]}]

set units {}
for {set i 0} {$i < $count} {incr i} {
    set left [expr {$ring_left + $ring_bar + [grid 0.35] + $i * $unit_pitch}]
    dict set unit x [expr {$left - $ux1}]
    dict set unit y [expr {$strip_bottom - [dict get $unit low]}]
    lappend units $unit
    lappend devices $unit
}
set gate_y [level $unit gate]
set ring_top [expr {$gate_y + [grid 0.63] + $tap_half}]
set ring_right [expr {[edge [lindex $units end] right] + [grid 0.35] + $ring_bar}]

# Guard ring
# Its sides overlap its top and bottom, with their contacts clear of the corners.
tap psub $ring_left [expr {$ring_top - $tap_half}] $ring_right [expr {$ring_top + $tap_half}]
tap psub $ring_left [expr {-$tap_half}] [expr {$ring_left + $ring_bar}] [expr {$ring_top + $tap_half}] 0.55
tap psub [expr {$ring_right - $ring_bar}] [expr {-$tap_half}] $ring_right [expr {$ring_top + $tap_half}] 0.55

# Dummies and MN1
set drains_left {}
set drains_right {}
set sources_left {}
set sources_right {}
set drain_y [expr {[level $unit high] - [grid 0.16]}]
for {set i 0} {$i < $count} {incr i} {
    set device [lindex $units $i]
    set c0 [column $device 0]
    set c1 [column $device 1]
    if {$i == 0 || $i == $count - 1} {
        foreach x [list $c0 $c1] {
            rect m1 [expr {$x - $strip}] 0 [expr {$x + $strip}] $strip_bottom
        }
        rect m1 [expr {[dict get $device x] + [dict get $device gate_left]}] [expr {$gate_y - [grid 0.115]}] \
            [expr {[dict get $device x] + [dict get $device gate_right]}] $ring_top
    } elseif {$i == $middle} {
        lappend lower [list $reference_drain $c0 $drain_y v v]
        rect m1 [expr {$c1 - $strip}] 0 [expr {$c1 + $strip}] $strip_bottom
        lappend lower [list $unit_gate [finger $device 0] $gate_y h h]
    } elseif {$i < $middle} {
        lappend sources_left $c0
        lappend drains_left $c1
    } else {
        lappend drains_right $c0
        lappend sources_right $c1
    }
}

# Sources of each half
# They join on a metal 1 bar under the array and leave through the gap beside the dummy.
set gap_left [expr {([column [lindex $units 0] 1] + [column [lindex $units 1] 0]) / 2}]
set gap_right [expr {([column [lindex $units end-1] 1] + [column [lindex $units end] 0]) / 2}]
foreach sources [list $sources_left $sources_right] exit [list $gap_left $gap_right] {
    foreach x $sources {
        rect m1 [expr {$x - $strip}] [expr {$source_y - [grid 0.13]}] [expr {$x + $strip}] $strip_bottom
    }
    set xs [concat $sources $exit]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - [grid 0.16]}] [expr {$source_y - [grid 0.13]}] \
        [expr {[tcl::mathfunc::max {*}$xs] + [grid 0.16]}] [expr {$source_y + [grid 0.13]}]
    lappend lower [list $unit_source $exit $source_y h v]
}

# Drains of each half
foreach drains [list $drains_left $drains_right] exit [list [lindex $drains_left 0] [lindex $drains_right end]] {
    foreach x $drains {
        via $x $drain_y v v
    }
    rect m2 [expr {[lindex $drains 0] - [grid 0.13]}] [expr {$drain_y - [grid 0.13]}] \
        [expr {[lindex $drains end] + [grid 0.13]}] [expr {$drain_y + [grid 0.13]}]
    lappend lower [list $unit_drain $exit $drain_y v v]
}

# Gate bar and ring tie
rect m1 [expr {[dict get [lindex $units 1] x] + [dict get $unit gate_left]}] [expr {$gate_y - [grid 0.13]}] \
    [expr {[dict get [lindex $units end-1] x] + [dict get $unit gate_right]}] [expr {$gate_y + [grid 0.13]}]
lappend lower [list $ground [finger [lindex $units 0] 0] $ring_top h v]
set cursor [expr {$ring_right + $gap}]

# Bias and start-up
nmos_group {MVN MS3 MS2}
set nmos_right [expr {$cursor - $gap}]
set nmos_top [tcl::mathfunc::max [expr {$ring_top + $tap_half}] {*}[lmap device $devices {edge $device top}]]

# DEGENERATION RESISTOR AND TRIM
# The bank hangs below the row's tap bar: switches MT1 to MTn, a second channel, then R1 to Rn side by
# side, each switch over its segment. Consecutive segments are linked at alternate ends; a junction
# reaches the channel from a near end directly and from a far end up the gap between segments. RF's
# lower end drops into the same channel.

# Chain from the description
set segment_names [lsort -dictionary [lsearch -all -inline -regexp [dict keys $parts] {^R[0-9]+$}]]
set segment_count [llength $segment_names]
set junctions [list [net RF b]]
for {set k 1} {$k <= $segment_count} {incr k} {
    if {[net R$k a] ne [lindex $junctions end] || [sizing R$k] ne [sizing R1] || [sizing MT$k] ne [sizing MT1]} {
        error "R$k and MT$k do not continue the trimmed chain with the sizes of R1 and MT1"
    }
    lappend junctions [net R$k b]
    if {[lsort [list [net MT$k d] [net MT$k s]]] ne [lsort [list [net R$k a] [net R$k b]]]} {
        error "MT$k does not short R$k"
    }
}

# Columns
# Switch fingers are at most 4 um wide, to keep the bank low.
set segment [resistor [width [sizing R1]] [length [sizing R1]]]
set w [width [sizing MT1]]
set count [expr {max(1, int(ceil($w / 4.0 - 1e-9)))}]
set switch [mos $nfet [finger_width $w $count] [length [sizing MT1]] $count top]
lassign [dict get $switch bounds] sx1 sy1 sx2 sy2
set pitch [expr {max(2 * [dict get $segment half] + [grid 0.48], $sx2 - $sx1 + [grid 1.2])}]
set centers {}
set gaps [list $fixed_center]
for {set k 1} {$k <= $segment_count} {incr k} {
    lappend centers [expr {$fixed_center + $k * $pitch - $pitch / 2}]
    lappend gaps [expr {$fixed_center + $k * $pitch}]
}

# Switches
# Gates under 0.26 um long take their contacts on alternate sides; the two gate bars then meet round the
# left end of the switch.
set trim_upper [list [list [lindex $junctions 0] $fixed_center $fixed_low v v]]
set trim_lower {}
set switch_bottom 0
for {set k 1} {$k <= $segment_count} {incr k} {
    set device [arrange_below $switch [expr {[lindex $centers [expr {$k - 1}]] - ($sx2 - $sx1) / 2}] [grid -0.5]]
    lappend devices $device
    set j 0
    foreach net [contacts MT$k $count] {
        lappend trim_upper [list $net [column $device $j] [expr {[level $device low] + [grid 0.16]}] v v]
        incr j
    }
    set link_x [expr {[column $device 0] - [grid 0.45]}]
    set bars {}
    dict for {side pad} [dict get $device sides] {
        lassign $pad y left right
        set y [expr {$y + [dict get $device y]}]
        rect m1 [expr {$link_x - [grid 0.13]}] [expr {$y - [grid 0.13]}] \
            [expr {$right + [dict get $device x]}] [expr {$y + [grid 0.13]}]
        lappend bars $y
    }
    rect m1 [expr {$link_x - [grid 0.13]}] [expr {[tcl::mathfunc::min {*}$bars] - [grid 0.13]}] \
        [expr {$link_x + [grid 0.13]}] [expr {[tcl::mathfunc::max {*}$bars] + [grid 0.13]}]
    dict set places [net MT$k g] [list $link_x [tcl::mathfunc::max {*}$bars]]
    set switch_bottom [expr {min($switch_bottom, [edge $device bottom])}]
}

# Junctions
set links {}
set link [grid 0.2]
set segment_height [expr {[dict get $segment top] - [dict get $segment bottom]}]
for {set k 1} {$k <= $segment_count + 1} {incr k} {
    set side [expr {$k > $segment_count ? ($segment_count % 2 ? "near" : "far") : ($k % 2 ? "far" : "near")}]
    set left [expr {$k == 1 ? [lindex $gaps 0] - [grid 0.16] : [lindex $centers [expr {$k - 2}]]}]
    set right [expr {$k > $segment_count ? [lindex $gaps end] + [grid 0.16] : [lindex $centers [expr {$k - 1}]]}]
    lappend links [list $side $left $right]
    lappend trim_lower [list [lindex $junctions [expr {$k - 1}]] [lindex $gaps [expr {$k - 1}]] $side h v]
}

# Segments and their links
set trim_plan [plan $trim_upper $trim_lower]
set trim_top [expr {$switch_bottom - [grid 0.3]}]
set segment_top [expr {$trim_top - [ceiling $trim_plan 0]}]
set segment_bottom [expr {$segment_top - $segment_height}]
set ends [dict create near [expr {$segment_top - [grid 0.4]}] far [expr {$segment_bottom + [grid 0.4]}]]
foreach name $segment_names center $centers {
    set device $segment
    dict set device x [expr {$center - [dict get $segment center]}]
    dict set device y [expr {$segment_bottom - [dict get $segment bottom]}]
    lappend devices $device
}
foreach item $links {
    lassign $item side left right
    set y [dict get $ends $side]
    rect m1 $left [expr {$y - $link}] $right [expr {$y + $link}]
}

# Bank channel
set trim_lower [lmap terminal $trim_lower {lreplace $terminal 2 2 [dict get $ends [lindex $terminal 2]]}]
set trim_wires [route $trim_plan $segment_top $trim_upper $trim_lower]
set bank_right [expr {[lindex $gaps end] + [grid 0.6]}]

# Substrate tap bar
set tap_right [expr {max($nmos_right, $bank_right)}]
tap psub 0 [expr {-$tap_half}] $tap_right $tap_half
dict set places $ground [list [expr {$tap_right / 2}] [grid 0.115]]

# TOP ROW
# MP1 and MP2 share one diffusion as fingers A B B A, each finger half of their size. MBN, as thin as
# MS1, stands under it in a pocket of the n-well, on a substrate tap that its source ties to the channel;
# it sits 0.6 um to the right so that the drops of the two pass each other. The row hangs from its n-well
# tap bar and faces the channel below it; it is placed once the channel is planned.
set supply [net MP1 b]
if {[net MP1 s] ne [net MP2 s] || [net MP1 g] ne [net MP2 g] || [sizing MP1] ne [sizing MP2]} {
    error "the mirror pair expects MP1 and MP2 to share source, gate and size"
}
set top_row {}
set upper {}
set cursor [grid 0.3]
foreach {name gate_via} {MH west MP1 middle MBP middle MVP middle MS5 middle MS1 middle MBN middle} {
    if {![present $name]} {
        continue
    }
    if {$name eq "MP1"} {
        part MP2
        set count 4
        set w [finger_width [width [sizing MP1]] 2]
        set nets [list [net MP1 d] [net MP1 s] [net MP2 d] [net MP1 s] [net MP1 d]]
    } else {
        set count [fingers [width [sizing $name]]]
        set w [finger_width [width [sizing $name]] $count]
        set nets [contacts $name $count]
    }

    # PMOS
    if {$name ne "MBN"} {
        set device [arrange_below [mos $pfet $w [length [sizing $name]] $count bottom] $cursor 0]
        lappend top_row [list $device $nets [net $name g] $gate_via $supply]
        set cursor [expr {[edge $device right] + $gap}]
        if {$name eq "MS1"} {
            set host $device
        }
        continue
    }

    # MBN under MS1
    if {![present MS1]} {
        error "MBN stands under MS1, which the description lacks"
    }
    set pocket_top [edge $host bottom]
    set ground_tap_y [expr {$pocket_top - [grid 0.8] - $tap_half}]
    set device [mos $nfet $w [length [sizing MBN]] $count bottom]
    set device [arrange_below $device [expr {[edge $host left] + [grid 0.6]}] [expr {$ground_tap_y - $tap_half - [grid 0.35]}]]
    lappend top_row [list $device $nets [net MBN g] $gate_via $ground]
    set pocket_left [expr {[edge $device left] - [grid 0.6]}]
    set ground_tap [list [edge $device left] [edge $device right]]
    set cursor [expr {max($cursor, [edge $device right] + $gap)}]
}
set row_right [expr {$cursor - $gap + [grid 0.3]}]

# A source on the ground net also drops to the ground track, which ties MBN's own substrate tap.
proc top_terminals {device nets gate gate_via tap_net tap_y dry} {
    global ground
    set terminals [hookup $device $nets $gate down $tap_net $tap_y $gate_via $dry]
    if {$tap_net eq $ground} {
        lappend terminals [list $ground [column $device [lsearch $nets $ground]] [expr {[level $device low] + [grid 0.16]}] v v]
    }
    return $terminals
}

foreach item $top_row {
    lappend upper {*}[top_terminals {*}$item 0 1]
}

# CHANNEL
# A port with a single drop gets a stub that lengthens its track 0.7 um past the drop, so that
# its label can sit on the track clear of the via. The stub has no drop of its own.
proc stubs {terminals} {
    set count [dict create]
    foreach terminal $terminals {
        dict incr count [lindex $terminal 0]
    }
    set stubs {}
    foreach terminal $terminals {
        lassign $terminal net x
        if {$net in $::port_names && [dict get $count $net] == 1} {
            lappend stubs [list $net [expr {$x + [grid 0.7]}]]
        }
    }
    return $stubs
}

# The top row slides right to the offset that leaves no cycle of drops and needs the fewest tracks.
set channel_floor [expr {$nmos_top + [grid 0.3]}]
set best {}
for {set shift 0} {$shift <= [grid 4]} {incr shift [grid 0.05]} {
    set shifted [lmap terminal $upper {lreplace $terminal 1 1 [expr {[lindex $terminal 1] + $shift}]}]
    if {[catch {plan [concat $shifted [stubs [concat $shifted $lower]]] $lower} found]} {
        continue
    }
    if {$best eq "" || [llength [lindex $found 0]] < [llength [lindex $best 1 0]]} {
        set best [list $shift $found]
    }
}
if {$best eq ""} {
    error "no offset of the top row gives a routable channel"
}
lassign $best shift plan
set row_left $shift
set row_right [expr {$row_right + $shift}]


# Top row placed
set top_height [tcl::mathfunc::max {*}[lmap item $top_row {expr {-[edge [lindex $item 0] bottom]}}]]
set channel_top [expr {[ceiling $plan $channel_floor] + [grid 0.3]}]
set row_top [expr {$channel_top + $top_height}]
set well_tap_y [expr {$row_top + [grid 0.35] + $tap_half}]

set upper {}
foreach item $top_row {
    lassign $item device nets gate gate_via tap_net
    dict set device x [expr {[dict get $device x] + $shift}]
    dict set device y [expr {[dict get $device y] + $row_top}]
    lappend devices $device
    set tap_y [expr {$tap_net eq $ground ? $row_top + $ground_tap_y - $tap_half : $well_tap_y - $tap_half}]
    lappend upper {*}[top_terminals $device $nets $gate $gate_via $tap_net $tap_y 0]
}
set wires [route $plan $channel_floor $upper $lower]

# N-well, its tap and the pocket
tap nwell [expr {$row_left + [grid 0.1]}] [expr {$well_tap_y - $tap_half}] \
    [expr {$row_right - [grid 0.1]}] [expr {$well_tap_y + $tap_half}]
rect nwell [expr {$row_left - [grid 0.3]}] $channel_top \
    [expr {$row_right + [grid 0.2]}] [expr {$well_tap_y + $tap_half + [grid 0.3]}]
if {[info exists ground_tap]} {
    lassign $ground_tap left right
    box values [expr {$pocket_left + $shift}] [expr {$channel_top - [grid 0.3]}] \
        [expr {$row_right + [grid 0.3]}] [expr {$row_top + $pocket_top}]
    erase nwell
    tap psub [expr {$left + $shift}] [expr {$row_top + $ground_tap_y - $tap_half}] \
        [expr {$right + $shift}] [expr {$row_top + $ground_tap_y + $tap_half}]
}
dict set places $supply [list [expr {($row_left + $row_right) / 2}] [expr {$well_tap_y + [grid 0.115]}]]

# Devices
foreach device $devices {
    place $device
}

# Nothing left out
set missing [lmap name [dict keys $parts] {expr {[dict exists $drawn $name] ? [continue] : $name}}]
if {[llength $missing]} {
    error "the layout has no place for [join $missing {, }]"
}

# PORTS
# A label on a track sits between two of its vias, since Magic moves a label onto a contact under it.
set stub_nets [lmap stub [stubs [concat $upper $lower]] {lindex $stub 0}]
foreach {channel terminals stubbed} [list $wires [concat $upper $lower] 1 $trim_wires [concat $trim_upper $trim_lower] 0] {
    dict for {name wire} $channel {
        lassign $wire y
        set xs [lsort -integer -unique [lmap terminal $terminals {
            expr {[lindex $terminal 0] eq $name ? [lindex $terminal 1] : [continue]}
        }]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a >= [grid 0.6] && ![dict exists $places $name]} {
                dict set places $name [list [expr {($a + $b) / 2}] $y]
            }
        }
        if {$stubbed && $name in $stub_nets && ![dict exists $places $name]} {
            dict set places $name [list [expr {[lindex $xs 0] + [grid 0.35]}] $y]
        }
    }
}

# Flat cell and port labels
flatten bias_core
load bias_core
foreach name $port_names {
    if {![dict exists $places $name]} {
        error "port $name has no metal to carry its label"
    }
    lassign [dict get $places $name] x y
    box values $x $y $x $y
    label $name c m1
    port make
}

# Inner nets that the benches probe
foreach name {su x1 x2 rs} {
    if {![dict exists $places $name]} {
        error "inner net $name has no metal to carry its label"
    }
    lassign [dict get $places $name] x y
    box values $x $y $x $y
    label $name c m1
}

# OUTPUT
select top cell
lassign [select bbox] x1 y1 x2 y2
puts [format "bias_core bounding box %.3f x %.3f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
