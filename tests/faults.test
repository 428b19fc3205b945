source [file join [file dirname [file normalize [info script]]] common.tcl]

# Each planted fault must still apply to the tree as committed, or sign-off would plant nothing.
proc fault_applies {name} {
    global root
    set patch [file join $root tests faults $name.patch]
    set handle [open $patch]
    set first [gets $handle]
    close $handle
    set status [catch {exec sh -c {cd "$0" && patch -p1 --dry-run --forward < "$1"} $root $patch} output]
    list [string match "Deliberate test bug:*" $first] $status
}

test faults-1 {the start-up patch applies and says what it is} -body {
    fault_applies startup_removed
} -result {1 0}

test faults-2 {the resistor patch applies and says what it is} -body {
    fault_applies resistor_halved
} -result {1 0}

test faults-6 {the gn pull-down patch applies and says what it is} -body {
    fault_applies gn_pulldown_removed
} -result {1 0}

test faults-7 {the vcp pull-up patch applies and says what it is} -body {
    fault_applies vcp_pullup_removed
} -result {1 0}

# With the hand sizes laid over the searched ones, as every netlist has them: a patch of a size
# that the hand file overrides would plant nothing (RF, once its length moved to the hand sizes).
test faults-3 {the resistor patch halves both resistor lengths of the sizes that the netlist takes} -body {
    set folder [scratch_dir halved]
    file mkdir [file join $folder designs]
    foreach name {bias_generator_sky130.sizes.tcl bias_generator_sky130.hand.tcl} {
        file copy [file join $root designs $name] [file join $folder designs]
    }
    exec sh -c {cd "$0" && patch -s -p1 < "$1"} $folder [file join $root tests faults resistor_halved.patch]
    set sizes {}
    foreach base [list $root $folder] {
        set path [file join $base designs bias_generator_sky130.sizes.tcl]
        lappend sizes [isabias::load_sizes $path [isabias::hand_sizes_path $path]]
    }
    lassign $sizes before after
    lmap size {res_fixed res_segment} {
        expr {[dict get $after devices $size l] / [dict get $before devices $size l]}
    }
} -result {0.5 0.5}

test faults-4 {the sink feed patch applies and says what it is} -body {
    fault_applies sink_feed_on_vdd
} -result {1 0}

test faults-5 {with the sink feed patch the core still emits and the block fails the rail of pg} -body {
    set folder [scratch_dir sink_feed]
    file mkdir [file join $folder designs]
    file copy [file join $root designs bias_generator.tcl] [file join $folder designs]
    exec sh -c {cd "$0" && patch -s -p1 < "$1"} $folder [file join $root tests faults sink_feed_on_vdd.patch]
    set design [isabias::load_design [file join $folder designs bias_generator.tcl] \
        [file join $root designs bias_generator_sky130.sizes.tcl]]
    set kit [isabias::load_kit sky130]
    list [regexp -line {^\.ends bias_core$} [isabias::netlist $design $kit bias_core]] \
        [catch {isabias::netlist $design $kit bias_generator} message] $message
} -result {1 1 {bias_generator: MFP has its gate on pg and its source on vdd; every PMOS on pg must have its source on vsw (rail pg vsw of bias_core, instance CORE)}}

cleanupTests
