source [file join [file dirname [file normalize [info script]]] common.tcl]

set hand_design [file join $cases check_hand.tcl]
set hand_sizes [file join $cases check_hand_sky130.sizes.tcl]
set hand_netlist [file join $cases check_hand.spice]
set hand_prediction {
    code 1
    nodes {ng 0.9 mid 0.45 vcn 1.35 vcp 0.9}
    currents {MN1 10e-6 vdd 109e-6 vsr 9e-6}
    margins {MN1 {vds 0.6 vdsat 0.1}}
}
set sky130_limits [file join $root signoff bias_generator_sky130.limits.toml]
set sg13g2_limits [file join $root signoff bias_generator_sg13g2.limits.toml]
set test_limits [file join $cases check_corners.limits.toml]

# STAND-INS

proc check_nodes {pairs} {
    dict create code 0 nodes $pairs currents {} margins {}
}

proc check_hand_plan {} {
    global hand_design hand_sizes hand_prediction
    set design [isabias::load_design $hand_design $hand_sizes]
    isabias::check::plan $design [isabias::load_kit sky130] bias_core $hand_prediction
}

proc check_output {name} {
    global cases
    isabias::read_file [file join $cases check_output_$name.txt]
}

proc check_corner {kit path name} {
    isabias::check::corner [isabias::load_kit $kit] [isabias::check::read_corner $path $name]
}

# Stands in for the lead's prediction on the real core, with the core node and the core
# current far from any simulation.
proc check_far_prediction {design kit corner} {
    dict create code 3 nodes {ng 100.0} currents {vdd 1.0 vsr 1.0} \
        margins {MN2 {vds 0.1 vdsat 0.05} MP1 {vds 1.0 vdsat 0.1}}
}

# THE 10% LIMIT

test check-1 {a prediction 9.99% above or below the simulation passes} -body {
    set predicted [dict create code 0 nodes {high 1.0999 low 0.9001} currents {MN1 2.1998e-6} margins {}]
    set simulated [dict create nodes {high 1.0 low 1.0} currents {MN1 2e-6} margins {}]
    dict get [isabias::check::compare $predicted $simulated] failed
} -result {}

test check-2 {a prediction 10.01% above or below the simulation fails, and each is named} -body {
    set predicted [dict create code 0 nodes {high 1.1001 low 0.8999} currents {MN1 2.2002e-6} margins {}]
    set simulated [dict create nodes {high 1.0 low 1.0} currents {MN1 2e-6} margins {}]
    dict get [isabias::check::compare $predicted $simulated] failed
} -result {v(high) v(low) i(MN1)}

test check-3 {the rows carry the signed error and the result} -body {
    set predicted [dict create code 0 nodes {high 1.1001 low 0.9001} currents {} margins {}]
    set simulated [dict create nodes {high 1.0 low 1.0} currents {} margins {}]
    lmap row [dict get [isabias::check::compare $predicted $simulated] rows] {
        lassign $row figure - - error ok
        list $figure [format %.2f $error] $ok
    }
} -result {{v(high) 10.01 0} {v(low) -9.99 1}}

test check-4 {any prediction for a simulated zero fails} -body {
    set simulated [dict create nodes {a 0.0} currents {} margins {}]
    dict get [isabias::check::compare [check_nodes {a 1e-9}] $simulated] failed
} -result {v(a)}

# THE WORST FIGURE

test check-5 {the worst figure is the larger error, given first or second} -body {
    set simulated [dict create nodes {a 1.0 b 1.0} currents {} margins {}]
    list [dict get [isabias::check::compare [check_nodes {a 1.05 b 0.97}] $simulated] worst] \
        [dict get [isabias::check::compare [check_nodes {b 0.97 a 1.05}] $simulated] worst]
} -result {v(a) v(a)}

test check-6 {a larger error below the simulation is the worst, given first or second} -body {
    set simulated [dict create nodes {a 1.0 b 1.0} currents {} margins {}]
    list [dict get [isabias::check::compare [check_nodes {a 1.03 b 0.94}] $simulated] worst] \
        [dict get [isabias::check::compare [check_nodes {b 0.94 a 1.03}] $simulated] worst]
} -result {v(b) v(b)}

test check-7 {the closing line counts and names every figure beyond 10%} -body {
    list [isabias::check::verdict {}] [isabias::check::verdict {typical:v(ng) slow_cold:i(MN2)}]
} -result {{CHECK PASS} {CHECK FAIL: 2 figures beyond 10%: typical:v(ng) slow_cold:i(MN2)}}

# FALSE OPERATING POINT

test check-8 {.op core currents 0.99% above and below the transient keep the .op} -body {
    list [dict get [isabias::check::pick {i(vsr) 2.0198e-6 v(ng) 0.5} {i(vsr) 2e-6 v(ng) 0.6} 1.8] source] \
        [dict get [isabias::check::pick {i(vsr) 1.9802e-6 v(ng) 0.5} {i(vsr) 2e-6 v(ng) 0.6} 1.8] source]
} -result {op op}

test check-9 {.op core currents 1.01% above and below the transient take every figure from the transient} -body {
    set high [isabias::check::pick {i(vsr) 2.0202e-6 v(ng) 0.5} {i(vsr) 2e-6 v(ng) 0.6} 1.8]
    set low [isabias::check::pick {i(vsr) 1.9798e-6 v(ng) 0.5} {i(vsr) 2e-6 v(ng) 0.6} 1.8]
    list [dict get $high source] [dict get $high figures] [dict get $low source] [dict get $low figures]
} -result {tran {i(vsr) 2e-6 v(ng) 0.6} tran {i(vsr) 2e-6 v(ng) 0.6}}

test check-37 {the report says when every figure comes from the transient} -body {
    set corner {name slow_cold process ss vdd 1.62 celsius -40 res high cap high}
    set choice [isabias::check::pick {i(vsr) 1.0e-6} {i(vsr) 2.0e-6} 1.8]
    set simulated [dict create nodes {} currents {vsr 2.0e-6} margins {MN1 {vds 0.2 vdsat 0.05}}]
    set predicted [dict create code 6 nodes {} currents {vsr 2.1e-6} margins {MN1 {vds 0.25 vdsat 0.05}}]
    set text [isabias::check::report $corner 6 $choice [isabias::check::compare $predicted $simulated]]
    lrange [split $text \n] 0 2
} -result {{CORNER slow_cold (ss, vdd 1.62 V, -40 C, res high, cap high), trim code 6} {Core current 1 uA at .op and 2 uA in the transient from zero at 40 us.} {The .op is in a false state, so every figure below is taken from the transient.}}

test check-38 {the report closes each corner with its count, worst figure and source} -body {
    set corner {name slow_cold process ss vdd 1.62 celsius -40 res high cap high}
    set choice [isabias::check::pick {i(vsr) 1.0e-6} {i(vsr) 2.0e-6} 1.8]
    set simulated [dict create nodes {ng 0.5} currents {vsr 2.0e-6} margins {MN1 {vds 0.2 vdsat 0.05}}]
    set predicted [dict create code 6 nodes {ng 0.6} currents {vsr 2.1e-6} margins {MN1 {vds 0.25 vdsat 0.05}}]
    set lines [split [isabias::check::report $corner 6 $choice [isabias::check::compare $predicted $simulated]] \n]
    list [lsearch -inline -regexp $lines {^MN1 }] [lsearch -inline -regexp $lines {^slow_cold: }]
} -result {{MN1              0.2000     0.0500       0.1500       0.2000} {slow_cold: 1 of 2 figures beyond 10% (v(ng)), worst v(ng) at 20.00%, figures from the transient}}

test check-39 {a transient node just past the upper rail is a false state and the .op is taken} -body {
    set past [isabias::check::pick {i(vsr) 2e-6 v(rs) 0.06} {i(vsr) 250e-6 v(rs) 1.9001} 1.8]
    set inside [isabias::check::pick {i(vsr) 2e-6 v(rs) 0.06} {i(vsr) 250e-6 v(rs) 1.8999} 1.8]
    list [dict get $past source] [dict get $past tran_false] [dict get $inside source] [dict get $inside tran_false]
} -result {op 1 tran 0}

test check-40 {an .op node just under the lower rail is a false state, and just above it is not} -body {
    set past [isabias::check::pick {i(vsr) 2e-6 v(r1) -0.1001} {i(vsr) 2e-6 v(r1) 0.004} 1.8]
    set inside [isabias::check::pick {i(vsr) 2e-6 v(r1) -0.0999} {i(vsr) 2e-6 v(r1) 0.004} 1.8]
    list [dict get $past source] [dict get $inside source]
} -result {tran op}

test check-41 {with both analyses outside the rails the check fails} -body {
    isabias::check::pick {i(vsr) 2e-6 v(rs) 2.5} {i(vsr) 250e-6 v(x2) -0.5} 1.8
} -returnCodes error -match glob -result {*both the .op and the transient are in a false state*v(rs)*v(x2)*}

test check-42 {the report says when every figure comes from the .op because the transient is false} -body {
    set corner {name slow_cold process ss vdd 1.62 celsius -40 res high cap high}
    set choice [isabias::check::pick {i(vsr) 2.0e-6 v(rs) 0.05} {i(vsr) 259e-6 v(rs) 174e3} 1.62]
    set simulated [dict create nodes {rs 0.05} currents {vsr 2.0e-6} margins {MN1 {vds 0.2 vdsat 0.05}}]
    set predicted [dict create code 6 nodes {rs 0.05} currents {vsr 2.0e-6} margins {MN1 {vds 0.2 vdsat 0.05}}]
    lindex [split [isabias::check::report $corner 6 $choice [isabias::check::compare $predicted $simulated]] \n] 2
} -result {The transient is in a false state, with a node outside the rails, so every figure below is taken from the .op.}

# NGSPICE OUTPUT

test check-10 {every figure of both analyses is read from a complete output} -body {
    set plan [check_hand_plan]
    set output [check_output complete]
    list [isabias::check::read_figures $output $plan op] [dict get [isabias::check::read_figures $output $plan tran] i(vsr)]
} -result {{v(ng) 0.9 v(mid) 0.45 v(vcn) 1.35 v(vcp) 0.9 i(MN1) 1E-05 i(vdd) 0.000109 i(vsr) 9E-06 vds(MN1) 0.615317 vdsat(MN1) 0.0748959} 9E-06}

test check-11 {a figure missing from the output fails} -body {
    isabias::check::read_figures [check_output missing] [check_hand_plan] op
} -returnCodes error -result {ngspice output: op:i(vdd) is missing}

test check-12 {a garbled value fails} -body {
    isabias::check::read_figures [check_output garbled] [check_hand_plan] tran
} -returnCodes error -result {ngspice output: tran:v(mid) = 'nan' is not a number}

test check-13 {an empty value, as ngspice leaves it for an unknown vector, fails} -body {
    isabias::check::read_figures [check_output empty] [check_hand_plan] op
} -returnCodes error -result {ngspice output: op:i(MN1) = '' is not a number}

test check-14 {a figure printed twice fails} -body {
    isabias::check::read_figures [check_output duplicate] [check_hand_plan] op
} -returnCodes error -result {ngspice output: op:v(vcn) is printed 2 times}

test check-15 {a truncated output fails and names each missing figure} -body {
    isabias::check::read_figures [check_output truncated] [check_hand_plan] tran
} -returnCodes error -result {ngspice output: tran:i(vdd) is missing; tran:i(vsr) is missing; tran:vds(MN1) is missing; tran:vdsat(MN1) is missing}

# CORNERS

test check-16 {the typical corner of SKY130 takes the kit's typical resistor} -body {
    isabias::check::prediction_corner [check_corner sky130 $sky130_limits typical]
} -result {name typical process tt vdd 1.8 celsius 27 res typical}

test check-17 {the slow cold corner of SG13G2 reads its resistor corner} -body {
    isabias::check::prediction_corner [check_corner sg13g2 $sg13g2_limits slow_cold]
} -result {name slow_cold process ss vdd 1.08 celsius -40 res wcs}

test check-18 {a missing limits file fails} -body {
    isabias::check::read_corner [file join $cases no_such.limits.toml] typical
} -returnCodes error -match glob -result {cannot read *no_such.limits.toml}

test check-19 {a missing corner fails, and a spec of that name is no corner} -body {
    isabias::check::read_corner $test_limits slow_cold
} -returnCodes error -match glob -result {*check_corners.limits.toml has no corner 'slow_cold'}

test check-20 {a corner without a temperature fails} -body {
    isabias::check::read_corner $test_limits no_temp
} -returnCodes error -match glob -result {*: corner no_temp has no temp}

test check-21 {a quoted supply fails} -body {
    isabias::check::read_corner $test_limits quoted_vdd
} -returnCodes error -match glob -result {*: corner quoted_vdd: vdd = "1.62" is not a number}

test check-22 {a resistor corner of another kit fails} -body {
    check_corner sky130 $test_limits foreign_res
} -returnCodes error -result {kit sky130: corner foreign_res has res 'wcs' (the kit has typical, high, low)}

test check-23 {two corners of one name fail} -body {
    isabias::check::read_corner $test_limits twice
} -returnCodes error -match glob -result {*check_corners.limits.toml has 2 corners named 'twice'}

test check-24 {an unreadable line in a corner fails} -body {
    isabias::check::read_corner [file join $cases check_garbled.limits.toml] typical
} -returnCodes error -match glob -result {*check_garbled.limits.toml line 8: cannot read 'vdd 1.8'}

# DECK

test check-25 {the SKY130 slow cold deck is composed like the library's sections} -body {
    set corner [check_corner sky130 $sky130_limits slow_cold]
    set lines [isabias::check::model_lines [isabias::load_kit sky130] $corner]
    lmap line $lines {
        regsub {"/.*/libs.tech/combined/} $line {"} line
        set line
    }
} -result {{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1} {.include "continuous/parameters_fet_ss.spice"} {.include "continuous/parameters_res_high.spice"} {.include "continuous/parameters_cap_high.spice"} {.include "continuous/models_global.spice"} {.include "continuous/models_fet.spice"} {.include "continuous/models_bjt.spice"} {.include "continuous/models_diodes.spice"} {.include "continuous/models_resistors.spice"} {.include "continuous/models_capacitors.spice"} {.include "corners/ss.spice"} {.include "corners/ss/specialized_cells.spice"} {.include "rescap/res_high__cap_high.spice"} {.include "rescap/res_high__cap_high__lin.spice"}}

test check-26 {the SKY130 typical deck takes the nominal parameter files} -body {
    set corner [check_corner sky130 $sky130_limits typical]
    set lines [isabias::check::model_lines [isabias::load_kit sky130] $corner]
    lmap line [lsearch -all -inline -regexp $lines {parameters_(res|cap)|rescap}] {file tail [string trim [lindex $line 1] \"]}
} -result {parameters_res_nom.spice parameters_cap_nom.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice}

test check-27 {the SG13G2 slow cold deck takes the slow MOS and worst-case resistor sections} -body {
    set corner [check_corner sg13g2 $sg13g2_limits slow_cold]
    lmap line [isabias::check::model_lines [isabias::load_kit sg13g2] $corner] {
        list [file tail [lindex $line 1]] [lindex $line 2]
    }
} -result {{cornerMOSlv.lib mos_ss} {cornerRES.lib res_wcs}}

test check-28 {the deck drives the ports in order with the trim code's lines high} -body {
    set corner [check_corner sky130 $sky130_limits typical]
    set text [isabias::check::deck [isabias::load_kit sky130] $corner 1 {vdd vss vsr pd trim_t1 trim_t2 ng pg vcn vcp} \
        [check_hand_plan] bias_core.spice bias_core "* title"]
    list [regexp -all -line -inline {^v\S+ .*$} $text] [regexp -line -inline {^xdut .*$} $text]
} -result {{{vdd vdd 0 dc 1.8 pwl(0 0 10u 1.8)} {vpd pd 0 0} {vsr vsr 0 0} {vtrim1 trim_t1 0 dc 1.8 pwl(0 0 10u 1.8)} {vtrim2 trim_t2 0 0}} {{xdut vdd 0 vsr pd trim_t1 trim_t2 ng pg vcn vcp bias_core}}}

test check-29 {a repeated device's current sums its instances, and its margin is the first's} -body {
    lmap figure [check_hand_plan] {
        lassign $figure name vectors
        expr {[string match *MN1* $name] ? [list $name $vectors] : [continue]}
    }
} -result {{i(MN1) {{@m.xdut.xmn1_1.msky130_fd_pr__nfet_01v8[id]} {@m.xdut.xmn1_2.msky130_fd_pr__nfet_01v8[id]}}} {vds(MN1) {{@m.xdut.xmn1_1.msky130_fd_pr__nfet_01v8[vds]}}} {vdsat(MN1) {{@m.xdut.xmn1_1.msky130_fd_pr__nfet_01v8[vdsat]}}}}

test check-30 {a predicted net outside the cell fails} -body {
    set design [isabias::load_design $hand_design $hand_sizes]
    isabias::check::plan $design [isabias::load_kit sky130] bias_core {nodes {nowhere 0.1} currents {} margins {}}
} -returnCodes error -result {predicted node 'nowhere' is not a net of bias_core}

test check-31 {a trim code beyond the cell's trim lines fails} -body {
    isabias::check::check_prediction [dict replace $hand_prediction code 3] {vdd vss vsr pd trim_t1 trim_t2}
} -returnCodes error -result {prediction: trim code '3' is not a whole number from 0 to 2}

# HAND CALCULATION

# A resistive stand-in whose figures are known by hand, through the deck, ngspice and the parser.
# The 10 uA of MN1 and the dividers' figures are exact to the printed digits; MOFF leaks a few pA.
test check-32 {the deck and parser give the hand figures of a small circuit} -body {
    set design [isabias::load_design $hand_design $hand_sizes]
    set kit [isabias::load_kit sky130]
    set corner [check_corner sky130 $sky130_limits typical]
    set ports [dict get $design cells bias_core ports]
    isabias::check::check_prediction $hand_prediction $ports
    set plan [isabias::check::plan $design $kit bias_core $hand_prediction]
    set choice [isabias::check::simulate [scratch_dir check_hand] $kit $corner 1 $ports $plan \
        $hand_netlist bias_core "* hand-solvable stand-in, written by tests/check.test"]
    set result [isabias::check::compare $hand_prediction [isabias::check::simulated $plan [dict get $choice figures]]]
    set largest [tcl::mathfunc::max {*}[lmap row [dict get $result rows] {expr {abs([lindex $row 3])}}]]
    lassign [lindex [dict get $result margins] 0] device vds vdsat
    list [dict get $choice source] [dict get $result failed] [expr {$largest < 0.01}] \
        [expr {$vds > 0.3 && $vds < 1.2 && $vdsat > 0 && $vdsat < $vds}]
} -result {op {} 1 1}

# COMMAND LINE

test check-33 {a prediction far off the real core fails the check and names its figures} -body {
    set design [isabias::load_design [file join $root designs bias_generator.tcl] \
        [file join $root designs bias_generator_sky130.sizes.tcl]]
    set kit [isabias::load_kit sky130]
    set corner [check_corner sky130 $sky130_limits typical]
    lassign [isabias::check::run $design $kit [list $corner] [scratch_dir check_far] "test stand-in" \
        check_far_prediction] text failures
    set lines [split $text \n]
    list $failures [lindex $lines end] [llength [lsearch -all -regexp $lines {^(figure|device) }]] \
        [regexp -line {^typical: 3 of 3 figures beyond 10% \(v\(ng\) i\(vdd\) i\(vsr\)\), worst } $text]
} -result {3 {CHECK FAIL: 3 figures beyond 10%: typical:v(ng) typical:i(vdd) typical:i(vsr)} 2 1}

test check-34 {an unknown kit fails} -body {
    isabias_cli check designs/bias_generator.tcl --kit nokit
} -match glob -result {1 {isabias: unknown kit 'nokit'*}}

test check-35 {a design without a limits file fails} -body {
    isabias_cli check [file join $cases small_core.tcl] --kit sky130 --sizes [file join $cases small_core_sky130.sizes.tcl]
} -match glob -result {1 {isabias: cannot read *signoff/small_sky130.limits.toml}}

test check-36 {no ngspice on the PATH fails} -setup {
    set saved_path $::env(PATH)
    set tools [scratch_dir check_no_ngspice]
    file link -symbolic [file join $tools tclsh] [info nameofexecutable]
    file link -symbolic [file join $tools sh] [auto_execok sh]
} -body {
    set ::env(PATH) $tools
    isabias_cli check designs/bias_generator.tcl --kit sky130 --folder [file join $tools run]
} -cleanup {
    set ::env(PATH) $saved_path
} -result {1 {isabias: ngspice is not on the PATH}}

cleanupTests

# LISTED MISSES

test check-39 {a listed miss keeps the run open and an unlisted one fails it} -body {
    list [isabias::check::against_listed {typical:v(su)} {typical:v(su)}] \
        [isabias::check::against_listed {typical:v(su) slow_cold:i(MVN)} {typical:v(su)}]
} -result {{0 {CHECK OPEN: 1 listed misses}} {1 {not listed in signoff/pending: slow_cold:i(MVN)}}}

test check-40 {a listed row whose figure is now within 10% fails the run} -body {
    isabias::check::against_listed {} {typical:v(su)}
} -result {1 {listed in signoff/pending but now within 10%, so the row must go: typical:v(su)}}

test check-41 {rows are read for the kit asked for only} -body {
    set path [file join [scratch_dir check_listed] pending]
    set handle [open $path w]
    puts $handle "roadmap:isabias_tracking:sky130:typical:v(su)   predicted 4.96 mV against 6.13 mV"
    puts $handle "roadmap:isabias_tracking:sg13g2:typical:v(ng)   predicted 1 V against 2 V"
    puts $handle "roadmap:isabias_sizing   another row"
    close $handle
    isabias::check::listed $path sky130
} -result {typical:v(su)}
