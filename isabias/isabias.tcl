package require Tcl 8.6
package provide isabias 0.1

namespace eval isabias {
    variable home [file dirname [file normalize [info script]]]
    variable kits_dir [file join $home kits]
}

# ERRORS

proc isabias::fail {message} {
    return -code error -errorcode {ISABIAS} $message
}

# SAFE EVALUATION

# Kit tables, descriptions and sizes are Tcl run in a safe interpreter that knows only the
# commands given, so such a file cannot reach the file system. The text runs in the caller's
# frame, where the commands keep what they read.
proc isabias::evaluate {label text commands {variables {}}} {
    set reader [interp create -safe]
    dict for {name target} $commands {
        interp alias $reader $name {} {*}$target
    }
    dict for {name value} $variables {
        $reader eval [list set $name $value]
    }
    try {
        uplevel 1 [list $reader eval $text]
    } on error {message} {
        fail "$label: $message"
    } finally {
        interp delete $reader
    }
}

# KIT TABLES

proc isabias::kit_names {} {
    variable kits_dir
    lmap path [lsort [glob -nocomplain -directory $kits_dir *.tcl]] {
        set name [file rootname [file tail $path]]
        if {[string match *_fit $name]} continue
        set name
    }
}

proc isabias::load_kit {name} {
    variable kits_dir
    if {$name ni [kit_names]} {
        fail "unknown kit '$name' (known: [join [kit_names] {, }])"
    }
    set table {}
    evaluate "kit table $name" [read_file [file join $kits_dir $name.tcl]] {kit {isabias::read_kit table}}
    if {[dict size $table] == 0} {
        fail "kit table $name defines no kit"
    }
    return $table
}

proc isabias::read_kit {var name body} {
    upvar 1 $var table
    set devices {}
    set fields {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count < 2} {
            fail "kit $name: cannot read line '$line'"
        }
        if {[lindex $line 0] eq "library"} {
            lassign $line - corner files
            dict set fields libraries $corner $files
        } elseif {[lindex $line 0] eq "fixed_size"} {
            lassign $line - sizing spec
            dict set fields fixed_sizes $sizing $spec
        } elseif {[lindex $line 0] eq "device"} {
            lassign $line - kind spec
            foreach key {model pins params} {
                if {![dict exists $spec $key]} {
                    fail "kit $name: device $kind has no $key"
                }
            }
            dict set devices $kind $spec
        } elseif {[lindex $line 0] eq "op_model"} {
            if {$count != 2} {
                fail "kit $name: op_model takes one braced line, not '$line'"
            }
            dict lappend fields op_models [lindex $line 1]
        } elseif {[lindex $line 0] eq "op_probe"} {
            lassign $line - kind spec
            foreach key {prefix inner current vds vdsat} {
                if {[catch {dict exists $spec $key} known] || !$known} {
                    fail "kit $name: op_probe $kind has no $key"
                }
            }
            dict set fields op_probes $kind $spec
        } else {
            dict set fields [lindex $line 0] [expr {[llength $line] == 2 ? [lindex $line 1] : [lrange $line 1 end]}]
        }
    }
    dict set fields name $name
    dict set fields devices $devices
    set table $fields
}

proc isabias::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

# DESCRIPTION

proc isabias::load_design {path sizes_path} {
    set sizes [load_sizes $sizes_path [hand_sizes_path $sizes_path]]
    set design [dict create name "" cells {} sizes $sizes]
    evaluate $path [read_file $path] {design {isabias::describe_design design} cell {isabias::describe_cell design}}
    if {[dict get $design name] eq ""} {
        fail "$path: no design command"
    }
    if {[dict size [dict get $design cells]] == 0} {
        fail "$path: no cell"
    }
    return $design
}

proc isabias::describe_design {var name} {
    upvar 1 $var design
    dict set design name $name
}

proc isabias::describe_cell {var name body} {
    upvar 1 $var design
    set sizes [dict get $design sizes]
    set cell [dict create ports {} devices {} instances {} rails {}]
    set commands {}
    foreach command {ports mos res} {
        dict set commands $command [list isabias::describe_$command cell $sizes]
    }
    dict set commands inst [list isabias::describe_inst cell [dict get $design cells]]
    dict set commands rail [list isabias::describe_rail cell]
    evaluate "cell $name" $body $commands [dict get $sizes values]
    if {[llength [dict get $cell ports]] == 0} {
        fail "cell $name has no ports"
    }
    set nets [cell_nets $cell]
    foreach rail [dict get $cell rails] {
        foreach net $rail {
            if {$net ni $nets} {
                fail "cell $name: rail [join $rail] names '$net', which is no net of the cell"
            }
        }
    }
    dict set design cells $name $cell
}

proc isabias::cell_nets {cell} {
    set nets [dict get $cell ports]
    dict for {name device} [dict get $cell devices] {
        lappend nets {*}[dict get $device nets]
    }
    dict for {name instance} [dict get $cell instances] {
        lappend nets {*}[dict get $instance nets]
    }
    lsort -unique $nets
}

proc isabias::describe_ports {var sizes args} {
    upvar 1 $var cell
    dict lappend cell ports {*}$args
}

proc isabias::describe_mos {var sizes name kind size d g s b args} {
    upvar 1 $var cell
    if {$kind ni {nmos pmos}} {
        fail "device $name: kind '$kind' is not nmos or pmos"
    }
    add_device cell $sizes $name $kind $size [list $d $g $s $b] $args
}

proc isabias::describe_res {var sizes name kind size a b sub args} {
    upvar 1 $var cell
    if {$kind ne "rhigh"} {
        fail "device $name: kind '$kind' is not rhigh"
    }
    add_device cell $sizes $name $kind $size [list $a $b $sub] $args
}

# An instance of a cell described earlier, its nets in the order of that cell's ports.
proc isabias::describe_inst {var cells name cell args} {
    upvar 1 $var body
    if {![dict exists $cells $cell]} {
        fail "instance $name: no cell '$cell' is described before it"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $args] != [llength $ports]} {
        fail "instance $name: cell $cell has [llength $ports] ports, not [llength $args]"
    }
    if {[dict exists $body instances $name] || [dict exists $body devices $name]} {
        fail "instance $name is described twice"
    }
    dict set body instances $name [dict create cell $cell nets $args]
}

# A rail holds every PMOS whose gate is on one net to a source on another.
proc isabias::describe_rail {var args} {
    upvar 1 $var cell
    if {[llength $args] != 2} {
        fail "rail takes a gate net and a source net, not '[join $args]'"
    }
    dict lappend cell rails $args
}

proc isabias::add_device {var sizes name kind size nets options} {
    upvar 1 $var cell
    if {![dict exists $sizes devices $size]} {
        fail "device $name: no size '$size' in the sizes file"
    }
    set repeat 1
    foreach {option value} $options {
        switch -- $option {
            -repeat {set repeat $value}
            default {fail "device $name: unknown option '$option'"}
        }
    }
    if {![string is integer -strict $repeat] || $repeat < 1} {
        fail "device $name: -repeat takes a whole number of 1 or more, not '$repeat'"
    }
    if {[dict exists $cell devices $name] || [dict exists $cell instances $name]} {
        fail "device $name is described twice"
    }
    dict set cell devices $name [dict create kind $kind size $size nets $nets repeat $repeat]
}

# SIZES

# A generated sizes file may stand beside a hand-written one (NAME.hand.tcl for NAME.sizes.tcl),
# whose sizes replace or add to the generated ones where the search does not size a device for
# the design. The names that it sets are kept under the key hand.
proc isabias::load_sizes {path {hand_path ""}} {
    set sizes [dict create values {} devices {} hand {}]
    evaluate $path [read_file $path] {size {isabias::read_size sizes} value {isabias::read_value sizes}}
    if {[dict size [dict get $sizes devices]] == 0} {
        fail "$path: no sizes"
    }
    if {$hand_path ne ""} {
        set hand [load_sizes $hand_path]
        dict for {name size} [dict get $hand devices] {
            dict set sizes devices $name $size
        }
        dict for {name number} [dict get $hand values] {
            dict set sizes values $name $number
        }
        dict set sizes hand [dict keys [dict get $hand devices]]
    }
    return $sizes
}

proc isabias::hand_sizes_path {sizes_path} {
    if {![string match *.sizes.tcl $sizes_path]} {
        return ""
    }
    set path "[string range $sizes_path 0 end-[string length .sizes.tcl]].hand.tcl"
    expr {[file exists $path] ? $path : ""}
}

proc isabias::read_value {var name number} {
    upvar 1 $var sizes
    if {![string is double -strict $number]} {
        fail "value $name: '$number' is not a number"
    }
    dict set sizes values $name $number
}

proc isabias::read_size {var name args} {
    upvar 1 $var sizes
    if {[llength $args] % 2 != 0 || [llength $args] == 0} {
        fail "size $name: give pairs of parameter and value"
    }
    foreach {key number} $args {
        if {$key eq "fingers"} {
            if {![string is integer -strict $number] || $number < 1} {
                fail "size $name: fingers = '$number' is not a whole number of 1 or more"
            }
        } elseif {![string is double -strict $number] || $number <= 0} {
            fail "size $name: $key = '$number' is not a positive number"
        }
    }
    dict set sizes devices $name $args
}

# FINGERS
# A device is drawn as fingers, and the netlist gives each finger as an instance of its own, so
# that the schematic takes the model bin of the drawn finger width, as the extracted netlist
# does. The size's own count stands; otherwise the kit's widest finger sets it.
proc isabias::finger_count {kit size} {
    if {[dict exists $size fingers]} {
        return [dict get $size fingers]
    }
    if {![dict exists $kit finger_width] || ![dict exists $size w]} {
        return 1
    }
    expr {max(1, int(ceil([dict get $size w] / double([dict get $kit finger_width]) - 1e-9)))}
}

# On the 5 nm grid
proc isabias::finger_width {w count} {
    regsub {\.?0+$} [format %.3f [expr {round($w / $count * 200.0) / 200.0}]] ""
}

proc isabias::device_fingers {design kit device} {
    if {[dict get $device kind] ni {nmos pmos}} {
        return 1
    }
    set sizing [dict get $device size]
    if {![dict exists $design sizes devices $sizing]} {
        fail "no size '$sizing' in the sizes file"
    }
    finger_count $kit [dict get $design sizes devices $sizing]
}

# Every instance of a device: NAME alone, or NAME_1 ... for its repeats times its fingers,
# the fingers of one repeat numbered together.
proc isabias::instance_names {design kit body name} {
    if {![dict exists $body devices $name]} {
        fail "no device '$name' in the cell"
    }
    set device [dict get $body devices $name]
    set count [expr {[dict get $device repeat] * [device_fingers $design $kit $device]}]
    if {$count == 1} {
        return [list $name]
    }
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names ${name}_$index
    }
    return $names
}

# NETLIST

# A kit whose model name follows a fixed width (the SKY130 poly resistors) lists one model
# for each width and names the size key that picks it.
proc isabias::device_model {spec size name} {
    if {![dict exists $spec by]} {
        return [dict get $spec model]
    }
    set key [dict get $spec by]
    if {![dict exists $size $key]} {
        fail "device $name: its size has no $key, which picks the model"
    }
    set wanted [dict get $size $key]
    dict for {width model} [dict get $spec model] {
        if {abs($width - $wanted) < 1e-6} {
            return $model
        }
    }
    fail "device $name: no model for $key = $wanted (the kit has [join [dict keys [dict get $spec model]] {, }])"
}

# The cell's subcircuit, after those of the cells that it instantiates, each once.
proc isabias::netlist {design kit cell {title ""}} {
    set order {}
    netlist_order $design $cell order
    foreach name $order {
        check_rails $design $name
    }
    set lines [list $title]
    foreach name $order {
        lappend lines {*}[subcircuit $design $kit $name]
    }
    return [join $lines \n]\n
}

proc isabias::netlist_order {design cell var} {
    upvar 1 $var order
    if {![dict exists $design cells $cell]} {
        fail "no cell '$cell' in design [dict get $design name]"
    }
    dict for {name instance} [dict get $design cells $cell instances] {
        set child [dict get $instance cell]
        if {$child ni $order} {
            netlist_order $design $child order
        }
    }
    lappend order $cell
}

# RAILS
# A cell's rails hold in every cell above it, on the nets that each instance ties to them. A gate
# inside an instance reaches no device above it. A source inside one is out of reach too, so it
# takes the name INSTANCE/NET above, and any PMOS there on the gate breaks the rail.
proc isabias::cell_rails {design cell} {
    set body [dict get $design cells $cell]
    set rails [lmap rail [dict get $body rails] {list {*}$rail $cell $rail {}}]
    dict for {name instance} [dict get $body instances] {
        set child [dict get $instance cell]
        set ports [dict get $design cells $child ports]
        set nets [dict get $instance nets]
        foreach rail [cell_rails $design $child] {
            lassign $rail gate source origin rule path
            set gate_index [lsearch -exact $ports $gate]
            if {$gate_index < 0} continue
            set source_index [lsearch -exact $ports $source]
            set outer [expr {$source_index < 0 ? "$name/$source" : [lindex $nets $source_index]}]
            lappend rails [list [lindex $nets $gate_index] $outer $origin $rule [linsert $path 0 $name]]
        }
    }
    return $rails
}

proc isabias::check_rails {design cell} {
    set devices [dict get $design cells $cell devices]
    foreach rail [cell_rails $design $cell] {
        lassign $rail gate source origin rule path
        dict for {name device} $devices {
            lassign [dict get $device nets] - device_gate device_source
            if {[dict get $device kind] ne "pmos" || $device_gate ne $gate || $device_source eq $source} continue
            set message "$cell: $name has its gate on $gate and its source on $device_source;\
                every PMOS on $gate must have its source on $source"
            if {[llength $path] > 0} {
                append message " (rail [join $rule] of $origin, instance [join $path /])"
            }
            fail $message
        }
    }
}

proc isabias::subcircuit {design kit cell} {
    set body [dict get $design cells $cell]
    set lines [list ".subckt $cell [join [dict get $body ports]]"]

    # Sizes are in um; a kit whose models take metres names the suffix.
    set unit [expr {[dict exists $kit size_unit] ? [dict get $kit size_unit] : ""}]
    dict for {name device} [dict get $body devices] {
        set kind [dict get $device kind]
        if {![dict exists $kit devices $kind]} {
            fail "kit [dict get $kit name] has no device kind '$kind' (device $name)"
        }
        set spec [dict get $kit devices $kind]
        set size [dict get $design sizes devices [dict get $device size]]
        set model [device_model $spec $size $name]
        set fingers [device_fingers $design $kit $device]
        set parameters {}
        foreach key [dict get $spec params] {
            if {![dict exists $size $key]} {
                fail "device $name: size [dict get $device size] has no $key"
            }
            set number [dict get $size $key]
            if {$key eq "w" && $fingers > 1} {
                set number [finger_width $number $fingers]
            }
            lappend parameters "$key=$number$unit"
        }
        foreach instance [instance_names $design $kit $body $name] {
            lappend lines "X$instance [join [dict get $device nets]] $model [join $parameters]"
        }
    }
    dict for {name instance} [dict get $body instances] {
        lappend lines "X$name [join [dict get $instance nets]] [dict get $instance cell]"
    }
    lappend lines ".ends $cell"
    return $lines
}

# COMMAND LINE

namespace eval isabias::cli {}

proc isabias::cli::options {arguments known} {
    set positional {}
    set options {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {$word ni $known} {
                isabias::fail "unknown option '$word'"
            }
            if {[llength $arguments] == 0} {
                isabias::fail "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend positional $word
        }
    }
    return [list $positional $options]
}

proc isabias::cli::netlist {arguments} {
    lassign [options $arguments {--kit --cell --sizes -o}] positional options
    lassign [design_from $positional $options] design kit origin
    set cell [expr {[dict exists $options --cell] ? [dict get $options --cell] : "bias_core"}]
    write $options [isabias::netlist $design $kit $cell "* $cell for [dict get $kit name], $origin"]
}

proc isabias::parameters {design kit title} {
    set lines [list $title]
    dict for {name number} [dict get $design sizes values] {
        lappend lines ".param $name=$number"
    }
    # Benches that draw a replica of a device take its size and its finger count from here.
    dict for {name size} [dict get $design sizes devices] {
        dict for {key number} $size {
            if {$key ne "fingers"} {
                lappend lines ".param ${name}_$key=$number"
            }
        }
        lappend lines ".param ${name}_fingers=[finger_count $kit $size]"
    }
    return [join $lines \n]\n
}

proc isabias::cli::design_from {positional options} {
    if {[llength $positional] != 1} {
        isabias::fail "give one design file"
    }
    set design_path [lindex $positional 0]
    if {![dict exists $options --kit]} {
        isabias::fail "give the kit with --kit"
    }
    set kit_name [dict get $options --kit]
    set kit [isabias::load_kit $kit_name]
    set sizes [expr {[dict exists $options --sizes] ? [dict get $options --sizes]
        : "[file rootname $design_path]_$kit_name.sizes.tcl"}]
    set design [isabias::load_design $design_path $sizes]
    set hand [isabias::hand_sizes_path $sizes]
    set sources [expr {$hand eq "" ? "$design_path and $sizes" : "$design_path, $sizes and $hand"}]
    return [list $design $kit "generated by bin/isabias from $sources; do not edit"]
}

proc isabias::cli::write {options text} {
    if {![dict exists $options -o]} {
        puts -nonewline $text
        return
    }
    set handle [open [dict get $options -o] w]
    puts -nonewline $handle $text
    close $handle
}

proc isabias::cli::params {arguments} {
    lassign [options $arguments {--kit --sizes -o}] positional options
    lassign [design_from $positional $options] design kit origin
    write $options [isabias::parameters $design $kit "* bias_core parameters for [dict get $kit name], $origin"]
}

# RELATIONS, FITS AND CHARACTERISATION
source [file join $isabias::home relations.tcl]
source [file join $isabias::home fit.tcl]
source [file join $isabias::home characterize.tcl]
source [file join $isabias::home solve.tcl]
source [file join $isabias::home size.tcl]
source [file join $isabias::home check.tcl]
source [file join $isabias::home margins.tcl]
