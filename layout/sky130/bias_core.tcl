# The cell bias_core alone, for its own sign-off.
set here [file dirname [file normalize [info script]]]
foreach library {geometry cell devices router ports arrays} {
    source [file join $here lib $library.tcl]
}

draw {
    set root [file normalize [file join $here .. ..]]
    set gds [output_path $root bias_core]
    source [file join $here core.tcl]
    write_arrays $gds bias_core
    write_layout $gds
}
