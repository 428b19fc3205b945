source [file join [file dirname [file normalize [info script]]] common.tcl]

set widlar_bench [file join $root benches widlar_npn13g2.sp]
set widlar_names {
    temp_c temp_k vcc_nom iref_ua ic1_ua i0_ua r2_ohm vbe1_mv vbe2_mv ie2r2_mv supply_step_pct
    s_iref s_ic1 i0_change_pct i0_step_up_pct q1_ideality q2_ideality beta1 beta2 base_share_pct
    q1_rise_k q2_rise_k
}

# BENCH OUTPUT

proc widlar_deck {} {
    global widlar_bench
    set handle [open $widlar_bench]
    set text [read $handle]
    close $handle
    return $text
}

# The bench runs once, and a failed run fails every case that reads it.
proc widlar_output {} {
    global widlar_run
    if {![info exists widlar_run]} {
        set status [catch {run_ngspice [scratch_dir widlar_sim] [widlar_deck]} output]
        set widlar_run [list $status $output]
    }
    lassign $widlar_run status output
    if {$status} {
        error $output
    }
    return $output
}

# Every figure exactly once and as a plain number. NaN and inf pass [string is double], so the
# pattern is spelled out.
proc widlar_figures {output} {
    global widlar_names
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set result {}
    foreach name $widlar_names {
        set lines [regexp -all -inline -line "^$name\[ \t\]*=.*$" $output]
        if {[llength $lines] != 1} {
            error "$name: [llength $lines] lines"
        }
        set line [string trimright [lindex $lines 0]]
        set value [lindex [figures $line $name] 0]
        if {![regexp $number $value] || ![string match "*=*$value" $line]} {
            error "$name: no number in '$line'"
        }
        dict set result $name $value
    }
    return $result
}

proc widlar_hand_pct {figures} {
    dict with figures {
        expr {$supply_step_pct * [isabias::widlar_sensitivity [expr {$i0_ua * 1e-6}] $r2_ohm $temp_k $s_iref]}
    }
}

# SIMULATION AGAINST HAND

test widlar-1 {the bench prints every figure, at 27 C, 30 V and about 1 mA} -body {
    set figures [widlar_figures [widlar_output]]
    dict with figures {
        list [format %.2f $temp_k] [format %.1f $vcc_nom] [format %.1f $supply_step_pct] \
            [expr {abs($iref_ua / 1000.0 - 1) < 0.02}] [expr {$i0_ua > 5 && $i0_ua < 20}]
    }
} -result {300.15 30.0 10.0 1 1}

# Q1's incremental ideality at 1 mA is 1.13 in the kit's model, mostly from its emitter resistance,
# which puts the simulation 12.6% above the lecture's relation. 20% leaves room for that and still
# fails a factor of 2, or the quoted 1.39% against 1.78% (22% low).
test widlar-2 {the I0 change for a 10% supply change is within 20% of the lecture's relation} -body {
    set figures [widlar_figures [widlar_output]]
    set hand [widlar_hand_pct $figures]
    set simulated [dict get $figures i0_change_pct]
    if {abs($simulated / $hand - 1) > 0.20} {
        return [format "simulated %.3f%% against hand %.3f%%" $simulated $hand]
    }
    return within
} -result within

test widlar-3 {S(Iref) is Vcc / (Vcc - VBE1), less VBE1's own rise} -body {
    set figures [widlar_figures [widlar_output]]
    dict with figures {
        set vt [isabias::thermal_voltage $temp_k]
        set hand [expr {$vcc_nom / ($vcc_nom - $vbe1_mv * 1e-3)
            / (1 + $q1_ideality * $vt / ($vcc_nom - $vbe1_mv * 1e-3))}]
        list [expr {$s_iref > 1.0}] [expr {abs($s_iref / $hand - 1) < 0.001}]
    }
} -result {1 1}

# With the measured idealities n1 and n2, S(I0) = S(IC1) n1 VT / (n2 VT + IE2 R2).
test widlar-4 {the measured idealities account for the gap to within 1%} -body {
    set figures [widlar_figures [widlar_output]]
    dict with figures {
        set vt [isabias::thermal_voltage $temp_k]
        set hand [expr {$supply_step_pct * $s_ic1 * $q1_ideality * $vt
            / ($q2_ideality * $vt + $ie2r2_mv * 1e-3)}]
        expr {abs($i0_change_pct / $hand - 1) < 0.01}
    }
} -result 1

# FAILURES

test widlar-5 {a missing, empty, garbled, doubled or repeated figure line is an error} -body {
    set output [widlar_output]
    set line [lindex [regexp -inline -line {^i0_ua = .*$} $output] 0]
    lmap replacement [list "" "i0_ua = " "i0_ua = 1O.38" "i0_ua = nan" "i0_ua = 10.38 10.41" "$line\n$line"] {
        set broken [string map [list $line $replacement] $output]
        list [catch {widlar_figures $broken} message] $message
    }
} -result {{1 {i0_ua: 0 lines}} {1 {i0_ua: no number in 'i0_ua ='}} {1 {i0_ua: no number in 'i0_ua = 1O.38'}} {1 {i0_ua: no number in 'i0_ua = nan'}} {1 {i0_ua: no number in 'i0_ua = 10.38 10.41'}} {1 {i0_ua: 2 lines}}}

test widlar-6 {a sweep that does not run ends ngspice with an error and prints no figures} -body {
    set deck [string map {"dc vcc " "dc vmissing "} [widlar_deck]]
    set status [catch {run_ngspice [scratch_dir widlar_sim_failed] $deck} message]
    list $status [string match "*did not complete*" $message] [regexp -line {^i0_ua} $message]
} -result {1 1 0}

cleanupTests
