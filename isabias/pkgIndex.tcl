package ifneeded isabias 0.1 [list source [file join $dir isabias.tcl]]
