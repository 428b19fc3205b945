source [file join [file dirname [file normalize [info script]]] common.tcl]

set supply {vdd 1.8 vdd_min 1.62 vdd_nom 1.8 vdd_max 1.98 trim_temp 27 output_target_ua 4.3}

# The supply and code drive that mc.sp and temp.sp include
proc drive_lines {} {
    global root
    regexp -all -inline -line {^[^*\s].*$} [isabias::read_file [file join $root benches trim_steps.sp]]
}

# MC MEASUREMENT
# The bench's own drive lines (supply, code steps and holds, place) with a stand-in block: each
# output gives 3.5 + 0.2 x code + its own offset, in uA, with a slope across its window (per unit
# of place, from the bottom to the top). missing leaves one output out.
proc mc_figures {offsets {window_slope 0.0} {missing ""} {parameters {}}} {
    global supply root
    set text [isabias::read_file [file join $root benches mc.sp]]
    set lines [concat [drive_lines] [regexp -all -inline -line {^(?:vplace|bplace) .*$} $text]]
    lappend lines "btemperature temperature 0 v=temper"
    set code "(v(b0)/1.8 + 2*v(b1)/1.8 + 4*v(b2)/1.8)"
    foreach output {vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4} offset $offsets {
        if {$output eq $missing} continue
        lappend lines "$output n$output 0 0" \
            "b$output 0 n$output i = 1e-6*(3.5 + 0.2*$code + $offset)*(1 + $window_slope*(v(place) - 0.5))"
    }
    set deck [bench_on mc.sp [join $lines \n] [dict merge $supply $parameters] 27]
    set output [run_ngspice [scratch_dir mc_standin] $deck]
    set result {}
    foreach name {sink1_pct sink4_pct source1_pct source4_pct trim_code trim_reached iout_min_ua iout_max_ua} {
        set value [lindex [figures $output $name] 0]
        if {$value ne "" && abs($value) < 1e-9} {
            set value 0
        }
        dict set result $name [expr {$value eq "" ? "" : [format %.4g $value]}]
    }
    return $result
}

proc pick {figures args} {
    lmap name $args {dict get $figures $name}
}

# Hand figures: at code 4 the outputs give 4.3 uA plus their offsets, whose mean is 4.3 uA here,
# so an offset of +0.1 uA reads +2.326% and -0.1 uA reads -2.326%.
test mc-1 {unequal outputs: each deviation from the mean of all eight, in percent} -body {
    mc_figures {0.1 0 0 0 0 0 0 -0.1}
} -result {sink1_pct 2.326 sink4_pct 0 source1_pct 0 source4_pct -2.326 trim_code 4 trim_reached 1 iout_min_ua 4.2 iout_max_ua 4.4}

test mc-2 {the same outputs in the other order} -body {
    mc_figures {-0.1 0 0 0 0 0 0 0.1}
} -result {sink1_pct -2.326 sink4_pct 0 source1_pct 0 source4_pct 2.326 trim_code 4 trim_reached 1 iout_min_ua 4.2 iout_max_ua 4.4}

# With a 10% slope across the window the bottom reads 0.95 and the top 1.05 of the middle.
test mc-3 {the least and greatest output over both ends of each window} -body {
    pick [mc_figures {0.1 0 0 0 0 0 0 -0.1} 0.1] iout_min_ua iout_max_ua
} -result {3.99 4.62}

# Code 7 gives 4.9 uA and its step down is 0.2 uA: a target of 4.9 + 0.099 lies within half a
# step, 4.9 + 0.101 just past it.
test mc-4 {a target just within half a step above the highest code is reached} -body {
    pick [mc_figures [lrepeat 8 0] 0.0 "" {output_target_ua 4.999}] trim_code trim_reached
} -result {7 1}

test mc-5 {a target just past half a step above the highest code is not reached} -body {
    pick [mc_figures [lrepeat 8 0] 0.0 "" {output_target_ua 5.001}] trim_code trim_reached
} -result {7 0}

# A sample whose outputs leave the window: code 7 with a +1.86 uA offset on one output puts it at
# 6.76 uA, just past the 6.75 uA of the trim rows.
test mc-6 {a sample just past the top of the output window reads past it} -body {
    pick [mc_figures {1.86 0 0 0 0 0 0 0} 0.0 "" {output_target_ua 5.2}] trim_code iout_max_ua
} -result {7 6.76}

test mc-7 {a missing output reading gives no figure} -body {
    mc_figures [lrepeat 8 0] 0.0 vr3
} -result {sink1_pct {} sink4_pct {} source1_pct {} source4_pct {} trim_code {} trim_reached {} iout_min_ua {} iout_max_ua {}}

# PREDICTION AGAINST THE SAMPLES
# bin/isabias mismatch against 30 samples of the mc bench on the schematic at typical
# (signoff sim, sign-off's seeds), at sink 1: the sample's 3 sigma of the deviation, from the
# thirty runs' own readings, within a factor of 1.5 of the prediction either way, which a factor
# of 2 in either would leave.
test mc-8 {the Pelgrom prediction at sink 1 against 30 samples} -body {
    lassign [isabias_cli mismatch designs/bias_generator.tcl --kit sky130] status output
    if {$status || ![regexp -line {^  sink1 +([0-9.]+)$} $output - predicted]} {
        error "no prediction: $output"
    }
    if {[catch {exec sh -c {cd "$0" && signoff sim signoff/bias_generator_sky130.toml mc --corner typical --schematic} $root 2>@1} text]} {
        error "signoff sim mc failed: $text"
    }
    set values {}
    foreach log [glob -nocomplain [file join $root build signoff bias_generator_sky130.sim.mc spec mc typical_sample_* run.log]] {
        set found [figures [isabias::read_file $log] sink1_pct]
        if {[llength $found] != 1} {
            error "$log has no single sink1_pct"
        }
        lappend values [lindex $found 0]
    }
    if {[llength $values] != 30} {
        error "[llength $values] samples, not 30"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 30.0}]
    set variance [expr {[tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]] / 29.0}]
    set sampled [expr {3.0 * sqrt($variance)}]
    set ratio [expr {$sampled / $predicted}]
    list [expr {$ratio > 1 / 1.5 && $ratio < 1.5}] [format %.2f $predicted]
} -result {1 1.45}

test mc-9 {the prediction on a garbled sizes file fails} -body {
    isabias_cli mismatch designs/bias_generator.tcl --kit sky130 --sizes tests/cases/check_output_garbled.txt
} -match glob -result {1 {isabias: tests/cases/check_output_garbled.txt: invalid command name*}}

test mc-10 {the prediction on sizes with no bank fails} -setup {
    set folder [scratch_dir mc_no_bank]
    set path [file join $folder nobank_sky130.sizes.tcl]
    set handle [open $path w]
    puts $handle [join [lsearch -all -inline -not -regexp [split [isabias::read_file [file join $root designs bias_generator_sky130.sizes.tcl]] \n] {^size bank_}] \n]
    close $handle
} -body {
    isabias_cli mismatch designs/bias_generator.tcl --kit sky130 --sizes $path
} -result {1 {isabias: the sizes give no size bank_n}}

# TEMPERATURE BENCH
# The same stand-in, each output rising 0.3% a degree from 27 C, run through the temp bench's
# control section. Hand figures: a straight line gives a box drift of 3000 ppm/C. The trim keeps
# code 4 (4.3 uA); its neighbour, code 5, gives 4.5 uA with one segment less in, so alpha is
# -ln(4.5/4.3) / ln(squares(5) / squares(4)); each current is then scaled by the model card's
# resistance ratio to the power -alpha.
proc temp_figures {{missing ""}} {
    global supply root
    set lines [drive_lines]
    set code "(v(b0)/1.8 + 2*v(b1)/1.8 + 4*v(b2)/1.8)"
    foreach output {vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4} {
        if {$output eq $missing} continue
        lappend lines "$output n$output 0 0" "b$output 0 n$output i = 1e-6*(3.5 + 0.2*$code)*(1 + 0.003*(temper - 27))"
    }
    set parameters [dict merge $supply {res_fixed_l 7.49 res_fixed_w 0.69 res_segment_l 5.65 res_segment_w 5.73}]
    set output [run_ngspice [scratch_dir temp_standin] [bench_on temp.sp [join $lines \n] $parameters 27]]
    lmap name {trim_code drift_ppm drift_card_ppm card_ua_85} {
        set value [lindex [figures $output $name] 0]
        expr {$value eq "" ? "" : [format %.4g $value]}
    }
}

proc card_hand {celsius} {
    set fixed [expr {7.49 / 0.69}]
    set segment [expr {5.65 / 5.73}]
    set alpha [expr {-log(4.5 / 4.3) / log(($fixed + 2 * $segment) / ($fixed + 3 * $segment))}]
    set ratio [expr {(1 - 2.47e-3 * ($celsius - 25) + 2.7e-6 * ($celsius - 25) ** 2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)}]
    expr {4.3 * (1 + 0.003 * ($celsius - 27)) * $ratio ** (-$alpha)}
}

test temp-1 {box drift of a straight line, and the card's figure against a hand calculation} -body {
    set currents [lmap celsius {-40 -20 0 27 50 85 105 125} {card_hand $celsius}]
    set hand [expr {1e6 * ([tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]) / (4.3 * 165)}]
    lassign [temp_figures] code drift card at_85
    list $code $drift [expr {abs($card / $hand - 1) < 1e-3}] [expr {abs($at_85 / [card_hand 85] - 1) < 1e-3}]
} -result {4 3000 1 1}

test temp-2 {a missing output reading gives no figure} -body {
    temp_figures vr2
} -result {{} {} {} {}}

cleanupTests
