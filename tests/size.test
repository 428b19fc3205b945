source [file join [file dirname [file normalize [info script]]] common.tcl]

set design_path [file join $root designs bias_generator.tcl]
set sizes_path [file join $root designs bias_generator_sky130.sizes.tcl]
set context [isabias::search_context sky130]
lassign [isabias::bank_options $context 2 2.34e-6] banks count
set least_point [isabias::search_point $context 2 8 {10 1} $banks 0]

# A point of ratio 2, K 8 and a 10/1 unit with a 4/4 mirror, written out so that the cascode
# and full-solve cases do not move with the search's own choices
set r4_point {ratio 2 k 8 unit {10 1} rf_width 0.35 core 2.09e-6 mirror_p {4 4} cascode_p {} cascode_n {6 0.5}}
set fixed_point [dict merge $r4_point {
    target {output 4.18e-6 core 2.09e-6} feed_p {2 4} feed_n {5 1}
    diode_n {w 0.42 l 4} diode_p {w 2 l 8} res_fixed {w 0.69 l 8.71} res_segment {w 5.73 l 7.18}
    bank {sink {5 8} source {8 8} sink_cascode {5 0.5} source_cascode {8 0.5}}
}]

# HELPERS

# Windows on vcn from MN1/MNC1 and MN2/MNC2 at slow_cold and fast_85c, built as place_cascodes
# builds them, with the diode's current at each corner.
proc core_windows {context point} {
    set unit [dict get $point unit]
    set cascode [dict get $point cascode_n]
    set mirror [dict get $point mirror_p]
    set k [dict get $point k]
    set windows {}
    set currents {}
    foreach corner_name {slow_cold fast_85c} {
        set corner [dict get $context corners $corner_name]
        set state [isabias::loop_state $context $point $corner_name]
        set current [dict get $state current]
        set pmos [isabias::corner_fit $context pmos {*}$mirror $corner]
        set pg [expr {[dict get $corner vdd] - [isabias::quick_gate $pmos {*}$mirror $current 0.0 0.8]}]
        dict set windows $corner_name [isabias::window_and [list \
            [isabias::gate_window $context nmos $unit $current $cascode $current 0.0 [dict get $state gate] $corner] \
            [isabias::gate_window $context nmos $unit [expr {$current / $k}] $cascode $current [dict get $state source] $pg $corner]]]
        dict set currents $corner_name [expr {0.5 * $current}]
    }
    list $windows $currents
}

proc with_diode {point w l} {
    dict set point diode_n [dict create w $w l $l depth 0.0]
    return $point
}

# Status of the full solve, or the error that stopped it
proc confirmation {point} {
    global context design_path
    if {[catch {isabias::confirm_point $context $design_path $point} result]} {
        return "error: $result"
    }
    return $result
}

proc netlist_lengths {text} {
    set lengths {}
    foreach name {RF R1 R2 R3 R4 R5 R6 R7} {
        if {![regexp -line "^X$name .* l=(\\S+)\$" $text - length]} {
            error "no X$name line in the netlist"
        }
        dict set lengths $name $length
    }
    return $lengths
}

# The project copied to a scratch folder with the halved resistor patched in, and its netlist
proc patched_build {} {
    global root
    set folder [scratch_dir size_resistor_halved]
    foreach part {designs isabias bin layout netlists} {
        file copy [file join $root $part] [file join $folder $part]
    }
    file mkdir [file join $folder tests]
    file copy [file join $root tests faults] [file join $folder tests faults]
    exec sh -c {cd "$0" && patch -s -p1 < tests/faults/resistor_halved.patch} $folder
    set netlist [exec sh -c {cd "$0" && exec tclsh bin/isabias netlist designs/bias_generator.tcl --kit sky130} $folder]
    list $folder $netlist
}

# WORST AND LEAST

test size-1 {the worst of two unequal values is the same in either order} -body {
    list [isabias::worst_of {a 1.0 b 2.0}] [isabias::worst_of {b 2.0 a 1.0}]
} -result {{b 2.0} {b 2.0}}

test size-2 {the least of two unequal values is the same in either order} -body {
    list [isabias::least_of {a 1.0 b 2.0}] [isabias::least_of {b 2.0 a 1.0}]
} -result {{a 1.0} {a 1.0}}

test size-3 {of two equal values the first is kept} -body {
    list [isabias::worst_of {a 1.5 b 1.5}] [isabias::least_of {a 1.5 b 1.5}] \
        [isabias::worst_of {b 1.5 a 1.5}] [isabias::least_of {b 1.5 a 1.5}]
} -result {{a 1.5} {a 1.5} {b 1.5} {b 1.5}}

test size-4 {a value that is not a number fails} -body {
    list [catch {isabias::worst_of {a 1.0 b x}} worst_pick] $worst_pick [catch {isabias::least_of {a 1.0 b x}} least_pick] $least_pick
} -result {1 {b: 'x' is not a number} 1 {b: 'x' is not a number}}

# PELGROM CONSTANTS BY LENGTH

test size-34 {the mismatch entry of the nearest length is taken, whatever the order of the sizes} -body {
    set sizes {{w 2 l 0.5 avt_mv_um 9.0 abeta_pct_um 1.0} {w 2 l 1 avt_mv_um 6.0 abeta_pct_um 1.0} {w 8 l 4 avt_mv_um 5.0 abeta_pct_um 1.0}}
    set picks {}
    foreach order [list $sizes [lreverse $sizes]] {
        set fake [dict create fit [dict create mismatch [dict create nmos [dict create sizes $order]]]]
        lappend picks [lmap l {0.5 0.6 2 3} {dict get [isabias::pelgrom_at $fake nmos $l] avt_mv_um}]
    }
    set picks
} -result {{9.0 9.0 6.0 5.0} {9.0 9.0 6.0 5.0}}

test size-35 {of two lengths equally near in ln L the larger AVT is taken} -body {
    set sizes {{w 2 l 1 avt_mv_um 6.0 abeta_pct_um 1.0} {w 8 l 4 avt_mv_um 5.0 abeta_pct_um 1.0}}
    set fake [dict create fit [dict create mismatch [dict create nmos [dict create sizes $sizes]]]]
    set other [dict create fit [dict create mismatch [dict create nmos [dict create sizes [lreverse $sizes]]]]]
    list [dict get [isabias::pelgrom_at $fake nmos 2] avt_mv_um] [dict get [isabias::pelgrom_at $other nmos 2] avt_mv_um]
} -result {6.0 6.0}

test size-36 {a fit with no mismatch sizes fails} -body {
    isabias::pelgrom_at [dict create fit [dict create mismatch [dict create nmos [dict create sizes {}]]]] nmos 1
} -returnCodes error -result {the fit has no mismatch sizes for nmos}

# DEVIATION FROM THE MEAN

# Hand figure: each output carries half of its own term and minus half of the other's, so
# sqrt((3/2)^2 + (4/2)^2) = 2.5 for both.
test size-5 {two outputs of one term each deviate by the hand figure} -body {
    set result [isabias::deviation_sigmas {a {x 1} b {y 1}} {x 3.0 y 4.0}]
    lmap {name sigma} $result {list $name [format %.6f $sigma]}
} -result {{a 2.500000} {b 2.500000}}

# Hand figures with sigmas 1, 2, 3 and 4: an output keeps 3/4 of its own term and -1/4 of each
# other, so a = sqrt(0.75^2 + 0.5^2 + 0.75^2 + 1^2) = 1.541104, b = sqrt(3.875) = 1.968502,
# d = sqrt(6.375) = 2.524876 and e = sqrt(9.875) = 3.142451, with or without a common term.
test size-6 {a term common to all four outputs drops out entirely} -body {
    set sigmas {x 1.0 y 2.0 z 3.0 u 4.0 c 50.0}
    set plain [isabias::deviation_sigmas {a {x 1} b {y 1} d {z 1} e {u 1}} $sigmas]
    set common [isabias::deviation_sigmas {a {x 1 c 1} b {y 1 c 1} d {z 1 c 1} e {u 1 c 1}} $sigmas]
    list [lmap {name sigma} $common {format %.6f $sigma}] \
        [lmap {name sigma} $common {expr {abs($sigma - [dict get $plain $name]) < 1e-12}}]
} -result {{1.541104 1.968502 2.524876 3.142451} {1 1 1 1}}

test size-7 {a term with no sigma fails} -body {
    isabias::deviation_sigmas {a {x 1} b {y 1}} {x 3.0}
} -returnCodes error -result {no sigma for the mismatch term 'y'}

# MISMATCH SCREEN

test size-49 {the mismatch screen keeps 2.0% and refuses just past it} -body {
    list [isabias::mismatch_screen 1.999] [isabias::mismatch_screen 2.0] [isabias::mismatch_screen 2.001]
} -result {1 1 0}

test size-50 {every bank that the search keeps predicts 2.0% at most, and the search keeps some} -body {
    set worst [tcl::mathfunc::max {*}[lmap bank $banks {dict get $bank mismatch_pct}]]
    list [expr {[llength $banks] > 0}] [expr {$worst <= 2.0}] [expr {$worst > 1.9}]
} -result {1 1 1}

# BANK RATIO AND SUPPLY CURRENT

test size-8 {Ic of 5 uA with bank ratio 2 is rejected} -body {
    isabias::bank_rule 5e-6 2
} -result {Ic 5 uA times bank ratio 2 is not the 5 uA output}

test size-9 {Ic of 2.5 uA with bank ratio 2 gives the output} -body {
    isabias::bank_rule 2.5e-6 2
} -result ok

test size-10 {Ic just inside and just past the rule's tolerance} -body {
    list [isabias::bank_rule [expr {2.5e-6 * (1.0 + 0.5e-6)}] 2] \
        [isabias::bank_rule [expr {2.5e-6 * (1.0 + 2e-6)}] 2]
} -result {ok {Ic 2.5 uA times bank ratio 2 is not the 5 uA output}}

test size-11 {a bank ratio that is not whole is rejected} -body {
    list [isabias::bank_rule 2e-6 2.5] [isabias::bank_rule 2.5e-6 two] [isabias::bank_rule 5e-6 0]
} -result {{bank ratio 2.5 is not a whole number} {bank ratio two is not a whole number} {bank ratio 0 is not a whole number}}

test size-12 {a core current that is not a number fails} -body {
    isabias::bank_rule 2.5uA 2
} -returnCodes error -match glob -result {*non-numeric*}

test size-13 {a point forced to Ic of 5 uA at ratio 2 is set aside on the bank rule} -body {
    dict get [isabias::search_point $context 2 8 {10 1} $banks 0 5e-6] status
} -result {Ic 5 uA times bank ratio 2 is not the 5 uA output}

# Finding R8 of the design review puts this near 47 uA; the screen reads 37 uA on the fitted model.
test size-14 {ratio 1 with Ic of 5 uA is set aside on the supply current at fast_hot} -body {
    set point [isabias::search_point $context 1 8 {10 1} $banks 0]
    list [dict get $point status] [expr {[dict get $point supply_ua] > 20.0}]
} -match glob -result {{supply current * uA at fast_hot} 1}

test size-15 {a supply limit just under and just over the point's supply current} -setup {
    set saved $isabias::search_limits
    set supply [dict get $least_point supply_ua]
} -body {
    dict set isabias::search_limits supply_ua [expr {$supply - 0.05}]
    set past [dict get [isabias::search_point $context 2 8 {10 1} $banks 0] status]
    dict set isabias::search_limits supply_ua [expr {$supply + 0.05}]
    set inside [dict get [isabias::search_point $context 2 8 {10 1} $banks 0] status]
    list [string equal $past [format "supply current %.1f uA at fast_hot" $supply]] $inside
} -cleanup {
    set isabias::search_limits $saved
} -result {1 ok}

# CASCODE BIAS AT A QUARTER RATIO

test size-16 {a vcn diode at a quarter of the unit's W/L at half the core current is outside the windows} -body {
    lassign [core_windows $context $r4_point] windows currents
    list [llength [dict get $windows slow_cold]] [llength [dict get $windows fast_85c]] \
        [expr {[isabias::diode_depth $context nmos {2.5 1} $windows $currents] < 0.0}]
} -result {2 2 1}

test size-17 {the diode that place_diode picks, and the search point's own, sit inside the windows} -body {
    lassign [core_windows $context $r4_point] windows currents
    set placed [isabias::place_diode $context nmos $windows $currents]
    lassign [core_windows $context $least_point] windows currents
    set own [list [dict get $least_point diode_n w] [dict get $least_point diode_n l]]
    list [expr {[dict get $placed depth] >= 0.0}] \
        [expr {[isabias::diode_depth $context nmos $own $windows $currents] >= 0.0}]
} -result {1 1}

# The quarter-ratio diode leaves MN1 and MN2 so deep in triode that the core may collapse at a
# corner before any margin is read; either way the point is set aside with its reason.
test size-18 {the full solve sets a quarter-ratio vcn diode aside} -body {
    set result [confirmation [with_diode $least_point 2.5 1]]
    set status [expr {[string match error:* $result] ? $result : [dict get $result status]}]
    regexp {mV from VDSAT|^the full solve failed: the core solved to} $status
} -result 1

# With the 2.5/1 diode on the 4/4 mirror, MN1 and MN2 sit in deep triode (VDS of 17 and 3 mV at
# typical) and the core runs at a quarter of its target even at trim code 7. The point must be
# set aside with the reason, not stop the search.
test size-19 {a point whose core collapses in the full solve is set aside, not an error} -body {
    set result [confirmation [with_diode $fixed_point 2.5 1]]
    expr {[string match error:* $result] ? $result : [dict get $result status]}
} -match glob -result {the full solve failed: the core solved to * A, far below the loop's own * A}

# The 1/8 diode leaves 50.2 mV at slow_cold on the committed fit.
test size-20 {the full solve with a 1/8 vcn diode keeps 50 mV and passes} -body {
    set result [confirmation [with_diode $fixed_point 1 8]]
    list [dict get $result status] [expr {[dict get $result margin_v] >= 0.05 && [dict get $result margin_v] < 0.055}]
} -result {ok 1}

# AREA

test size-21 {the parts of the area add up to the total} -body {
    set area [dict get $least_point area]
    set sum [expr {[dict get $area core] + [dict get $area resistor] + [dict get $area bank] + [dict get $area overhead]}]
    expr {abs($sum - [dict get $area total]) < 1e-9 * [dict get $area total]}
} -result 1

# The kit's factors are 2.0 for MOS devices and 1.5 for the resistor.
test size-22 {the overhead is the kit's factor on each part} -body {
    set area [dict get $least_point area]
    set hand [expr {[dict get $area core] + 0.5 * [dict get $area resistor] + [dict get $area bank]}]
    expr {abs($hand - [dict get $area overhead]) < 1e-9 * $hand}
} -result 1

test size-23 {a wider or longer unit gives a larger core} -body {
    set core [dict get [isabias::point_area $context $least_point] core]
    list [expr {[dict get [isabias::point_area $context [dict replace $least_point unit {20 1}]] core] > $core}] \
        [expr {[dict get [isabias::point_area $context [dict replace $least_point unit {10 2}]] core] > $core}]
} -result {1 1}

# DIODE PLACEMENT

test size-24 {place_diode picks the deepest diode, with the sizes in either order} -body {
    set windows {slow_cold {0.70 0.95} fast_85c {0.55 0.80}}
    set currents {slow_cold 1.0e-6 fast_85c 1.2e-6}
    set deepest ""
    foreach l [dict get $context kit size_lengths] {
        foreach w [dict get $context kit diode_widths] {
            set depth [isabias::diode_depth $context nmos [list $w $l] $windows $currents]
            if {$deepest eq "" || $depth > [lindex $deepest 2]} {
                set deepest [list $w $l $depth]
            }
        }
    }
    set reversed $context
    dict set reversed kit size_lengths [lreverse [dict get $context kit size_lengths]]
    dict set reversed kit diode_widths [lreverse [dict get $context kit diode_widths]]
    lmap search [list $context $reversed] {
        set placed [isabias::place_diode $search nmos $windows $currents]
        expr {[dict get $placed w] == [lindex $deepest 0] && [dict get $placed l] == [lindex $deepest 1]
            && [dict get $placed depth] == [lindex $deepest 2]}
    }
} -result {1 1}

# Windows for 1.70 uA must not be handed back at 1.74 uA, 2.4% away, where they are 3.7 mV off.
test size-25 {bank windows are reused only at currents within 1%} -setup {
    array unset isabias::bank_window_cache
} -body {
    set bank [dict get $least_point bank]
    set fresh [isabias::bank_windows $context $bank slow_cold 1.74e-6]
    array unset isabias::bank_window_cache
    isabias::bank_windows $context $bank slow_cold 1.70e-6
    set reused [isabias::bank_windows $context $bank slow_cold 1.74e-6]
    set largest 0.0
    foreach side {vcn vcp} {
        foreach a [concat {*}[dict get $fresh $side]] b [concat {*}[dict get $reused $side]] {
            set largest [expr {max($largest, abs($a - $b))}]
        }
    }
    format "reused windows off by %.1f mV" [expr {1e3 * $largest}]
} -cleanup {
    array unset isabias::bank_window_cache
} -result {reused windows off by 0.0 mV}

# PATCHED BUILD

test size-26 {the build with the halved resistor patched in carries the halved lengths} -body {
    lassign [patched_build] folder netlist
    set committed [netlist_lengths [isabias::read_file [file join $root netlists sky130 bias_core.spice]]]
    set patched [netlist_lengths $netlist]
    lsort -unique [lmap {name length} $patched {expr {$length / [dict get $committed $name]}}]
} -result 0.5

# RF's length is a hand size (finding B15), so the patch halves it in the hand file and the
# segments in the searched sizes.
test size-27 {the patched build leaves the sizes files as patched, so nothing is re-sized} -body {
    set folder [lindex [patched_build] 0]
    set result {}
    foreach name {bias_generator_sky130.sizes.tcl bias_generator_sky130.hand.tcl} {
        set original [split [isabias::read_file [file join $root designs $name]] \n]
        set copy [split [isabias::read_file [file join $folder designs $name]] \n]
        set changed {}
        foreach before $original after $copy {
            if {$before ne $after} {
                lappend changed [lindex $after 1]
            }
        }
        lappend result [expr {[llength $original] == [llength $copy]}] $changed
    }
    set result
} -result {1 res_segment 1 res_fixed}

# WRONG INPUT

test size-28 {an unknown kit fails} -body {
    isabias::search_context nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test size-29 {a kit table without size_lengths fails} -setup {
    set saved $isabias::kits_dir
    set kits [scratch_dir size_no_lengths]
    set text [isabias::read_file [file join $saved sky130.tcl]]
    regsub -all -line {^\s*size_lengths .*$} $text "" text
    set handle [open [file join $kits sky130.tcl] w]
    puts -nonewline $handle $text
    close $handle
    file copy [file join $saved sky130_fit.tcl] $kits
} -body {
    set isabias::kits_dir $kits
    isabias::search_context sky130
} -cleanup {
    set isabias::kits_dir $saved
} -returnCodes error -result {kit sky130: the kit table has no size_lengths for the sizing search}

test size-30 {the size command without --kit fails} -body {
    isabias_cli size designs/bias_generator.tcl
} -result {1 {isabias: give the kit with --kit}}

test size-31 {the size command with an unknown kit fails} -body {
    isabias_cli size designs/bias_generator.tcl --kit nokit
} -match glob -result {1 {isabias: unknown kit 'nokit'*}}

# HAND CALCULATION

# Hand figure: the loop sets VGS(MN1) - VGS(MN2) = v(rs). In the all-region form each VGS is
# VT + n UT 2 ln(exp(sqrt(IC)) - 1), and MN2's threshold rises with its source on the bulk by
# gamma (sqrt(psi + rs) - sqrt(psi)). For the committed 10/1 unit at tt and 27 C the fit gives
# n = 1.443, kp = 562.1 uA/V2, gamma = 0.436 and psi = 0.8, so at the predicted 2.150 uA the unit's
# IC is 0.198 and MN2's (6 units) 0.033, the gate difference is 1.443 x 25.86 mV x
# (-1.157 + 3.226) = 77.2 mV, and v(rs) + 0.436 (sqrt(0.8 + v(rs)) - sqrt(0.8)) = 77.2 mV gives
# v(rs) = 62.3 mV. The drain terms are left out.
test size-32 {v(rs) of the committed design at typical is the hand figure within 5%} -body {
    set design [isabias::load_design $design_path $sizes_path]
    set prediction [isabias::predict_op $design [isabias::load_kit sky130] {name typical process tt vdd 1.8 celsius 27 res typical}]
    set unit [dict get $design sizes devices unit_n]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set k [dict get $design sizes values K]
    set figures [isabias::fit_at [dict get $context fit] nmos $w $l 27 tt]
    set ut [isabias::thermal_voltage [dict get $figures kelvin]]
    set n [dict get $figures n]
    set specific [expr {2.0 * $n * [dict get $figures kp] * $ut * $ut * $w / $l}]
    set current [dict get $prediction currents vsr]
    set drop [expr {$n * $ut * ([isabias::ekv_f_inverse [expr {$current / $specific}]]
        - [isabias::ekv_f_inverse [expr {$current / ($k * $specific)}]])}]
    set gamma [dict get $figures gamma]
    set psi [dict get $figures psi]
    set hand $drop
    for {set step 0} {$step < 20} {incr step} {
        set hand [expr {$drop - $gamma * (sqrt($psi + $hand) - sqrt($psi))}]
    }
    set rs [dict get $prediction nodes rs]
    set error [expr {$rs / $hand - 1.0}]
    list [expr {abs($error) <= 0.05}] [format "v(rs) %.1f mV, hand %.1f mV" [expr {1e3 * $rs}] [expr {1e3 * $hand}]]
} -result {1 {v(rs) 62.0 mV, hand 62.2 mV}}

# SIZES FILE

test size-33 {the sizes text names its generator and reads back with the point's values} -body {
    set command "bin/isabias size designs/bias_generator.tcl --kit sky130"
    set text [isabias::sizes_text $context $least_point $command]
    set path [file join [scratch_dir size_text] bias_generator_sky130.sizes.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set sizes [isabias::load_sizes $path]
    set values [dict get $sizes values]
    list [string match "*`bin/isabias size *" [lindex [split $text \n] 0]] \
        [dict get $values K] [dict get $values bank_ratio] [dict get $values pmos_cascode] \
        [expr {[dict get $values core_target_ua] == [format %.4g [expr {[dict get $least_point core] * 1e6}]]}] \
        [dict keys [dict get [isabias::load_design $design_path $path] cells]]
} -result {1 8 2 0 1 {bias_core bias_generator}}

# NEAREST MISS

test size-37 {a missed rule rejects a point, and the nearest-miss search notes it and goes on} -body {
    set strict [isabias::miss $context {status ok} "trim step 12.0%"]
    set lenient [isabias::miss [dict replace $context lenient 1] {status ok} "trim step 12.0%"]
    list [dict get $strict status] [dict get $lenient status] [dict get $lenient misses]
} -result {{trim step 12.0%} ok {{trim step 12.0%}}}

test size-38 {fewest misses come first whatever the order, and area decides among equals} -body {
    set one {name one misses {a} area {total 300.0}}
    set two {name two misses {a b} area {total 100.0}}
    set small {name small misses {c} area {total 200.0}}
    list [lmap point [isabias::fewest_misses [list $one $two $small]] {dict get $point name}] \
        [lmap point [isabias::fewest_misses [list $small $two $one]] {dict get $point name}]
} -result {{small one two} {small one two}}

test size-39 {supply current 0.1 uA past the limit rejects the point, and the nearest-miss search keeps it with the miss} -setup {
    set saved $isabias::search_limits
    set supply [dict get $least_point supply_ua]
} -body {
    dict set isabias::search_limits supply_ua [expr {$supply - 0.1}]
    set strict [isabias::search_point $context 2 8 {10 1} $banks 0]
    set kept [isabias::search_point [dict replace $context lenient 1] 2 8 {10 1} $banks 0]
    dict set isabias::search_limits supply_ua [expr {$supply + 0.1}]
    set inside [isabias::search_point $context 2 8 {10 1} $banks 0]
    list [regexp {^supply current [0-9.]+ uA at fast_hot$} [dict get $strict status]] [dict get $kept status] \
        [regexp {^supply current [0-9.]+ uA at fast_hot$} [lindex [dict get $kept misses] 0]] [dict get $inside status]
} -cleanup {
    set isabias::search_limits $saved
} -result {1 ok 1 ok}

test size-40 {a bank ratio that the search does not enumerate fails} -body {
    isabias::size_search sky130 "" 3
} -returnCodes error -result {bank ratio 3 is not one of 1 2 4}

test size-41 {--unmet takes only nearest} -body {
    isabias_cli size designs/bias_generator.tcl --kit sky130 --unmet any
} -result {1 {isabias: --unmet takes nearest, not any}}

test size-42 {an odd K is rejected, because MN2 splits evenly about MN1 in the layout} -body {
    list [dict get [isabias::search_point $context 2 7 {10 1} $banks 0] status] [dict get [isabias::search_point $context 2 8 {10 1} $banks 0] status]
} -result {{K is odd, so the mirror units cannot sit evenly about the diode unit} ok}

# AREA OF A SIZES FILE

# Hand figure: with the kit's footprint of 0.3 um across and 1.8 um along each resistor piece,
# RF 0.69 x 8.55 takes 1.29 x 12.15 = 15.67 um2 and seven 5.73 x 5.3 segments take
# 7 x 6.33 x 8.9 = 394.36 um2, so 410.0 um2.
test size-43 {the resistor area of the hand-chosen sizes is the hand figure, and without a bank the total is the core's} -body {
    set point [isabias::sizes_point [isabias::load_sizes [file join $root tests cases hand_sky130.sizes.tcl]]]
    set split [isabias::point_area $context $point]
    list [format %.1f [dict get $split resistor]] [expr {[dict get $split total] == [dict get $split without_bank]}] [dict exists $split bank]
} -result {410.0 1 1}

test size-44 {a sizes file without unit_n fails} -setup {
    set path [file join [scratch_dir area_no_unit] sizes.tcl]
    set text [isabias::read_file [file join $root tests cases hand_sky130.sizes.tcl]]
    regsub -all -line {^size unit_n .*$} $text "" text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
} -body {
    isabias::sizes_point [isabias::load_sizes $path]
} -returnCodes error -result {the sizes give no w and l for unit_n}

test size-45 {bank sizes without a bank ratio fail} -setup {
    set path [file join [scratch_dir area_no_ratio] sizes.tcl]
    set text [isabias::read_file $sizes_path]
    regsub -all -line {^value bank_ratio .*$} $text "" text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
} -body {
    isabias::sizes_point [isabias::load_sizes $path]
} -returnCodes error -result {the sizes give bank devices but no value bank_ratio}

test size-46 {the area command on a garbled sizes file fails} -body {
    isabias_cli area designs/bias_generator.tcl --kit sky130 --sizes tests/cases/check_output_garbled.txt
} -match glob -result {1 {isabias: tests/cases/check_output_garbled.txt: invalid command name*}}

# The committed sizes with the hand sizes laid over them: bank_p 20/8 against the searched 5/8
# doubles the PMOS part of the bank's estimate.
test size-46b {the area command lays the hand sizes over the searched ones} -body {
    lassign [isabias_cli area designs/bias_generator.tcl --kit sky130] status output
    list $status [regexp -inline -line {^  total +[0-9]+$} $output] [regexp -inline -line {^  bank +[0-9]+$} $output]
} -result {0 {{  total         9912}} {{  bank          4009}}}

# TRIM TARGET

# Hand figure: in weak inversion the core current is n UT ln(K) / R, so from 27 C its factor at
# T is (T / 300.15 K) R(27 C) / R(T). With the card's resistor coefficients that is about 1.38 at
# 85 C and 0.85 at 0 C; the loop adds the change of n and of the devices' inversion level.
test size-47 {the trim target puts the window's centre at the geometric mean of 0 and 85 C, with the hand factors within 5%} -body {
    set target [dict get $least_point target]
    set centre [expr {$isabias::window_centre_ua * 1e-6}]
    set mean [expr {[dict get $target output] * sqrt([dict get $target cold] * [dict get $target hot])}]
    set width [dict get $least_point rf_width]
    set hot [expr {358.15 / 300.15 / [isabias::res_ratio $context $width 85.0 card]}]
    set cold [expr {273.15 / 300.15 / [isabias::res_ratio $context $width 0.0 card]}]
    list [expr {abs($mean / $centre - 1.0) < 0.02}] [expr {[dict get $target cold] < 1.0 && [dict get $target hot] > 1.0}] \
        [expr {abs([dict get $target hot] / $hot - 1.0) < 0.05}] [expr {abs([dict get $target cold] / $cold - 1.0) < 0.05}] \
        [format "hot %.3f hand %.3f, cold %.3f hand %.3f" [dict get $target hot] $hot [dict get $target cold] $cold]
} -result {1 1 1 1 {hot 1.417 hand 1.378, cold 0.886 hand 0.851}}

# BENCHMARK COUNT

# Hand figure for SKY130: 3 bank ratios, 15 values of K, 70 unit sizes (14 widths of 1 um or more
# at 5 lengths), the mirror over the same 70 with or without a cascode, 28 core cascodes (lengths
# of 1 um or less), 30 sizes for each of the two diodes, 5 resistor widths for each of the two
# pieces and 70 x 70 bank unit pairs: 1.361367e15 combinations, each judged by
# 8 x 3 + 2 x 3 + 1 + 3 x 2 + 2 + 30 = 69 runs.
test size-48 {the brute-force count is the hand product of what the search enumerates} -body {
    set brute [isabias::brute_force_runs $context]
    list [dict get $brute combinations] [dict get $brute runs_per_point] [expr {[dict get $brute runs] == 1361367000000000 * 69}]
} -result {1361367000000000 69 1}

cleanupTests
