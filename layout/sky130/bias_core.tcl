# SIZES
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]

proc size {name args} {
    global sizes
    dict set sizes $name $args
}

proc value {name number} {
    global values
    dict set values $name $number
}

source [file join $root designs bias_generator_sky130.sizes.tcl]

proc width {name} {
    return [dict get $::sizes $name w]
}

proc length {name} {
    return [dict get $::sizes $name l]
}

# GRID AND PAINT
units internal
snap internal
drc off

set top bias_core_parts
load $top

# Coordinates are integers of the 5 nm internal grid.
proc u {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Each metal reaches 0.03 um further along one axis (h or v), as via.5a and met2.5 ask.
proc via {x y {lower v} {upper v}} {
    set half [u 0.13]
    set long [u 0.16]
    foreach layer {m1 m2} direction [list $lower $upper] {
        if {$direction eq "v"} {
            rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
        } else {
            rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
        }
    }
    rect m2c [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc m2_wire {x y1 y2} {
    rect m2 [expr {$x - [u 0.07]}] $y1 [expr {$x + [u 0.07]}] $y2
}

# A bar of tap 0.29 um thick; contacts stop short of the ends by inset.
proc tap {well x1 y1 x2 y2 {inset 0.12}} {
    if {$well eq "psub"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    set half [u 0.085]
    set in [u $inset]
    set more [expr {$in + [u 0.08]}]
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
    if {![dict exists $generated $parameters]} {
        dict set generated $parameters [magic::gencell_makecell sky130::$model {*}$parameters]
        load $top
    }
    return [dict get $generated $parameters]
}

# An empty selection reports the box 0 0 1 1, so callers ask only for layers that exist.
proc extent {cell layer} {
    global top
    load $cell
    box values [u -1000] [u -1000] [u 1000] [u 1000]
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

proc mos {model w l fingers gate} {
    set cell [generate $model w $w l $l nf $fingers guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
    set contact [expr {[string match *pfet* $model] ? "pdc" : "ndc"}]
    lassign [extent $cell $contact] x1 y1 x2 y2
    lassign [extent $cell pc] gx1 gy1 gx2 gy2
    set pitch [expr {($x2 - $x1 - [u 0.17]) / $fingers}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$x1 + [u 0.085] + $k * $pitch}]
    }
    return [dict create cell $cell bounds [extent $cell all] columns $columns pitch $pitch \
        fingers $fingers low [expr {$y1 - [u 0.06]}] high [expr {$y2 + [u 0.06]}] \
        gate [expr {($gy1 + $gy2) / 2}] gate_left [expr {$gx1 - [u 0.06]}] \
        gate_right [expr {$gx2 + [u 0.06]}] x 0 y 0]
}

proc resistor {l} {
    set cell [generate sky130_fd_pr__res_xhigh_po_0p69 l $l guard 0]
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
    return [dict get [dict create left [expr {$x + $x1}] bottom [expr {$y + $y1}] \
        right [expr {$x + $x2}] top [expr {$y + $y2}]] $side]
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

# Join a transistor to its row: strips on the row's tap net run to the tap bar, every other strip and the
# gate get a via where a channel wire can reach them. With dry set, only the channel terminals are returned.
proc hookup {device nets gate toward tap_net tap_y {gate_via middle} {dry 0}} {
    set terminals {}
    set half [u 0.115]
    set k 0
    foreach net $nets {
        set x [column $device $k]
        if {$net eq $tap_net} {
            if {!$dry} {
                if {$toward eq "up"} {
                    rect m1 [expr {$x - $half}] $tap_y [expr {$x + $half}] [level $device low]
                } else {
                    rect m1 [expr {$x - $half}] [level $device high] [expr {$x + $half}] $tap_y
                }
            }
        } else {
            if {$toward eq "up"} {
                set y [expr {[level $device high] - [u 0.16]}]
            } else {
                set y [expr {[level $device low] + [u 0.16]}]
            }
            lappend terminals [list $net $x $y v v]
        }
        incr k
    }

    set fingers [dict get $device fingers]
    switch $gate_via {
        middle {set x [finger $device [expr {$fingers / 2}]]}
        west {set x [expr {[column $device 0] - [u 0.45]}]}
        east {set x [expr {[column $device $fingers] + [u 0.45]}]}
    }
    set y [level $device gate]
    set left [expr {min([dict get $device x] + [dict get $device gate_left], $x - [u 0.16])}]
    set right [expr {max([dict get $device x] + [dict get $device gate_right], $x + [u 0.16])}]
    if {!$dry} {
        rect m1 $left [expr {$y - [u 0.13]}] $right [expr {$y + [u 0.13]}]
    }
    lappend terminals [list $gate $x $y h h]
    return $terminals
}

# CHANNEL ROUTER
# Tracks run on metal 1 and drops on metal 2. Where a drop from above and one from below would meet, the
# upper net must take a higher track; tracks are filled from the top by the constrained left-edge rule.
set track_pitch [u 0.48]

proc plan {upper lower} {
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

    set above [dict create]
    foreach high $upper {
        foreach low $lower {
            lassign $high high_net high_x
            lassign $low low_net low_x
            if {$high_net ne $low_net && abs($high_x - $low_x) < [u 0.46]} {
                dict lappend above $low_net $high_net
            }
        }
    }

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
            if {$ready && ($end eq "" || $a - $end >= [u 0.46])} {
                lappend track $net
                set end $b
            }
        }
        if {![llength $track]} {
            error "channel drops form a cycle among: $waiting"
        }
        lappend tracks $track
        lappend placed {*}$track
        set waiting [lmap net $waiting {expr {$net in $track ? [continue] : $net}}]
    }
    return [list $tracks $spans]
}

proc ceiling {plan floor} {
    set count [llength [lindex $plan 0]]
    return [expr {$floor + [u 0.6] + [u 0.26] + ($count - 1) * $::track_pitch}]
}

# Returns {net {y left right}} for every track.
proc route {plan floor upper lower} {
    lassign $plan tracks spans
    set y [expr {[ceiling $plan $floor] - [u 0.43]}]
    set wires [dict create]
    foreach track $tracks {
        foreach net $track {
            lassign [dict get $spans $net] a b
            set left [expr {$a - [u 0.16]}]
            set right [expr {$b + [u 0.16]}]
            rect m1 $left [expr {$y - [u 0.13]}] $right [expr {$y + [u 0.13]}]
            dict set wires $net [list $y $left $right]
        }
        set y [expr {$y - $::track_pitch}]
    }
    foreach terminal [concat $upper $lower] {
        lassign $terminal net x start lower_direction upper_direction
        set track_y [lindex [dict get $wires $net] 0]
        m2_wire $x $start $track_y
        via $x $start $lower_direction $upper_direction
        via $x $track_y h v
    }
    return $wires
}

# NMOS ROW
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set gap [u 0.6]
set floor [u 0.5]
set tap_half [u 0.145]
set lower {}
set devices {}
set cursor 0

foreach {name sizing nets gate} {
    MPD1 pulldown  {ng vss}  pd
    MPD2 pulldown  {vcn vss} pd
    MNC1 cascode_n {ng x1}   vcn
    MNC2 cascode_n {pg x2}   vcn
} {
    set device [arrange [mos $nfet [width $sizing] [length $sizing] 1 top] $cursor $floor]
    lappend devices $device
    lappend lower {*}[hookup $device $nets $gate up vss 0]
    set cursor [expr {[edge $device right] + $gap}]
}

# MATCHED ARRAY
# Dummy, K/2 units of MN2, MN1, K/2 units of MN2, dummy, inside a ring of substrate tap. The ring's lower
# side is the row's tap bar.
set K [dict get $values K]
if {$K % 2} {
    error "the common-centroid array needs an even K, not $K"
}
set unit [mos $nfet [width unit_n] [length unit_n] 1 top]
set count [expr {$K + 3}]
set middle [expr {$K / 2 + 1}]
lassign [dict get $unit bounds] ux1 uy1 ux2 uy2
set unit_pitch [expr {$ux2 - $ux1 + [u 0.61]}]
set ring_left $cursor
set ring_bar [u 0.29]
set rs_y [expr {$tap_half + [u 0.43]}]
set strip_bottom [expr {$rs_y + [u 0.33]}]
set unit_y [expr {$strip_bottom - [dict get $unit low]}]

set units {}
for {set i 0} {$i < $count} {incr i} {
    set left [expr {$ring_left + $ring_bar + [u 0.35] + $i * $unit_pitch}]
    dict set unit x [expr {$left - $ux1}]
    dict set unit y $unit_y
    lappend units $unit
    lappend devices $unit
}
set gate_y [level $unit gate]
set ring_top [expr {$gate_y + [u 0.13] + [u 0.5] + $tap_half}]
set ring_right [expr {[edge [lindex $units end] right] + [u 0.35] + $ring_bar}]

tap psub $ring_left [expr {$ring_top - $tap_half}] $ring_right [expr {$ring_top + $tap_half}]
tap psub $ring_left $tap_half [expr {$ring_left + $ring_bar}] [expr {$ring_top - $tap_half}] 0.25
tap psub [expr {$ring_right - $ring_bar}] $tap_half $ring_right [expr {$ring_top - $tap_half}] 0.25

set strip [u 0.115]
set drains_left {}
set drains_right {}
set sources_left {}
set sources_right {}
set high [expr {[level $unit high] - [u 0.16]}]
for {set i 0} {$i < $count} {incr i} {
    set device [lindex $units $i]
    set c0 [column $device 0]
    set c1 [column $device 1]
    if {$i == 0 || $i == $count - 1} {
        foreach x [list $c0 $c1] {
            rect m1 [expr {$x - $strip}] 0 [expr {$x + $strip}] $strip_bottom
        }
        rect m1 [expr {[dict get $device x] + [dict get $device gate_left]}] [expr {$gate_y - [u 0.115]}] \
            [expr {[dict get $device x] + [dict get $device gate_right]}] $ring_top
    } elseif {$i == $middle} {
        lappend lower [list x1 $c0 $high v v]
        rect m1 [expr {$c1 - $strip}] 0 [expr {$c1 + $strip}] $strip_bottom
        lappend lower [list ng [finger $device 0] $gate_y h h]
    } elseif {$i < $middle} {
        lappend sources_left $c0
        lappend drains_left $c1
    } else {
        lappend drains_right $c0
        lappend sources_right $c1
    }
}

# Sources of each half join on a metal 1 bar under the array, and leave through the gap beside the dummy.
set gap_left [expr {([column [lindex $units 0] 1] + [column [lindex $units 1] 0]) / 2}]
set gap_right [expr {([column [lindex $units end-1] 1] + [column [lindex $units end] 0]) / 2}]
foreach sources [list $sources_left $sources_right] exit [list $gap_left $gap_right] {
    foreach x $sources {
        rect m1 [expr {$x - $strip}] [expr {$rs_y - [u 0.13]}] [expr {$x + $strip}] $strip_bottom
    }
    set xs [concat $sources $exit]
    rect m1 [expr {min(0, [tcl::mathfunc::min {*}$xs] - [u 0.16])}] 0 0 0
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - [u 0.16]}] [expr {$rs_y - [u 0.13]}] \
        [expr {[tcl::mathfunc::max {*}$xs] + [u 0.16]}] [expr {$rs_y + [u 0.13]}]
    lappend lower [list rs $exit $rs_y h v]
}

# Drains of each half join on metal 2 over the strips.
foreach drains [list $drains_left $drains_right] exit [list [lindex $drains_left 0] [lindex $drains_right end]] {
    foreach x $drains {
        via $x $high v v
    }
    rect m2 [expr {[lindex $drains 0] - [u 0.13]}] [expr {$high - [u 0.13]}] \
        [expr {[lindex $drains end] + [u 0.13]}] [expr {$high + [u 0.13]}]
    lappend lower [list x2 $exit $high v v]
}

rect m1 [expr {[dict get [lindex $units 1] x] + [dict get $unit gate_left]}] [expr {$gate_y - [u 0.13]}] \
    [expr {[dict get [lindex $units end-1] x] + [dict get $unit gate_right]}] [expr {$gate_y + [u 0.13]}]
lappend lower [list vss [finger [lindex $units 0] 0] $ring_top h v]
set cursor [expr {$ring_right + $gap}]

foreach {name sizing nets gate} {
    MBN diode_n        {vcn vss} vcn
    MVN feed_n         {vcp vss} ng
    MS3 unit_n         {su vss}  ng
    MS2 startup_inject {pg vss}  su
} {
    set device [arrange [mos $nfet [width $sizing] [length $sizing] 1 top] $cursor $floor]
    lappend devices $device
    lappend lower {*}[hookup $device $nets $gate up vss 0]
    set cursor [expr {[edge $device right] + $gap}]
}

# DEGENERATION RESISTOR AND TRIM
# RF stands at the left; R1 to R7 stand over their switches MT1 to MT7, one column each. Junction r(k)
# drops from between R(k-1) and R(k) onto a bar that joins the switch strips on r(k).
set fixed [resistor [length res_fixed]]
set segment [resistor [length res_segment]]
set switch [mos $nfet [width trim_switch] [length trim_switch] 1 bottom]
lassign [dict get $switch bounds] sx1 sy1 sx2 sy2
set pitch [expr {max(2 * [dict get $segment half] + [u 0.48], $sx2 - $sx1 + [u 0.4])}]
set fixed_x [expr {$cursor + [dict get $fixed half] - [dict get $fixed center]}]
set first_x [expr {$fixed_x + [dict get $fixed center] + max($pitch, [u 1.4])}]

set switches {}
for {set k 1} {$k <= 7} {incr k} {
    set device $switch
    dict set device x [expr {$first_x + ($k - 1) * $pitch - [lindex [dict get $switch columns] 0] - [dict get $switch pitch] / 2}]
    dict set device y [expr {$floor - $sy1}]
    lappend switches $device
    lappend devices $device
}
set bar_y [expr {[level $switch high] + [dict get $switches 0 y] - [dict get $switch y] + [u 0.4]}]
set bar_y [expr {[dict get [lindex $switches 0] y] + [dict get $switch high] + [u 0.4]}]

set fixed_height [expr {[dict get $fixed top] - [dict get $fixed bottom]}]
set segment_height [expr {[dict get $segment top] - [dict get $segment bottom]}]
set block_top [expr {max($floor + [u 0.2] + $fixed_height, $bar_y + [u 0.43] + $segment_height)}]
dict set fixed x $fixed_x
dict set fixed y [expr {$block_top - [dict get $fixed top]}]
lappend devices $fixed
set segments {}
for {set k 1} {$k <= 7} {incr k} {
    set device $segment
    dict set device x [expr {$first_x + ($k - 1) * $pitch - [dict get $segment center]}]
    dict set device y [expr {$block_top - [dict get $segment top]}]
    lappend segments $device
    lappend devices $device
}

set top_via [expr {$block_top - [u 0.4]}]
set bottom_via [expr {[dict get [lindex $segments 0] y] + [dict get $segment bottom] + [u 0.4]}]
set centers [list [expr {$fixed_x + [dict get $fixed center]}]]
for {set k 1} {$k <= 7} {incr k} {
    lappend centers [expr {$first_x + ($k - 1) * $pitch}]
}

# Links between resistor ends: r1, r3, r5, r7 on top, r2, r4, r6 and vsr below.
set link [u 0.2]
for {set k 1} {$k <= 7} {incr k} {
    set y [expr {$k % 2 ? $top_via : $bottom_via}]
    rect m1 [lindex $centers [expr {$k - 1}]] [expr {$y - $link}] [lindex $centers $k] [expr {$y + $link}]
}
set vsr_x [expr {[lindex $centers 7] + $pitch / 2}]
rect m1 [lindex $centers 7] [expr {$bottom_via - $link}] [expr {$vsr_x + [u 0.16]}] [expr {$bottom_via + $link}]

set junctions {r1 r2 r3 r4 r5 r6 r7 vsr}
for {set k 1} {$k <= 8} {incr k} {
    set net [lindex $junctions [expr {$k - 1}]]
    set x [expr {$first_x + ($k - 1) * $pitch - $pitch / 2}]
    set y [expr {$k % 2 && $k < 8 ? $top_via : $bottom_via}]
    via $x $y h v
    m2_wire $x $bar_y $y
    via $x $bar_y h v
    set xs [list [expr {$x - [u 0.16]}] [expr {$x + [u 0.16]}]]
    if {$k > 1} {
        set x [column [lindex $switches [expr {$k - 2}]] 1]
        rect m1 [expr {$x - $strip}] [level [lindex $switches 0] high] [expr {$x + $strip}] $bar_y
        lappend xs [expr {$x - $strip}]
    }
    if {$k < 8} {
        set x [column [lindex $switches [expr {$k - 1}]] 0]
        rect m1 [expr {$x - $strip}] [level [lindex $switches 0] high] [expr {$x + $strip}] $bar_y
        lappend xs [expr {$x + $strip}]
    }
    rect m1 [tcl::mathfunc::min {*}$xs] [expr {$bar_y - [u 0.13]}] [tcl::mathfunc::max {*}$xs] [expr {$bar_y + [u 0.13]}]
}
set vsr_label [list $vsr_x $bar_y]

lappend lower [list rs [lindex $centers 0] [expr {[dict get $fixed y] + [dict get $fixed bottom] + [u 0.4]}] v v]
set nmos_right [expr {$vsr_x + [u 0.6]}]
set nmos_top [tcl::mathfunc::max {*}[lmap device $devices {edge $device top}]]
set nmos_top [expr {max($nmos_top, $ring_top + $tap_half)}]
tap psub [u -0.3] [expr {-$tap_half}] $nmos_right $tap_half

# PMOS ROW
set pmos_plan {
    MH    header       1 {vdd vsw}            pd   west
    MP12  mirror_p     4 {ng vsw pg vsw ng}   pg   middle
    MBP   feed_p       1 {vcn vsw}            pg   middle
    MVP   diode_p      1 {vcp vsw}            vcp  middle
    MS1   startup_pull 1 {su vsw}             vss  middle
}
# MP1 and MP2 share one diffusion as fingers A B B A, each finger half of mirror_p.
set pmos {}
set upper {}
set cursor [u 0.3]
foreach {name sizing fingers nets gate gate_via} $pmos_plan {
    set w [expr {[width $sizing] / ($fingers == 4 ? 2.0 : 1.0)}]
    set device [arrange_below [mos $pfet $w [length $sizing] $fingers bottom] $cursor 0]
    lappend pmos [list $device $nets $gate $gate_via]
    lappend upper {*}[hookup $device $nets $gate down vdd 0 $gate_via 1]
    set cursor [expr {[edge $device right] + $gap}]
}
set pmos_right [expr {$cursor - $gap + [u 0.3]}]

# CHANNEL
set pmos_height [tcl::mathfunc::max {*}[lmap item $pmos {expr {[edge [lindex $item 0] top] - [edge [lindex $item 0] bottom]}}]]
set channel_floor [expr {$nmos_top + [u 0.3]}]
set plan [plan $upper $lower]
set channel_top [expr {[ceiling $plan $channel_floor] + [u 0.3]}]
set pmos_top [expr {$channel_top + $pmos_height}]
set ntap_y [expr {$pmos_top + [u 0.35] + $tap_half}]

set upper {}
foreach item $pmos {
    lassign $item device nets gate gate_via
    dict set device y [expr {[dict get $device y] + $pmos_top}]
    lappend devices $device
    lappend upper {*}[hookup $device $nets $gate down vdd [expr {$ntap_y - $tap_half}] $gate_via]
}
set wires [route $plan $channel_floor $upper $lower]

tap nwell [u 0.1] [expr {$ntap_y - $tap_half}] [expr {$pmos_right - [u 0.1]}] [expr {$ntap_y + $tap_half}]
rect nwell [u -0.3] $channel_top [expr {$pmos_right + [u 0.2]}] [expr {$ntap_y + $tap_half + [u 0.3]}]

foreach device $devices {
    place $device
}

# PORTS
flatten bias_core
load bias_core

proc port_label {name x y} {
    box values $x $y $x $y
    label $name c m1
    port make
}

port_label vdd [expr {$pmos_right / 2}] $ntap_y
port_label vss [expr {$nmos_right / 2}] 0
port_label vsr {*}$vsr_label
foreach net {pd} {
}
set index 0
set switch_gate [level $switch gate]
foreach net {vdd vss vsr pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 ng pg vcn vcp} {
}
