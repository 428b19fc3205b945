namespace eval isabias {
    variable fit_reference_c 27.0
}

# FIT FILES

proc isabias::fit_path {kit} {
    variable kits_dir
    file join $kits_dir ${kit}_fit.tcl
}

proc isabias::load_fit {kit {path ""}} {
    if {$kit ni [kit_names]} {
        fail "unknown kit '$kit' (known: [join [kit_names] {, }])"
    }
    if {$path eq ""} {
        set path [fit_path $kit]
    }
    if {![file exists $path]} {
        fail "kit $kit has no fit yet; run bin/isabias characterize --kit $kit"
    }
    set fit [dict create kit "" conditions {} mos {} mismatch {} res {} sheet {} res_card {}]
    evaluate $path [read_file $path] {
        fit {isabias::read_fit_kit fit}
        conditions {isabias::read_fit_entry fit conditions}
        mos {isabias::read_fit_mos fit}
        mismatch {isabias::read_fit_keyed fit mismatch}
        res {isabias::read_fit_res fit}
        res_card {isabias::read_fit_entry fit res_card}
        sheet {isabias::read_fit_keyed fit sheet}
    }
    if {[dict get $fit kit] ne $kit} {
        fail "$path: fit for kit '[dict get $fit kit]', not $kit"
    }
    if {[dict size [dict get $fit mos]] == 0} {
        fail "$path: no mos fit"
    }
    return $fit
}

proc isabias::read_fit_kit {var name} {
    upvar 1 $var fit
    dict set fit kit $name
}

proc isabias::read_fit_entry {var key values} {
    upvar 1 $var fit
    if {[catch {dict size $values}]} {
        fail "$key: not a list of names and values"
    }
    dict set fit $key $values
}

proc isabias::read_fit_keyed {var key name values} {
    upvar 1 $var fit
    if {[catch {dict size $values}]} {
        fail "$key $name: not a list of names and values"
    }
    dict set fit $key $name $values
}

proc isabias::fit_numbers {label values keys} {
    if {[catch {dict size $values}]} {
        fail "$label: not a list of names and values"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "$label: no $key"
        }
        if {![string is double -strict [dict get $values $key]]} {
            fail "$label: $key = '[dict get $values $key]' is not a number"
        }
    }
}

proc isabias::read_fit_mos {var device length values} {
    upvar 1 $var fit
    positive "mos $device length" $length
    set label "mos $device $length"
    fit_numbers $label $values {vt0 n kp gamma psi theta sigma delta knee lambda}
    foreach key {conditions widths} {
        if {![dict exists $values $key] || [catch {dict size [dict get $values $key]}]} {
            fail "$label: no $key"
        }
    }
    dict for {corner temperatures} [dict get $values conditions] {
        if {$corner ni {tt ss ff}} {
            fail "$label: unknown corner '$corner'"
        }
        if {[catch {dict size $temperatures}] || [dict size $temperatures] == 0} {
            fail "$label: no temperatures for $corner"
        }
        dict for {celsius figures} $temperatures {
            if {![string is double -strict $celsius]} {
                fail "$label $corner: '$celsius' is not a temperature"
            }
            fit_numbers "$label $corner $celsius C" $figures {vt0 kp n}
        }
    }
    if {![dict exists $values conditions tt]} {
        fail "$label: no typical corner"
    }
    dict for {width figures} [dict get $values widths] {
        positive "$label width" $width
        fit_numbers "$label W = $width" $figures {dvt0 kp_ratio dn sigma delta knee lambda}
    }
    dict set fit mos $device [format %g $length] $values
}

proc isabias::read_fit_res {var device width values} {
    upvar 1 $var fit
    positive "res $device width" $width
    fit_numbers "res $device $width" $values {ohm_per_um end_ohm tc1 tc2}
    dict set fit res $device [format %g $width] $values
}

# DEVICE FIGURES AT A LENGTH, TEMPERATURE AND CORNER

proc isabias::fit_length_pair {fit device length} {
    if {![dict exists $fit mos $device]} {
        fail "the fit has no device '$device' (it has [join [dict keys [dict get $fit mos]] {, }])"
    }
    positive "L" $length
    lassign [bracket [dict keys [dict get $fit mos $device]] $length] below above weight
    if {$below eq ""} {
        set lengths [lsort -real [dict keys [dict get $fit mos $device]]]
        fail "L = $length um is outside the fitted lengths [lindex $lengths 0] to [lindex $lengths end] um of $device"
    }
    list $below $above $weight
}

# The two neighbours of a value among the given keys, as the keys themselves, and the weight of
# the upper one, in ln x when logarithmic is set and in x otherwise; an empty pair when the value
# lies outside.
proc isabias::bracket {values value {logarithmic 1}} {
    set values [lsort -real $values]
    set below ""
    set above ""
    foreach fitted $values {
        if {abs($fitted - $value) <= 1e-9 * max(1.0, abs($fitted))} {
            return [list $fitted $fitted 0.0]
        }
        if {$fitted < $value} {set below $fitted}
        if {$fitted > $value && $above eq ""} {set above $fitted}
    }
    if {$below eq "" || $above eq ""} {
        return {"" "" ""}
    }
    if {$logarithmic} {
        set weight [expr {log(double($value) / $below) / log(double($above) / $below)}]
    } else {
        set weight [expr {(double($value) - $below) / ($above - $below)}]
    }
    list $below $above $weight
}

proc isabias::blend {low high weight {logarithmic 0}} {
    if {$logarithmic} {
        return [expr {exp((1 - $weight) * log($low) + $weight * log($high))}]
    }
    expr {(1 - $weight) * $low + $weight * $high}
}

# The figures of one fitted length at a width, temperature and process corner. VT0, n and kp
# are fitted at each corner and temperature and taken piecewise between them (kp in ln kp); the
# width moves VT0, kp and n by the shift fitted at that width and sets its own drain-voltage
# terms.
proc isabias::fit_entry_at {entry w celsius corner} {
    variable zero_celsius
    set figures [dict create]
    foreach key {vt0 n kp gamma psi theta sigma delta knee lambda} {
        dict set figures $key [dict get $entry $key]
    }
    if {![dict exists $entry conditions $corner]} {
        fail "the fit has no corner '$corner'"
    }
    set table [dict get $entry conditions $corner]
    lassign [bracket [dict keys $table] $celsius 0] low high weight
    if {$low eq ""} {
        set temperatures [lsort -real [dict keys $table]]
        fail "$celsius C is outside the fitted temperatures [lindex $temperatures 0] to [lindex $temperatures end] C of corner $corner"
    }
    foreach key {vt0 n} {
        dict set figures $key [blend [dict get $table $low $key] [dict get $table $high $key] $weight]
    }
    dict set figures kp [blend [dict get $table $low kp] [dict get $table $high kp] $weight 1]

    set widths [dict get $entry widths]
    lassign [bracket [dict keys $widths] $w] narrow wide weight
    if {$narrow eq ""} {
        set sorted [lsort -real [dict keys $widths]]
        fail "W = $w um is outside the fitted widths [lindex $sorted 0] to [lindex $sorted end] um"
    }
    set shift [blend [dict get $widths $narrow dvt0] [dict get $widths $wide dvt0] $weight]
    set ratio [blend [dict get $widths $narrow kp_ratio] [dict get $widths $wide kp_ratio] $weight 1]
    set slope_shift [blend [dict get $widths $narrow dn] [dict get $widths $wide dn] $weight]
    dict set figures vt0 [expr {[dict get $figures vt0] + $shift}]
    dict set figures kp [expr {[dict get $figures kp] * $ratio}]
    dict set figures n [expr {max(1.0, [dict get $figures n] + $slope_shift)}]
    foreach key {sigma delta knee lambda} {
        dict set figures $key [blend [dict get $widths $narrow $key] [dict get $widths $wide $key] $weight]
    }

    set kelvin [expr {$celsius + $zero_celsius}]
    dict set figures kelvin $kelvin
    set ut [thermal_voltage $kelvin]
    dict set figures is_sq [expr {2.0 * [dict get $figures n] * [dict get $figures kp] * $ut * $ut}]
    return $figures
}

# Between two fitted lengths the figures are interpolated in ln(L) (kp in ln(kp)) for the hand
# relations, and the drain current is interpolated in ln(I L / W) between the two fitted models.
proc isabias::fit_at {fit device w length celsius {corner tt}} {
    variable zero_celsius
    if {![string is double -strict $celsius] || $celsius <= -$zero_celsius} {
        fail "temperature must be above 0 K, not $celsius C"
    }
    if {$corner ni {tt ss ff}} {
        fail "corner must be tt, ss or ff, not '$corner'"
    }
    set w [positive "W" $w]
    lassign [fit_length_pair $fit $device $length] below above weight
    set low [fit_entry_at [dict get $fit mos $device $below] $w $celsius $corner]
    if {$below == $above} {
        return $low
    }
    set high [fit_entry_at [dict get $fit mos $device $above] $w $celsius $corner]
    set figures {}
    dict for {key value} $low {
        dict set figures $key [blend $value [dict get $high $key] $weight [expr {$key in {kp is_sq}}]]
    }
    dict set figures blend [list $below $low $above $high $weight]
    return $figures
}

# DRAIN CURRENT

# The all-region form referred to the source. The threshold rises with the source above the bulk
# (gamma, psi) and falls with VDS by sigma per volt (DIBL), plus delta over a fitted knee voltage
# because it falls faster at low VDS. The gate acts through the slope factor n, the current rises
# by lambda per volt of VDS, and theta takes the mobility down with the overdrive. The kits'
# subthreshold slope and body effect do not share one factor (SKY130's n is about 1.45 while its
# body effect alone would give about 1.2), so n and gamma are fitted apart. Voltages are
# magnitudes from the bulk in the NMOS sense, so a PMOS is given as VB - VG and so on.
proc isabias::threshold {figures vs vd} {
    dict with figures {}
    set vds [expr {$vd - $vs}]
    expr {$vt0 + $gamma * (sqrt($psi + max(-0.9 * $psi, $vs)) - sqrt($psi)) - $sigma * $vds
        - $delta * (1.0 - exp(-abs($vds) / $knee))}
}

proc isabias::ekv_current {figures w l vg vs vd} {
    if {[dict exists $figures blend]} {
        lassign [dict get $figures blend] below low above high weight
        set current_low [ekv_current $low $w $below $vg $vs $vd]
        set current_high [ekv_current $high $w $above $vg $vs $vd]
        # Far below threshold a current can underflow to zero, which has no logarithm.
        if {$current_low <= 0.0 || $current_high <= 0.0} {
            return 0.0
        }
        set per_square [expr {exp((1 - $weight) * log($current_low * $below) + $weight * log($current_high * $above))}]
        return [expr {$per_square / $l}]
    }
    set ut [thermal_voltage [dict get $figures kelvin]]
    set vt [threshold $figures $vs $vd]
    dict with figures {}
    set vds [expr {$vd - $vs}]
    set overdrive [expr {$vg - $vs - $vt}]
    set forward [ekv_f [expr {$overdrive / ($n * $ut)}]]
    set reverse [ekv_f [expr {($overdrive - $n * $vds) / ($n * $ut)}]]
    set specific [expr {2.0 * $n * $kp * $ut * $ut * $w / $l}]
    expr {$specific * ($forward - $reverse) * (1.0 + $lambda * $vds)
        / (1.0 + $theta * 2.0 * $ut * sqrt($forward))}
}

proc isabias::inversion_level {figures w l vg vs vd} {
    if {[dict exists $figures blend]} {
        lassign [dict get $figures blend] below low above high weight
        return [expr {(1 - $weight) * [inversion_level $low $w $below $vg $vs $vd]
            + $weight * [inversion_level $high $w $above $vg $vs $vd]}]
    }
    set ut [thermal_voltage [dict get $figures kelvin]]
    set vt [threshold $figures $vs $vd]
    ekv_f [expr {($vg - $vs - $vt) / ([dict get $figures n] * $ut)}]
}

proc isabias::region {level} {
    if {$level < 0.1} {
        return weak
    } elseif {$level <= 10} {
        return moderate
    }
    return strong
}

# RESISTORS

# The resistance as ngspice gives it, or with the model card's temperature coefficients where
# the kit's ngspice model drops them (coefficients card). The card's body tc1 follows the sheet
# parameter of the corner.
proc isabias::res_at {fit device width length celsius {corner typical} {coefficients simulated}} {
    if {![dict exists $fit res $device [format %g $width]]} {
        fail "the fit has no $device of width $width um"
    }
    set length [positive "resistor length" $length]
    if {$corner ni {typical high low}} {
        fail "resistor corner must be typical, high or low, not '$corner'"
    }
    set figures [dict get $fit res $device [format %g $width]]
    set ratio [expr {$corner eq "typical" ? 1.0 : [dict get $figures $corner]}]
    set body [expr {[dict get $figures ohm_per_um] * $length * $ratio}]
    set heads [expr {[dict get $figures end_ohm] * $ratio}]
    set delta [expr {$celsius - $isabias::fit_reference_c}]
    switch -- $coefficients {
        simulated {
            return [expr {($body + $heads) * (1.0 + [dict get $figures tc1] * $delta + [dict get $figures tc2] * $delta * $delta)}]
        }
        card {
            if {[dict size [dict get $fit res_card]] == 0} {
                fail "the fit holds no model card coefficients for $device"
            }
            set card [dict get $fit res_card]
            set sheet [dict get $card sheet_$corner]
            set body_tc1 [expr {[dict get $card base_tc1] + [dict get $card per_ohm_tc1] * $sheet}]
            set tnom [dict get $card tnom]
            set body_factor [expr {[card_factor $body_tc1 [dict get $card body_tc2] $tnom $celsius]
                / [card_factor $body_tc1 [dict get $card body_tc2] $tnom $isabias::fit_reference_c]}]
            set head_factor [expr {[card_factor [dict get $card head_tc1] [dict get $card head_tc2] $tnom $celsius]
                / [card_factor [dict get $card head_tc1] [dict get $card head_tc2] $tnom $isabias::fit_reference_c]}]
            return [expr {$body * $body_factor + $heads * $head_factor}]
        }
        default {fail "coefficients must be simulated or card, not '$coefficients'"}
    }
}

proc isabias::card_factor {tc1 tc2 tnom celsius} {
    set delta [expr {$celsius - $tnom}]
    expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}
}

# WIDLAR AND BETA MULTIPLIER ON THE FITTED MODEL

# The gate voltage from the bulk at which a device passes the current, by bisection. A drain
# given as "gate" ties the drain to the gate (a diode).
proc isabias::gate_for {figures w l current vs vd} {
    set low [expr {$vs - 1.0}]
    set high [expr {$vs + 4.0}]
    for {set step 0} {$step < 100} {incr step} {
        set vg [expr {0.5 * ($low + $high)}]
        set drain [expr {$vd eq "gate" ? $vg : $vd}]
        if {[ekv_current $figures $w $l $vg $vs $drain] < $current} {
            set low $vg
        } else {
            set high $vg
        }
    }
    expr {0.5 * ($low + $high)}
}

# M2 of k units passes i0 at the gate of M1 (one unit at iref) with its source on r0 i0. The
# drains are given from the bulk; M1's may be "gate". The source rise is found by bisection.
proc isabias::fit_source_rise {figures w l iref i0 k drains} {
    lassign $drains vd1 vd2
    set vg [gate_for $figures $w $l $iref 0.0 $vd1]
    if {$k * [ekv_current $figures $w $l $vg 0.0 $vd2] < $i0} {
        fail "I0 ([format %g $i0] A) is above what M2 passes with its source on the bulk"
    }
    # Deep in weak inversion the source can rise above the gate.
    set low 0.0
    set high [expr {max($vg, 0.0) + 1.0}]
    for {set step 0} {$step < 100} {incr step} {
        set vs [expr {0.5 * ($low + $high)}]
        if {$k * [ekv_current $figures $w $l $vg $vs $vd2] > $i0} {
            set low $vs
        } else {
            set high $vs
        }
    }
    expr {0.5 * ($low + $high)}
}

proc isabias::fit_check_drains {drains} {
    if {[llength $drains] != 2} {
        fail "give two drain voltages, M1's (or gate) and M2's"
    }
    lassign $drains vd1 vd2
    if {$vd1 ne "gate"} {
        not_negative "M1's drain" $vd1
    }
    not_negative "M2's drain" $vd2
}

proc isabias::mos_fit_r2 {figures w l iref i0 k drains} {
    set iref [positive "Iref" $iref]
    set i0 [positive "I0" $i0]
    set k [positive "K" $k]
    fit_check_drains $drains
    expr {[fit_source_rise $figures $w $l $iref $i0 $k $drains] / $i0}
}

proc isabias::mos_fit_i0 {figures w l iref r2 k drains} {
    set iref [positive "Iref" $iref]
    set r2 [not_negative "R2" $r2]
    set k [positive "K" $k]
    fit_check_drains $drains
    lassign $drains vd1 vd2
    set vg [gate_for $figures $w $l $iref 0.0 $vd1]
    set high [expr {log($k * [ekv_current $figures $w $l $vg 0.0 $vd2])}]
    set low [expr {$high - 30.0}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set i0 [expr {exp($middle)}]
        if {$k * [ekv_current $figures $w $l $vg [expr {$i0 * $r2}] $vd2] > $i0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(0.5 * ($low + $high))}
}

# The self-biased case, Iref = I0 = I. The loop's source rise grows more slowly than I R, so
# the residual falls through zero once.
proc isabias::beta_fit_resistance {figures w l k current drains} {
    set k [beta_k $k]
    set current [positive "I" $current]
    mos_fit_r2 $figures $w $l $current $current $k $drains
}

proc isabias::beta_fit_current {figures w l k r drains} {
    set k [beta_k $k]
    set r [positive "R" $r]
    fit_check_drains $drains
    set low [expr {log(1e-15)}]
    set high [expr {log(1e-2)}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set current [expr {exp($middle)}]
        if {[catch {fit_source_rise $figures $w $l $current $current $k $drains} rise]} {
            set high $middle
        } elseif {$rise > $current * $r} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(0.5 * ($low + $high))}
}
