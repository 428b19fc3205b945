# CORE PREDICTION

namespace eval isabias {
    variable margin_sizes {unit_n mirror_p cascode_n cascode_p feed_p feed_n}
    variable quiet_sizes {pulldown trim_switch startup_inject}
}

proc isabias::res_corner {name} {
    switch -- $name {
        "" - typical - typ {return typical}
        high - wcs {return high}
        low - bcs {return low}
        default {fail "unknown resistor corner '$name'"}
    }
}

proc isabias::trim_nets {code vdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        fail "trim code must be a whole number from 0 to 7, not '$code'"
    }
    set nets {}
    for {set line 1} {$line <= 7} {incr line} {
        dict set nets trim_t$line [expr {$line <= $code ? double($vdd) : 0.0}]
    }
    return $nets
}

# Resistance from rs to vsr at a code, the closed switches at the supply's gate drive.
proc isabias::core_resistance {design fit conditions code} {
    set sizes [dict get $design sizes devices]
    set conditions [condition_defaults $conditions]
    set celsius [dict get $conditions celsius]
    set corner [dict get $conditions res]
    set coefficients [dict get $conditions coefficients]
    set fixed [dict get $sizes res_fixed]
    set segment [dict get $sizes res_segment]
    set total [res_at $fit rhigh [dict get $fixed w] [dict get $fixed l] $celsius $corner $coefficients]
    set open [res_at $fit rhigh [dict get $segment w] [dict get $segment l] $celsius $corner $coefficients]
    set switch [dict get $sizes trim_switch]
    set figures [fit_at $fit nmos [dict get $switch w] [dict get $switch l] $celsius [dict get $conditions process]]
    set vdd [dict get $conditions vdd]
    set closed [expr {0.01 / [ekv_current $figures [dict get $switch w] [dict get $switch l] $vdd 0.0 0.01]}]
    set shorted [expr {1.0 / (1.0 / $open + 1.0 / $closed)}]
    expr {$total + $code * $shorted + (7 - $code) * $open}
}

# A first guess of the core's nets from the loop on its own, so that Newton's method starts on
# the running state rather than on the state with no current.
proc isabias::core_guess {design fit conditions code} {
    set sizes [dict get $design sizes devices]
    set values [dict get $design sizes values]
    set conditions [condition_defaults $conditions]
    set celsius [dict get $conditions celsius]
    set process [dict get $conditions process]
    set vdd [dict get $conditions vdd]
    set unit [dict get $sizes unit_n]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set nmos [fit_at $fit nmos $w $l $celsius $process]
    set r [core_resistance $design $fit $conditions $code]
    set current [beta_fit_current $nmos $w $l [dict get $values K] $r {gate 0.2}]
    set mirror [dict get $sizes mirror_p]
    set pmos [fit_at $fit pmos [dict get $mirror w] [dict get $mirror l] $celsius $process]
    set source_gate [gate_for $pmos [dict get $mirror w] [dict get $mirror l] $current 0.0 gate]
    # sm, between the two pull-up devices, sits near vsw while the stack passes little current.
    set guess [dict create vsw [expr {$vdd - 0.005}] rs [expr {$current * $r}] su 0.005 sm [expr {$vdd - 0.3}]]
    dict set guess ng [gate_for $nmos $w $l $current 0.0 gate]
    dict set guess pg [expr {$vdd - $source_gate}]
    set diode [dict get $sizes diode_n]
    set feed [dict get $sizes feed_p]
    set share [expr {(double([dict get $feed w]) / [dict get $feed l]) / (double([dict get $mirror w]) / [dict get $mirror l])}]
    set figures [fit_at $fit nmos [dict get $diode w] [dict get $diode l] $celsius $process]
    dict set guess vcn [gate_for $figures [dict get $diode w] [dict get $diode l] [expr {$share * $current}] 0.0 gate]
    set diode [dict get $sizes diode_p]
    set feed [dict get $sizes feed_n]
    set share [expr {(double([dict get $feed w]) / [dict get $feed l]) / (double($w) / $l)}]
    set figures [fit_at $fit pmos [dict get $diode w] [dict get $diode l] $celsius $process]
    dict set guess vcp [expr {$vdd - [gate_for $figures [dict get $diode w] [dict get $diode l] [expr {$share * $current}] 0.0 gate]}]
    set drain [expr {max([dict get $guess rs] + 0.1, [dict get $guess vcn] - [dict get $guess ng])}]
    dict set guess x1 $drain
    dict set guess x2 $drain
    dict set guess y1 [expr {0.5 * ($vdd + [dict get $guess pg])}]
    dict set guess y2 [dict get $guess y1]
    set fixed_ohm [res_at $fit rhigh [dict get $sizes res_fixed w] [dict get $sizes res_fixed l] $celsius \
        [dict get $conditions res] [dict get $conditions coefficients]]
    set below [expr {$r - $fixed_ohm}]
    for {set line 1} {$line <= 7} {incr line} {
        dict set guess r$line [expr {$current * $below * (8 - $line) / 7.0}]
    }
    dict set guess expected $current
    return $guess
}

proc isabias::solve_core {design kit fit conditions code} {
    set conditions [condition_defaults $conditions]
    set vdd [dict get $conditions vdd]
    dict set conditions fixed [dict merge [dict create vdd $vdd vss 0.0 pd 0.0 vsr 0.0] [trim_nets $code $vdd]]
    set guess [core_guess $design $fit $conditions $code]
    set result [solve_cell $design $kit $fit bias_core $conditions $guess]
    set core [expr {[dict get $result voltages rs] / [core_resistance $design $fit $conditions $code]}]
    if {$core < 0.2 * [dict get $guess expected]} {
        fail "the core solved to [format %.3g $core] A, far below the loop's own [format %.3g [dict get $guess expected]] A"
    }
    dict set result core $core
    return $result
}

# The code whose core current at the trim temperature and nominal supply is nearest the
# target, at the corner's process and resistor corner.
proc isabias::trim_code {design kit fit conditions} {
    set conditions [condition_defaults $conditions]
    set supply [dict get $kit supply]
    dict set conditions vdd [lindex $supply 1]
    dict set conditions celsius 27.0
    set target [expr {[dict get $design sizes values core_target_ua] * 1e-6}]
    set best ""
    set currents {}
    for {set code 0} {$code <= 7} {incr code} {
        set current [dict get [solve_core $design $kit $fit $conditions $code] core]
        lappend currents $current
        set error [expr {abs($current - $target)}]
        if {$best eq "" || $error < $best} {
            set best $error
            set chosen $code
        }
    }
    dict create code $chosen currents $currents
}

proc isabias::margin_devices {design cell} {
    variable margin_sizes
    set names {}
    dict for {name device} [dict get $design cells $cell devices] {
        if {[dict get $device size] in $margin_sizes} {
            lappend names $name
        }
    }
    return $names
}

# The figures that the operating-point check compares: nets, device currents, the supply and
# core branch, and VDS and VDSAT of each mirror, cascode and feed device.
proc isabias::predict_op {design kit corner} {
    set fit [load_fit [dict get $kit name]]
    set conditions [dict create process [dict get $corner process] celsius [dict get $corner celsius] \
        res [res_corner [dict get $corner res]] vdd [dict get $corner vdd]]
    set code [dict get [trim_code $design $kit $fit $conditions] code]
    set result [solve_core $design $kit $fit $conditions $code]
    set voltages [dict get $result voltages]
    set nodes {}
    dict for {net volts} $voltages {
        if {[string match trim_t* $net] || $net in {vdd vss pd vsr}} continue
        dict set nodes $net $volts
    }
    variable quiet_sizes
    set currents {}
    dict for {name device} [dict get $design cells bias_core devices] {
        if {[dict get $device kind] eq "rhigh" || [dict get $device size] in $quiet_sizes} continue
        dict set currents $name [dict get $result currents $name]
    }
    set flows [net_currents [dict get $result parts] $voltages]
    variable solve_gmin
    dict set currents vdd [expr {abs([dict get $flows vdd] - $solve_gmin * [dict get $voltages vdd])}]
    dict set currents vsr [dict get $result core]
    set margins {}
    foreach name [margin_devices $design bias_core] {
        set part [dict get $result parts $name]
        dict set margins $name [dict create vds [drain_source_voltage $part $voltages] vdsat [saturation_voltage $part $voltages]]
    }
    dict create code $code nodes $nodes currents $currents margins $margins
}

# QUICK RELATIONS
# The search screens its points on closed forms of the fitted model in saturation, with no
# reverse current, and confirms the points that it keeps on the full solve of the core.

proc isabias::figures_ut {figures} {
    thermal_voltage [dict get $figures kelvin]
}

proc isabias::quick_level {figures w l current vs vd} {
    dict with figures {}
    set ut [thermal_voltage $kelvin]
    set density [expr {$current / (2.0 * $n * $kp * $ut * $ut * double($w) / $l)}]
    set gain [expr {1.0 + $lambda * max(0.0, $vd - $vs)}]
    set mobility [expr {$theta * 2.0 * $ut * $density}]
    set root [expr {($mobility + sqrt($mobility * $mobility + 4.0 * $gain * $density)) / (2.0 * $gain)}]
    expr {$root * $root}
}

proc isabias::quick_gate {figures w l current vs vd} {
    set level [quick_level $figures $w $l $current $vs $vd]
    expr {$vs + [threshold $figures $vs $vd] + [dict get $figures n] * [figures_ut $figures] * [ekv_f_inverse $level]}
}

proc isabias::quick_saturation {figures w l current vs vd} {
    set level [quick_level $figures $w $l $current $vs $vd]
    expr {2.0 * [figures_ut $figures] * (sqrt($level + 0.25) + 0.5)}
}

# The source of k units at current i below a gate, by fixed-point steps on the body effect.
proc isabias::quick_source {figures w l current vg vd {units 1}} {
    set vs 0.0
    for {set step 0} {$step < 12} {incr step} {
        set vs [expr {max(0.0, $vg - ([quick_gate $figures [expr {$units * $w}] $l $current $vs $vd] - $vs))}]
    }
    return $vs
}

# Loop of the core: MN1 at ratio times the current of MN2, which is K units on R. The rise of
# MN2's source at a current, and the current at a resistance.
proc isabias::quick_rise {figures w l k current ratio drains} {
    lassign $drains x1 x2
    set vg [quick_gate $figures $w $l [expr {$ratio * $current}] 0.0 $x1]
    quick_source $figures $w $l $current $vg $x2 $k
}

proc isabias::quick_current {figures w l k r ratio drains} {
    set estimate [expr {[dict get $figures n] * [figures_ut $figures] * log($k) / $r}]
    set low [expr {log($estimate) - 3.0}]
    set high [expr {log($estimate) + 3.0}]
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set current [expr {exp($middle)}]
        if {[quick_rise $figures $w $l $k $current $ratio $drains] > $current * $r} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(0.5 * ($low + $high))}
}

proc isabias::quick_resistance {figures w l k current ratio drains} {
    expr {[quick_rise $figures $w $l $k $current $ratio $drains] / $current}
}

# LEAST-AREA SEARCH

namespace eval isabias {
    variable window_centre_ua [expr {sqrt(3.25 * 6.75)}]
    variable output_ua 5.0
    variable bank_ratios {1 2 4}
    variable mirror_ratios {2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
    variable search_limits {margin 0.05 change_pct 1.5 supply_ua 20.0 mismatch_pct 2.0 step_pct 10.0}
    variable fit_cache
    variable bank_window_cache
}

proc isabias::cached_fit {context device w l celsius process} {
    variable fit_cache
    set key [list [dict get $context kit name] $device $w $l $celsius $process]
    if {![info exists fit_cache($key)]} {
        set fit_cache($key) [fit_at [dict get $context fit] $device $w $l $celsius $process]
    }
    return $fit_cache($key)
}

# Corners and the compliance window as the specification file names them.
proc isabias::search_corners {kit limits} {
    set corners {}
    set windows {}
    foreach name {typical slow_cold fast_hot slow_0c fast_85c} {
        set read [check::read_corner $limits $name]
        set corner [check::corner $kit $read]
        dict set corners $name [dict create process [dict get $corner process] vdd [dict get $corner vdd] \
            celsius [expr {double([dict get $corner celsius])}] res [res_corner [dict get $corner res]]]
        if {![dict exists $read params sink_min] || ![dict exists $read params source_headroom]} {
            fail "$limits: corner $name gives no sink_min and source_headroom"
        }
        set windows [dict create sink_min [dict get $read params sink_min] source_headroom [dict get $read params source_headroom]]
    }
    list $corners $windows
}

proc isabias::search_context {kit_name {limits ""}} {
    set kit [load_kit $kit_name]
    set fit [load_fit $kit_name]
    foreach key {size_lengths size_widths diode_widths res_min_length footprint overhead fixed_sizes} {
        if {![dict exists $kit $key]} {
            fail "kit $kit_name: the kit table has no $key for the sizing search"
        }
    }
    if {$limits eq ""} {
        set limits [file join [file dirname $isabias::home] signoff bias_generator_$kit_name.limits.toml]
    }
    lassign [search_corners $kit $limits] corners windows
    set coefficients [expr {[dict size [dict get $fit res_card]] > 0 ? "card" : "simulated"}]
    dict create kit $kit fit $fit corners $corners windows $windows coefficients $coefficients
}

# RESISTOR

# The resistance of a piece relative to 27 C, with the coefficients that the search is told.
proc isabias::res_ratio {context width celsius coefficients} {
    set fit [dict get $context fit]
    expr {[res_at $fit rhigh $width 10.0 $celsius typical $coefficients] / [res_at $fit rhigh $width 10.0 27.0 typical $coefficients]}
}

proc isabias::res_length {context width ohm} {
    set figures [dict get $context fit res rhigh [format %g $width]]
    expr {($ohm - [dict get $figures end_ohm]) / [dict get $figures ohm_per_um]}
}

proc isabias::footprint {context kind w l {units 1}} {
    lassign [dict get $context kit footprint $kind] across along
    expr {$units * ($w + 2.0 * $across) * ($l + 2.0 * $along)}
}

# The least-area width of a piece of the resistor that keeps it at least the kit's shortest
# length, on the fitted widths.
proc isabias::res_piece {context ohm} {
    set best ""
    foreach width [lsort -real [dict keys [dict get $context fit res rhigh]]] {
        set length [res_length $context $width $ohm]
        if {$length < [dict get $context kit res_min_length]} continue
        set length [expr {round($length * 100.0) / 100.0}]
        set area [footprint $context rhigh $width $length]
        if {$best eq "" || $area < [dict get $best area]} {
            set best [dict create w $width l $length area $area]
        }
    }
    return $best
}

# MISMATCH

# Relative sigma of the current of one device of the given units, from Pelgrom's law with the
# kit's pair figures halved in variance, at its gm/I.
# Pelgrom's constants of the fitted size nearest in length (in ln L), the larger of two equally
# near, because the kits' mismatch grows at short channels faster than 1/sqrt(W L).
proc isabias::pelgrom_at {context device l} {
    set best ""
    foreach entry [dict get $context fit mismatch $device sizes] {
        set distance [expr {abs(log(double([dict get $entry l]) / $l))}]
        if {$best eq "" || $distance < [lindex $best 0] - 1e-9
                || (abs($distance - [lindex $best 0]) <= 1e-9 && [dict get $entry avt_mv_um] > [dict get [lindex $best 1] avt_mv_um])} {
            set best [list $distance $entry]
        }
    }
    if {$best eq ""} {
        fail "the fit has no mismatch sizes for $device"
    }
    lindex $best 1
}

proc isabias::copy_sigma {context device figures w l current units} {
    set mismatch [pelgrom_at $context $device $l]
    set area [expr {double($w) * $l * $units}]
    set sigma_vt [expr {[dict get $mismatch avt_mv_um] * 1e-3 / sqrt(2.0 * $area)}]
    set sigma_beta [expr {[dict get $mismatch abeta_pct_um] * 1e-2 / sqrt(2.0 * $area)}]
    set level [quick_level $figures $w $l [expr {double($current) / $units}] 0.0 0.6]
    set gm [expr {(1.0 - exp(-sqrt($level))) / (sqrt($level) * [dict get $figures n] * [figures_ut $figures])}]
    expr {sqrt(pow($gm * $sigma_vt, 2) + pow($sigma_beta, 2))}
}

# The sigma of each output's deviation from the mean of all of them, for outputs written as
# sums of independent terms (output -> {term weight ...}) with the sigma of each term.
proc isabias::deviation_sigmas {outputs sigmas} {
    set count [dict size $outputs]
    set result {}
    dict for {name terms} $outputs {
        set weights {}
        dict for {other other_terms} $outputs {
            dict for {term weight} $other_terms {
                set sum [expr {[dict exists $weights $term] ? [dict get $weights $term] : 0.0}]
                dict set weights $term [expr {$sum - double($weight) / $count}]
            }
        }
        dict for {term weight} $terms {
            dict set weights $term [expr {[dict get $weights $term] + $weight}]
        }
        set variance 0.0
        dict for {term weight} $weights {
            if {![dict exists $sigmas $term]} {
                fail "no sigma for the mismatch term '$term'"
            }
            set variance [expr {$variance + pow($weight * [dict get $sigmas $term], 2)}]
        }
        dict set result $name [expr {sqrt($variance)}]
    }
    return $result
}

proc isabias::worst_of {values} {
    set worst ""
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            fail "$name: '$value' is not a number"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

proc isabias::least_of {values} {
    set least ""
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            fail "$name: '$value' is not a number"
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    return $least
}

# POINT OF THE SEARCH

proc isabias::corner_fit {context device w l corner} {
    cached_fit $context $device $w $l [dict get $corner celsius] [dict get $corner process]
}

proc isabias::at_corner {corner args} {
    dict merge $corner [dict create {*}$args]
}

# The loop current at a temperature for a resistor drawn to give the target at 27 C.
proc isabias::loop_current {context point corner drawn coefficients} {
    lassign [dict get $point unit] w l
    set figures [corner_fit $context nmos $w $l $corner]
    set ratio [res_ratio $context [dict get $point rf_width] [dict get $corner celsius] $coefficients]
    set ratio [expr {$ratio * [sheet_factor $context $point $corner]}]
    quick_current $figures $w $l [dict get $point k] [expr {$drawn * $ratio}] 1.0 {0.2 0.2}
}

# The resistance drawn so that a corner's process and sheet give the current at 27 C.
proc isabias::drawn_resistance {context point corner current} {
    lassign [dict get $point unit] w l
    set figures [corner_fit $context nmos $w $l [at_corner $corner celsius 27.0]]
    expr {[quick_resistance $figures $w $l [dict get $point k] $current 1.0 {0.2 0.2}] / [sheet_factor $context $point $corner]}
}

proc isabias::sheet_factor {context point corner} {
    set sheet [dict get $context fit res rhigh [format %g [dict get $point rf_width]]]
    expr {[dict get $corner res] eq "typical" ? 1.0 : [dict get $sheet [dict get $corner res]]}
}

# Target at 27 C that centres the 0 to 85 C span on the window's geometric centre.
proc isabias::trim_target {context point} {
    variable window_centre_ua
    set typical [dict get $context corners typical]
    set coefficients [dict get $context coefficients]
    set output [expr {$window_centre_ua * 1e-6}]
    for {set pass 0} {$pass < 2} {incr pass} {
        set current [expr {$output / [dict get $point ratio]}]
        set drawn [drawn_resistance $context $point $typical $current]
        set cold [loop_current $context $point [at_corner $typical celsius 0.0] $drawn $coefficients]
        set hot [loop_current $context $point [at_corner $typical celsius 85.0] $drawn $coefficients]
        set output [expr {$window_centre_ua * 1e-6 / sqrt(($cold / $current) * ($hot / $current))}]
    }
    dict create output $output core [expr {$output / [dict get $point ratio]}] cold [expr {$cold / $current}] hot [expr {$hot / $current}]
}

# WINDOWS FOR A CASCODE GATE
# A mirror device below a cascode keeps its margin when the cascode's source x lies between
# its own VDSAT and the cascode's drain less the cascode's VDSAT. The gate window follows from
# x through the cascode's VGS. Voltages are in the device's own sense from its rail.

proc isabias::gate_window {context device mirror mirror_current cascode current source drain corner} {
    set margin [dict get $isabias::search_limits margin]
    lassign $mirror wm lm
    lassign $cascode wc lc
    set below [corner_fit $context $device $wm $lm $corner]
    set above [corner_fit $context $device $wc $lc $corner]
    set low [expr {$source + [quick_saturation $below $wm $lm $mirror_current $source [expr {$source + 0.2}]] + $margin}]
    set high [expr {$drain - [quick_saturation $above $wc $lc $current $low $drain] - $margin}]
    list [quick_gate $above $wc $lc $current $low $drain] [quick_gate $above $wc $lc $current $high $drain]
}

# A window whose top lies under its bottom is closed; it is kept as it is, so that a diode
# placed in it shows by how much the rule is missed.
proc isabias::window_and {windows} {
    set low -1e9
    set high 1e9
    foreach window $windows {
        if {[llength $window] != 2} {
            fail "a window is two voltages, not '$window'"
        }
        lassign $window bottom top
        set low [expr {max($low, $bottom)}]
        set high [expr {min($high, $top)}]
    }
    list $low $high
}

proc isabias::windows_open {windows} {
    dict for {corner window} $windows {
        lassign $window low high
        if {$high < $low} {
            return 0
        }
    }
    return 1
}

# The diode among the kit's sizes whose gate at the feed current sits deepest inside the
# window at every corner; its depth is the smallest distance to an edge.
proc isabias::diode_depth {context device diode windows currents} {
    lassign $diode w l
    set depth 1e9
    foreach corner [dict keys $windows] {
        lassign [dict get $windows $corner] low high
        set figures [corner_fit $context $device $w $l [dict get $context corners $corner]]
        set current [dict get $currents $corner]
        set gate [quick_gate $figures $w $l $current 0.0 0.5]
        set gate [quick_gate $figures $w $l $current 0.0 $gate]
        set depth [expr {min($depth, $gate - $low, $high - $gate)}]
    }
    return $depth
}

proc isabias::place_diode {context device windows currents} {
    set best ""
    foreach l [dict get $context kit size_lengths] {
        foreach w [dict get $context kit diode_widths] {
            set depth [diode_depth $context $device [list $w $l] $windows $currents]
            if {$best eq "" || $depth > [dict get $best depth]} {
                set best [dict create w $w l $l depth $depth]
            }
        }
    }
    return $best
}

# BANK
# Sinks are B NMOS units behind cascodes, copies of the sink reference (one unit); sources are B
# PMOS units, copies of the source reference (one unit) fed by an NMOS unit on the sink
# reference gate. Errors common to all eight outputs drop out of the deviation from their mean.

proc isabias::bank_terms {ratio} {
    set outputs {}
    for {set index 1} {$index <= 4} {incr index} {
        dict set outputs sink$index [dict create sink_unit$index 1 sink_cascode$index 1 sink_reference -1]
        dict set outputs source$index [dict create source_unit$index 1 source_cascode$index 1 source_reference -1 source_feed 1 sink_reference -1]
    }
    return $outputs
}

proc isabias::cascode_offset {context device unit cascode current units} {
    lassign $unit w l
    lassign $cascode wc lc
    set typical [dict get $context corners typical]
    set figures [corner_fit $context $device $w $l $typical]
    set gate [quick_gate $figures $w $l $current 0.0 0.3]
    set slope [expr {log([ekv_current $figures $w $l $gate 0.0 0.31] / [ekv_current $figures $w $l $gate 0.0 0.29]) / 0.02}]
    set mismatch [pelgrom_at $context $device $lc]
    expr {$slope * [dict get $mismatch avt_mv_um] * 1e-3 / sqrt(2.0 * $wc * $lc * $units)}
}

# The figures of one bank unit: its output's sigma, its cascode's offset and the sigma of a
# single unit (reference or feed).
proc isabias::bank_unit {context device ratio unit current {cascode ""}} {
    lassign $unit w l
    if {$cascode eq ""} {
        set cascode [list $w 0.5]
    }
    set figures [corner_fit $context $device $w $l [dict get $context corners typical]]
    dict create \
        output [copy_sigma $context $device $figures $w $l [expr {$ratio * $current}] $ratio] \
        cascode [cascode_offset $context $device $unit $cascode $current $ratio] \
        single [copy_sigma $context $device $figures $w $l $current 1]
}

# Pelgrom prediction of each output's 3 sigma deviation from the mean of all eight, in percent,
# for a sizes dict: the bank's units and cascodes as sized, each output bank_ratio units, every
# unit at the output target over bank_ratio.
proc isabias::bank_prediction {context sizes} {
    set values [dict get $sizes values]
    foreach key {bank_ratio output_target_ua} {
        if {![dict exists $values $key]} {
            fail "the sizes give no value $key"
        }
    }
    set ratio [dict get $values bank_ratio]
    set current [expr {[dict get $values output_target_ua] * 1e-6 / $ratio}]
    set devices [dict get $sizes devices]
    set figures {}
    foreach side {sink source} device {nmos pmos} unit {bank_n bank_p} cascode {bank_cascode_n bank_cascode_p} {
        foreach name [list $unit $cascode] {
            if {![dict exists $devices $name]} {
                fail "the sizes give no size $name"
            }
        }
        dict set figures $side [bank_unit $context $device $ratio \
            [list [dict get $devices $unit w] [dict get $devices $unit l]] $current \
            [list [dict get $devices $cascode w] [dict get $devices $cascode l]]]
    }
    set sigmas {}
    for {set index 1} {$index <= 4} {incr index} {
        foreach side {sink source} {
            dict set sigmas ${side}_unit$index [dict get $figures $side output]
            dict set sigmas ${side}_cascode$index [dict get $figures $side cascode]
        }
    }
    dict set sigmas sink_reference [dict get $figures sink single]
    dict set sigmas source_reference [dict get $figures source single]
    dict set sigmas source_feed [dict get $figures sink single]
    set result {}
    dict for {name sigma} [deviation_sigmas [bank_terms $ratio] $sigmas] {
        dict set result $name [expr {300.0 * $sigma}]
    }
    return $result
}

proc isabias::bank_mismatch {ratio sink source} {
    set sigmas {}
    for {set index 1} {$index <= 4} {incr index} {
        foreach side {sink source} figures [list $sink $source] {
            dict set sigmas ${side}_unit$index [dict get $figures output]
            dict set sigmas ${side}_cascode$index [dict get $figures cascode]
        }
    }
    dict set sigmas sink_reference [dict get $sink single]
    dict set sigmas source_reference [dict get $source single]
    dict set sigmas source_feed [dict get $sink single]
    lassign [worst_of [deviation_sigmas [bank_terms $ratio] $sigmas]] name sigma
    list $name [expr {300.0 * $sigma}]
}

proc isabias::bank_area {context ratio sink source mirror {sink_cascode ""} {source_cascode ""}} {
    lassign $sink wn ln
    lassign $source wp lp
    if {$sink_cascode eq ""} {
        set sink_cascode [list $wn 0.5]
        set source_cascode [list $wp 0.5]
    }
    set units [expr {4 * $ratio}]
    set nmos [expr {[footprint $context nmos $wn $ln [expr {$units + 2}]] + [footprint $context nmos {*}$sink_cascode [expr {$units + 2}]]}]
    set pmos [expr {[footprint $context pmos $wp $lp [expr {$units + 1}]] + [footprint $context pmos {*}$source_cascode [expr {$units + 1}]]
        + [footprint $context pmos {*}$mirror] + [footprint $context pmos [lindex $mirror 0] 0.5]}]
    dict create nmos $nmos pmos $pmos
}

# The budget holds the prediction to 2.0% against the 3% row, because sign-off estimates each
# row's 3 sigma from 30 samples: at a true 2.5% that estimate reads over 3% on one draw in eight.
proc isabias::mismatch_screen {pct} {
    expr {$pct <= [dict get $isabias::search_limits mismatch_pct]}
}

# Bank units that meet the copy mismatch budget, least area first.
proc isabias::bank_options {context ratio current} {
    set units {}
    foreach l [dict get $context kit size_lengths] {
        foreach w [dict get $context kit size_widths] {
            if {$w >= 1} {
                lappend units [list $w $l]
            }
        }
    }
    set figures {}
    foreach unit $units {
        dict set figures nmos $unit [bank_unit $context nmos $ratio $unit $current]
        dict set figures pmos $unit [bank_unit $context pmos $ratio $unit $current]
    }
    set options {}
    set evaluated 0
    foreach sink $units {
        foreach source $units {
            incr evaluated
            lassign [bank_mismatch $ratio [dict get $figures nmos $sink] [dict get $figures pmos $source]] worst pct
            if {![mismatch_screen $pct]} continue
            # Wider cascodes run less dense, which opens the gate window of a dense unit.
            foreach factor {1 2 4} {
                set sink_cascode [list [expr {$factor * [lindex $sink 0]}] 0.5]
                set source_cascode [list [expr {$factor * [lindex $source 0]}] 0.5]
                if {[lindex $sink_cascode 0] > 40 || [lindex $source_cascode 0] > 40} continue
                set parts [bank_area $context $ratio $sink $source {1 1} $sink_cascode $source_cascode]
                set area [expr {[dict get $parts nmos] + [dict get $parts pmos]}]
                lappend options [list $area [dict create sink $sink source $source sink_cascode $sink_cascode \
                    source_cascode $source_cascode mismatch_pct $pct worst $worst]]
            }
        }
    }
    list [lmap option [lsort -real -index 0 $options] {lindex $option 1}] $evaluated
}

# CORE OF A POINT

proc isabias::grid_options {context device {least_width 0.42}} {
    set options {}
    foreach l [dict get $context kit size_lengths] {
        foreach w [dict get $context kit size_widths] {
            if {$w >= $least_width} {
                lappend options [list [footprint $context $device $w $l] [list $w $l]]
            }
        }
    }
    lmap option [lsort -real -index 0 $options] {lindex $option 1}
}

# Currents, gates and sources of the loop at a corner, for the resistor drawn at that corner's
# process and sheet, with the simulated temperature coefficients that the benches see.
proc isabias::loop_state {context point corner_name} {
    set corner [dict get $context corners $corner_name]
    set trim [at_corner $corner celsius 27.0]
    set drawn [drawn_resistance $context $point $trim [dict get $point core]]
    set current [loop_current $context $point $corner $drawn simulated]
    lassign [dict get $point unit] w l
    set figures [corner_fit $context nmos $w $l $corner]
    set gate [quick_gate $figures $w $l $current 0.0 0.2]
    set source [quick_source $figures $w $l $current $gate 0.2 [dict get $point k]]
    dict create current $current gate $gate source $source vdd [dict get $corner vdd] drawn $drawn
}

# Change of the loop current over the supply range from the mirror's drain voltages: MP1's
# drain stays at ng while the supply moves, or moves by the cascode's share, and MNC2's drain
# pg moves with the supply and pushes MN2's drain by the cascode's share.
proc isabias::supply_change_pct {context point state corner_name mirror cascode_p} {
    lassign [dict get $context kit supply] low - high
    set corner [dict get $context corners $corner_name]
    set current [dict get $state current]
    lassign $mirror wp lp
    set pmos [corner_fit $context pmos $wp $lp $corner]
    set gate [quick_gate $pmos $wp $lp $current 0.0 0.8]
    set nominal [expr {[dict get $state vdd] - [dict get $state gate]}]
    set share 1.0
    if {[llength $cascode_p] > 0} {
        lassign $cascode_p wc lc
        set figures [corner_fit $context pmos $wc $lc $corner]
        set share [drain_share $figures $wc $lc $current 0.3]
    }
    set ratios {}
    foreach vdd [list $low $high] {
        set drain [expr {$nominal + $share * ($vdd - [dict get $state vdd])}]
        lappend ratios [expr {log([ekv_current $pmos $wp $lp $gate 0.0 $drain] / [ekv_current $pmos $wp $lp $gate 0.0 $gate])}]
    }
    lassign [dict get $point unit] w l
    set k [dict get $point k]
    set nmos [corner_fit $context nmos $w $l $corner]
    set cascode [dict get $point cascode_n]
    set figures [corner_fit $context nmos {*}$cascode $corner]
    set source [dict get $state source]
    set gate [dict get $state gate]
    set drain [expr {max(0.2, $source + 0.1)}]
    set pushed [expr {[drain_share $figures {*}$cascode $current $drain] * ($high - $low)}]
    set moved [expr {log([ekv_current $nmos [expr {$k * $w}] $l $gate $source [expr {$drain + $pushed}]]
        / [ekv_current $nmos [expr {$k * $w}] $l $gate $source $drain])}]
    set shift [expr {[lindex $ratios 1] - [lindex $ratios 0] - $moved}]
    expr {100.0 * [dict get $point ratio_slope] * $shift}
}

# How far a cascode's source follows its drain at a fixed current and gate.
proc isabias::drain_share {figures w l current source} {
    set gate [quick_gate $figures $w $l $current $source [expr {$source + 0.5}]]
    set base [ekv_current $figures $w $l $gate $source [expr {$source + 0.5}]]
    set by_drain [expr {[ekv_current $figures $w $l $gate $source [expr {$source + 0.51}]] - $base}]
    set by_source [expr {$base - [ekv_current $figures $w $l $gate [expr {$source + 0.01}] [expr {$source + 0.5}]]}]
    expr {$by_drain / $by_source}
}

proc isabias::reject {point reason} {
    dict set point status $reason
    return $point
}

# A rule that a point misses. The nearest-miss search notes it and goes on, so that a kit where
# no point meets every rule still gets the point that misses fewest.
proc isabias::miss {context point reason} {
    if {[dict exists $context lenient] && [dict get $context lenient]} {
        dict lappend point misses $reason
        return $point
    }
    reject $point $reason
}

proc isabias::lenient {context} {
    expr {[dict exists $context lenient] && [dict get $context lenient]}
}

# One point: bank ratio, K and the unit NMOS. The mirror, cascodes, diodes, resistor widths
# and bank units are then the least-area choices that meet every rule at this point.
# The bank copies the core by a whole ratio to the 5 uA output, so Ic is 5 uA over the ratio.
proc isabias::bank_rule {core ratio} {
    variable output_ua
    if {![string is integer -strict $ratio] || $ratio < 1} {
        return "bank ratio $ratio is not a whole number"
    }
    if {abs($core * 1e6 * $ratio - $output_ua) > 1e-6 * $output_ua} {
        return [format "Ic %.3g uA times bank ratio %d is not the %.0f uA output" [expr {$core * 1e6}] $ratio $output_ua]
    }
    return ok
}

proc isabias::search_point {context ratio k unit bank_choices cascode_p_allowed {nominal ""}} {
    variable search_limits
    variable output_ua
    set margin [dict get $search_limits margin]
    set point [dict create ratio $ratio k $k unit $unit rf_width [lindex [lsort -real [dict keys [dict get $context fit res rhigh]]] 0] status ok]
    lassign $unit w l
    if {$nominal eq ""} {
        set nominal [expr {$output_ua * 1e-6 / $ratio}]
    }
    set rule [bank_rule $nominal $ratio]
    if {$rule ne "ok"} {
        return [reject $point $rule]
    }
    # MN1 sits at the centre of the common-centroid row with half of MN2 on each side.
    if {$k % 2 != 0} {
        return [reject $point "K is odd, so the mirror units cannot sit evenly about the diode unit"]
    }

    # TARGET
    set target [trim_target $context $point]
    dict set point target $target
    dict set point core [dict get $target core]
    set current [dict get $target core]
    set typical [dict get $context corners typical]
    set figures [corner_fit $context nmos $w $l $typical]
    set rise [quick_rise $figures $w $l $k $current 1.0 {0.2 0.2}]
    set slope [expr {log([quick_current $figures $w $l $k [expr {$rise / $current}] 1.01 {0.2 0.2}] / $current) / log(1.01)}]
    dict set point ratio_slope $slope

    # STATES AT THE CORNERS
    foreach corner {typical slow_cold fast_hot fast_85c} {
        dict set states $corner [loop_state $context $point $corner]
    }
    set cold [dict get $states slow_cold]

    # OUTPUT WINDOW OVER 0 TO 85 C
    set coefficients [dict get $context coefficients]
    set low [expr {3.25e-6 * 1.05}]
    set high [expr {6.75e-6 * 0.95}]
    set outputs {}
    foreach corner {typical slow_cold fast_hot} {
        set trim [dict get $context corners $corner]
        set drawn [dict get $states $corner drawn]
        foreach celsius {0.0 85.0} {
            set output [expr {$ratio * [loop_current $context $point [at_corner $trim celsius $celsius] $drawn $coefficients]}]
            dict set outputs $corner/$celsius $output
        }
    }
    lassign [least_of $outputs] where least
    lassign [worst_of $outputs] where_high greatest
    dict set point output_range [list $least $greatest]
    if {$least < $low} {
        set point [miss $context $point [format "output %.2f uA at %s under the window" [expr {$least * 1e6}] $where]]
    }
    if {$greatest > $high} {
        set point [miss $context $point [format "output %.2f uA at %s over the window" [expr {$greatest * 1e6}] $where_high]]
    }
    if {[dict get $point status] ne "ok"} {
        return $point
    }

    # SUPPLY CURRENT AT FAST_HOT
    set fast [dict get $context corners fast_hot]
    set hot [loop_current $context $point $fast [dict get $states fast_hot drawn] $coefficients]
    lassign [dict get $context kit fixed_sizes startup_pull] - wu - lu
    set pull [ekv_current [corner_fit $context pmos $wu $lu $fast] $wu $lu [dict get $fast vdd] 0.0 [dict get $fast vdd]]
    set supply [expr {5.0 * $hot + $pull}]
    dict set point supply_ua [expr {$supply * 1e6}]
    if {$supply * 1e6 > [dict get $search_limits supply_ua]} {
        set point [miss $context $point [format "supply current %.1f uA at fast_hot" [expr {$supply * 1e6}]]]
        if {[dict get $point status] ne "ok"} {
            return $point
        }
    }

    # PMOS MIRROR
    # Mirrors that meet headroom, supply change and trim step, least area first; each is taken
    # on through the resistor and the cascode gates until one meets every rule.
    # The nearest-miss search keeps every mirror with the rules it misses, fewest first.
    set mirrors {}
    set lenient [lenient $context]
    foreach cascoded [expr {$cascode_p_allowed ? {0 1} : {0}}] {
        set found 0
        foreach mirror [grid_options $context pmos 1] {
            if {$found >= 4} break
            lassign $mirror wp lp
            set faults {}
            set cascode_p [expr {$cascoded ? [list $wp 0.5] : {}}]
            set pmos [corner_fit $context pmos $wp $lp [dict get $context corners slow_cold]]
            set source_gate [quick_gate $pmos $wp $lp [dict get $cold current] 0.0 0.8]
            set saturation [quick_saturation $pmos $wp $lp [dict get $cold current] 0.0 0.5]
            set pg [expr {[dict get $cold vdd] - $source_gate}]
            if {$cascoded} {
                set room [expr {$source_gate - 2.0 * $saturation - 2.0 * $margin}]
            } else {
                set room [expr {[dict get $cold vdd] - [dict get $cold gate] - $saturation - $margin}]
            }
            if {$room < 0} {
                if {!$lenient} continue
                lappend faults [format "PMOS mirror %s %.0f mV short of headroom at slow_cold" [join $mirror /] [expr {-1e3 * $room}]]
            }
            # The cascode is not chosen yet, so MNC2 is taken at 2 UT above its weak-inversion VDSAT.
            set nmos [corner_fit $context nmos $w $l [dict get $context corners slow_cold]]
            set ut [figures_ut $nmos]
            set needed [expr {[dict get $cold source] + [quick_saturation $nmos [expr {$k * $w}] $l [dict get $cold current] [dict get $cold source] 0.2] + 4.0 * $ut + 2.0 * $margin}]
            if {$pg < $needed} {
                if {!$lenient} continue
                lappend faults [format "pg %.0f mV short of the NMOS stack at slow_cold" [expr {1e3 * ($needed - $pg)}]]
            }
            set worst 0.0
            dict set point cascode_n [list $w 0.5]
            foreach corner {typical slow_cold fast_hot} {
                set change [supply_change_pct $context $point [dict get $states $corner] $corner $mirror $cascode_p]
                set worst [expr {max($worst, abs($change))}]
            }
            if {$worst > [dict get $search_limits change_pct]} {
                if {!$lenient} continue
                lappend faults [format "predicted supply change %.2f%%" $worst]
            }
            set trim [trim_range $context $point $states $mirror $rise]
            if {[dict get $trim step_pct] > [dict get $search_limits step_pct]} {
                if {!$lenient} continue
                lappend faults [format "trim step %.1f%%" [dict get $trim step_pct]]
            }
            set area [expr {[footprint $context pmos $wp $lp 2] + ($cascoded ? [footprint $context pmos $wp 0.5 2] : 0.0)}]
            lappend mirrors [list [llength $faults] $area [dict create mirror $mirror cascode_p $cascode_p change_pct $worst trim $trim faults $faults]]
            if {[llength $faults] == 0} {
                incr found
            }
        }
    }
    if {[llength $mirrors] == 0} {
        return [reject $point "no PMOS mirror meets the headroom, the supply change and the trim step"]
    }
    set mirrors [lsort -integer -index 0 [lsort -real -index 1 $mirrors]]
    if {$lenient} {
        set mirrors [lrange $mirrors 0 3]
    }
    set status ""
    foreach entry [lmap mirror $mirrors {lrange $mirror 1 2}] {
        set result [finish_point $context $point $states [lindex $entry 1] $bank_choices [list $least $greatest $where $where_high]]
        if {[dict get $result status] eq "ok"} {
            return $result
        }
        if {$status eq ""} {
            set status [dict get $result status]
        }
        if {[dict exists $result near] && (![dict exists $point near]
                || [dict get $result near depth] > [dict get $point near depth])} {
            dict set point near [dict get $result near]
        }
    }
    return [reject $point $status]
}

# The rest of a point for one mirror: trim network, resistor widths, the output window with
# half a step, and the cascode gates with the bank.
proc isabias::finish_point {context point states chosen bank_choices outputs} {
    lassign $outputs least greatest where where_high
    dict set point mirror_p [dict get $chosen mirror]
    dict set point cascode_p [dict get $chosen cascode_p]
    dict set point change_pct [dict get $chosen change_pct]
    foreach fault [dict get $chosen faults] {
        dict lappend point misses $fault
    }

    # TRIM
    set trim [dict get $chosen trim]
    dict set point offset_pct [dict get $trim offset_pct]
    dict set point step_pct [dict get $trim step_pct]
    set segment [dict get $trim segment]
    set fixed [dict get $trim fixed]
    set step [dict get $trim step_pct]
    set piece [res_piece $context $segment]
    if {$piece eq ""} {
        return [reject $point "no width gives a trim segment of the shortest length"]
    }
    dict set point res_segment $piece
    set best [res_piece $context $fixed]
    if {$best eq ""} {
        return [reject $point "no width gives the fixed resistor the shortest length"]
    }
    dict set point res_fixed $best
    dict set point resistance [dict create fixed $fixed segment $segment]

    # OUTPUT WINDOW WITH HALF A TRIM STEP
    set low [expr {3.25e-6 * 1.05}]
    set high [expr {6.75e-6 * 0.95}]
    set half [expr {0.005 * $step}]
    if {$least * (1.0 - $half) < $low} {
        set point [miss $context $point [format "output %.2f uA at %s under the window with half a step" [expr {$least * 1e6}] $where]]
    }
    if {$greatest * (1.0 + $half) > $high} {
        set point [miss $context $point [format "output %.2f uA at %s over the window with half a step" [expr {$greatest * 1e6}] $where_high]]
    }
    if {[dict get $point status] ne "ok"} {
        return $point
    }

    # CASCODE GATES AND BANK
    set placed [place_cascodes $context $point $states $bank_choices]
    if {[dict exists $placed status] && [lenient $context] && [dict get $placed near] ne ""} {
        set near [dict get $placed near]
        set point [dict merge $point $near]
        dict lappend point misses [format "vcn diode %.0f mV and vcp diode %.0f mV inside their windows (below 0 is outside)" \
            [expr {1e3 * [dict get $near vcn_depth]}] [expr {1e3 * [dict get $near vcp_depth]}]]
        dict unset point depth
        dict set point area [point_area $context $point]
        return $point
    }
    if {[dict exists $placed status]} {
        if {[dict get $placed near] ne ""} {
            set near [dict merge $point [dict get $placed near]]
            dict set near area [point_area $context $near]
            dict set point near $near
        }
        return [reject $point [dict get $placed status]]
    }
    set point [dict merge $point $placed]
    dict set point area [point_area $context $point]
    return $point
}

# CASCODE GATES
# vcn serves the core cascodes, the sink reference, the sink outputs at sink_min and the source
# feed; vcp serves the source reference, the source outputs at source_headroom below vdd, the
# sink feed and the core's PMOS cascodes where there are any. Both are checked at slow_cold and
# fast_85c, and each diode is placed deepest inside its window.

proc isabias::half_size {size} {
    lassign $size w l
    list [expr {max(0.42, round($w * 50.0) / 100.0)}] $l
}

# Windows that the bank sets on vcn and vcp at a corner, kept for reuse at currents within 1%.
proc isabias::bank_windows {context bank corner_name current} {
    variable bank_window_cache
    set key [list [dict get $context kit name] [dict get $bank sink] [dict get $bank source] \
        [dict get $bank sink_cascode] [dict get $bank source_cascode] $corner_name [expr {round(log($current) / log(1.01))}]]
    if {[info exists bank_window_cache($key)]} {
        return $bank_window_cache($key)
    }
    set windows [dict get $context windows]
    set corner [dict get $context corners $corner_name]
    set vdd [dict get $corner vdd]
    set sink [dict get $bank sink]
    set source [dict get $bank source]
    set sink_cascode [dict get $bank sink_cascode]
    set source_cascode [dict get $bank source_cascode]
    set sink_gate [quick_gate [corner_fit $context nmos {*}$sink $corner] {*}$sink $current 0.0 0.6]
    set source_gate [quick_gate [corner_fit $context pmos {*}$source $corner] {*}$source $current 0.0 0.6]
    set result [dict create sink_gate $sink_gate source_gate $source_gate \
        vcn [list \
            [gate_window $context nmos $sink $current $sink_cascode $current 0.0 $sink_gate $corner] \
            [gate_window $context nmos $sink $current $sink_cascode $current 0.0 [dict get $windows sink_min] $corner] \
            [gate_window $context nmos $sink $current $sink_cascode $current 0.0 [expr {$vdd - $source_gate}] $corner]] \
        vcp [list \
            [gate_window $context pmos $source $current $source_cascode $current 0.0 $source_gate $corner] \
            [gate_window $context pmos $source $current $source_cascode $current 0.0 [dict get $windows source_headroom] $corner]]]
    set bank_window_cache($key) $result
    return $result
}

proc isabias::place_cascodes {context point states bank_choices} {
    variable search_limits
    set margin [dict get $search_limits margin]
    set unit [dict get $point unit]
    set k [dict get $point k]
    set mirror [dict get $point mirror_p]
    set feed_p [half_size $mirror]
    set feed_n [half_size $unit]
    set corners {slow_cold fast_85c}
    set near ""
    set tries 0
    foreach bank $bank_choices {
        set fixed_n {}
        set limits_p {}
        foreach corner_name $corners {
            set corner [dict get $context corners $corner_name]
            set state [dict get $states $corner_name]
            set current [dict get $state current]
            set vdd [dict get $corner vdd]
            set own [bank_windows $context $bank $corner_name $current]
            set pmos [corner_fit $context pmos {*}$mirror $corner]
            set mirror_gate [quick_gate $pmos {*}$mirror $current 0.0 0.8]
            set figures [corner_fit $context pmos {*}$feed_p $corner]
            set windows_n [concat [dict get $own vcn] [list [list -1e9 [expr {$vdd - [quick_saturation $figures {*}$feed_p [expr {0.5 * $current}] 0.0 0.5] - $margin}]]]]
            dict set fixed_n $corner_name $windows_n
            set windows_p [dict get $own vcp]
            lappend windows_p [gate_window $context pmos $mirror $current [list [lindex $mirror 0] 0.5] $current 0.0 [expr {$vdd - [dict get $own sink_gate]}] $corner]
            if {[llength [dict get $point cascode_p]] > 0} {
                set cascode_p [dict get $point cascode_p]
                lappend windows_p [gate_window $context pmos $mirror $current $cascode_p $current 0.0 [expr {$vdd - [dict get $state gate]}] $corner]
                lappend windows_p [gate_window $context pmos $mirror $current $cascode_p $current 0.0 $mirror_gate $corner]
            }
            set figures [corner_fit $context nmos {*}$feed_n $corner]
            lappend windows_p [list -1e9 [expr {$vdd - [quick_saturation $figures {*}$feed_n [expr {0.5 * $current}] 0.0 0.5] - $margin}]]
            dict set limits_p $corner_name [window_and $windows_p]
            dict set currents $corner_name [expr {0.5 * $current}]
            dict set mirror_gates $corner_name [expr {$vdd - $mirror_gate}]
        }
        # A missed vcp is followed only far enough to report how near the point comes.
        set tracking 0
        if {![windows_open $limits_p]} {
            if {[incr tries] > 20} continue
            set tracking 1
        }
        set diode_p [place_diode $context pmos $limits_p $currents]
        if {[dict get $diode_p depth] < 0 && !$tracking} {
            if {[incr tries] > 20} continue
            set tracking 1
        }

        # CORE CASCODE
        foreach cascode [grid_options $context nmos 1] {
            if {[lindex $cascode 1] > 1} continue
            set limits_n {}
            foreach corner_name $corners {
                set corner [dict get $context corners $corner_name]
                set state [dict get $states $corner_name]
                set current [dict get $state current]
                set core_windows [list \
                    [gate_window $context nmos $unit $current $cascode $current 0.0 [dict get $state gate] $corner] \
                    [gate_window $context nmos $unit [expr {$current / $k}] $cascode $current [dict get $state source] [dict get $mirror_gates $corner_name] $corner]]
                dict set limits_n $corner_name [window_and [concat $core_windows [dict get $fixed_n $corner_name]]]
            }
            if {![windows_open $limits_n] && !$tracking} continue
            set diode_n [place_diode $context nmos $limits_n $currents]
            set placed [dict create cascode_n $cascode diode_n $diode_n diode_p $diode_p feed_p $feed_p feed_n $feed_n \
                bank $bank vcn_depth [dict get $diode_n depth] vcp_depth [dict get $diode_p depth]]
            set depth [expr {min([dict get $diode_n depth], [dict get $diode_p depth])}]
            if {$depth >= 0} {
                return $placed
            }
            if {$near eq "" || $depth > [dict get $near depth]} {
                set near [dict merge $placed [dict create depth $depth]]
            }
            if {$tracking && ![lenient $context]} break
        }
    }
    # The placement that comes nearest is kept for a report of how far the point misses.
    dict create status "no cascode and bias diode keep every device on vcn and vcp 50 mV from VDSAT" near $near
}

# AREA

proc isabias::point_area {context point} {
    set kit [dict get $context kit]
    set parts {}
    lassign [dict get $point unit] w l
    set k [dict get $point k]
    set core [list nmos [list $w $l [expr {$k + 1}]] pmos [concat [dict get $point mirror_p] 2] \
        nmos [concat [dict get $point cascode_n] 2] pmos [concat [dict get $point feed_p] 1] \
        nmos [concat [dict get $point feed_n] 1] nmos [list [dict get $point diode_n w] [dict get $point diode_n l] 1] \
        pmos [list [dict get $point diode_p w] [dict get $point diode_p l] 1]]
    if {[llength [dict get $point cascode_p]] > 0} {
        lappend core pmos [concat [dict get $point cascode_p] 2]
    }
    set injectors [expr {[llength [dict get $point cascode_p]] > 0 ? 2 : 1}]
    foreach {name kind units} [list header pmos 1 pulldown nmos 2 trim_switch nmos 7 startup_pull pmos 1 startup_inject nmos $injectors startup_sense nmos 1] {
        set size [dict get $kit fixed_sizes $name]
        lappend core $kind [list [dict get $size w] [dict get $size l] $units]
    }
    set split [dict create core 0.0 resistor 0.0 bank 0.0 overhead 0.0]
    foreach {kind size} $core {
        set area [footprint $context $kind {*}$size]
        dict set split core [expr {[dict get $split core] + $area}]
        dict set split overhead [expr {[dict get $split overhead] + ([dict get $kit overhead $kind] - 1.0) * $area}]
    }
    foreach piece {res_fixed res_segment} units {1 7} {
        set area [footprint $context rhigh [dict get $point $piece w] [dict get $point $piece l] $units]
        dict set split resistor [expr {[dict get $split resistor] + $area}]
        dict set split overhead [expr {[dict get $split overhead] + ([dict get $kit overhead rhigh] - 1.0) * $area}]
    }
    dict set split without_bank [expr {[dict get $split core] + [dict get $split resistor] + [dict get $split overhead]}]
    if {![dict exists $point bank]} {
        dict set split total [dict get $split without_bank]
        return $split
    }
    set bank [bank_area $context [dict get $point ratio] [dict get $point bank sink] [dict get $point bank source] \
        [dict get $point mirror_p] [dict get $point bank sink_cascode] [dict get $point bank source_cascode]]
    dict for {kind area} $bank {
        dict set split bank [expr {[dict get $split bank] + $area}]
        dict set split overhead [expr {[dict get $split overhead] + ([dict get $kit overhead $kind] - 1.0) * $area}]
    }
    dict set split total [expr {[dict get $split core] + [dict get $split resistor] + [dict get $split bank] + [dict get $split overhead]}]
    return $split
}

# TRIM RANGE
# The seven segments span the resistance drawn for the target at the typical, slow and fast
# process and sheet, widened by the core's own 3-sigma offset. The largest step is the change of
# current when the last segment is shorted, taken on the loop because a core in moderate
# inversion moves by more than the resistance. A spare code at each end would take SG13G2's
# rhigh, which spreads by 25% each way, past a 10% step.

proc isabias::trim_range {context point states mirror rise} {
    lassign [dict get $point unit] w l
    set k [dict get $point k]
    set current [dict get $point core]
    set typical [dict get $context corners typical]
    set mismatch [pelgrom_at $context nmos $l]
    set sigma_vt [expr {[dict get $mismatch avt_mv_um] * 1e-3 / sqrt(2.0 * $w * $l) * sqrt(1.0 + 1.0 / $k)}]
    lassign $mirror wp lp
    set pmos [corner_fit $context pmos $wp $lp $typical]
    set sigma_mirror [expr {sqrt(2.0) * [copy_sigma $context pmos $pmos $wp $lp $current 1]}]
    set offset [expr {3.0 * hypot($sigma_vt / $rise, $sigma_mirror * [dict get $point ratio_slope])}]
    set drawn {}
    foreach corner {typical slow_cold fast_hot} {
        lappend drawn [dict get $states $corner drawn]
    }
    set lowest [expr {[tcl::mathfunc::min {*}$drawn] * (1.0 - $offset)}]
    set highest [expr {[tcl::mathfunc::max {*}$drawn] * (1.0 + $offset)}]
    set segment [expr {($highest - $lowest) / 7.0}]
    set fixed $lowest
    if {$fixed <= 0} {
        return [dict create offset_pct [expr {100.0 * $offset}] segment $segment fixed $fixed step_pct 1e9]
    }
    set figures [corner_fit $context nmos $w $l $typical]
    set short [quick_current $figures $w $l $k $fixed 1.0 {0.2 0.2}]
    set long [quick_current $figures $w $l $k [expr {$fixed + $segment}] 1.0 {0.2 0.2}]
    dict create offset_pct [expr {100.0 * $offset}] segment $segment fixed $fixed step_pct [expr {100.0 * ($short / $long - 1.0)}]
}

# SEARCH

proc isabias::size_search {kit_name {limits ""} {ratios ""} {lenient 0}} {
    variable bank_ratios
    variable mirror_ratios
    set started [clock milliseconds]
    if {$ratios eq ""} {
        set ratios $bank_ratios
    }
    foreach ratio $ratios {
        if {$ratio ni $bank_ratios} {
            fail "bank ratio $ratio is not one of $bank_ratios"
        }
    }
    set context [search_context $kit_name $limits]
    dict set context lenient $lenient
    set kit [dict get $context kit]
    set cascode_p_allowed [expr {[dict exists $kit pmos_cascode] ? [dict get $kit pmos_cascode] : 1}]
    set points {}
    set near {}
    set counts [dict create points 0 bank 0 feasible 0]
    set reasons {}
    foreach ratio $ratios {
        set banks {}
        foreach k $mirror_ratios {
            foreach unit [grid_options $context nmos 1] {
                dict incr counts points
                set key [format %.2g [expr {$isabias::window_centre_ua / $ratio}]]
                if {![dict exists $banks $key]} {
                    lassign [bank_options $context $ratio [expr {$isabias::window_centre_ua * 1e-6 / $ratio}]] options evaluated
                    dict set banks $key $options
                    dict incr counts bank $evaluated
                }
                set point [search_point $context $ratio $k $unit [dict get $banks $key] $cascode_p_allowed]
                if {[dict get $point status] ne "ok"} {
                    regsub -all {[0-9.]+} [dict get $point status] N reason
                    dict incr reasons $reason
                    if {[dict exists $point near]} {
                        lappend near [dict get $point near]
                    }
                    continue
                }
                if {![dict exists $point misses]} {
                    dict incr counts feasible
                }
                lappend points $point
            }
        }
    }
    # Least area first; the nearest-miss search puts fewest misses ahead of area.
    set points [lsort -real -command {apply {{a b} {
        expr {[dict get $a area total] < [dict get $b area total] ? -1 : [dict get $a area total] > [dict get $b area total] ? 1 : 0}
    }}} $points]
    if {$lenient} {
        set points [fewest_misses $points]
    }
    # Points that miss only the cascode gates, nearest first and then least area.
    set near [lsort -command {apply {{a b} {
        set depth [expr {[dict get $b depth] - [dict get $a depth]}]
        if {$depth != 0} {
            return [expr {$depth > 0 ? 1 : -1}]
        }
        expr {[dict get $a area total] < [dict get $b area total] ? -1 : [dict get $a area total] > [dict get $b area total] ? 1 : 0}
    }}} $near]
    dict create context $context points $points near $near counts $counts reasons $reasons \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Fewest rules missed first, least area among equals.
proc isabias::fewest_misses {points} {
    lsort -command {apply {{a b} {
        set count_a [expr {[dict exists $a misses] ? [llength [dict get $a misses]] : 0}]
        set count_b [expr {[dict exists $b misses] ? [llength [dict get $b misses]] : 0}]
        if {$count_a != $count_b} {
            return [expr {$count_a < $count_b ? -1 : 1}]
        }
        set area_a [dict get $a area total]
        set area_b [dict get $b area total]
        expr {$area_a < $area_b ? -1 : $area_a > $area_b ? 1 : 0}
    }}} $points
}

# SIZES OF A POINT

proc isabias::point_sizes {context point} {
    set kit [dict get $context kit]
    set target [dict get $point target]
    set values [dict create K [dict get $point k] bank_ratio [dict get $point ratio] \
        pmos_cascode [expr {[llength [dict get $point cascode_p]] > 0}] \
        core_target_ua [format %.4g [expr {[dict get $target core] * 1e6}]] \
        output_target_ua [format %.4g [expr {[dict get $target output] * 1e6}]]]
    set devices [dict create]
    foreach {name size} [list unit_n [dict get $point unit] cascode_n [dict get $point cascode_n] \
        mirror_p [dict get $point mirror_p] feed_p [dict get $point feed_p] feed_n [dict get $point feed_n] \
        diode_n [list [dict get $point diode_n w] [dict get $point diode_n l]] \
        diode_p [list [dict get $point diode_p w] [dict get $point diode_p l]] \
        res_fixed [list [dict get $point res_fixed w] [dict get $point res_fixed l]] \
        res_segment [list [dict get $point res_segment w] [dict get $point res_segment l]] \
        bank_n [dict get $point bank sink] bank_cascode_n [dict get $point bank sink_cascode] \
        bank_p [dict get $point bank source] bank_cascode_p [dict get $point bank source_cascode] \
        feed_sink [dict get $point mirror_p] feed_sink_cascode [list [lindex [dict get $point mirror_p] 0] 0.5]] {
        lassign $size w l
        dict set devices $name [list w [format %g $w] l [format %g $l]]
    }
    if {[llength [dict get $point cascode_p]] > 0} {
        lassign [dict get $point cascode_p] w l
        dict set devices cascode_p [list w [format %g $w] l [format %g $l]]
    }
    dict for {name size} [dict get $kit fixed_sizes] {
        dict set devices $name $size
    }
    dict create values $values devices $devices
}

proc isabias::design_with_sizes {path sizes} {
    set design [dict create name "" cells {} sizes $sizes]
    evaluate $path [read_file $path] {design {isabias::describe_design design} cell {isabias::describe_cell design}}
    return $design
}

# CONFIRMATION ON THE FULL SOLVE
# The screen's closed forms leave out the reverse current, the header and the feeds' loading,
# so each point that is kept is solved whole at slow_cold (margins), at the supply ends of
# typical, slow_cold and fast_hot (supply change) and at fast_hot (supply current).

proc isabias::confirm_point {context design_path point} {
    if {[catch {confirm_solves $context $design_path $point} result]} {
        return [dict create status "the full solve failed: $result"]
    }
    return $result
}

proc isabias::confirm_solves {context design_path point} {
    variable search_limits
    set kit [dict get $context kit]
    set fit [dict get $context fit]
    set design [design_with_sizes $design_path [point_sizes $context $point]]
    lassign [dict get $kit supply] low - high
    set result [dict create margin_v 1e9 change_pct 0.0]
    foreach corner_name {typical slow_cold fast_hot fast_85c} {
        set corner [dict get $context corners $corner_name]
        set conditions [dict create process [dict get $corner process] celsius [dict get $corner celsius] \
            res [dict get $corner res] vdd [dict get $corner vdd]]
        set code [dict get [trim_code $design $kit $fit $conditions] code]
        set solved [solve_core $design $kit $fit $conditions $code]
        if {$corner_name in {slow_cold fast_85c}} {
            foreach name [margin_devices $design bias_core] {
                set part [dict get $solved parts $name]
                set margin [expr {[drain_source_voltage $part [dict get $solved voltages]] - [saturation_voltage $part [dict get $solved voltages]]}]
                if {$margin < [dict get $result margin_v]} {
                    dict set result margin_v $margin
                    dict set result margin_device "$name at $corner_name"
                }
            }
        }
        if {$corner_name eq "fast_hot"} {
            set flows [net_currents [dict get $solved parts] [dict get $solved voltages]]
            set supply [expr {abs([dict get $flows vdd]) + 2.0 * [dict get $solved core]}]
            dict set result supply_ua [expr {$supply * 1e6}]
        }
        set ends {}
        foreach vdd [list $low $high] {
            lappend ends [dict get [solve_core $design $kit $fit [dict replace $conditions vdd $vdd] $code] core]
        }
        set change [expr {100.0 * ([lindex $ends 1] - [lindex $ends 0]) / [dict get $solved core]}]
        if {abs($change) > abs([dict get $result change_pct])} {
            dict set result change_pct $change
            dict set result change_corner $corner_name
        }
    }
    set reasons {}
    if {[dict get $result margin_v] < [dict get $search_limits margin]} {
        lappend reasons [format "%s %.0f mV from VDSAT" [dict get $result margin_device] [expr {1e3 * [dict get $result margin_v]}]]
    }
    if {abs([dict get $result change_pct]) > [dict get $search_limits change_pct]} {
        lappend reasons [format "supply change %.2f%% at %s" [dict get $result change_pct] [dict get $result change_corner]]
    }
    if {[dict get $result supply_ua] > [dict get $search_limits supply_ua]} {
        lappend reasons [format "supply current %.1f uA at fast_hot" [dict get $result supply_ua]]
    }
    dict set result status [expr {[llength $reasons] == 0 ? "ok" : [join $reasons "; "]}]
    return $result
}

# The least-area points that the full solve confirms, up to count of them.
proc isabias::confirmed_points {search design_path count} {
    set kept {}
    set dropped {}
    foreach point [dict get $search points] {
        if {[llength $kept] >= $count} break
        set confirmation [confirm_point [dict get $search context] $design_path $point]
        dict set point confirmation $confirmation
        if {[dict get $confirmation status] eq "ok"} {
            lappend kept $point
        } else {
            lappend dropped $point
        }
    }
    list $kept $dropped
}

# REPORT

proc isabias::point_line {rank point} {
    set area [dict get $point area]
    format "%-6s %3d %3s %-9s %-8s %-9s %-9s %8.0f %8.0f %8.0f %8.0f %8.0f" $rank [dict get $point ratio] [dict get $point k] \
        [join [dict get $point unit] /] [join [dict get $point mirror_p] /] \
        [join [dict get $point bank sink] /] [join [dict get $point bank source] /] \
        [dict get $area resistor] [dict get $area core] [dict get $area bank] [dict get $area overhead] [dict get $area total]
}

proc isabias::size_report {search kept dropped} {
    set context [dict get $search context]
    set lines [list "least-area search for [dict get $context kit name]"]
    set counts [dict get $search counts]
    lappend lines [format "points evaluated %d, bank unit pairs %d, points meeting every screen %d, search %.1f s" \
        [dict get $counts points] [dict get $counts bank] [dict get $counts feasible] [dict get $search seconds]]
    lappend lines "points set aside by the screen:"
    dict for {reason count} [dict get $search reasons] {
        lappend lines [format "  %5d  %s" $count $reason]
    }
    foreach point $dropped {
        lappend lines "set aside by the full solve: [point_line - $point] ([dict get $point confirmation status])"
    }
    lappend lines ""
    lappend lines [format "%-6s %3s %3s %-9s %-8s %-9s %-9s %8s %8s %8s %8s %8s" rank ratio K unit_n mirror_p bank_n bank_p resistor core bank overhead total]
    set rank 0
    foreach point $kept {
        lappend lines [point_line [expr {$rank == 0 ? "least" : $rank}] $point]
        incr rank
    }
    if {[llength $kept] == 0} {
        lappend lines "no point meets every rule"
        set near [dict get $search near]
        if {[llength $near] == 0} {
            return [join $lines \n]\n
        }
        if {[dict exists [lindex $near 0] misses]} {
            lappend lines "" "nearest points, fewest rules missed and then least area:"
        } else {
            lappend lines "" "nearest points, which miss only the cascode gates (depth below 0 is the shortfall of the worse diode):"
        }
        set rank 0
        foreach point [lrange $near 0 10] {
            set line [point_line [expr {$rank == 0 ? "nearest" : $rank}] $point]
            if {[dict exists $point misses]} {
                lappend lines "$line misses [llength [dict get $point misses]]: [join [dict get $point misses] {; }]"
            } else {
                lappend lines "$line [format "depth %.0f mV" [expr {1e3 * [dict get $point depth]}]]"
            }
            incr rank
        }
        set best [lindex $near 0]
        if {![dict exists $best confirmation]} {
            return [join $lines \n]\n
        }
    } else {
        set best [lindex $kept 0]
    }
    set confirmation [dict get $best confirmation]
    lappend lines ""
    lappend lines "chosen point (areas in um2, estimates before layout):"
    lappend lines [format "  output target at 27 C %.3f uA, core target %.3f uA (0 C factor %.3f, 85 C factor %.3f, %s resistor coefficients)" \
        [expr {[dict get $best target output] * 1e6}] [expr {[dict get $best target core] * 1e6}] \
        [dict get $best target cold] [dict get $best target hot] [dict get $context coefficients]]
    lappend lines [format "  resistor %.0f + 7 x %.0f ohm, step %.1f%%, core offset 3 sigma %.1f%%" \
        [dict get $best resistance fixed] [dict get $best resistance segment] [dict get $best step_pct] [dict get $best offset_pct]]
    if {![dict exists $confirmation supply_ua]} {
        lappend lines "  [dict get $confirmation status]"
        lappend lines [format "  predicted supply change %.2f%% and supply current at fast_hot %.1f uA (screen)" \
            [dict get $best change_pct] [dict get $best supply_ua]]
        lappend lines [format "  vcn diode %.0f mV and vcp diode %.0f mV inside their windows" \
            [expr {1e3 * [dict get $best vcn_depth]}] [expr {1e3 * [dict get $best vcp_depth]}]]
    } else {
        lappend lines [format "  predicted supply change %.2f%% (screen), %.2f%% at %s (full solve)" [dict get $best change_pct] \
            [dict get $confirmation change_pct] [dict get $confirmation change_corner]]
        lappend lines [format "  supply current at fast_hot %.1f uA (screen), %.1f uA (full solve, core and two bank references)" \
            [dict get $best supply_ua] [dict get $confirmation supply_ua]]
        lappend lines [format "  least margin at slow_cold and fast_85c %.0f mV (%s, full solve); vcn diode %.0f mV and vcp diode %.0f mV inside their windows" \
            [expr {1e3 * [dict get $confirmation margin_v]}] [dict get $confirmation margin_device] \
            [expr {1e3 * [dict get $best vcn_depth]}] [expr {1e3 * [dict get $best vcp_depth]}]]
    }
    lappend lines [format "  copy mismatch 3 sigma %.2f%% (worst %s)" [dict get $best bank mismatch_pct] [dict get $best bank worst]]
    return [join $lines \n]\n
}

proc isabias::sizes_text {context point command {misses ""}} {
    set sizes [point_sizes $context $point]
    set lines [list "# Generated by `$command`; do not edit. Widths and lengths in um."]
    if {$misses ne ""} {
        lappend lines "# No point meets every rule of the search. This is the nearest, and it misses: $misses."
    }
    lappend lines ""
    dict for {name value} [dict get $sizes values] {
        lappend lines [format "value %-16s %s" $name $value]
    }
    lappend lines ""
    dict for {name size} [dict get $sizes devices] {
        lappend lines [format "size %-18s w %-6s l %s" $name [dict get $size w] [dict get $size l]]
    }
    return [join $lines \n]\n
}

proc isabias::cli::size {arguments} {
    lassign [options $arguments {--kit -o --report --unmet --ratio}] positional options
    if {[llength $positional] != 1} {
        isabias::fail "give one design file"
    }
    set design_path [lindex $positional 0]
    if {![dict exists $options --kit]} {
        isabias::fail "give the kit with --kit"
    }
    if {[dict exists $options --unmet] && [dict get $options --unmet] ne "nearest"} {
        isabias::fail "--unmet takes nearest, not [dict get $options --unmet]"
    }
    set kit [dict get $options --kit]
    set ratios [expr {[dict exists $options --ratio] ? [dict get $options --ratio] : ""}]
    set search [isabias::size_search $kit "" $ratios]
    lassign [isabias::confirmed_points $search $design_path 11] kept dropped
    set misses ""
    if {[llength $kept] == 0 && [dict exists $options --unmet]} {
        if {[llength [dict get $search near]] > 0} {
            set nearest [lindex [dict get $search near] 0]
            set misses [list [format "vcn diode %.0f mV and vcp diode %.0f mV inside their windows (below 0 is outside)" \
                [expr {1e3 * [dict get $nearest vcn_depth]}] [expr {1e3 * [dict get $nearest vcp_depth]}]]]
        } else {
            # Nothing passes the screen, so the search runs again noting each rule missed.
            set again [isabias::size_search $kit "" $ratios 1]
            if {[llength [dict get $again points]] == 0} {
                isabias::fail "no point on $kit can be built, even missing rules"
            }
            set nearest [lindex [dict get $again points] 0]
            set misses [dict get $nearest misses]
            dict set nearest depth [expr {min([dict get $nearest vcn_depth], [dict get $nearest vcp_depth])}]
            dict set search near [lrange [dict get $again points] 0 10]
        }
        dict set nearest confirmation [isabias::confirm_point [dict get $search context] $design_path $nearest]
        dict set search near [lreplace [dict get $search near] 0 0 $nearest]
        if {[dict get $nearest confirmation status] ne "ok"} {
            lappend misses "full solve: [dict get $nearest confirmation status]"
        }
        set misses [join $misses "; "]
    }
    set report [isabias::size_report $search $kept $dropped]
    puts -nonewline $report
    if {[dict exists $options --report]} {
        set handle [open [dict get $options --report] w]
        puts -nonewline $handle $report
        close $handle
    }
    set output [expr {[dict exists $options -o] ? [dict get $options -o] : "[file rootname $design_path]_$kit.sizes.tcl"}]
    set command "bin/isabias size $design_path --kit $kit"
    if {$ratios ne ""} {
        append command " --ratio $ratios"
    }
    if {[llength $kept] > 0} {
        set chosen [lindex $kept 0]
    } elseif {$misses ne ""} {
        set chosen [lindex [dict get $search near] 0]
        append command " --unmet [dict get $options --unmet]"
    } else {
        isabias::fail "no point meets every rule on $kit"
    }
    set handle [open $output w]
    puts -nonewline $handle [isabias::sizes_text [dict get $search context] $chosen $command $misses]
    close $handle
}

# AREA OF A SIZES FILE
# The estimate that the search makes, for sizes written by hand or by the search. A file without
# bank sizes is estimated without the bank.

proc isabias::sized {devices name} {
    if {![dict exists $devices $name w] || ![dict exists $devices $name l]} {
        fail "the sizes give no w and l for $name"
    }
    list [dict get $devices $name w] [dict get $devices $name l]
}

proc isabias::sizes_point {sizes} {
    set values [dict get $sizes values]
    set devices [dict get $sizes devices]
    if {![dict exists $values K]} {
        fail "the sizes give no value K"
    }
    set point [dict create k [dict get $values K] unit [sized $devices unit_n] \
        cascode_n [sized $devices cascode_n] mirror_p [sized $devices mirror_p] \
        feed_p [sized $devices feed_p] feed_n [sized $devices feed_n] cascode_p {}]
    foreach name {diode_n diode_p res_fixed res_segment} {
        lassign [sized $devices $name] w l
        dict set point $name [dict create w $w l $l]
    }
    if {[dict exists $values pmos_cascode] && [dict get $values pmos_cascode]} {
        dict set point cascode_p [sized $devices cascode_p]
    }
    if {[dict exists $devices bank_n]} {
        if {![dict exists $values bank_ratio]} {
            fail "the sizes give bank devices but no value bank_ratio"
        }
        dict set point ratio [dict get $values bank_ratio]
        dict set point bank [dict create sink [sized $devices bank_n] source [sized $devices bank_p] \
            sink_cascode [sized $devices bank_cascode_n] source_cascode [sized $devices bank_cascode_p]]
    }
    return $point
}

# One design file, --kit and an optional --sizes (the kit's committed sizes by default), read with
# the hand sizes beside them laid over, as every netlist has them. Returns {context sizes}.
proc isabias::cli::sized_design {arguments} {
    lassign [options $arguments {--kit --sizes}] positional options
    if {[llength $positional] != 1 || ![dict exists $options --kit]} {
        isabias::fail "give one design file and the kit with --kit"
    }
    set kit_name [dict get $options --kit]
    set path [expr {[dict exists $options --sizes] ? [dict get $options --sizes]
        : "[file rootname [lindex $positional 0]]_$kit_name.sizes.tcl"}]
    set context [isabias::search_context $kit_name]
    list $context [isabias::load_sizes $path [isabias::hand_sizes_path $path]]
}

proc isabias::cli::area {arguments} {
    lassign [sized_design $arguments] context sizes
    set point [isabias::sizes_point $sizes]
    set split [isabias::point_area $context $point]
    puts "area estimate in um2, before layout"
    foreach part {resistor core bank overhead total} {
        if {$part eq "bank" && ![dict exists $point bank]} {
            puts [format "  %-9s %s" $part "no bank sizes, left out"]
            continue
        }
        puts [format "  %-9s %8.0f" $part [dict get $split $part]]
    }
    puts [format "  core and resistor with their overhead %.0f" [dict get $split without_bank]]
}

proc isabias::cli::mismatch {arguments} {
    lassign [sized_design $arguments] context sizes
    set prediction [isabias::bank_prediction $context $sizes]
    puts "copy mismatch prediction: 3 sigma of each output's deviation from the mean of all eight, in %"
    puts "(Pelgrom, from the kit fit; units, references, the source feed and the cascodes' offsets)"
    dict for {name pct} $prediction {
        puts [format "  %-8s %5.2f" $name $pct]
    }
    lassign [isabias::worst_of $prediction] name pct
    puts [format "  worst    %5.2f  %s" $pct $name]
}

# BENCHMARK
# A brute-force sweep simulates every combination of what the search enumerates or picks, and
# judges each one as the search does: eight trim codes at three process and sheet corners, the
# two supply ends at three corners, fast_hot, the output at 0 and 85 C at three corners, the
# margins at slow_cold and fast_85c, and 30 mismatch samples.

proc isabias::brute_force_runs {context} {
    variable bank_ratios
    variable mirror_ratios
    set kit [dict get $context kit]
    set grid [llength [grid_options $context nmos 1]]
    set full [llength [grid_options $context nmos 0.42]]
    set cascodes [llength [lmap size [grid_options $context nmos 1] {expr {[lindex $size 1] > 1 ? [continue] : 1}}]]
    set diodes [expr {[llength [dict get $kit size_lengths]] * [llength [dict get $kit diode_widths]]}]
    set widths [llength [dict keys [dict get $context fit res rhigh]]]
    set combinations [expr {wide([llength $bank_ratios]) * [llength $mirror_ratios] * $grid * $grid * 2
        * $cascodes * $diodes * $diodes * $widths * $widths * $grid * $grid}]
    set per_point [expr {8 * 3 + 2 * 3 + 1 + 3 * 2 + 2 + 30}]
    dict create combinations $combinations runs_per_point $per_point runs [expr {$combinations * $per_point}]
}

proc isabias::cli::bench {arguments} {
    lassign [options $arguments {--kit}] positional options
    if {[llength $positional] != 1 || ![dict exists $options --kit]} {
        isabias::fail "give one design file and the kit with --kit"
    }
    set design_path [lindex $positional 0]
    set started [clock milliseconds]
    set search [isabias::size_search [dict get $options --kit]]
    lassign [isabias::confirmed_points $search $design_path 11] kept dropped
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set counts [dict get $search counts]
    set brute [isabias::brute_force_runs [dict get $search context]]
    puts "bench [dict get $options --kit]: least-area search"
    puts [format "  points evaluated            %d (and %d bank unit pairs)" [dict get $counts points] [dict get $counts bank]]
    puts [format "  points through the screen   %d" [dict get $counts feasible]]
    puts [format "  points solved whole         %d" [expr {[llength $kept] + [llength $dropped]}]]
    puts [format "  run time                    %.1f s (screen %.1f s), no ngspice run" $seconds [dict get $search seconds]]
    puts [format "  brute force                 %s combinations x %d ngspice runs = %s runs (counted, not run)" \
        [dict get $brute combinations] [dict get $brute runs_per_point] [dict get $brute runs]]
    if {[llength $kept] > 0} {
        set least [lindex $kept 0]
        puts [format "  least area                  %.0f um2 (bank ratio %d, K %d, unit %s)" [dict get $least area total] \
            [dict get $least ratio] [dict get $least k] [join [dict get $least unit] /]]
    }
}
