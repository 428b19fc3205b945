source [file join [file dirname [file normalize [info script]]] common.tcl]

# Magic in a folder of its own, with the environment settings given; returns the exit status and
# what the script wrote to stderr.
proc layout_run {name settings} {
    global root env
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set status 0
    if {[catch {exec sh -c {cd "$1" && shift && exec env "$@" < /dev/null > magic.log} sh \
            [scratch_dir layout_$name] {*}$settings magic -dnull -noconsole \
            -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
            [file join $root layout sky130 bias_core.tcl]} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test layout-1 {a missing sizes file fails} -body {
    layout_run missing [list ISABIAS_SIZES=[file join $cases no_such_sky130.sizes.tcl]]
} -match glob -result {1 {layout failed: cannot read */no_such_sky130.sizes.tcl}}

test layout-2 {a garbled sizes file fails} -body {
    layout_run garbled [list ISABIAS_SIZES=[file join $cases garbled_sky130.sizes.tcl]]
} -match glob -result {1 {layout failed: */garbled_sky130.sizes.tcl: value K: 'three' is not a number}}

test layout-3 {an unknown kit fails} -body {
    layout_run nokit {ISABIAS_KIT=nokit}
} -match glob -result {1 {layout failed: unknown kit 'nokit'*}}

test layout-4 {a kit that the script does not draw fails} -body {
    layout_run sg13g2 {ISABIAS_KIT=sg13g2}
} -result {1 {layout failed: the bias_core layout is drawn for sky130, not sg13g2}}

cleanupTests
