# GLOBALS
# load_cell sets design (the description with its sizes), parts (the cell's devices by name, each
# with its kind, sizing, nets by pin, repeat and fingers as the netlist gives them), sizes (width
# and length of each sizing) and drawn (the parts that the layout has asked for). start_layout
# sets layout_cell, the cell that the devices are placed in.
lappend auto_path [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
package require isabias

# RUN
# Magic reports an error in a script and still exits with 0, so a failed layout exits with 1 here.
proc draw {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts $::errorInfo
        puts stderr "layout failed: $message"
        exit 1
    }
}

# DESCRIPTION AND SIZES
# The layout reads the description and the sizes through isabias, so that it draws the devices
# and the nets of the netlist. ISABIAS_SIZES and ISABIAS_KIT in the environment replace the
# committed sizes and the kit, and any kit but the one that the script draws fails.
proc load_cell {design_path cell kit} {
    global env parts sizes drawn design
    set kit_name [expr {[info exists env(ISABIAS_KIT)] ? $env(ISABIAS_KIT) : $kit}]
    set table [isabias::load_kit $kit_name]
    if {$kit_name ne $kit} {
        error "the $cell layout is drawn for $kit, not $kit_name"
    }
    set design [isabias::load_design $design_path [sizes_path $design_path $kit]]
    set sizes [dict get $design sizes devices]
    set description [dict get $design cells $cell]
    set parts [dict create]
    dict for {name device} [dict get $description devices] {
        set pins [expr {[dict get $device kind] eq "rhigh" ? {a b sub} : {d g s b}}]
        set nets [dict create]
        foreach pin $pins net [dict get $device nets] {
            dict set nets $pin $net
        }
        dict set parts $name [dict create kind [dict get $device kind] sizing [dict get $device size] \
            nets $nets repeat [dict get $device repeat] \
            fingers [isabias::device_fingers $design $table $device]]
    }
    set drawn [dict create]
    return [dict get $description ports]
}

proc sizes_path {design_path kit} {
    global env
    return [expr {[info exists env(ISABIAS_SIZES)] ? $env(ISABIAS_SIZES) : "[file rootname $design_path]_$kit.sizes.tcl"}]
}

# EXITS
# The ports of cell, other than the rails, whose nets the devices of the cell above it use, in
# the design that load_cell read. The cell brings them to its right edge, where the cell above
# joins them.
proc exit_nets {cell above rails} {
    global design
    set ports [dict get $design cells $cell ports]
    set used {}
    dict for {name device} [dict get $design cells $above devices] {
        lappend used {*}[dict get $device nets]
    }
    set exits {}
    dict for {name instance} [dict get $design cells $above instances] {
        if {[dict get $instance cell] ne $cell} {
            continue
        }
        foreach port $ports net [dict get $instance nets] {
            if {$net in $used && $net ni $rails && $port ni $exits} {
                if {$port ne $net} {
                    error "port $port of $cell meets net $net in $above; the layout joins a port only to its own name"
                }
                lappend exits $port
            }
        }
    }
    return $exits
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

# The fingers of a device as the netlist gives them
proc drawn_fingers {name} {
    return [dict get [part $name] fingers]
}

proc need_fingers {name count} {
    if {[drawn_fingers $name] != $count} {
        error "$name is drawn in $count fingers, where the netlist gives [drawn_fingers $name]"
    }
}

# Source and drain nets of each contact column, from the source on the left
proc contacts {name count} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [net $name [expr {$k % 2 ? "d" : "s"}]]
    }
    return $nets
}

proc check_drawn {} {
    set missing [lmap name [dict keys $::parts] {expr {[dict exists $::drawn $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "the layout has no place for [join $missing {, }]"
    }
}

# CELL AND OUTPUT
# A run that stops early must leave no GDS behind for make to take as built. ISABIAS_GDS in the
# environment names the output.
proc output_path {root cell} {
    global env
    set gds [expr {[info exists env(ISABIAS_GDS)] ? $env(ISABIAS_GDS) : [file join $root build gds sky130 $cell.gds]}]
    file delete $gds
    return $gds
}

proc start_layout {cell} {
    global layout_cell
    units internal
    snap internal
    drc off
    set layout_cell $cell
    load $cell
}

proc write_layout {gds} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    puts [format "%s bounding box %.3f x %.3f um" [cellname list self] \
        [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    file mkdir [file dirname $gds]
    gds write $gds
    quit -noprompt
}
