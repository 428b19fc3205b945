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
    fit_numbers "mos $device $length" $values {vt0 n kp gamma psi theta sigma lambda dvt0_dt dn_dt bex}
    foreach corner {ss ff} {
        if {[dict exists $values $corner]} {
            fit_numbers "mos $device $length $corner" [dict get $values $corner] {dvt0 kp_ratio}
        }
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
    set table [dict get $fit mos $device]
    set lengths [lsort -real [dict keys $table]]
    set below ""
    set above ""
    foreach fitted $lengths {
        if {abs($fitted - $length) <= 1e-9 * $fitted} {
            return [list $fitted $fitted 0.0]
        }
        if {$fitted < $length} {set below $fitted}
        if {$fitted > $length && $above eq ""} {set above $fitted}
    }
    if {$below eq "" || $above eq ""} {
        fail "L = $length um is outside the fitted lengths [lindex $lengths 0] to [lindex $lengths end] um of $device"
    }
    list $below $above [expr {log(double($length) / $below) / log(double($above) / $below)}]
}

# The figures of one fitted length at a temperature and process corner.
proc isabias::fit_entry_at {entry celsius corner} {
    variable zero_celsius
    variable fit_reference_c
    set figures [dict create]
    foreach key {vt0 n kp gamma psi theta sigma lambda} {
        dict set figures $key [dict get $entry $key]
    }
    if {$corner ne "tt"} {
        if {![dict exists $entry $corner]} {
            fail "the fit has no corner '$corner'"
        }
        dict set figures vt0 [expr {[dict get $figures vt0] + [dict get $entry $corner dvt0]}]
        dict set figures kp [expr {[dict get $figures kp] * [dict get $entry $corner kp_ratio]}]
    }
    set delta [expr {$celsius - $fit_reference_c}]
    set kelvin [expr {$celsius + $zero_celsius}]
    dict set figures vt0 [expr {[dict get $figures vt0] + [dict get $entry dvt0_dt] * $delta}]
    dict set figures n [expr {max(1.0, [dict get $figures n] + [dict get $entry dn_dt] * $delta)}]
    dict set figures kp [expr {[dict get $figures kp] * pow($kelvin / ($fit_reference_c + $zero_celsius), [dict get $entry bex])}]
    dict set figures kelvin $kelvin
    set ut [thermal_voltage $kelvin]
    dict set figures is_sq [expr {2.0 * [dict get $figures n] * [dict get $figures kp] * $ut * $ut}]
    return $figures
}

# Between two fitted lengths the figures are interpolated in ln(L) (kp in ln(kp)) for the hand
# relations, and the drain current is interpolated in ln(I L / W) between the two fitted models.
proc isabias::fit_at {fit device length celsius {corner tt}} {
    variable zero_celsius
    if {![string is double -strict $celsius] || $celsius <= -$zero_celsius} {
        fail "temperature must be above 0 K, not $celsius C"
    }
    if {$corner ni {tt ss ff}} {
        fail "corner must be tt, ss or ff, not '$corner'"
    }
    lassign [fit_length_pair $fit $device $length] below above weight
    set low [fit_entry_at [dict get $fit mos $device [format %g $below]] $celsius $corner]
    if {$below == $above} {
        return $low
    }
    set high [fit_entry_at [dict get $fit mos $device [format %g $above]] $celsius $corner]
    set figures {}
    dict for {key value} $low {
        if {$key in {kp is_sq}} {
            dict set figures $key [expr {exp((1 - $weight) * log($value) + $weight * log([dict get $high $key]))}]
        } else {
            dict set figures $key [expr {(1 - $weight) * $value + $weight * [dict get $high $key]}]
        }
    }
    dict set figures blend [list $below $low $above $high $weight]
    return $figures
}

# DRAIN CURRENT

# The all-region form referred to the source: the threshold rises with the source above the bulk
# (gamma, psi) and falls by sigma per volt of VDS (DIBL), the gate acts through the slope factor
# n, the current rises by lambda per volt of VDS, and theta takes the mobility down with the
# overdrive. The kits' subthreshold slope and body effect do not share one factor (SKY130's
# n is about 1.45 while its body effect alone would give about 1.2), so n and gamma are fitted
# apart. Voltages are magnitudes from the bulk in the NMOS sense, so a PMOS is given as
# VB - VG and so on.
proc isabias::threshold {figures vs vd} {
    dict with figures {}
    expr {$vt0 + $gamma * (sqrt($psi + max(-0.9 * $psi, $vs)) - sqrt($psi)) - $sigma * ($vd - $vs)}
}

proc isabias::ekv_current {figures w l vg vs vd} {
    if {[dict exists $figures blend]} {
        lassign [dict get $figures blend] below low above high weight
        set current_low [ekv_current $low $w $below $vg $vs $vd]
        set current_high [ekv_current $high $w $above $vg $vs $vd]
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

proc isabias::res_at {fit device width length celsius {corner typical}} {
    if {![dict exists $fit res $device [format %g $width]]} {
        fail "the fit has no $device of width $width um"
    }
    positive "resistor length" $length
    set figures [dict get $fit res $device [format %g $width]]
    set delta [expr {$celsius - $isabias::fit_reference_c}]
    set value [expr {([dict get $figures ohm_per_um] * $length + [dict get $figures end_ohm])
        * (1.0 + [dict get $figures tc1] * $delta + [dict get $figures tc2] * $delta * $delta)}]
    if {$corner ne "typical"} {
        if {![dict exists $figures $corner]} {
            fail "the fit has no resistor corner '$corner'"
        }
        set value [expr {$value * [dict get $figures $corner]}]
    }
    return $value
}
