# BANK
# Draws the cell bias_bank: the four sinks and four sources, their references and feeds and the
# power-down devices of bias_generator, right of the core, with the wires that join the core's
# exits, rails and resistor chain. Sourced at the global level after core.tcl, whose global core
# gives the joins.
#
# The bank is one channel between two rows. The lower row stands on a substrate tap bar and holds
# the NMOS: power-down devices, the cascode array and the mirror array of the sinks. The upper
# row hangs from an n-well tap bar and holds the PMOS: power-down devices, the sink feed and its
# cascode, the cascode array and the mirror array of the sources. Each array is a matched set in
# common-centroid order with a dummy at each end, in a ring whose fourth side is its row's bar.
# The core's exits come in from the left on metal 1 at their own heights and drop on metal 2 into
# the channel, which lies below them.

set port_names [load_cell $design_path bias_generator sky130]
start_layout bias_bank_parts
set devices {}
set ground [net MRN s]
set supply [net MRP s]
set tap_half [grid 0.145]
set gap [grid 0.6]

# SWITCHBOX
# Each exit runs on from the core's edge to a column of its own, 0.6 um apart, and drops there.
set core_right [tcl::mathfunc::max {*}[lmap {name wire} [dict get $core exits] {lindex $wire 2}]]
set column [expr {$core_right + [grid 0.8]}]
set jogs {}
dict for {name wire} [dict get $core exits] {
    lassign $wire y left right
    lappend jogs [list $name $column $y h v "the core's exit"]
    rect m1 [expr {$right - [grid 0.3]}] [expr {$y - [grid 0.13]}] [expr {$column + [grid 0.16]}] [expr {$y + [grid 0.13]}]
    set column [expr {$column + $gap}]
}
set lowest_exit [tcl::mathfunc::min {*}[lmap jog $jogs {lindex $jog 2}]]
set bank_left [expr {$column + [grid 1.0]}]

# ROW ITEMS
# An item is an array or a plain device, planned with y from its row's bar. A plain device is
# {device nets gate gate_via tap_net}, drawn as in the core.
proc plain {name facing cursor} {
    global nfet pfet
    set count [drawn_fingers $name]
    set w [isabias::finger_width [width [sizing $name]] $count]
    if {$facing eq "up"} {
        set device [arrange [mos $nfet $w [length [sizing $name]] $count top] $cursor [grid 0.5]]
    } else {
        set device [arrange_below [mos $pfet $w [length [sizing $name]] $count bottom] $cursor \
            [expr {-[grid 0.145] - [grid 0.35]}]]
    }
    dict set device name $name
    return [list $device [contacts $name $count] [net $name g] middle [net $name b]]
}

proc plain_terminals {item facing base dry} {
    lassign $item device nets gate gate_via tap_net
    dict set device y [expr {[dict get $device y] + $base}]
    set tap_y [expr {$facing eq "up" ? $base : $base - [grid 0.145]}]
    return [hookup $device $nets $gate [expr {$facing eq "up" ? "up" : "down"}] $tap_net $tap_y $gate_via $dry]
}

proc row_items {facing plains arrays rail} {
    global bank_left gap
    set items {}
    set cursor $bank_left
    foreach name $plains {
        if {![present $name]} {
            continue
        }
        set item [plain $name $facing $cursor]
        lappend items [list plain $item]
        set cursor [expr {[edge [lindex $item 0] right] + $gap}]
    }
    foreach {label names} $arrays {
        set array [unit_array $label $names $cursor $facing $rail]
        lappend items [list array $array]
        set cursor [expr {[dict get $array right] + $gap}]
    }
    return [list $items [expr {$cursor - $gap}]]
}

# Terminals of a row at base; paint draws the row's metal as well
proc row_terminals {items facing base paint} {
    global devices
    set terminals {}
    foreach entry $items {
        lassign $entry kind item
        if {$kind eq "plain"} {
            lappend terminals {*}[plain_terminals $item $facing $base [expr {!$paint}]]
            if {$paint} {
                set device [lindex $item 0]
                dict set device y [expr {[dict get $device y] + $base}]
                lappend devices $device
            }
        } elseif {$paint} {
            lappend terminals {*}[paint_array $item $base]
        } else {
            lappend terminals {*}[array_terminals $item $base]
        }
    }
    return $terminals
}

# Extent of a row from its bar: the far side of its devices, rings and well
proc row_reach {items facing} {
    set reach {}
    foreach entry $items {
        lassign $entry kind item
        if {$kind eq "plain"} {
            set far [edge [lindex $item 0] [expr {$facing eq "up" ? "top" : "bottom"}]]
        } else {
            set far [dict get $item reach]
        }
        lappend reach $far
    }
    return [expr {$facing eq "up" ? [tcl::mathfunc::max {*}$reach] : [tcl::mathfunc::min {*}$reach]}]
}

# NMOS ROW
lassign [row_items up {MPD3 MIN} {
    sink_cascodes {MRNC MFNC MSNC1 MSNC2 MSNC3 MSNC4}
    sink_mirror {MRN MFN MSN1 MSN2 MSN3 MSN4}
} $ground] nmos_items nmos_right
# PMOS ROW
lassign [row_items down {MIP MPU1 MPU2 MFP MFPC} {
    source_cascodes {MRPC MSPC1 MSPC2 MSPC3 MSPC4}
    source_mirror {MRP MSP1 MSP2 MSP3 MSP4}
} $supply] pmos_items pmos_right
set bank_right [expr {max($nmos_right, $pmos_right)}]

# CHANNEL
# Planned from the x places alone; the channel's top then lies 0.5 um under the lowest exit, and
# both rows are placed from it.
set lower [row_terminals $nmos_items up 0 0]
set upper [concat [row_terminals $pmos_items down 0 0] $jogs]
set plan [plan [concat $upper [stubs [concat $upper $lower] $port_names]] $lower]
set channel_top [expr {$lowest_exit - [grid 0.5]}]
set channel_floor [expr {$channel_top - ([ceiling $plan 0] - 0)}]
set nmos_bar [expr {$channel_floor - [grid 0.3] - [row_reach $nmos_items up]}]
set pmos_bar [expr {$channel_top + [grid 0.3] - [row_reach $pmos_items down]}]

# Rows painted, then routed
set lower [row_terminals $nmos_items up $nmos_bar 1]
set upper [concat [row_terminals $pmos_items down $pmos_bar 1] $jogs]
set wires [route $plan $channel_floor $upper $lower]

# BARS AND WELL
tap psub $bank_left [expr {$nmos_bar - $tap_half}] $bank_right [expr {$nmos_bar + $tap_half}]
tap nwell $bank_left [expr {$pmos_bar - $tap_half}] $bank_right [expr {$pmos_bar + $tap_half}]
rect nwell [expr {$bank_left - [grid 0.3]}] [expr {$channel_top + [grid 0.3]}] \
    [expr {$bank_right + [grid 0.3]}] [expr {$pmos_bar + $tap_half + [grid 0.3]}]

# RAILS TO THE CORE
# vdd: from the right end of the core's n-well tap bar, along its height, then down or up the
# gap left of the bank to the bank's bar. vss: from the right end of the core's substrate tap bar
# down a strap right of the trim bank to the bank's bar.
#
# The resistor chain's lower end, vsr, meets vss only where MN1's source strip meets the core's
# tap bar, on a wire of its own: its track runs on 0.3 um past its end, rises on metal 3 to the
# tap bar's height and runs along it to MN1's source, where it drops onto the bar. The bank's
# current comes up the strap and along the tap bar to the vss port in the bar's middle, so where
# vsr met the strap it sat 0.27 mV above MN1's source at typical with wire resistance extracted,
# which the loop of MN1, MN2 and the chain reads as part of the chain's voltage. The metal 3 wire
# carries only the chain's current (doc/layout.md, review finding B21).
lassign [dict get $core supply] x1 y1 x2 y2
set riser [expr {$bank_left - [grid 0.7]}]
if {min($y1, $pmos_bar - $tap_half) < [tcl::mathfunc::max {*}[lmap jog $jogs {lindex $jog 2}]] + [grid 0.5]} {
    error "the vdd riser would cross the core's exits"
}
rect m1 [expr {$x2 - [grid 0.3]}] $y1 [expr {$riser + [grid 0.3]}] $y2
rect m1 $riser [expr {min($y1, $pmos_bar - $tap_half)}] [expr {$riser + [grid 0.3]}] [expr {max($y2, $pmos_bar + $tap_half)}]
rect m1 $riser [expr {$pmos_bar - $tap_half}] [expr {$bank_left + [grid 0.3]}] [expr {$pmos_bar + $tap_half}]

lassign [dict get $core ground] x1 y1 x2 y2
lassign [dict get $core vsr] vsr_y vsr_left vsr_right
set strap [expr {max($x2, $vsr_right) + [grid 0.6]}]
set strap_low [expr {min($nmos_bar - $tap_half, $vsr_y - [grid 0.13])}]
rect m1 [expr {$x2 - [grid 0.3]}] $y1 [expr {$strap + [grid 0.3]}] $y2
rect m1 $strap $strap_low [expr {$strap + [grid 0.3]}] $y2
set kelvin_end [expr {$vsr_right + [grid 0.3]}]
set kelvin_x [dict get $core reference_source]
rect m1 [expr {$vsr_right - [grid 0.3]}] [expr {$vsr_y - [grid 0.13]}] [expr {$kelvin_end + [grid 0.16]}] [expr {$vsr_y + [grid 0.13]}]
via $kelvin_end $vsr_y h v
via2 $kelvin_end $vsr_y
rect m3 [expr {$kelvin_end - [grid 0.15]}] $vsr_y [expr {$kelvin_end + [grid 0.15]}] [grid 0.15]
rect m3 $kelvin_x [grid -0.15] [expr {$kelvin_end + [grid 0.15]}] [grid 0.15]
via2 $kelvin_x 0
via $kelvin_x 0 h v
rect m1 $strap [expr {$nmos_bar - $tap_half}] [expr {$bank_left + [grid 0.3]}] [expr {$nmos_bar + $tap_half}]

# AREA OF THE ARRAYS
# Inside each ring, and the ring itself with its side on the row's bar, in internal units squared
set arrays_area 0
set rings_area 0
foreach {items base} [list $nmos_items $nmos_bar $pmos_items $pmos_bar] {
    foreach entry $items {
        lassign $entry kind array
        if {$kind ne "array"} {
            continue
        }
        set far [expr {[dict get $array far] + $base}]
        set left [dict get $array left]
        set right [dict get $array right]
        set bar [grid 0.29]
        if {[dict get $array facing] eq "up"} {
            set outer [expr {($right - $left) * ($far - $base + $tap_half)}]
            set inner [expr {($right - $left - 2 * $bar) * ($far - $bar - $base - $tap_half)}]
        } else {
            set outer [expr {($right - $left) * ($base + $tap_half - $far)}]
            set inner [expr {($right - $left - 2 * $bar) * ($base - $tap_half - $far - $bar)}]
        }
        set arrays_area [expr {$arrays_area + $inner}]
        set rings_area [expr {$rings_area + $outer - $inner}]
    }
}

# Devices
foreach device $devices {
    place $device
}
check_drawn

# LABEL PLACES
# The outputs are labelled in the top cell, on their tracks.
set bank_places [track_places [dict create] $wires [concat $upper $lower]]
flatten bias_bank
