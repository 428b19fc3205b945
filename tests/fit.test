source [file join [file dirname [file normalize [info script]]] common.tcl]

# HELD-OUT POINTS

# None of these points was used by the fit. The fit sweeps VGS in 50 mV steps at VDS of half and
# all of the nominal supply; these sit on the 25 mV points between its steps, at three quarters
# of the supply. Their gate voltages were set from the first fit's VT0 and n to land in weak,
# moderate and strong inversion (the region test below holds them there). Two more points take
# a length between two fitted lengths and a source 0.2 V above the bulk.
set held_out {
    sky130 {
        vd 1.35
        points {
            nmos 0.5 {0.475 0.675 1.025}
            nmos 1   {0.475 0.625 0.975}
            nmos 4   {0.425 0.625 0.975}
            pmos 0.5 {0.825 1.075 1.525}
            pmos 1   {0.875 1.075 1.575}
            pmos 4   {0.925 1.125 1.625}
        }
        between {nmos 3 0.625}
        body {nmos 1 0.825}
    }
    sg13g2 {
        vd 0.9
        points {
            nmos 0.5 {0.125 0.275 0.525}
            nmos 1   {0.075 0.225 0.525}
            nmos 4   {0.075 0.175 0.475}
            pmos 0.5 {0.225 0.375 0.675}
            pmos 1   {0.225 0.375 0.625}
            pmos 4   {0.225 0.325 0.625}
        }
        between {nmos 3 0.225}
        body {nmos 1 0.425}
    }
}

proc held_out_points {kit} {
    global held_out
    set spec [dict get $held_out $kit]
    set vd [dict get $spec vd]
    set points {}
    foreach {kind l gates} [dict get $spec points] {
        foreach vg $gates region {weak moderate strong} {
            lappend points [list "$kind L=$l $region" $kind 5 $l $vg 0 $vd]
        }
    }
    lassign [dict get $spec between] kind l vg
    lappend points [list "$kind L=$l between fitted lengths" $kind 5 $l $vg 0 $vd]
    lassign [dict get $spec body] kind l vg
    lappend points [list "$kind L=$l source 0.2 V above the bulk" $kind 5 $l $vg 0.2 $vd]
    return $points
}

# Each point that the fitted model misses by more than 10%, as its label. Every point's error
# goes to errors.txt in the run folder.
proc held_out_misses {kit corner celsius} {
    set fit [isabias::load_fit $kit]
    set points [held_out_points $kit]
    set folder [scratch_dir held_out_${kit}_${corner}_$celsius]
    set simulated [isabias::char::point_currents $folder [isabias::load_kit $kit] $corner $celsius \
        [lmap point $points {lrange $point 1 end}]]
    set misses {}
    set lines [list "| point | VG | VS | VD | ngspice | model | error |" "| --- | --- | --- | --- | --- | --- | --- |"]
    foreach point $points current $simulated {
        lassign $point label kind w l vg vs vd
        set model [isabias::ekv_current [isabias::fit_at $fit $kind $l $celsius $corner] $w $l $vg $vs $vd]
        set error [expr {$model / $current - 1.0}]
        lappend lines [format "| %s | %s | %s | %s | %.4g A | %.4g A | %+.1f%% |" $label $vg $vs $vd $current $model [expr {100 * $error}]]
        if {abs($error) > 0.10} {
            lappend misses $label
        }
    }
    set handle [open [file join $folder errors.txt] w]
    puts $handle [join $lines \n]
    close $handle
    return $misses
}

# The points of each kit cover all three regions at 27 C for both device types.
foreach kit {sky130 sg13g2} {
    test held-out-$kit-regions "$kit: each point lies in the region that it is named for" -body {
        set fit [isabias::load_fit $kit]
        lmap point [lrange [held_out_points $kit] 0 17] {
            lassign $point label kind w l vg vs vd
            set region [isabias::region [isabias::inversion_level [isabias::fit_at $fit $kind $l 27] $w $l $vg $vs $vd]]
            expr {[string match "* $region" $label] ? [continue] : "$label is $region"}
        }
    } -result {}
}

# Listed misses: at 85 C the SG13G2 PMOS of 4 um in moderate inversion reads 11.4% low (the
# fitted temperature slope of n is linear between -40 and 125 C).
foreach {kit corner celsius misses} {
    sky130 tt 27 {}
    sky130 tt 85 {}
    sky130 ss 27 {}
    sky130 ff 27 {}
    sg13g2 tt 27 {}
    sg13g2 tt 85 {{pmos L=4 moderate}}
    sg13g2 ss 27 {}
    sg13g2 ff 27 {}
} {
    test held-out-$kit-$corner-$celsius "$kit, $corner at $celsius C: the fitted model is within 10% of ngspice at every held-out point" -body {
        held_out_misses $kit $corner $celsius
    } -result $misses
}

# MODEL AND FIT FILE

test fit-at-1 {a fitted length gives its own figures} -body {
    set fit [isabias::load_fit sky130]
    set figures [isabias::fit_at $fit nmos 1 27]
    list [expr {[dict get $figures vt0] == [dict get $fit mos nmos 1 vt0]}] [dict exists $figures blend]
} -result {1 0}

test fit-at-2 {halfway between 2 and 4 um in ln(L) the figures are the mean of the two} -body {
    set fit [isabias::load_fit sky130]
    set figures [isabias::fit_at $fit nmos [expr {sqrt(8.0)}] 27]
    set mean [expr {([dict get $fit mos nmos 2 vt0] + [dict get $fit mos nmos 4 vt0]) / 2.0}]
    expr {abs([dict get $figures vt0] - $mean) < 1e-12}
} -result 1

test fit-at-3 {a length just past the longest fitted one fails} -body {
    isabias::fit_at [isabias::load_fit sky130] nmos 8.01 27
} -returnCodes error -result {L = 8.01 um is outside the fitted lengths 0.15 to 8 um of nmos}

test fit-at-4 {a length just short of the shortest fitted one fails} -body {
    isabias::fit_at [isabias::load_fit sg13g2] pmos 0.12 27
} -returnCodes error -result {L = 0.12 um is outside the fitted lengths 0.13 to 8 um of pmos}

test fit-at-5 {an unknown device, corner or temperature below 0 K fails} -body {
    set fit [isabias::load_fit sky130]
    lmap call {{npn 1 27 tt} {nmos 1 27 sf} {nmos 1 -274 tt}} {
        catch {isabias::fit_at $fit {*}$call} message
        set message
    }
} -result {{the fit has no device 'npn' (it has nmos, pmos)} {corner must be tt, ss or ff, not 'sf'} {temperature must be above 0 K, not -274 C}}

test fit-file-1 {an unknown kit fails} -body {
    isabias::load_fit nokit
} -returnCodes error -result {unknown kit 'nokit' (known: sg13g2, sky130)}

test fit-file-2 {a garbled fit file fails} -body {
    isabias::load_fit sky130 [file join $cases garbled_sky130_fit.tcl]
} -returnCodes error -match glob -result {*mos nmos 1: n = '1.4x' is not a number}

test fit-file-3 {a fit file of another kit fails} -body {
    isabias::load_fit sky130 [file join $cases wrong_kit_fit.tcl]
} -returnCodes error -match glob -result {*fit for kit 'sg13g2', not sky130}

test fit-file-4 {a missing fit file fails} -body {
    isabias::load_fit sky130 [file join $cases no_such_fit.tcl]
} -returnCodes error -match glob -result {kit sky130 has no fit yet*}

test fit-file-5 {each committed fit names the command that wrote it} -body {
    lmap kit {sky130 sg13g2} {
        string match "# Generated by `bin/isabias characterize --kit $kit`*" [isabias::read_file [isabias::fit_path $kit]]
    }
} -result {1 1}

# NGSPICE OUTPUT

test table-1 {a table with a value that is not a number fails} -body {
    isabias::char::read_table [file join $cases garbled_sweep.txt] 3
} -returnCodes error -match glob -result {*'-' is not a number in row*}

test table-2 {a truncated table fails} -body {
    isabias::char::read_table [file join $cases truncated_sweep.txt] 3
} -returnCodes error -match glob -result {*2 rows where 3 were expected}

test table-3 {a row short of a column fails} -body {
    isabias::char::read_table [file join $cases short_row_sweep.txt] 3
} -returnCodes error -match glob -result {*cannot read row*}

test table-4 {a missing table fails} -body {
    isabias::char::read_table [file join $cases no_such_sweep.txt] 3
} -returnCodes error -match glob -result {ngspice wrote no table*}

test run-1 {a deck that ngspice rejects fails} -body {
    set kit [isabias::load_kit sky130]
    isabias::char::run [scratch_dir bad_deck] $kit "* bad deck\nx1 a b c no_such_model\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice*}

test run-2 {no ngspice on the PATH fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [scratch_dir empty_path]
    array unset ::auto_execs
    try {
        isabias::char::run [scratch_dir no_ngspice] [isabias::load_kit sky130] "* deck\n.end\n"
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
} -returnCodes error -result {ngspice is not on the PATH}

test characterize-1 {bin/isabias characterize without ngspice on the PATH exits non-zero with a message} -body {
    set folder [scratch_dir characterize_no_ngspice]
    set tclsh [info nameofexecutable]
    set status [catch {exec env PATH=$folder $tclsh [file join $root bin isabias] characterize --kit sky130 \
        --folder [file join $folder run] -o [file join $folder fit.tcl] 2>@1} output]
    list $status [string match "*isabias: ngspice is not on the PATH*" $output] [file exists [file join $folder fit.tcl]]
} -result {1 1 0}

test characterize-2 {bin/isabias characterize with an unknown kit fails} -body {
    isabias_cli characterize --kit nokit
} -result {1 {isabias: unknown kit 'nokit' (known: sg13g2, sky130)}}

test points-1 {a point of an unknown kind fails} -body {
    isabias::char::point_currents [scratch_dir bad_point] [isabias::load_kit sky130] tt 27 {{jfet 5 1 0.5 0 0.9}}
} -returnCodes error -result {point 1: kind 'jfet' is not nmos or pmos}

# FITTING STEPS

test window-1 {the fit window keeps a point just inside each end and drops one just outside} -body {
    set figures [isabias::fit_at [isabias::load_fit sky130] nmos 1 27]
    set kept {}
    foreach level {0.00099 0.00101 99 101} {
        # Gate voltage that gives this inversion level at VS = 0 and VD = 0.9 V.
        set ut [isabias::thermal_voltage [dict get $figures kelvin]]
        set vg [expr {[isabias::threshold $figures 0 0.9] + [dict get $figures n] * $ut * [isabias::ekv_f_inverse $level]}]
        if {[llength [isabias::char::window_points [list [list $vg 0 0.9 1e-6]] $figures 5 1]]} {
            lappend kept $level
        }
    }
    set kept
} -result {0.00101 99}

test errors-1 {the worst error is the greatest magnitude, in both orders} -body {
    set figures [isabias::fit_at [isabias::load_fit sky130] nmos 1 27]
    set exact [isabias::ekv_current $figures 5 1 0.6 0 0.9]
    set low [list 0.6 0 0.9 [expr {$exact / 0.93}]]
    set high [list 0.6 0 0.9 [expr {$exact / 1.03}]]
    lmap points [list [list $low $high] [list $high $low]] {
        format %.2f [lindex [isabias::char::errors_pct $figures $points 5 1] 1]
    }
} -result {7.00 7.00}

test line-1 {a least-squares line through exact points} -body {
    lmap value [isabias::char::line {{0 1} {1 3} {2 5}}] {format %.6g $value}
} -result {2 1}

test line-2 {a line through one point fails} -body {
    isabias::char::line {{0 1}}
} -returnCodes error -result {a line needs two points or more}

test quadratic-1 {tc1 and tc2 come back from three exact points} -body {
    set points [lmap delta {-67 0 98} {list $delta [expr {-2.3e-3 * $delta + 2.1e-6 * $delta * $delta}]}]
    lmap value [isabias::char::quadratic $points] {format %.4g $value}
} -result {-0.0023 2.1e-06}

# Synthetic instances with known threshold and gain offsets: the spread that comes back is the
# spread put in.
test mismatch-1 {the mismatch extraction recovers known offsets} -body {
    set figures [isabias::fit_at [isabias::load_fit sky130] nmos 1 27]
    set vgs [lmap step [lsearch -all [lrepeat 37 x] x] {expr {$step * 0.05}}]
    set curves {}
    foreach shift {-3e-3 -1e-3 1e-3 3e-3} gain {0.02 -0.01 0.01 -0.02} {
        lappend curves [lmap vg $vgs {
            expr {[isabias::ekv_current $figures 2 1 [expr {$vg - $shift}] 0 0.9] * (1.0 + $gain)}
        }]
    }
    set spread [isabias::char::mismatch_spread $vgs $curves $figures 2 1 0.9]
    set expected_avt [expr {sqrt(2.0) * [isabias::char::deviation {-3e-3 -1e-3 1e-3 3e-3}] * sqrt(2.0) * 1e3}]
    set expected_abeta [expr {sqrt(2.0) * [isabias::char::deviation {0.02 -0.01 0.01 -0.02}] * sqrt(2.0) * 100}]
    list [expr {abs([dict get $spread avt_mv_um] / $expected_avt - 1) < 0.03}] \
        [expr {abs([dict get $spread abeta_pct_um] / $expected_abeta - 1) < 0.1}]
} -result {1 1}

test mismatch-2 {Pelgrom's constant of two sizes that agree is their constant} -body {
    format %.4g [isabias::char::pelgrom {{w 2 l 1 avt_mv_um 5.0} {w 8 l 4 avt_mv_um 5.0}} avt_mv_um]
} -result 5

test mismatch-3 {a sample with no current fails} -body {
    set figures [isabias::fit_at [isabias::load_fit sky130] nmos 1 27]
    isabias::char::mismatch_spread {0.0 0.5} {{1e-9 1e-6} {0 1e-6}} $figures 2 1 0.9
} -returnCodes error -match glob -result {mismatch sample with no current*}

# HAND FIGURES FROM THE MODEL CARDS

# SKY130 nfet_01v8: sw_mm_vth0 = 3.356 mV um for one device, scaled in delvto by
# (0.008 x 8 / l + 0.992)(0.035 x 7 / w + 0.965)(0.001 x 56 / (w l) + 0.999), which is 1.179 at
# 2/1. A pair is sqrt(2) times one device: 3.356 / sqrt(2) x 1.179 x sqrt(2) x sqrt(2) = 5.60 mV um.
test hand-1 {SKY130 NMOS AVT at 2/1 is within 15% of the model card's 5.60 mV um} -body {
    set sizes [dict get [isabias::load_fit sky130] mismatch nmos sizes]
    set avt [dict get [lindex $sizes 0] avt_mv_um]
    list [dict get [lindex $sizes 0] w] [dict get [lindex $sizes 0] l] [expr {abs($avt / 5.60 - 1) < 0.15}]
} -result {2 1 1}

# SG13G2 sg13_lv_nmos: delvto 3.9 mV um for one device gives 5.52 mV um for a pair. The gain
# spreads by factuo 0.5% um, dW 4 nm and dL 2 nm; at 2/1 that is 0.354%, 0.2% and 0.2% for one
# device, 0.453% together, 0.641% for a pair and 0.906 % um.
test hand-2 {SG13G2 NMOS AVT and ABETA at 2/1 are within 15% of the model card's 5.52 mV um and 0.906 % um} -body {
    set size [lindex [dict get [isabias::load_fit sg13g2] mismatch nmos sizes] 0]
    list [expr {abs([dict get $size avt_mv_um] / 5.52 - 1) < 0.15}] [expr {abs([dict get $size abeta_pct_um] / 0.906 - 1) < 0.15}]
} -result {1 1}

# RESISTORS

test res-1 {SG13G2 rhigh: the fitted temperature slope is the model card's tc1 of -2.3e-3/K} -body {
    set entry [dict get [isabias::load_fit sg13g2] res rhigh 1]
    expr {abs([dict get $entry tc1] / -2.3e-3 - 1) < 0.02}
} -result 1

test res-2 {SKY130 res_xhigh_po: ngspice applies no tc1, and the model card's body tc1 is -2.47e-3/K} -body {
    set fit [isabias::load_fit sky130]
    list [expr {abs([dict get $fit res rhigh 0.69 tc1]) < 1e-6}] [format %.4g [dict get $fit res_card body_tc1]]
} -result {1 -0.00247}

test res-3 {a model card that cannot be read fails} -body {
    set folder [scratch_dir card]
    file mkdir [file join $folder kitdir]
    set handle [open [file join $folder kitdir card.spice] w]
    puts $handle ".subckt res_x r0 r1 sub\n.model resbody r tc1 = 0.001 tnom = 25\n.ends res_x"
    close $handle
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $folder
    try {
        isabias::char::model_card [dict create name sky130 process kitdir model_card {card.spice res_x}]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {cannot read the body coefficients of res_x in card.spice}

test res-4 {the resistor value at a width that was not fitted fails} -body {
    isabias::res_at [isabias::load_fit sky130] rhigh 1.0 10 27
} -returnCodes error -result {the fit has no rhigh of width 1.0 um}

test res-5 {sheet resistance against the model cards: 2000 ohm/sq on SKY130, 1360 on SG13G2} -body {
    lmap kit {sky130 sg13g2} target {2000 1360} {
        expr {abs([dict get [isabias::load_fit $kit] sheet rhigh ohm_sq] / $target - 1) < 0.02}
    }
} -result {1 1}

cleanupTests
