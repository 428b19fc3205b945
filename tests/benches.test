source [file join [file dirname [file normalize [info script]]] common.tcl]

set supply {vdd 1.8 vdd_min 1.62 vdd_nom 1.8 vdd_max 1.98 trim_temp 27 core_target_ua 2.16}

# TRIM DECODER

proc decoded_lines {code} {
    global root
    set levels [lmap bit {0 1 2} {expr {($code >> $bit) & 1 ? 1.8 : 0}}]
    set deck [join [list "* trim decoder at code $code" ".param vdd=1.8" \
        ".include [file join $root benches digital trim_decoder.sp]" \
        "vb0 b0 0 [lindex $levels 0]" "vb1 b1 0 [lindex $levels 1]" "vb2 b2 0 [lindex $levels 2]" \
        "vsupply supply 0 1.5" "xdecoder b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 supply trim_decoder" \
        ".control" "op" {echo "lines = $&v(t1) $&v(t2) $&v(t3) $&v(t4) $&v(t5) $&v(t6) $&v(t7)"} ".endc" ".end"] \n]
    set output [run_ngspice [scratch_dir decoder_$code] $deck\n]
    if {![regexp -line {^lines = (.*)$} $output - values]} {
        error "no decoder lines in the output"
    }
    join [lmap value $values {expr {abs($value - 1.5) < 1e-6 ? 1 : abs($value) < 1e-6 ? 0 : "?"}}] ""
}

test decoder-1 {every code raises that many lines from t1 up, each at the decoder's supply} -body {
    lmap code {0 1 2 3 4 5 6 7} {decoded_lines $code}
} -result {0000000 1000000 1100000 1110000 1111000 1111100 1111110 1111111}

# START-UP MEASUREMENT

# Each copy's current is a step to its final value at a chosen delay after its event; the kicked
# copy gives the running value of 2 uA. Each copy's rs sits at 0.06 V, or at a given level in one
# copy; a pulse of current out of one copy's vsr stands for a false state's current. The pulse
# copy's ng sits at ng_level, or is missing when that is empty.
proc startup_lines {ramp release pulse {odd_copy ""} {rs_level 0.06} {spike 0} {ng_level 0.0377}} {
    set lines {}
    foreach copy {ramp release pulse kicked} {
        set level [expr {$copy eq $odd_copy ? $rs_level : 0.06}]
        lappend lines ".subckt standin_$copy" "vrs rs 0 $level" ".ends" "x$copy standin_$copy"
    }
    foreach copy {ramp release pulse} event {10e-6 210e-6 1050e-6} shape [list $ramp $release $pulse] {
        lassign $shape delay final
        set before [expr {$event + $delay*1e-6 - 10e-9}]
        set after [expr {$event + $delay*1e-6}]
        lappend lines "vsr_$copy vsr_$copy 0 0" \
            "i$copy 0 vsr_$copy pwl(0 0 $before 0 $after ${final}u)"
        if {$copy eq $odd_copy && $spike != 0} {
            lappend lines "ispike_$copy 0 vsr_$copy pwl(0 0 5u 0 5.1u ${spike}u 6u ${spike}u 6.1u 0)"
        }
    }
    if {$ng_level ne ""} {
        lappend lines "vng_pulse ng_pulse 0 $ng_level"
    }
    lappend lines "vsr_kicked vsr_kicked 0 0" "ikicked 0 vsr_kicked dc 2u" \
        "vpulse vdd_pulse 0 1.8" "ileak vdd_pulse 0 pwl(0 0 50u 0 50.1u 300n 1050u 300n 1050.1u 0)"
    join $lines \n
}

proc startup_output {args} {
    run_ngspice [scratch_dir startup] [bench_on core_startup.sp [startup_lines {*}$args] {vdd 1.8} 27]
}

proc startup_figures {args} {
    set output [startup_output {*}$args]
    lmap name {time_us_ramp time_us_release time_us_pulse time_us pd_na} {
        format %.2f [lindex [figures $output $name] 0]
    }
}

# The steps that the bench tried: those that it left, then the one that it used.
proc startup_steps {args} {
    set output [startup_output {*}$args]
    list [figures $output false_state_step_us] [figures $output step_us] \
        [lmap value [figures $output time_us] {format %.1f $value}]
}

test startup-1 {each copy settles at its delay and the worst is the largest} -body {
    startup_figures {5 2} {7 2} {3 2}
} -result {5.00 7.00 3.00 7.00 300.00}

test startup-2 {the worst is the largest in the other order too} -body {
    startup_figures {7 2} {3 2} {5 2}
} -result {7.00 3.00 5.00 7.00 300.00}

test startup-3 {a copy that settles just past 20 us reads just past 20 us} -body {
    lindex [startup_figures {20.5 2} {1 2} {1 2}] 3
} -result 20.50

test startup-4 {a copy that ends below the running value has not started} -body {
    startup_figures {1 1} {1 2} {1 2}
} -result {100.00 1.00 1.00 100.00 300.00}

test startup-5 {a copy that ends just outside the band has not started} -body {
    lindex [startup_figures {1 2} {1 2.11} {1 2}] 1
} -result 100.00

test startup-6 {a copy that ends just inside the band settles at its delay} -body {
    lindex [startup_figures {1 2} {4 2.09} {1 2}] 1
} -result 4.00

test startup-7 {with no running copy the bench prints no start-up time} -body {
    set lines [list "vsr_ramp vsr_ramp 0 0" "iramp 0 vsr_ramp dc 2u"]
    foreach copy {ramp release pulse kicked} {
        lappend lines ".subckt standin_$copy" "vrs rs 0 0.06" ".ends" "x$copy standin_$copy"
    }
    set output [run_ngspice [scratch_dir startup_missing] [bench_on core_startup.sp [join $lines \n] {vdd 1.8} 27]]
    figures $output time_us
} -result {}

test startup-8 {a clean run is used at the first step} -body {
    startup_steps {1 2} {1 2} {1 2}
} -result {{} 0.2 1.0}

test startup-9 {an rs just past vdd in every run leaves all three steps and no figure} -body {
    startup_steps {1 2} {1 2} {1 2} pulse 1.81
} -result {{0.2 0.15 0.1} {} {}}

test startup-10 {an rs just inside vdd is no false state} -body {
    startup_steps {1 2} {1 2} {1 2} pulse 1.79
} -result {{} 0.2 1.0}

test startup-11 {an rs just past the lower rail is a false state} -body {
    startup_steps {1 2} {1 2} {1 2} ramp -1.81
} -result {{0.2 0.15 0.1} {} {}}

test startup-12 {a vsr current just past 100 uA either way is a false state} -body {
    list [lindex [startup_steps {1 2} {1 2} {1 2} release 0.06 101] 0] \
        [lindex [startup_steps {1 2} {1 2} {1 2} release 0.06 -101] 0]
} -result {{0.2 0.15 0.1} {0.2 0.15 0.1}}

test startup-13 {a vsr current just under 100 uA is no false state} -body {
    lindex [startup_steps {1 2} {1 2} {1 2} release 0.06 99] 1
} -result 0.2

test startup-14 {a copy with no rs gives no figure} -body {
    set lines [string map {"vrs rs 0 0.06" "vrs other 0 0.06"} [startup_lines {1 2} {1 2} {1 2}]]
    set output [run_ngspice [scratch_dir startup_no_rs] [bench_on core_startup.sp $lines {vdd 1.8} 27]]
    figures $output time_us
} -result {}

test startup-15 {the pulse copy's ng in its power-down is read in mV} -body {
    set output [startup_output {1 2} {1 2} {1 2} "" 0.06 0 0.0377]
    format %.2f [figures $output pd_ng_mv]
} -result 37.70

test startup-16 {with the pulse copy's ng missing the bench prints no figure} -body {
    set output [startup_output {1 2} {1 2} {1 2} "" 0.06 0 ""]
    list [figures $output pd_ng_mv] [figures $output pd_na] [figures $output time_us]
} -result {{} {} {}}

# DC MEASUREMENT

# The stand-in core gives base + step times the code in uA at nominal supply, with extra added at
# the codes listed, a slope of one percent a volt with supply, and a temperature slope, so a trim
# at the wrong temperature picks another code.
proc dc_figures {base step {extra {}} {target 2.16} {temperature 27} {creep 0}} {
    global supply
    set code_expression "(v(b0)/1.8 + 2*v(b1)/1.8 + 4*v(b2)/1.8)"
    set bump 0
    foreach {code amount} $extra {
        set bump "$bump + $amount*(abs($code_expression - $code) < 0.5)"
    }
    set lines [list "vdd vdd 0 dc 1.98 pwl(0 0 10u 1.62 30u 1.62 31u 1.8 50u 1.8 51u 1.98 70u 1.98)" \
        "vsr vsr 0 0" "vrequest request 0 0" "vb0 b0 0 0" "vb1 b1 0 0" "vb2 b2 0 0" \
        "btemperature temperature 0 v=temper" ".subckt standin_core node" "vsu su 0 5m" "rnode node su 1k" ".ends" \
        "xdut standin standin_core" \
        "bcore 0 vsr i = 1e-6*($base + $step*$code_expression + $bump)*(1 + 0.01*(v(vdd) - 1.8))*(1 + 0.005*(temper - 27))*(1 + $creep*time)" \
        "bsupply vdd 0 i = 3*i(vsr)*(1 - v(request)/1.98) + 500e-9*v(request)/1.98"]
    set deck [bench_on core_dc.sp [join $lines \n] [dict replace $supply core_target_ua $target] $temperature]
    set output [run_ngspice [scratch_dir dc] $deck]
    set result {}
    foreach name {trim_code trim_reached trim_monotonic change_pct pd_na su_mv hold_drift_pct} {
        dict set result $name [format %.3g [lindex [figures $output $name] 0]]
    }
    dict set result trim_temp_c [lsort -unique [figures $output trim_temp_c]]
    return $result
}

test dc-1 {nearest code, reached, monotonic, supply change, power-down} -body {
    dc_figures 1.80 0.10
} -result {trim_code 4 trim_reached 1 trim_monotonic 1 change_pct 0.36 pd_na 500 su_mv 5 hold_drift_pct 0 trim_temp_c 27}

test dc-2 {a code that falls back is not monotonic} -body {
    dict get [dc_figures 1.80 0.10 {5 -0.15}] trim_monotonic
} -result 0

test dc-3 {a target just inside half a step past the top code is reached} -body {
    dict get [dc_figures 1.80 0.10 {} 2.549] trim_reached
} -result 1

test dc-4 {a target just past half a step above the top code is not reached} -body {
    lmap name {trim_code trim_reached} {dict get [dc_figures 1.80 0.10 {} 2.551] $name}
} -result {7 0}

test dc-5 {a target just past half a step below code 0 is not reached} -body {
    lmap name {trim_code trim_reached} {dict get [dc_figures 1.80 0.10 {} 1.749] $name}
} -result {0 0}

test dc-6 {the trim runs at trim_temp whatever the corner's .temp} -body {
    lmap temperature {27 85 -40} {
        set figures [dc_figures 1.80 0.10 {} 2.16 $temperature]
        list [dict get $figures trim_code] [dict get $figures trim_temp_c]
    }
} -result {{4 27} {4 27} {4 27}}

test dc-7 {a current creeping just past 0.02% a microsecond reads as drift} -body {
    # At code 4 and 1.98 V the stand-in gives 2.2 x 1.0018 uA x (1 + 210 t), so its last
    # microsecond moves it by 4.628e-4 uA against 2.2231 uA at the nominal hold: 0.0208%.
    dict get [dc_figures 1.80 0.10 {} 2.16 27 210] hold_drift_pct
} -result 0.0208

test dc-8 {with no core current the bench prints no trim code and no current} -body {
    set lines [list "vdd vdd 0 dc 1.98" "vrequest request 0 0" "vb0 b0 0 0" "vb1 b1 0 0" "vb2 b2 0 0" \
        "btemperature temperature 0 v=temper"]
    set output [run_ngspice [scratch_dir dc_missing] [bench_on core_dc.sp [join $lines \n] $supply 27]]
    list [figures $output trim_code] [figures $output icore_ua]
} -result {{} {}}

# BLOCK DC MEASUREMENT

# The stand-in block gives each output base + step times the code plus its own offset, in uA,
# with a slope across its window (per unit of place, from the bottom to the top) and a slope with
# supply in percent a volt. The supply draws the four sources' currents and 10 uA more, or 500 nA
# with pd high.
proc block_dc_figures {offsets {window_slopes {}} {supply_slope 1.0} {missing ""}} {
    global supply
    set code_expression "(v(b0)/1.8 + 2*v(b1)/1.8 + 4*v(b2)/1.8)"
    set lines [list "vdd vdd 0 dc 1.98 pwl(0 0 10u 1.62 30u 1.62 31u 1.8 90u 1.8 91u 1.98 112u 1.98)" \
        "vplace place 0 pwl(0 0.5 50u 0.5 51u 0 70u 0 71u 1 90u 1 91u 0.5 112u 0.5)" \
        "vrequest request 0 0" "vb0 b0 0 0" "vb1 b1 0 0" "vb2 b2 0 0" "btemperature temperature 0 v=temper"]
    set sources {}
    foreach output {vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4} offset $offsets slope [concat $window_slopes [lrepeat 8 0]] {
        if {$output eq $missing} continue
        set current "1e-6*(4.0 + 0.1*$code_expression + $offset)*(1 + 0.01*$supply_slope*(v(vdd) - 1.8))*(1 + $slope*(v(place) - 0.5))"
        lappend lines "$output n$output 0 0" "b$output 0 n$output i = $current"
        if {[string match vr* $output]} {
            lappend sources "i($output)"
        }
    }
    lappend lines "bsupply vdd 0 i = ([join $sources +] + 10e-6)*(1 - v(request)/1.98) + 500e-9*v(request)/1.98"
    set deck [bench_on dc.sp [join $lines \n] [dict replace $supply output_target_ua 4.32] 27]
    set output [run_ngspice [scratch_dir block_dc] $deck]
    set result {}
    foreach name {trim_code trim_monotonic iout_min_ua iout_max_ua compliance_pct change_pct idd_ua pd_na} {
        set value [lindex [figures $output $name] 0]
        dict set result $name [expr {$value eq "" ? "" : [format %.4g $value]}]
    }
    return $result
}

test block-dc-1 {equal outputs: nearest code, least and greatest alike, supply change, supply and power-down currents} -body {
    block_dc_figures {0 0 0 0 0 0 0 0}
} -result {trim_code 3 trim_monotonic 1 iout_min_ua 4.3 iout_max_ua 4.3 compliance_pct 0 change_pct 0.36 idd_ua 10 pd_na 500}

test block-dc-2 {the least and greatest of eight unequal outputs, in one order and the other} -body {
    set one [block_dc_figures {0 -0.3 0 0 0 0 0.4 0}]
    set other [block_dc_figures {0 0.4 0 0 0 0 -0.3 0}]
    list [dict get $one iout_min_ua] [dict get $one iout_max_ua] [dict get $other iout_min_ua] [dict get $other iout_max_ua]
} -result {4 4.7 4 4.7}

test block-dc-3 {an output just under 3.25 uA reads just under it} -body {
    # The low output pulls the mean down, so the trim takes code 5: 4.5 - 1.251 = 3.249 uA.
    dict get [block_dc_figures {0 0 0 0 0 -1.251 0 0}] iout_min_ua
} -result 3.249

test block-dc-4 {the largest change across the window is taken, given to either output} -body {
    list [dict get [block_dc_figures {0 0 0 0 0 0 0 0} {0 0.0201 0 0 0 -0.01}] compliance_pct] \
        [dict get [block_dc_figures {0 0 0 0 0 0 0 0} {0 -0.01 0 0 0 0.0201}] compliance_pct]
} -result {2.01 2.01}

test block-dc-5 {a supply slope just past 3% over the range reads just past it} -body {
    # 8.37% a volt over 0.36 V is 3.013% of the nominal output.
    dict get [block_dc_figures {0 0 0 0 0 0 0 0} {} 8.37] change_pct
} -result 3.013

test block-dc-6 {with one output missing the bench prints no figure} -body {
    block_dc_figures {0 0 0 0 0 0 0 0} {} 1.0 vr4
} -result {trim_code {} trim_monotonic {} iout_min_ua {} iout_max_ua {} compliance_pct {} change_pct {} idd_ua {} pd_na {}}

test block-dc-7 {with a sink missing, not the last output, the bench prints no figure either} -body {
    dict get [block_dc_figures {0 0 0 0 0 0 0 0} {} 1.0 vs2] iout_min_ua
} -result {}

# BLOCK START-UP MEASUREMENT

# Every output of each copy is a step to its final value at a chosen delay after the copy's
# event; an output given as {delay final} overrides the copy's own. The kicked copy's outputs give
# the running value of 4.2 uA. The core's rs sits at 0.06 V, or at a given level in one copy.
# The outputs of copy release fall to zero over its short power-down from 1040 to 1045 us and
# step back at a delay of blip after it, and those of copy ramp over its supply dip from 600 us,
# back at a delay of dip after 605.1 us, and over its 50 ns power-down, back at a delay of glitch
# after 1045.06 us.
proc block_startup_run {delays {odd {}} {missing ""} {false_copy ""} {rs_level 100} {drawn 0} {blip 0} {glitch 0} {dip 0}} {
    set lines {}
    foreach copy {ramp release pulse kicked} event {10e-6 210e-6 1050e-6 0} delay [concat $delays 0] {
        set level [expr {$copy eq $false_copy ? $rs_level : 0.06}]
        set supply_current [expr {$copy eq $false_copy ? $drawn : 0}]
        lappend lines "v$copy vdd_$copy 0 1.8" "idrawn_$copy vdd_$copy 0 pwl(0 0 5u 0 5.1u ${supply_current}u 6u ${supply_current}u 6.1u 0)"
        lappend lines ".subckt standin_$copy port" "xcore port standin_core_$copy" "rpg pg port 1k" ".ends" \
            ".subckt standin_core_$copy port" "vrs rs 0 $level" "rrs rs port 1meg" ".ends" "x$copy n_$copy standin_$copy" "rport_$copy n_$copy 0 1k"
        foreach output {vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4} {
            if {"${output}_$copy" eq $missing} continue
            set shape [list $delay 4.2]
            if {[dict exists $odd ${output}_$copy]} {
                set shape [dict get $odd ${output}_$copy]
            }
            lassign $shape wait final
            set before [expr {$event + $wait*1e-6 - 10e-9}]
            set after [expr {$event + $wait*1e-6}]
            set name ${output}_$copy
            if {$copy eq "kicked"} {
                lappend lines "$name n$name 0 0" "i$name 0 n$name dc ${final}u"
            } elseif {$copy eq "release"} {
                set back [expr {1045e-6 + $blip*1e-6}]
                lappend lines "$name n$name 0 0" "i$name 0 n$name pwl(0 0 $before 0 $after ${final}u 1040u ${final}u 1040.01u 0 [expr {$back - 10e-9}] 0 $back ${final}u)"
            } elseif {$copy eq "ramp"} {
                set back [expr {1045.06e-6 + $glitch*1e-6}]
                set dip_back [expr {605.1e-6 + $dip*1e-6}]
                lappend lines "$name n$name 0 0" "i$name 0 n$name pwl(0 0 $before 0 $after ${final}u 600u ${final}u 600.01u 0 [expr {$dip_back - 5e-9}] 0 $dip_back ${final}u 1045u ${final}u 1045.01u 0 [expr {$back - 5e-9}] 0 $back ${final}u)"
            } else {
                lappend lines "$name n$name 0 0" "i$name 0 n$name pwl(0 0 $before 0 $after ${final}u)"
            }
        }
    }
    lappend lines "btemperature temperature 0 v=temper" "vmode mode 0 0" "vb0 hold0 0 0" "vb1 hold1 0 0" "vb2 hold2 0 0"
    foreach bit {0 1 2} {
        lappend lines "vstep$bit step$bit 0 pwl(0 0 45u 0 45.01u 1.8)"
    }
    set deck [bench_on startup.sp [join $lines \n] {vdd 1.8 output_target_ua 4.18 trim_temp 27} 27]
    return [run_ngspice [scratch_dir block_startup] $deck]
}

# The start-up times at both codes and the false states that the run printed
proc block_startup_figures {args} {
    set output [block_startup_run {*}$args]
    list [lmap value [figures $output time_us] {format %.2f $value}] \
        [concat [figures $output false_state_code0] [figures $output false_state_code2]]
}

# The start-up times at both codes and the blip's, the glitch's and the dip's own times
proc block_blip_figures {delays blip {odd {}} {glitch 0} {dip 0}} {
    set output [block_startup_run $delays $odd "" "" 100 0 $blip $glitch $dip]
    list [lmap value [figures $output time_us] {format %.2f $value}] \
        [lmap value [figures $output blip_us] {format %.2f $value}] \
        [lmap value [figures $output glitch_us] {format %.2f $value}] \
        [lmap value [figures $output dip_us] {format %.2f $value}]
}

# The kicked copy's outputs follow the code that the bench's own trim drive gives the decoder,
# 3.5 + 0.2 x code uA; the other copies give 4.2 uA. The rs of one copy may sit at 100 V.
proc block_stepped_run {target {false_copy ""}} {
    global root
    set text [isabias::read_file [file join $root benches startup.sp]]
    if {![regexp {(?s)\n(vmode .*?)\nxdecoder } $text - drive]} {
        error "startup.sp has no trim drive"
    }
    set lines [list $drive "btemperature temperature 0 v=temper"]
    foreach copy {ramp release pulse kicked} {
        lappend lines "v$copy vdd_$copy 0 1.8" ".subckt standin_$copy port" "xcore port standin_core_$copy" ".ends" \
            ".subckt standin_core_$copy port" "vrs rs 0 [expr {$copy eq $false_copy ? 100 : 0.06}]" "rrs rs port 1meg" ".ends" \
            "x$copy n_$copy standin_$copy" "rport_$copy n_$copy 0 1k"
        foreach output {vs1 vs2 vs3 vs4 vr1 vr2 vr3 vr4} {
            set name ${output}_$copy
            set current [expr {$copy eq "kicked" ? "1e-6*(3.5 + 0.2*(v(b0) + 2*v(b1) + 4*v(b2))/1.8)" : "4.2e-6"}]
            lappend lines "$name n$name 0 0" "b$name 0 n$name i = $current"
        }
    }
    set deck [bench_on startup.sp [join $lines \n] [list vdd 1.8 output_target_ua $target trim_temp 27] 27]
    run_ngspice [scratch_dir block_stepped] $deck
}

test block-startup-16 {the codes step within one run, and the code nearest the target is kept on either side of a midpoint} -body {
    lmap target {4.19 4.21 4.89} {figures [block_stepped_run $target] startup_code}
} -result {3 4 7}

test block-startup-17 {after a stepped trim search, a copy in a false state is run again at every step at both codes} -body {
    set output [block_stepped_run 4.19 pulse]
    list [figures $output false_state_code3] [figures $output false_state_code0] [figures $output time_us]
} -result {{0.1 0.07 0.13} {0.1 0.07 0.13} {}}

# The looks on the way: an output of the ramp copy under half of the kicked copy's at 110 us, or
# of the release copy at 310 us, leaves the rest of the run out at both codes; just over half
# does not.
proc block_quick_look {level {copy ramp}} {
    set output [block_startup_run {1 1 1} [list vr2_$copy [list 1 $level]]]
    list [lmap value [figures $output time_us] {format %.2f $value}] \
        [concat [figures $output not_started_code0]] [llength [figures $output blip_us]]
}

test block-startup-18 {a ramp copy's output just under half of the kicked copy's reads the run length at once} -body {
    block_quick_look 2.09
} -result {{100.00 100.00} {1 1} 0}

test block-startup-19 {just over half, the block is run in full and reads the run length from the long run} -body {
    block_quick_look 2.11
} -result {{100.00 100.00} {} 2}

test block-startup-20 {a release copy's output just under half of the kicked copy's at 310 us reads the run length at once} -body {
    block_quick_look 2.09 release
} -result {{100.00 100.00} {1 1} 0}

test block-startup-21 {just over half at 310 us, the block is run in full and reads the run length from the long run} -body {
    block_quick_look 2.11 release
} -result {{100.00 100.00} {} 2}

test block-startup-1 {the worst output of the three copies is the start-up time, at both codes} -body {
    block_startup_figures {5 2 3} {vr3_release {7 4.2}}
} -result {{7.00 7.00} {}}

test block-startup-2 {the worst is the largest given to another copy and output} -body {
    block_startup_figures {7 2 3} {vs2_pulse {5 4.2}}
} -result {{7.00 7.00} {}}

test block-startup-3 {an output that settles just past 20 us reads just past 20 us} -body {
    block_startup_figures {1 1 1} {vs4_ramp {20.5 4.2}}
} -result {{20.50 20.50} {}}

test block-startup-4 {an output that ends just outside the band has not started} -body {
    block_startup_figures {1 1 1} {vr1_release {1 4.42}}
} -result {{100.00 100.00} {}}

test block-startup-5 {an output that ends just inside the band settles at its delay} -body {
    block_startup_figures {1 1 1} {vr1_release {4 4.40}}
} -result {{4.00 4.00} {}}

test block-startup-6 {with one output of the kicked copy missing the bench prints no time} -body {
    block_startup_figures {1 1 1} {} vs3_kicked
} -result {{} {}}

test block-startup-7 {a copy whose rs leaves the rails in every run at all three steps voids the run} -body {
    block_startup_figures {1 1 1} {} "" pulse
} -result {{} {0.1 0.07 0.13 0.1 0.07 0.13}}

test block-startup-8 {an rs just past either rail is a false state, and just inside it is not} -body {
    list [block_startup_figures {1 1 1} {} "" ramp 1.81] [block_startup_figures {1 1 1} {} "" ramp -1.81] \
        [block_startup_figures {1 1 1} {} "" ramp 1.79]
} -result {{{} {0.1 0.07 0.13 0.1 0.07 0.13}} {{} {0.1 0.07 0.13 0.1 0.07 0.13}} {{1.00 1.00} {}}}

test block-startup-9 {a copy's supply just past 1 mA is a false state, and just under it is not} -body {
    list [block_startup_figures {1 1 1} {} "" release 0.06 1010] [block_startup_figures {1 1 1} {} "" release 0.06 990]
} -result {{{} {0.1 0.07 0.13 0.1 0.07 0.13}} {{1.00 1.00} {}}}

test block-startup-10 {an output of copy release that settles 25 us after the short power-down sets both figures} -body {
    block_blip_figures {5 2 3} 25
} -result {{25.00 25.00} {25.00 25.00} {0.00 0.00} {0.00 0.00}}

test block-startup-11 {a blip quicker than another copy's start-up leaves the worst to that copy} -body {
    block_blip_figures {7 2 3} 4
} -result {{7.00 7.00} {4.00 4.00} {0.00 0.00} {0.00 0.00}}

test block-startup-12 {outputs still off at the end of the run after the blip have not started} -body {
    block_blip_figures {1 1 1} 120
} -result {{100.00 100.00} {100.00 100.00} {0.00 0.00} {0.00 0.00}}

test block-startup-13 {an output of copy ramp that settles 21 us after the glitch sets the time and its own figure} -body {
    block_blip_figures {5 2 3} 4 {} 21
} -result {{21.00 21.00} {4.00 4.00} {21.00 21.00} {0.00 0.00}}

test block-startup-14 {a glitch quicker than the blip leaves the worst to the blip} -body {
    block_blip_figures {1 1 1} 9 {} 6
} -result {{9.00 9.00} {9.00 9.00} {6.00 6.00} {0.00 0.00}}

test block-startup-15 {an output of copy ramp that settles 23 us after the supply dip sets the time and its own figure} -body {
    block_blip_figures {5 2 3} 4 {} 6 23
} -result {{23.00 23.00} {4.00 4.00} {6.00 6.00} {23.00 23.00}}

# BLOCK POWER-DOWN MEASUREMENT

# The stand-in block holds its gates gn, gp and vcp at given levels and its core's rs at 0.06 V,
# or at a given level. Every output carries the running current from 10 to 50 us and the given
# off current from then on, or its own {running off} pair. A name in missing leaves that output
# or gate out.
proc powerdown_figures {gates {running 4.2} {off 0.1} {odd {}} {missing ""} {rs 0.06}} {
    set lines [list "vdd vdd 0 1.8" ".subckt standin_core" "vrs rs 0 $rs" ".ends" ".subckt standin_block"]
    dict for {gate level} $gates {
        if {$gate ne $missing} {
            lappend lines "v$gate $gate 0 $level"
        }
    }
    lappend lines "xcore standin_core" ".ends" "xdut standin_block"
    foreach output {vsink1 vsink2 vsink3 vsink4 vsource1 vsource2 vsource3 vsource4} {
        if {$output eq $missing} continue
        lassign [expr {[dict exists $odd $output] ? [dict get $odd $output] : [list $running $off]}] on leak
        lappend lines "$output n$output 0 0" "i$output 0 n$output pwl(0 0 10u 0 10.1u ${on}u 50u ${on}u 50.1u ${leak}n)"
    }
    set deck [bench_on powerdown.sp [join $lines \n] {vdd 1.8} 27]
    set output [run_ngspice [scratch_dir block_powerdown] $deck]
    set result {}
    foreach name {running_ua gn_mv gp_mv vcp_mv gate_mv out_na} {
        set value [lindex [figures $output $name] 0]
        lappend result [expr {$value eq "" ? "" : [format %.4g $value]}]
    }
    return $result
}

test block-powerdown-1 {each gate's distance from its off rail and the greatest of them} -body {
    powerdown_figures {gn 0.03 gp 1.78 vcp 1.79}
} -result {4.2 30 20 10 30 0.1}

test block-powerdown-2 {the greatest gate distance is taken from gp or from vcp} -body {
    list [lindex [powerdown_figures {gn 0.01 gp 1.76 vcp 1.8}] 4] [lindex [powerdown_figures {gn 0.01 gp 1.8 vcp 1.76}] 4]
} -result {40 40}

test block-powerdown-3 {a gate just past 50 mV on either side of its rail reads just past it} -body {
    list [lindex [powerdown_figures {gn 0.0501 gp 1.8 vcp 1.8}] 4] [lindex [powerdown_figures {gn -0.0501 gp 1.8 vcp 1.8}] 4] \
        [lindex [powerdown_figures {gn 0 gp 1.8 vcp 1.8501}] 4]
} -result {50.1 50.1 50.1}

test block-powerdown-4 {the greatest output current in power-down, given to a sink or to a source} -body {
    list [lindex [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 1 {vsink3 {4.2 126}}] 5] \
        [lindex [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 1 {vsource2 {4.2 126}}] 5]
} -result {126 126}

test block-powerdown-5 {the least running output is read, and a block under 1 uA before the power-down gives no figure} -body {
    list [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 0.1 {vsource4 {1.01 0.1}}] \
        [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 0.1 {vsink2 {0.99 0.1}}]
} -result {{1.01 0 0 0 0 0.1} {{} {} {} {} {} {}}}

test block-powerdown-6 {a missing output or gate gives no figure} -body {
    list [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 0.1 {} vsource3] [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 0.1 {} vcp]
} -result {{{} {} {} {} {} {}} {{} {} {} {} {} {}}}

test block-powerdown-7 {an rs just past a rail is a false state and gives no figure, just inside it is read} -body {
    list [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 0.1 {} "" 1.81] [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 0.1 {} "" -1.81] \
        [lindex [powerdown_figures {gn 0 gp 1.8 vcp 1.8} 4.2 0.1 {} "" 1.79] 0]
} -result {{{} {} {} {} {} {}} {{} {} {} {} {} {}} 4.2}

cleanupTests
