# DC OPERATING POINT ON THE FITTED MODEL

# A cell of the description is solved by Newton's method on Kirchhoff's current law, with every
# MOS device given by the fitted all-region model and every resistor by its fitted resistance.
# The conditions name the process corner (tt, ss, ff), the temperature in C, the resistor corner
# (typical, high, low), the resistor temperature coefficients (simulated or card) and the fixed
# nets with their voltages.

namespace eval isabias {
    variable solve_gmin 1e-12
    variable solve_steps 200
}

proc isabias::condition_defaults {conditions} {
    dict merge {process tt celsius 27 res typical coefficients simulated} $conditions
}

# Each device with the fitted figures that it needs, taken once per solve.
proc isabias::solve_parts {design kit fit cell conditions} {
    set conditions [condition_defaults $conditions]
    set parts {}
    dict for {name device} [dict get $design cells $cell devices] {
        set kind [dict get $device kind]
        set size [dict get $design sizes devices [dict get $device size]]
        set part [dict create kind $kind nets [dict get $device nets] repeat [dict get $device repeat]]
        if {$kind eq "rhigh"} {
            dict set part ohm [res_at $fit rhigh [dict get $size w] [dict get $size l] \
                [dict get $conditions celsius] [dict get $conditions res] [dict get $conditions coefficients]]
        } else {
            # Each finger is solved as a unit of its own width, as the netlist gives it.
            set fingers [device_fingers $design $kit $device]
            set w [expr {[finger_width [dict get $size w] $fingers]}]
            set l [dict get $size l]
            dict set part repeat [expr {[dict get $device repeat] * $fingers}]
            dict set part w $w
            dict set part l $l
            dict set part figures [fit_at $fit $kind $w $l [dict get $conditions celsius] [dict get $conditions process]]
        }
        dict set parts $name $part
    }
    return $parts
}

# The current into the drain of a MOS device, with the drain and source swapped when the
# drain sits nearer the bulk. A PMOS is solved in the NMOS sense from its bulk.
proc isabias::mos_drain_current {part voltages} {
    lassign [dict get $part nets] d g s b
    set vd [dict get $voltages $d]
    set vg [dict get $voltages $g]
    set vs [dict get $voltages $s]
    set vb [dict get $voltages $b]
    set sense [expr {[dict get $part kind] eq "pmos" ? -1.0 : 1.0}]
    set drain [expr {$sense * ($vd - $vb)}]
    set gate [expr {$sense * ($vg - $vb)}]
    set source [expr {$sense * ($vs - $vb)}]
    set sign 1.0
    if {$drain < $source} {
        lassign [list $source $drain] drain source
        set sign -1.0
    }
    if {$drain - $source < 1e-12} {
        return 0.0
    }
    set current [ekv_current [dict get $part figures] [dict get $part w] [dict get $part l] $gate $source $drain]
    expr {$sense * $sign * $current * [dict get $part repeat]}
}

# Current into each device terminal, summed per net.
proc isabias::net_currents {parts voltages} {
    variable solve_gmin
    set flows [dict create]
    dict for {net volts} $voltages {
        dict set flows $net [expr {$solve_gmin * $volts}]
    }
    dict for {name part} $parts {
        if {[dict get $part kind] eq "rhigh"} {
            lassign [dict get $part nets] a b
            set current [expr {([dict get $voltages $a] - [dict get $voltages $b]) * [dict get $part repeat]
                / [dict get $part ohm]}]
        } else {
            lassign [dict get $part nets] a - b
            set current [mos_drain_current $part $voltages]
        }
        foreach net [list $a $b] sign {1.0 -1.0} {
            set total [expr {[dict exists $flows $net] ? [dict get $flows $net] : 0.0}]
            dict set flows $net [expr {$total + $sign * $current}]
        }
    }
    return $flows
}

proc isabias::linear_solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            fail "the operating point is singular at unknown $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0.0} continue
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Newton's method from a first guess, each node moving by at most 50 mV a step. The guess
# decides which state of a self-biased circuit is found, so the caller checks the result.
proc isabias::solve_cell {design kit fit cell conditions guess} {
    variable solve_steps
    set parts [solve_parts $design $kit $fit $cell $conditions]
    set fixed [dict get [condition_defaults $conditions] fixed]
    set nets {}
    dict for {name part} $parts {
        foreach net [dict get $part nets] {
            if {![dict exists $fixed $net] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set voltages $fixed
    foreach net $nets {
        dict set voltages $net [expr {[dict exists $guess $net] ? [dict get $guess $net] : 0.5 * [dict get $fixed vdd]}]
    }
    set converged 0
    for {set step 0} {$step < $solve_steps && !$converged} {incr step} {
        set flows [net_currents $parts $voltages]
        set residual [lmap net $nets {dict get $flows $net}]
        set matrix {}
        foreach net $nets {
            set nudged $voltages
            dict set nudged $net [expr {[dict get $voltages $net] + 1e-6}]
            set moved [net_currents $parts $nudged]
            lappend matrix [lmap other $nets {expr {([dict get $moved $other] - [dict get $flows $other]) / 1e-6}}]
        }
        # The rows above are columns of the Jacobian.
        set jacobian {}
        for {set row 0} {$row < [llength $nets]} {incr row} {
            lappend jacobian [lmap column $matrix {lindex $column $row}]
        }
        set change [linear_solve $jacobian [lmap value $residual {expr {-$value}}]]
        set largest 0.0
        foreach value $change {
            set largest [expr {max($largest, abs($value))}]
        }
        if {[info exists ::env(ISABIAS_SOLVE_TRACE)]} {puts "step $step: [lmap net $nets value $change {format %s=%.3g $net $value}]"}
        foreach net $nets value $change {
            dict set voltages $net [expr {[dict get $voltages $net] + max(-0.05, min(0.05, $value))}]
        }
        set worst 0.0
        foreach value $residual {
            set worst [expr {max($worst, abs($value))}]
        }
        if {$largest < 1e-9 && $worst < 1e-13} {
            set converged 1
        }
    }
    if {[info exists ::env(ISABIAS_SOLVE_TRACE)]} {
        puts "solve: $step steps, largest change $largest V, worst residual $worst A"
    }
    if {!$converged} {
        fail "the operating point of $cell did not converge in $solve_steps steps"
    }
    set currents {}
    dict for {name part} $parts {
        if {[dict get $part kind] eq "rhigh"} {
            lassign [dict get $part nets] a b
            dict set currents $name [expr {abs([dict get $voltages $a] - [dict get $voltages $b]) * [dict get $part repeat] / [dict get $part ohm]}]
        } else {
            dict set currents $name [expr {abs([mos_drain_current $part $voltages])}]
        }
    }
    dict create voltages $voltages currents $currents parts $parts
}

# VDSAT in the all-region form, 2 UT (sqrt(IC + 1/4) + 1/2): 2 UT in weak inversion and
# (VGS - VT) / n in strong inversion.
proc isabias::saturation_voltage {part voltages} {
    lassign [dict get $part nets] d g s b
    set sense [expr {[dict get $part kind] eq "pmos" ? -1.0 : 1.0}]
    set vb [dict get $voltages $b]
    set gate [expr {$sense * ([dict get $voltages $g] - $vb)}]
    set source [expr {$sense * ([dict get $voltages $s] - $vb)}]
    set drain [expr {$sense * ([dict get $voltages $d] - $vb)}]
    set figures [dict get $part figures]
    set level [inversion_level $figures [dict get $part w] [dict get $part l] $gate $source $drain]
    set kelvin [expr {[dict exists $figures kelvin] ? [dict get $figures kelvin] : [dict get [lindex [dict get $figures blend] 1] kelvin]}]
    set ut [thermal_voltage $kelvin]
    expr {2.0 * $ut * (sqrt($level + 0.25) + 0.5)}
}

proc isabias::drain_source_voltage {part voltages} {
    lassign [dict get $part nets] d g s
    expr {abs([dict get $voltages $d] - [dict get $voltages $s])}
}
