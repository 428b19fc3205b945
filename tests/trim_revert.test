source [file join [file dirname [file normalize [info script]]] common.tcl]

proc chosen_code {deck temperature} {
    global cases
    set text [string map [list TEMPERATURE $temperature] [isabias::read_file [file join $cases $deck]]]
    set output [run_ngspice [scratch_dir revert_$temperature] $text]
    set codes [figures $output chosen]
    if {[llength $codes] != 1} {
        error "expected one chosen code, got '$codes'"
    }
    return [lindex $codes 0]
}

test revert-1 {codes stepped with alter choose the 27 C code whatever the deck's .temp} -body {
    list [chosen_code trim_revert_alter.sp 27] [chosen_code trim_revert_alter.sp 0] \
        [chosen_code trim_revert_alter.sp 85]
} -result {4 4 4}

test revert-2 {reset after option temp=27 analyses at the deck's .temp again} -body {
    list [chosen_code trim_revert_reset.sp 27] [chosen_code trim_revert_reset.sp 85]
} -result {4 0}

cleanupTests
