namespace eval isabias {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable zero_celsius 273.15
}

# INPUT CHECKS

proc isabias::positive {name value} {
    if {![string is double -strict $value]} {
        fail "$name: '$value' is not a number"
    }
    if {$value <= 0} {
        fail "$name must be above zero, not $value"
    }
    return [expr {double($value)}]
}

proc isabias::not_negative {name value} {
    if {![string is double -strict $value]} {
        fail "$name: '$value' is not a number"
    }
    if {$value < 0} {
        fail "$name must not be negative, not $value"
    }
    return [expr {double($value)}]
}

proc isabias::thermal_voltage {kelvin} {
    variable boltzmann
    variable charge
    if {![string is double -strict $kelvin]} {
        fail "temperature: '$kelvin' is not a number"
    }
    if {$kelvin <= 0} {
        fail "temperature must be above 0 K, not $kelvin K"
    }
    return [expr {$boltzmann * $kelvin / $charge}]
}

# Engineering notation as SPICE writes it (1m, 10u, 11.9k, 2meg).
proc isabias::si_value {text} {
    set multipliers {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])$} $text - number suffix]} {
        fail "'$text' is not a number (engineering suffixes f p n u m k meg g are allowed)"
    }
    return [expr {$number * [dict get $multipliers [string tolower $suffix]]}]
}

# A temperature with its unit, 300K or 27C.
proc isabias::kelvin_value {text} {
    variable zero_celsius
    if {![regexp -nocase {^([-+]?[0-9]+\.?[0-9]*)\s*([KC])$} $text - number unit]} {
        fail "temperature '$text' needs its unit, such as 300K or 27C"
    }
    if {[string toupper $unit] eq "C"} {
        set number [format %.6g [expr {$number + $zero_celsius}]]
    }
    thermal_voltage $number
    return [expr {double($number)}]
}

# SOLVER

# Bisection on an increasing function of x between low and high, by count. The caller passes a
# command prefix that takes x and returns f(x).
proc isabias::bisect {function low high {steps 200}} {
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low > 0 || $f_high < 0} {
        fail "no root between $low and $high"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle == $low || $middle == $high} break
        if {[{*}$function $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# BIPOLAR WIDLAR

proc isabias::widlar_r2 {iref i0 kelvin} {
    set iref [positive "Iref" $iref]
    set i0 [positive "I0" $i0]
    set vt [thermal_voltage $kelvin]
    if {$i0 > $iref} {
        fail "I0 ($i0 A) must not exceed Iref ($iref A) in a Widlar source"
    }
    return [expr {$vt * log($iref / $i0) / $i0}]
}

proc isabias::widlar_residual {iref r2 vt log_i0} {
    set i0 [expr {exp($log_i0)}]
    expr {$i0 * $r2 - $vt * (log($iref) - $log_i0)}
}

# I0 R2 = VT ln(Iref/I0) rises with I0 on both sides, so it has one root in (0, Iref].
proc isabias::widlar_i0 {iref r2 kelvin} {
    set iref [positive "Iref" $iref]
    set r2 [not_negative "R2" $r2]
    solve_log_drop $iref $r2 [thermal_voltage $kelvin]
}

proc isabias::solve_log_drop {iref r2 vt} {
    if {$r2 == 0} {
        return [expr {double($iref)}]
    }
    set high [expr {log($iref)}]
    set low [expr {$high - 1.0 - $iref * $r2 / $vt}]
    for {set tries 0} {[widlar_residual $iref $r2 $vt $low] > 0} {incr tries} {
        if {$tries == 20} {fail "no I0 found for R2 = $r2"}
        set low [expr {$low - 10.0}]
    }
    expr {exp([bisect [list isabias::widlar_residual $iref $r2 $vt] $low $high])}
}

# S(I0) = S(Iref) / (1 + I0 R2 / VT), Current Sources lecture, Widlar Current Source.
proc isabias::widlar_sensitivity {i0 r2 kelvin {s_iref 1.0}} {
    set i0 [positive "I0" $i0]
    set r2 [not_negative "R2" $r2]
    if {![string is double -strict $s_iref]} {
        fail "S(Iref): '$s_iref' is not a number"
    }
    set vt [thermal_voltage $kelvin]
    expr {$s_iref / (1.0 + $i0 * $r2 / $vt)}
}

# MOS WIDLAR, WEAK AND STRONG INVERSION

# Weak inversion, VGS1 = VGS2 + I0 R2 with the slope factor n: I0 R2 = n UT ln((Iref/I0)(S2/S1)).
proc isabias::mos_weak_r2 {iref i0 n s1 s2 kelvin} {
    set iref [positive "Iref" $iref]
    set i0 [positive "I0" $i0]
    set n [positive "n" $n]
    set s1 [positive "S1" $s1]
    set s2 [positive "S2" $s2]
    set ut [thermal_voltage $kelvin]
    set drop [expr {$n * $ut * log(($iref / $i0) * ($s2 / $s1))}]
    if {$drop < 0} {
        fail "I0 ($i0 A) is above Iref S2/S1 ([expr {$iref * $s2 / $s1}] A), which needs a negative R2"
    }
    expr {$drop / $i0}
}

proc isabias::mos_weak_i0 {iref r2 n s1 s2 kelvin} {
    set iref [positive "Iref" $iref]
    set r2 [not_negative "R2" $r2]
    set n [positive "n" $n]
    set s1 [positive "S1" $s1]
    set s2 [positive "S2" $s2]
    solve_log_drop [expr {$iref * $s2 / $s1}] $r2 [expr {$n * [thermal_voltage $kelvin]}]
}

# Strong inversion with I = (kp/2) S (VGS - VT)^2:
# I0 R2 = sqrt(2 Iref / (kp S1)) - sqrt(2 I0 / (kp S2)).
proc isabias::mos_strong_r2 {iref i0 kp s1 s2} {
    set iref [positive "Iref" $iref]
    set i0 [positive "I0" $i0]
    set kp [positive "kp" $kp]
    set s1 [positive "S1" $s1]
    set s2 [positive "S2" $s2]
    set drop [expr {sqrt(2.0 * $iref / ($kp * $s1)) - sqrt(2.0 * $i0 / ($kp * $s2))}]
    if {$drop < 0} {
        fail "I0 ($i0 A) is above Iref S2/S1 ([expr {$iref * $s2 / $s1}] A), which needs a negative R2"
    }
    expr {$drop / $i0}
}

# R2 x^2 + sqrt(2 / (kp S2)) x - sqrt(2 Iref / (kp S1)) = 0 with x = sqrt(I0).
proc isabias::mos_strong_i0 {iref r2 kp s1 s2} {
    set iref [positive "Iref" $iref]
    set r2 [not_negative "R2" $r2]
    set kp [positive "kp" $kp]
    set s1 [positive "S1" $s1]
    set s2 [positive "S2" $s2]
    set b [expr {sqrt(2.0 / ($kp * $s2))}]
    set c [expr {sqrt(2.0 * $iref / ($kp * $s1))}]
    if {$r2 == 0} {
        return [expr {pow($c / $b, 2)}]
    }
    set x [expr {2.0 * $c / ($b + sqrt($b * $b + 4.0 * $r2 * $c))}]
    expr {$x * $x}
}

# ALL-REGION (EKV) FORM

# I = IS S F(v) with F(v) = ln^2(1 + exp(v / 2)), v in units of UT. IS is the specific
# current of one square. Voltages are from the bulk, VP = (VG - VT0) / n.
proc isabias::ekv_f {v} {
    if {$v > 80} {
        set half [expr {0.5 * $v + log(1.0 + exp(-0.5 * $v))}]
    } else {
        set half [expr {log(1.0 + exp(0.5 * $v))}]
    }
    expr {$half * $half}
}

proc isabias::ekv_f_inverse {level} {
    set level [positive "inversion level" $level]
    set root [expr {sqrt($level)}]
    if {$root > 40} {
        return [expr {2.0 * ($root + log(1.0 - exp(-$root)))}]
    }
    expr {2.0 * log(exp($root) - 1.0)}
}

proc isabias::ekv_check {is n} {
    set is [positive "IS" $is]
    set n [positive "n" $n]
    if {$n < 1} {
        fail "n must be 1 or more, not $n"
    }
}

# VS of M2 above the bulk. With the bulk on ground (the body effect counts) the source rises by
# UT (VP - VP2); with the bulk on the source the pinch-off voltages differ by VS / n.
proc isabias::ekv_source_rise {iref i0 is n s1 s2 ut bulk} {
    set vp [expr {$ut * [ekv_f_inverse [expr {$iref / ($is * $s1)}]]}]
    set vp2 [expr {$ut * [ekv_f_inverse [expr {$i0 / ($is * $s2)}]]}]
    switch -- $bulk {
        ground {return [expr {$vp - $vp2}]}
        source {return [expr {$n * ($vp - $vp2)}]}
        default {fail "bulk must be ground or source, not '$bulk'"}
    }
}

proc isabias::mos_ekv_r2 {iref i0 is n s1 s2 kelvin {bulk ground}} {
    set iref [positive "Iref" $iref]
    set i0 [positive "I0" $i0]
    set s1 [positive "S1" $s1]
    set s2 [positive "S2" $s2]
    ekv_check $is $n
    set ut [thermal_voltage $kelvin]
    set rise [ekv_source_rise $iref $i0 $is $n $s1 $s2 $ut $bulk]
    if {$rise < 0} {
        fail "I0 ($i0 A) is above what M2 passes with its source on the bulk, which needs a negative R2"
    }
    expr {$rise / $i0}
}

proc isabias::ekv_residual {iref r2 is n s1 s2 ut bulk log_i0} {
    set i0 [expr {exp($log_i0)}]
    expr {$i0 * $r2 - [ekv_source_rise $iref $i0 $is $n $s1 $s2 $ut $bulk]}
}

proc isabias::mos_ekv_i0 {iref r2 is n s1 s2 kelvin {bulk ground}} {
    set iref [positive "Iref" $iref]
    set r2 [not_negative "R2" $r2]
    set s1 [positive "S1" $s1]
    set s2 [positive "S2" $s2]
    ekv_check $is $n
    set ut [thermal_voltage $kelvin]
    if {$bulk ni {ground source}} {
        fail "bulk must be ground or source, not '$bulk'"
    }
    set residual [list isabias::ekv_residual $iref $r2 $is $n $s1 $s2 $ut $bulk]

    # M2 alone with its source on the bulk passes Iref S2 / S1 at most.
    set high [expr {log($iref * $s2 / $s1)}]
    set low [expr {$high - 10.0}]
    for {set tries 0} {[{*}$residual $low] > 0} {incr tries} {
        if {$tries == 20} {fail "no I0 found for R2 = $r2"}
        set low [expr {$low - 10.0}]
    }
    expr {exp([bisect $residual $low $high])}
}

# BETA MULTIPLIER

# The self-biased Widlar: a 1:1 mirror forces Iref = I0 = I, and S2 = K S1.
proc isabias::beta_k {k} {
    set k [positive "K" $k]
    if {$k <= 1} {
        fail "K must be above 1, not $k"
    }
    return $k
}

proc isabias::beta_weak_current {k r n kelvin} {
    set k [beta_k $k]
    set r [positive "R" $r]
    set n [positive "n" $n]
    expr {$n * [thermal_voltage $kelvin] * log($k) / $r}
}

proc isabias::beta_weak_resistance {k current n kelvin} {
    set k [beta_k $k]
    set current [positive "I" $current]
    set n [positive "n" $n]
    expr {$n * [thermal_voltage $kelvin] * log($k) / $current}
}

proc isabias::beta_strong_current {k r kp s1} {
    set k [beta_k $k]
    set r [positive "R" $r]
    set kp [positive "kp" $kp]
    set s1 [positive "S1" $s1]
    expr {2.0 * pow(1.0 - 1.0 / sqrt($k), 2) / ($kp * $s1 * $r * $r)}
}

proc isabias::beta_strong_resistance {k current kp s1} {
    set k [beta_k $k]
    set current [positive "I" $current]
    set kp [positive "kp" $kp]
    set s1 [positive "S1" $s1]
    expr {(1.0 - 1.0 / sqrt($k)) * sqrt(2.0 / ($kp * $s1 * $current))}
}

proc isabias::beta_ekv_resistance {k current is n s1 kelvin {bulk ground}} {
    set k [beta_k $k]
    set current [positive "I" $current]
    mos_ekv_r2 $current $current $is $n $s1 [expr {$k * $s1}] $kelvin $bulk
}

proc isabias::beta_ekv_residual {k r is n s1 ut bulk log_current} {
    set current [expr {exp($log_current)}]
    expr {[ekv_source_rise $current $current $is $n $s1 [expr {$k * $s1}] $ut $bulk] - $current * $r}
}

# The loop's source rise grows with the current from its weak-inversion value, more slowly than
# I R, so the current is the weak-inversion figure or more and the residual falls through zero once.
proc isabias::beta_ekv_current {k r is n s1 kelvin {bulk ground}} {
    set k [beta_k $k]
    set r [positive "R" $r]
    set s1 [positive "S1" $s1]
    ekv_check $is $n
    set ut [thermal_voltage $kelvin]
    switch -- $bulk {
        ground {set weak [expr {$ut * log($k) / $r}]}
        source {set weak [expr {$n * $ut * log($k) / $r}]}
        default {fail "bulk must be ground or source, not '$bulk'"}
    }
    set residual [list isabias::beta_ekv_negated $k $r $is $n $s1 $ut $bulk]
    set low [expr {log($weak) - 0.01}]
    set high [expr {log($weak) + 1.0}]
    for {set tries 0} {[{*}$residual $high] < 0} {incr tries} {
        if {$tries == 40} {fail "no loop current found for R = $r"}
        set high [expr {$high + 1.0}]
    }
    expr {exp([bisect $residual $low $high])}
}

proc isabias::beta_ekv_negated {args} {
    expr {-[beta_ekv_residual {*}$args]}
}

# REPORTS

proc isabias::si_format {value unit {digits 4}} {
    set prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G}
    if {$value == 0} {
        return "0 $unit"
    }
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    set exponent [expr {max(-15, min(9, $exponent))}]
    set scaled [expr {$value / pow(10, $exponent)}]
    set text [format %.${digits}g $scaled]
    return "$text [dict get $prefixes $exponent]$unit"
}

# The lecture's example, Current Sources lecture, Widlar Current Source.
namespace eval isabias::lecture {
    variable iref 1e-3
    variable i0 10e-6
    variable r2 11.9e3
    variable quoted_pct 1.39
    variable supply_step_pct 10
    variable rule_of_thumb {2 18 5 42 10 60 100 120}
}

# I0's change when Iref follows the supply (S(Iref) = 1) and the supply moves by step_pct,
# solved again rather than taken to first order.
proc isabias::widlar_step_pct {iref r2 kelvin step_pct} {
    set before [widlar_i0 $iref $r2 $kelvin]
    set after [widlar_i0 [expr {$iref * (1.0 + $step_pct / 100.0)}] $r2 $kelvin]
    expr {100.0 * ($after / $before - 1.0)}
}

proc isabias::widlar_report {iref i0 r2 kelvin step_pct} {
    set vt [thermal_voltage $kelvin]
    set sensitivity [widlar_sensitivity $i0 $r2 $kelvin]
    set lines {}
    lappend lines [format "bipolar Widlar at %.2f K, VT = %.3f mV" $kelvin [expr {$vt * 1e3}]]
    lappend lines "Iref = [si_format $iref A]"
    lappend lines "I0 = [si_format $i0 A]"
    lappend lines "R2 = [si_format $r2 Ohm]"
    lappend lines [format "I0 R2 = %.3f mV" [expr {$i0 * $r2 * 1e3}]]
    lappend lines [format "S(I0) = %.4f with S(Iref) = 1" $sensitivity]
    lappend lines [format "supply change %g%%: I0 moves %.3f%% to first order, %.3f%% solved again" \
        $step_pct [expr {$sensitivity * $step_pct}] [widlar_step_pct $iref $r2 $kelvin $step_pct]]
    set lecture_s [widlar_sensitivity $lecture::i0 $lecture::r2 $kelvin]
    lappend lines [format "lecture example (Current Sources lecture, Widlar Current Source): Iref = %s, I0 = %s, R2 = %s, %g%% supply change: quoted %.2f%%, recomputed %.2f%%" \
        [si_format $lecture::iref A] [si_format $lecture::i0 A] [si_format $lecture::r2 Ohm] \
        $lecture::supply_step_pct $lecture::quoted_pct [expr {$lecture_s * $lecture::supply_step_pct}]]
    return [join $lines \n]\n
}

proc isabias::rule_of_thumb_report {kelvin} {
    set vt [thermal_voltage $kelvin]
    set lines [list [format "VT ln(Iref/I0) at %.2f K against the Current Sources lecture, Widlar Current Source" $kelvin]]
    foreach {ratio quoted} $lecture::rule_of_thumb {
        lappend lines [format "I0 = Iref/%-3d %6.2f mV   lecture %3d mV" $ratio [expr {$vt * log($ratio) * 1e3}] $quoted]
    }
    return [join $lines \n]\n
}

# COMMAND LINE

proc isabias::cli::option_value {options name {default ""}} {
    if {[dict exists $options $name]} {
        return [isabias::si_value [dict get $options $name]]
    }
    if {$default eq ""} {
        isabias::fail "give $name"
    }
    return $default
}

proc isabias::cli::temperature {options} {
    if {[dict exists $options --temp]} {
        return [isabias::kelvin_value [dict get $options --temp]]
    }
    return 300.0
}

proc isabias::cli::no_positional {positional} {
    if {[llength $positional] > 0} {
        isabias::fail "unexpected argument '[lindex $positional 0]'"
    }
}

proc isabias::cli::one_of {options names} {
    set given [lmap name $names {expr {[dict exists $options $name] ? $name : [continue]}}]
    if {[llength $given] != 1} {
        isabias::fail "give exactly one of [join $names { or }]"
    }
    return [lindex $given 0]
}

proc isabias::cli::widlar {arguments} {
    lassign [options $arguments {--iref --iout --r2 --temp --supply-change -o}] positional options
    no_positional $positional
    set kelvin [temperature $options]
    set iref [option_value $options --iref]
    set step [option_value $options --supply-change 10]
    if {[one_of $options {--iout --r2}] eq "--iout"} {
        set i0 [option_value $options --iout]
        set r2 [isabias::widlar_r2 $iref $i0 $kelvin]
    } else {
        set r2 [option_value $options --r2]
        set i0 [isabias::widlar_i0 $iref $r2 $kelvin]
    }
    write $options [isabias::widlar_report $iref $i0 $r2 $kelvin $step]
}

proc isabias::cli::rule_of_thumb {arguments} {
    lassign [options $arguments {--temp -o}] positional options
    no_positional $positional
    write $options [isabias::rule_of_thumb_report [temperature $options]]
}

# The MOS relations take the device figures from the command line (--n, --kp, --is) or from a kit fit
# (--kit, --device, --l).
proc isabias::cli::device_figures {options kelvin} {
    set figures {}
    if {[dict exists $options --kit]} {
        foreach name {--device --l} {
            if {![dict exists $options $name]} {
                isabias::fail "give $name with --kit"
            }
        }
        set fit [isabias::load_fit [dict get $options --kit]]
        set w [expr {[dict exists $options --w] ? [isabias::si_value [dict get $options --w]] : [dict get [isabias::load_kit [dict get $options --kit]] fit_width]}]
        set corner [expr {[dict exists $options --corner] ? [dict get $options --corner] : "tt"}]
        set figures [isabias::fit_at $fit [dict get $options --device] $w \
            [isabias::si_value [dict get $options --l]] [expr {$kelvin - $isabias::zero_celsius}] $corner]
        dict set figures unit [list $w [isabias::si_value [dict get $options --l]]]
    }
    foreach {name key} {--n n --kp kp --is is_sq} {
        if {[dict exists $options $name]} {
            dict set figures $key [isabias::si_value [dict get $options $name]]
        }
    }
    return $figures
}

proc isabias::cli::figure {figures key option} {
    if {![dict exists $figures $key]} {
        isabias::fail "give $option, or --kit with --device and --l"
    }
    dict get $figures $key
}

# The fitted model itself, for --region fit: M1 is one unit of W/L and M2 is K units.
proc isabias::cli::fit_region {options figures} {
    if {![dict exists $figures unit]} {
        isabias::fail "--region fit needs --kit with --device and --l"
    }
    set vd1 [expr {[dict exists $options --vd1] ? [dict get $options --vd1] : "gate"}]
    if {$vd1 ne "gate"} {
        set vd1 [isabias::si_value $vd1]
    }
    if {[dict exists $options --vd2]} {
        set vd2 [isabias::si_value [dict get $options --vd2]]
    } else {
        set vd2 [expr {[lindex [dict get [isabias::load_kit [dict get $options --kit]] supply] 1] / 2.0}]
    }
    lassign [dict get $figures unit] w l
    list $w $l [list $vd1 $vd2]
}

# The options that the MOS relations share, and which of the two unknowns is given.
proc isabias::cli::relation_setup {arguments known unknowns} {
    lassign [options $arguments [list {*}$known --region --n --kp --is --bulk --kit --device --w --l --corner --vd1 --vd2 --temp -o]] positional options
    no_positional $positional
    set kelvin [temperature $options]
    set solve [one_of $options $unknowns]
    dict create options $options kelvin $kelvin figures [device_figures $options $kelvin] \
        bulk [expr {[dict exists $options --bulk] ? [dict get $options --bulk] : "ground"}] \
        region [expr {[dict exists $options --region] ? [dict get $options --region] : "ekv"}] \
        solve $solve given [option_value $options $solve]
}

proc isabias::cli::mos_widlar {arguments} {
    set setup [relation_setup $arguments {--iref --iout --r2 --s1 --s2 --k} {--iout --r2}]
    dict with setup {}
    set iref [option_value $options --iref]
    switch -- $region {
        weak {
            set arguments [list [figure $figures n --n] [option_value $options --s1] [option_value $options --s2] $kelvin]
            set prefix mos_weak
        }
        strong {
            set arguments [list [figure $figures kp --kp] [option_value $options --s1] [option_value $options --s2]]
            set prefix mos_strong
        }
        ekv {
            set arguments [list [figure $figures is_sq --is] [figure $figures n --n] [option_value $options --s1] \
                [option_value $options --s2] $kelvin $bulk]
            set prefix mos_ekv
        }
        fit {
            lassign [fit_region $options $figures] w l drains
            set k [option_value $options --k]
            if {$solve eq "--iout"} {
                set i0 $given
                set r2 [isabias::mos_fit_r2 $figures $w $l $iref $i0 $k $drains]
            } else {
                set r2 $given
                set i0 [isabias::mos_fit_i0 $figures $w $l $iref $r2 $k $drains]
            }
        }
        default {isabias::fail "region must be weak, strong, ekv or fit, not '$region'"}
    }
    if {$region ne "fit"} {
        if {$solve eq "--iout"} {
            set i0 $given
            set r2 [isabias::${prefix}_r2 $iref $i0 {*}$arguments]
        } else {
            set r2 $given
            set i0 [isabias::${prefix}_i0 $iref $r2 {*}$arguments]
        }
    }
    set lines [list "MOS Widlar, [region_label $region $bulk], [format %.2f $kelvin] K"]
    lappend lines "Iref = [isabias::si_format $iref A]" "I0 = [isabias::si_format $i0 A]" "R2 = [isabias::si_format $r2 Ohm]"
    lappend lines [format "I0 R2 = %.3f mV" [expr {$i0 * $r2 * 1e3}]]
    write $options [join $lines \n]\n
}

proc isabias::cli::region_label {region bulk} {
    switch -- $region {
        ekv {return "ekv inversion, bulk on $bulk"}
        fit {return "fitted kit model, bulk on ground"}
        default {return "$region inversion"}
    }
}

proc isabias::cli::beta_multiplier {arguments} {
    set setup [relation_setup $arguments {--k --r --current --s1} {--r --current}]
    dict with setup {}
    set k [option_value $options --k]
    switch -- $region {
        weak {
            set arguments [list [figure $figures n --n] $kelvin]
        }
        strong {
            set arguments [list [figure $figures kp --kp] [option_value $options --s1]]
        }
        ekv {
            set arguments [list [figure $figures is_sq --is] [figure $figures n --n] [option_value $options --s1] $kelvin $bulk]
        }
        fit {
            lassign [fit_region $options $figures] w l drains
        }
        default {isabias::fail "region must be weak, strong, ekv or fit, not '$region'"}
    }
    if {$region eq "fit"} {
        if {$solve eq "--r"} {
            set r $given
            set current [isabias::beta_fit_current $figures $w $l $k $r $drains]
        } else {
            set current $given
            set r [isabias::beta_fit_resistance $figures $w $l $k $current $drains]
        }
    } elseif {$solve eq "--r"} {
        set r $given
        set current [isabias::beta_${region}_current $k $r {*}$arguments]
    } else {
        set current $given
        set r [isabias::beta_${region}_resistance $k $current {*}$arguments]
    }
    set lines [list "beta multiplier, [region_label $region $bulk], [format %.2f $kelvin] K"]
    lappend lines "K = [format %g $k]" "I = [isabias::si_format $current A]" "R = [isabias::si_format $r Ohm]"
    lappend lines [format "I R = %.3f mV" [expr {$current * $r * 1e3}]]
    write $options [join $lines \n]\n
}
