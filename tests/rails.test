source [file join [file dirname [file normalize [info script]]] common.tcl]

set small_sizes [file join $cases small_core_sky130.sizes.tcl]

proc rails_netlist {name cell {kit sky130}} {
    global cases small_sizes
    isabias::netlist [isabias::load_design [file join $cases $name.tcl] $small_sizes] [isabias::load_kit $kit] $cell "* title"
}

test rails-1 {the committed description carries the rail of pg, and both cells emit on both kits as committed} -body {
    set design [isabias::load_design [file join $root designs bias_generator.tcl] [file join $root designs bias_generator_sky130.sizes.tcl]]
    set results [list [dict get $design cells bias_core rails]]
    foreach kit {sky130 sg13g2} {
        foreach cell {bias_core bias_generator} {
            lassign [isabias_cli netlist designs/bias_generator.tcl --kit $kit --cell $cell] status output
            set committed [string trimright [isabias::read_file [file join $root netlists $kit $cell.spice]] \n]
            lappend results $status [expr {$output eq $committed}]
        }
    }
    set results
} -result {{{pg vsw}} 0 1 0 1 0 1 0 1}

test rails-2 {a feed of the block on pg with its source on vdd fails on both kits, naming cell, device, source and rule} -body {
    lmap kit {sky130 sg13g2} {
        isabias_cli netlist [file join $cases rails_feed_on_vdd.tcl] --kit $kit --cell block --sizes $small_sizes
    }
} -result [lrepeat 2 {1 {isabias: block: MFP has its gate on pg and its source on vdd; every PMOS on pg must have its source on vsw (rail pg vsw of core, instance CORE)}}]

test rails-3 {the rail follows the instance's nets, not their names} -body {
    set text [rails_netlist rails_clean block]
    list [regexp -line {^XMFP out bias switched vdd } $text] [regexp -line {^XMX out pg vdd vdd } $text] \
        [regexp -line {^XMN bias bias vss vss } $text] [regexp -line {^XCORE vdd vss bias switched core$} $text]
} -result {1 1 1 1}

test rails-4 {a core PMOS on pg with its source on vdd fails alone and under the block} -body {
    lmap cell {core block} {
        list [catch {rails_netlist rails_core_on_vdd $cell} message] $message
    }
} -result [lrepeat 2 {1 {core: MBP has its gate on pg and its source on vdd; every PMOS on pg must have its source on vsw}}]

test rails-5 {a feed on a net of the block named vsw but not tied to the core's vsw fails} -body {
    rails_netlist rails_renamed block
} -returnCodes error -result {block: MFP has its gate on bias and its source on vsw; every PMOS on bias must have its source on switched (rail pg vsw of core, instance CORE)}

test rails-6 {a rail whose source stays inside an instance holds the gate above, and the cell that keeps it passes} -body {
    list [catch {rails_netlist rails_nested top} message] $message [regexp -line {^XMM vss bias switched vdd } [rails_netlist rails_nested middle]]
} -result {1 {top: MT has its gate on bias and its source on vdd; every PMOS on bias must have its source on M1/switched (rail pg vsw of core, instance M1/CORE)} 1}

test rails-7 {a rail with one net fails} -body {
    rails_netlist rails_missing core
} -returnCodes error -match glob -result {*rails_missing.tcl: cell core: rail takes a gate net and a source net, not 'pg'}

test rails-8 {a rail naming no net of the cell fails} -body {
    rails_netlist rails_unknown_net core
} -returnCodes error -match glob -result {*rails_unknown_net.tcl: cell core: rail pg vsx names 'vsx', which is no net of the cell}

cleanupTests
