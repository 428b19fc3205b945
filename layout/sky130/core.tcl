# BIAS CORE
# Draws the cell bias_core, flat, with its ports labelled, and leaves in the global core what the
# cell above needs to join it (see the end). Sourced at the global level inside draw, after the
# library, with root set to the project's folder.
# DESCRIPTION AND CELL
# Each device is placed below by its name in the description.
# The ports that the block's own devices use leave the channel at its right end (exits), so
# that the block joins them there; the cell alone is drawn the same.
set design_path [file join $root designs bias_generator.tcl]
set port_names [load_cell $design_path bias_core sky130]
set exits [exit_nets bias_core bias_generator {vdd vss}]
start_layout bias_core_parts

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
lappend lower [list [net RF a] $fixed_center [expr {[dict get $fixed y] + [dict get $fixed top] - [grid 0.4]}] v v RF]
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
        set count [drawn_fingers $name]
        set device [mos $nfet [isabias::finger_width $w $count] [length [sizing $name]] $count top]
        set device [arrange $device $cursor $floor]
        dict set device name $name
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
need_fingers MN1 1
need_fingers MN2 1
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
ring psub $ring_left [expr {-$tap_half}] $ring_right [expr {$ring_top + $tap_half}] {top left right}

# Dummies and MN1
set drains_left {}
set drains_right {}
set sources_left {}
set sources_right {}
set drain_y [expr {[level $unit high] - [grid 0.16]}]
set boxes {}
for {set i 0} {$i < $count} {incr i} {
    set device [lindex $units $i]
    set c0 [column $device 0]
    set c1 [column $device 1]
    lappend boxes [unit_box [expr {$i == 0 || $i == $count - 1 ? "dummy" : $i == $middle ? "MN1" : "MN2"}] $device 0]
    if {$i == 0 || $i == $count - 1} {
        tie $device 0 $ring_top
    } elseif {$i == $middle} {
        lappend lower [list $reference_drain $c0 $drain_y v v MN1]
        set reference_source $c1
        rect m1 [expr {$c1 - $strip}] 0 [expr {$c1 + $strip}] $strip_bottom
        lappend lower [list $unit_gate [finger $device 0] $gate_y h h MN1]
    } elseif {$i < $middle} {
        lappend sources_left $c0
        lappend drains_left $c1
    } else {
        lappend drains_right $c0
        lappend sources_right $c1
    }
}

record_array core_nmos nmos $ground $boxes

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
    lappend lower [list $unit_source $exit $source_y h v MN2]
}

# Drains of each half
foreach drains [list $drains_left $drains_right] exit [list [lindex $drains_left 0] [lindex $drains_right end]] {
    foreach x $drains {
        via $x $drain_y v v
    }
    rect m2 [expr {[lindex $drains 0] - [grid 0.13]}] [expr {$drain_y - [grid 0.13]}] \
        [expr {[lindex $drains end] + [grid 0.13]}] [expr {$drain_y + [grid 0.13]}]
    lappend lower [list $unit_drain $exit $drain_y v v MN2]
}

# Gate bar and ring tie
rect m1 [expr {[dict get [lindex $units 1] x] + [dict get $unit gate_left]}] [expr {$gate_y - [grid 0.13]}] \
    [expr {[dict get [lindex $units end-1] x] + [dict get $unit gate_right]}] [expr {$gate_y + [grid 0.13]}]
lappend lower [list $ground [finger [lindex $units 0] 0] $ring_top h v "the NMOS array's ring"]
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
# Switch fingers are 4 um wide (the hand sizes give their count), to keep the bank low.
set segment [resistor [width [sizing R1]] [length [sizing R1]]]
set w [width [sizing MT1]]
set count [drawn_fingers MT1]
set switch [mos $nfet [isabias::finger_width $w $count] [length [sizing MT1]] $count top]
lassign [dict get $switch bounds] sx1 sy1 sx2 sy2
set pitch [expr {max(2 * [dict get $segment half] + [grid 0.48], $sx2 - $sx1 + [grid 1.2])}]
set centers {}
set gaps [list $fixed_center]
for {set k 1} {$k <= $segment_count} {incr k} {
    lappend centers [expr {$fixed_center + $k * $pitch - $pitch / 2}]
    lappend gaps [expr {$fixed_center + $k * $pitch}]
}

# Switches
# Gates under 0.26 um long take their contacts on alternate sides, joined by gate_link.
set trim_upper [list [list [lindex $junctions 0] $fixed_center $fixed_low v v RF]]
set trim_lower {}
set switch_bottom 0
for {set k 1} {$k <= $segment_count} {incr k} {
    set device [arrange_below $switch [expr {[lindex $centers [expr {$k - 1}]] - ($sx2 - $sx1) / 2}] [grid -0.5]]
    lappend devices $device
    set j 0
    foreach net [contacts MT$k $count] {
        lappend trim_upper [list $net [column $device $j] [expr {[level $device low] + [grid 0.16]}] v v MT$k]
        incr j
    }
    set link [gate_link $device]
    dict set places [net MT$k g] [list [dict get $link x] [expr {max([dict get $link top], [dict get $link bottom])}]]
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
    lappend trim_lower [list [lindex $junctions [expr {$k - 1}]] [lindex $gaps [expr {$k - 1}]] $side h v \
        [expr {$k == 1 ? "RF" : "R[expr {$k - 1}]"}]]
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
# MP1 and MP2 share one diffusion as fingers A B B A, each finger half of their size, with a dummy
# finger of the same size on each side, in a ring of n-well tap whose upper side is the row's tap bar.
# Their drops cross the ring's lower side on metal 2. MBN, as thin as MS1, stands under it in a pocket
# of the n-well, on a substrate tap that its source ties to the channel; it sits 0.6 um to the right so
# that the drops of the two pass each other. MS1's drops run down past MBN's vias, and where a short MS1
# brings one within 0.14 um of another net's, the router fails the build (clearance). The row hangs
# from its n-well tap bar and faces the channel below it; it is placed once the channel is planned.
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

    # Pair, dummies and ring
    # The ring's lower side clears the gate bar by 0.2 um, and the well reaches 0.18 um past it.
    if {$name eq "MP1"} {
        part MP2
        need_fingers MP1 2
        need_fingers MP2 2
        set count 4
        set w [isabias::finger_width [width [sizing MP1]] 2]
        set nets [list [net MP1 d] [net MP1 s] [net MP2 d] [net MP1 s] [net MP1 d]]
        set pair_left $cursor
        set dummy [mos $pfet $w [length [sizing MP1]] 1 bottom]
        set pair_dummies [list [arrange_below $dummy [expr {$cursor + $ring_bar + [grid 0.2]}] 0]]
        set device [arrange_below [mos $pfet $w [length [sizing MP1]] $count bottom] \
            [expr {[edge [lindex $pair_dummies 0] right] + [grid 0.1]}] 0]
        dict set device name "MP1 and MP2"
        lappend pair_dummies [arrange_below $dummy [expr {[edge $device right] + [grid 0.1]}] 0]
        set pair_right [expr {[edge [lindex $pair_dummies 1] right] + [grid 0.2] + $ring_bar}]
        set pair_floor [expr {[level $device gate] - [grid 0.13] - [grid 0.2] - $ring_bar}]
        set pair_depth [expr {[grid 0.18] - $pair_floor}]
        lappend top_row [list $device $nets [net MP1 g] $gate_via $supply]
        set cursor [expr {$pair_right + $gap}]
        continue
    }
    set count [drawn_fingers $name]
    set w [isabias::finger_width [width [sizing $name]] $count]
    set nets [contacts $name $count]

    # PMOS
    if {$name ne "MBN"} {
        set device [arrange_below [mos $pfet $w [length [sizing $name]] $count bottom] $cursor 0]
        dict set device name $name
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
    dict set device name MBN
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
        lappend terminals [list $ground [column $device [lsearch $nets $ground]] [expr {[level $device low] + [grid 0.16]}] v v \
            [dict get $device name]]
    }
    return $terminals
}

foreach item $top_row {
    lappend upper {*}[top_terminals {*}$item 0 1]
}

# CHANNEL
set channel_floor [expr {$nmos_top + [grid 0.3]}]
lassign [slide $upper $lower $port_names $exits $row_right $nmos_right] shift plan exit_x
set row_left $shift
set row_right [expr {$row_right + $shift}]

# Top row placed
set top_height [tcl::mathfunc::max $pair_depth {*}[lmap item $top_row {expr {-[edge [lindex $item 0] bottom]}}]]
set channel_top [expr {[ceiling $plan $channel_floor] + [grid 0.3]}]
set row_top [expr {$channel_top + $top_height}]
set well_tap_y [expr {$row_top + [grid 0.35] + $tap_half}]

set upper {}
foreach item $top_row {
    lassign $item device nets gate gate_via tap_net
    dict set device x [expr {[dict get $device x] + $shift}]
    dict set device y [expr {[dict get $device y] + $row_top}]
    lappend devices $device
    if {$gate eq [net MP1 g] && [dict get $device fingers] == 4} {
        set pair $device
        set pair_nets $nets
    }
    set tap_y [expr {$tap_net eq $ground ? $row_top + $ground_tap_y - $tap_half : $well_tap_y - $tap_half}]
    lappend upper {*}[top_terminals $device $nets $gate $gate_via $tap_net $tap_y 0]
}
set wires [route $plan $channel_floor $upper $lower]

# Pair dummies and ring
# Finger k of the pair belongs to the device whose drain is on one of its two columns.
set boxes {}
foreach dummy $pair_dummies {
    dict set dummy x [expr {[dict get $dummy x] + $shift}]
    dict set dummy y [expr {[dict get $dummy y] + $row_top}]
    lappend devices $dummy
    tie $dummy [expr {$well_tap_y - $tap_half}] [expr {$row_top + $pair_floor + $ring_bar}]
    lappend boxes [unit_box dummy $dummy 0]
}
for {set k 0} {$k < 4} {incr k} {
    set owner [expr {[net MP1 d] in [lrange $pair_nets $k [expr {$k + 1}]] ? "MP1" : "MP2"}]
    lappend boxes [unit_box $owner $pair $k]
}
record_array core_pmos_pair pmos $supply $boxes
ring nwell [expr {$pair_left + $shift}] [expr {$row_top + $pair_floor}] [expr {$pair_right + $shift}] \
    [expr {$well_tap_y + $tap_half}] {bottom left right}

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
check_drawn

# PORTS
set stub_nets [lmap stub [stubs [concat $upper $lower] $port_names] {lindex $stub 0}]
set places [track_places $places $wires [concat $upper $lower] $stub_nets]
set places [track_places $places $trim_wires [concat $trim_upper $trim_lower]]

# Flat cell and labels
# The inner nets are the ones that the benches probe.
flatten bias_core
load bias_core
label_ports $places $port_names
label_inner $places {su x1 x2 rs}

# JOINS FOR THE CELL ABOVE
# exits: {y left right} of each exit's track, which ends at the cell's right edge; vsr: the same
# for the resistor chain's lower end, the rightmost net of the trim channel; reference_source: the
# x of MN1's source strip, which meets the ground tap bar at y 0; ground and supply: the boxes of
# the tap bars; places: where each port's label sits.
set core [dict create exits {} places $places]
foreach name $exits {
    if {![dict exists $wires $name]} {
        error "exit $name has no track in the channel"
    }
    dict set core exits $name [dict get $wires $name]
}
dict set core vsr [dict get $trim_wires [lindex $junctions end]]
dict set core reference_source $reference_source

# Resistor area: the boxes of RF and the segments, heads included, in internal units squared
set resistor_area 0
foreach device $devices {
    if {[dict exists $device half]} {
        set resistor_area [expr {$resistor_area + ([edge $device right] - [edge $device left]) * ([edge $device top] - [edge $device bottom])}]
    }
}
dict set core resistor_area $resistor_area
dict set core ground [list 0 [expr {-$tap_half}] $tap_right $tap_half]
dict set core supply [list [expr {$row_left + [grid 0.1]}] [expr {$well_tap_y - $tap_half}] \
    [expr {$row_right - [grid 0.1]}] [expr {$well_tap_y + $tap_half}]]
