package require math::optimize

namespace eval isabias::char {
    variable sweep_step 0.05
    variable mismatch_samples 300
    variable mismatch_seed 1
    variable fit_temperatures {-40 0 27 85 125}
    variable res_temperatures {-40 27 125}
    variable res_volts 0.1
    variable window {1e-3 100}
    variable condition_least 1e-4
    variable triode_level 3.0
    variable psi 0.8
}

# KIT FILES AND NGSPICE

proc isabias::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc isabias::char::kit_file {kit relative} {
    set path [file join [isabias::pdk_root] [dict get $kit process] $relative]
    if {![file exists $path]} {
        isabias::fail "kit [dict get $kit name]: $path does not exist (is PDK_ROOT right?)"
    }
    return $path
}

proc isabias::char::model_lines {kit corner} {
    if {![dict exists $kit libraries $corner]} {
        isabias::fail "kit [dict get $kit name] names no library for '$corner'"
    }
    lmap entry [dict get $kit libraries $corner] {
        lassign $entry relative section
        format {.lib "%s" %s} [kit_file $kit $relative] $section
    }
}

proc isabias::char::spiceinit {kit} {
    set lines [list "set num_threads=1" "set ngbehavior=hsa"]
    foreach relative [dict get $kit osdi] {
        lappend lines "osdi '[kit_file $kit $relative]'"
    }
    return [join $lines \n]\n
}

proc isabias::char::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# One deck a folder, one thread a run. Any error line of ngspice fails the run, because a
# sweep that lost a device can still print the others.
proc isabias::char::run {folder kit deck} {
    if {[auto_execok ngspice] eq ""} {
        isabias::fail "ngspice is not on the PATH"
    }
    file mkdir $folder
    write_text [file join $folder deck.sp] $deck
    write_text [file join $folder .spiceinit] [spiceinit $kit]
    set status [catch {exec sh -c {cd "$0" && exec ngspice -b deck.sp} $folder 2>@1} output]
    write_text [file join $folder ngspice.out] $output
    if {$status} {
        isabias::fail "ngspice failed in $folder: [string range $output end-600 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match -nocase "*simulation interrupted*" $line]} {
            isabias::fail "ngspice reported '[string trim $line]' in $folder"
        }
    }
    return $output
}

# A table from wrdata with one scale column and vector names on the first line. Every row must
# have every column as a number, and the count of rows is known beforehand.
proc isabias::char::read_table {path rows} {
    if {![file exists $path]} {
        isabias::fail "ngspice wrote no table $path"
    }
    set lines [lmap line [split [string trim [isabias::read_file $path]] \n] {
        expr {[string trim $line] eq "" ? [continue] : [string trim $line]}
    }]
    if {[llength $lines] == 0} {
        isabias::fail "$path: empty table"
    }
    set names [lindex $lines 0]
    set data {}
    foreach line [lrange $lines 1 end] {
        if {[catch {llength $line} count] || $count != [llength $names]} {
            isabias::fail "$path: cannot read row '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                isabias::fail "$path: '$value' is not a number in row '$line'"
            }
        }
        lappend data $line
    }
    if {[llength $data] != $rows} {
        isabias::fail "$path: [llength $data] rows where $rows were expected"
    }
    set columns {}
    foreach name $names index [lsearch -all $names *] {
        dict set columns [string tolower $name] [lmap row $data {lindex $row $index}]
    }
    return $columns
}

proc isabias::char::column {table name path} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        isabias::fail "$path: no column $name"
    }
    dict get $table $name
}

# INSTANCES

proc isabias::char::size_text {kit value} {
    return "[format %g $value][dict get $kit size_unit]"
}

proc isabias::char::mos_line {kit name kind w l d g s b} {
    set spec [dict get $kit devices $kind]
    format "X%s %s %s %s %s %s w=%s l=%s" $name $d $g $s $b [dict get $spec model] \
        [size_text $kit $w] [size_text $kit $l]
}

proc isabias::char::res_line {kit name w l a b sub} {
    set spec [dict get $kit devices rhigh]
    set model [isabias::device_model $spec [dict create w $w l $l] $name]
    set parameters [lmap key [dict get $spec params] {
        format "%s=%s" $key [size_text $kit [expr {$key eq "w" ? $w : $l}]]
    }]
    format "X%s %s %s %s %s %s" $name $a $b $sub $model [join $parameters]
}

# MOS SWEEPS

# Every device shares the gate sweep, run once at each drain voltage; a PMOS sees the sweeps
# mirrored below its source and bulk at 0 V, so that all currents are read in the NMOS sense.
# A device is {name kind w l bodies}, one copy for each source-to-bulk voltage in bodies.
proc isabias::char::sweep_deck {kit corner celsius devices vds_list} {
    variable sweep_step
    set vdd [lindex [dict get $kit supply] 1]
    set lines [list "* isabias characterisation of [dict get $kit name], $corner at $celsius C"]
    lappend lines {*}[model_lines $kit $corner] ".temp $celsius"
    lappend lines "vg g 0 0" "vd d 0 [lindex $vds_list 0]" "egp gp 0 g 0 -1" "edp dp 0 d 0 -1"
    set bulks {}
    set vectors {}
    foreach device $devices {
        lassign $device name kind w l bodies
        foreach vsb $bodies {
            set copy [copy_name $name $vsb]
            if {$vsb == 0} {
                set body 0
            } else {
                set body [string map {. p} "b[string index $kind 0]$vsb"]
                if {$body ni $bulks} {
                    lappend bulks $body
                    lappend lines "v$body $body 0 [expr {$kind eq "nmos" ? -$vsb : $vsb}]"
                }
            }
            if {$kind eq "nmos"} {
                lappend lines "v$copy d d$copy 0" [mos_line $kit $copy nmos $w $l d$copy g 0 $body]
            } else {
                lappend lines "v$copy d$copy dp 0" [mos_line $kit $copy pmos $w $l d$copy gp 0 $body]
            }
            lappend vectors "i(v$copy)"
        }
    }
    set points [expr {int(round($vdd / $sweep_step)) + 1}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
    foreach vds $vds_list index [lsearch -all $vds_list *] {
        lappend lines "alter vd dc = $vds" "dc vg 0 $vdd $sweep_step" "wrdata sweep_$index.txt v(d) [join $vectors]"
    }
    lappend lines ".endc" ".end"
    list [join $lines \n]\n $points
}

proc isabias::char::copy_name {name vsb} {
    expr {$vsb == 0 ? $name : [string map {. p} "${name}_b$vsb"]}
}

# Each device's curve is a list of {vg vs vd current} from the bulk, every copy and every drain
# voltage together.
proc isabias::char::sweep {folder kit corner celsius devices vds_list} {
    lassign [sweep_deck $kit $corner $celsius $devices $vds_list] deck rows
    run $folder $kit $deck
    set curves {}
    foreach vds $vds_list index [lsearch -all $vds_list *] {
        set path [file join $folder sweep_$index.txt]
        set table [read_table $path $rows]
        set gates [lindex [dict values $table] 0]
        foreach drain [column $table v(d) $path] {
            if {abs($drain - $vds) > 1e-6} {
                isabias::fail "$path: drain at $drain V where $vds V was set"
            }
        }
        foreach device $devices {
            lassign $device name kind w l bodies
            foreach vsb $bodies {
                foreach vg $gates current [column $table i(v[copy_name $name $vsb]) $path] {
                    dict lappend curves $name [list [expr {$vg + $vsb}] [expr {double($vsb)}] [expr {$vds + $vsb}] $current]
                }
            }
        }
    }
    return $curves
}

# The points of a curve at the given drain voltages (from the source) and source voltages.
proc isabias::char::select {curve vds_list vsb_list} {
    lmap point $curve {
        lassign $point vg vs vd current
        set keep 0
        foreach vds $vds_list {
            if {abs($vd - $vs - $vds) < 1e-6} {set keep 1}
        }
        set body 0
        foreach vsb $vsb_list {
            if {abs($vs - $vsb) < 1e-6} {set body 1}
        }
        expr {$keep && $body ? $point : [continue]}
    }
}

# ONE-POINT CURRENTS

# Each point is {kind w l vg vs vd} in the NMOS sense, given as magnitudes from the bulk.
proc isabias::char::point_currents {folder kit corner celsius points} {
    set lines [list "* isabias check points of [dict get $kit name], $corner at $celsius C"]
    lappend lines {*}[model_lines $kit $corner] ".temp $celsius"
    set sign {nmos 1 pmos -1}
    set echoes {}
    set index 0
    foreach point $points {
        incr index
        lassign $point kind w l vg vs vd
        if {![dict exists $sign $kind]} {
            isabias::fail "point $index: kind '$kind' is not nmos or pmos"
        }
        set polarity [dict get $sign $kind]
        lappend lines "vg$index g$index 0 [expr {$polarity * $vg}]" \
            "vs$index s$index 0 [expr {$polarity * $vs}]" \
            "vd$index d$index 0 [expr {$polarity * $vd}]" \
            [mos_line $kit p$index $kind $w $l d$index g$index s$index 0]
        lappend echoes "echo \"point$index = \$&i(vd$index)\""
    }
    lappend lines ".control" "op" {*}$echoes ".endc" ".end"
    set output [run $folder $kit [join $lines \n]\n]
    set currents {}
    for {set index 1} {$index <= [llength $points]} {incr index} {
        if {![regexp -line "^point$index = (\\S+)\\s*$" $output - value] || ![string is double -strict $value]} {
            isabias::fail "no current for point $index in the ngspice output of $folder"
        }
        set polarity [dict get $sign [lindex $points $index-1 0]]
        lappend currents [expr {-$polarity * $value}]
    }
    return $currents
}

# FITTING

proc isabias::char::figures_from {values kelvin} {
    set figures [dict create kelvin $kelvin]
    foreach key {vt0 n gamma psi theta sigma delta knee lambda} {
        dict set figures $key [dict get $values $key]
    }
    dict set figures kp [expr {exp([dict get $values log_kp])}]
    return $figures
}

# The figures of one trial of the optimiser, or nothing when a value lies outside the physical
# range (n under 1, a negative gamma or theta, a DIBL knee outside 0.03 to 1 V), which the cost
# keeps out by a steep penalty.
proc isabias::char::trial {fixed free arguments kelvin} {
    set values $fixed
    foreach name $free value $arguments {
        dict set values $name $value
    }
    dict with values {}
    if {$n < 1.0 || $n > 4.0 || $gamma < 0 || $gamma > 3.0 || $theta < 0 || $knee < 0.03 || $knee > 1.0} {
        return ""
    }
    figures_from $values $kelvin
}

# COST LOOP

# The optimiser calls the cost about half a million times a kit, so its loop takes the drain
# current inline rather than through isabias::ekv_current, and the terms of the threshold that
# only held figures set are taken once per point. Every expression is the one of ekv_current,
# threshold and ekv_f with the same operands in the same order, so the currents are the same to
# the bit; tests fast-1 to fast-5 of tests/fit.test hold the two equal. Tcl 8.6 defines max() as
# a Tcl proc, which took a third of the loop's time, so the body term's floor is chosen with ?:,
# which returns the same argument as max() does.

# Each point {vg vs vd} as the loop takes it: VGS, VS, VDS, -|VDS|, and the body term and DIBL
# fall of the threshold where the held figures set them (psi, and delta with knee).
proc isabias::char::model_points {points {held {}}} {
    # HELD FIGURES
    set used {}
    foreach keys {psi {delta knee}} {
        if {[dict size [dict filter $held key {*}$keys]] == [llength $keys]} {
            foreach key $keys {
                if {![string is double -strict [dict get $held $key]]} {
                    isabias::fail "held $key '[dict get $held $key]' is not a number"
                }
                dict set used $key [dict get $held $key]
            }
        }
    }
    set prepared {}
    foreach point $points {
        if {[catch {llength $point} count] || $count < 3} {
            isabias::fail "cost point '$point' has no gate, source and drain voltage"
        }
        lassign $point vg vs vd
        foreach value [list $vg $vs $vd] {
            if {![string is double -strict $value]} {
                isabias::fail "cost point '$point': '$value' is not a number"
            }
        }
        set vds [expr {$vd - $vs}]
        set falloff [expr {-abs($vds)}]
        set root -
        if {[dict exists $used psi]} {
            set psi [dict get $used psi]
            set body_floor [expr {-0.9 * $psi}]
            set body [expr {$vs > $body_floor ? $vs : $body_floor}]
            set root [expr {sqrt($psi + $body) - sqrt($psi)}]
        }
        set drop -
        if {[dict exists $used knee]} {
            set drop [expr {[dict get $used delta] * (1.0 - exp($falloff / [dict get $used knee]))}]
        }
        lappend prepared [expr {$vg - $vs}] $vs $vds $falloff $root $drop
    }
    list $used $prepared
}

# The currents of isabias::ekv_current at the prepared points, for the figures of one length. The
# points come in groups of the given size (a point and its reference for the ratio cost), and the
# loop ends after the first group that holds a current not above zero, as the cost does.
proc isabias::char::model_currents {figures w l prepared {group 1}} {
    if {[dict exists $figures blend]} {
        isabias::fail "the cost loop takes the figures of one fitted length, not a blend"
    }
    foreach key {kelvin vt0 n kp gamma psi theta sigma delta knee lambda} {
        if {![dict exists $figures $key]} {
            isabias::fail "the cost loop's figures have no $key"
        }
        set $key [dict get $figures $key]
    }
    lassign $prepared used points
    dict for {key value} $used {
        if {[dict get $figures $key] != $value} {
            isabias::fail "the cost loop's points hold $key at $value, not [dict get $figures $key]"
        }
    }
    set held_root [dict exists $used psi]
    set held_drop [dict exists $used knee]

    # ONE TRIAL
    set ut [isabias::thermal_voltage $kelvin]
    set slope [expr {$n * $ut}]
    set specific [expr {2.0 * $n * $kp * $ut * $ut * $w / $l}]
    set mobility [expr {$theta * 2.0 * $ut}]
    set body_floor [expr {-0.9 * $psi}]
    set root_psi [expr {sqrt($psi)}]

    # EACH POINT
    set currents {}
    set stop 0
    foreach {vgs vs vds falloff root drop} $points {
        if {!$held_root} {
            set body [expr {$vs > $body_floor ? $vs : $body_floor}]
            set root [expr {sqrt($psi + $body) - $root_psi}]
        }
        if {!$held_drop} {
            set drop [expr {$delta * (1.0 - exp($falloff / $knee))}]
        }
        set overdrive [expr {$vgs - ($vt0 + $gamma * $root - $sigma * $vds - $drop)}]
        set scaled [expr {$overdrive / $slope}]
        set half [expr {$scaled > 80 ? 0.5 * $scaled + log(1.0 + exp(-0.5 * $scaled)) : log(1.0 + exp(0.5 * $scaled))}]
        set forward [expr {$half * $half}]
        set scaled [expr {($overdrive - $n * $vds) / $slope}]
        set half [expr {$scaled > 80 ? 0.5 * $scaled + log(1.0 + exp(-0.5 * $scaled)) : log(1.0 + exp(0.5 * $scaled))}]
        set reverse [expr {$half * $half}]
        set current [expr {$specific * ($forward - $reverse) * (1.0 + $lambda * $vds)
            / (1.0 + $mobility * sqrt($forward))}]
        lappend currents $current
        if {$current <= 0} {
            set stop 1
        }
        if {$stop && [llength $currents] % $group == 0} {
            break
        }
    }
    return $currents
}

# The squared error of ln(I) over the points in the fit window. The data are the prepared points
# and their measured currents.
proc isabias::char::cost_data {points held} {
    set measured_list [lmap point $points {
        set measured [lindex $point 3]
        if {![string is double -strict $measured]} {
            isabias::fail "cost point '$point' has no measured current"
        }
        set measured
    }]
    list [model_points $points $held] $measured_list
}

proc isabias::char::cost {data w l kelvin fixed free args} {
    set figures [trial $fixed $free $args $kelvin]
    if {$figures eq ""} {
        return 1e9
    }
    lassign $data prepared measured_list
    set total 0.0
    foreach model [model_currents $figures $w $l $prepared] measured $measured_list {
        if {$model <= 0} {
            return 1e9
        }
        set total [expr {$total + pow(log($model / $measured), 2)}]
    }
    return $total
}

proc isabias::char::minimise {cost points w l kelvin fixed free start scale {rounds 4}} {
    set data [${cost}_data $points $fixed]
    set best $start
    for {set round 0} {$round < $rounds} {incr round} {
        set result [math::optimize::nelderMead \
            [list isabias::char::$cost $data $w $l $kelvin $fixed $free] $best \
            -scale $scale -maxiter 3000 -ftol 1e-10]
        set best [dict get $result x]
        set scale [lmap value $scale {expr {$value / 4.0}}]
    }
    return $best
}

# The squared error of each point's ln(I) change from the point of the same gate and source
# voltages at the reference drain voltage, so that only the drain-voltage terms are judged. The
# data are each point followed by its reference, prepared, and the measured ln(I) changes.
proc isabias::char::ratio_cost_data {points held} {
    set pairs {}
    set changes {}
    foreach point $points {
        lassign $point vg vs vd measured reference_vd reference_current
        foreach value [list $measured $reference_vd $reference_current] {
            if {![string is double -strict $value]} {
                isabias::fail "ratio point '$point' has no measured current, reference drain voltage and reference current"
            }
        }
        lappend pairs [list $vg $vs $vd] [list $vg $vs $reference_vd]
        lappend changes [expr {log($measured / $reference_current)}]
    }
    list [model_points $pairs $held] $changes
}

proc isabias::char::ratio_cost {data w l kelvin fixed free args} {
    set figures [trial $fixed $free $args $kelvin]
    if {$figures eq ""} {
        return 1e9
    }
    lassign $data prepared changes
    set total 0.0
    foreach {model model_reference} [model_currents $figures $w $l $prepared 2] change $changes {
        if {$model <= 0 || $model_reference <= 0} {
            return 1e9
        }
        set total [expr {$total + pow(log($model / $model_reference) - $change, 2)}]
    }
    return $total
}

# Each point with the drain voltage and current of its reference point appended: the point of
# the same gate and source voltages whose VDS is the reference.
proc isabias::char::ratio_points {points curve reference_vds} {
    set references {}
    foreach point $curve {
        lassign $point vg vs vd current
        if {abs($vd - $vs - $reference_vds) < 1e-6} {
            dict set references [format "%.6f %.6f" $vg $vs] [list $vd $current]
        }
    }
    lmap point $points {
        lassign $point vg vs vd current
        set key [format "%.6f %.6f" $vg $vs]
        if {![dict exists $references $key] || abs($vd - $vs - $reference_vds) < 1e-6} continue
        lassign [dict get $references $key] reference_vd reference_current
        if {$reference_current <= 0} continue
        list $vg $vs $vd $current $reference_vd $reference_current
    }
}

# Points below the saturation drain voltage are kept only up to moderate inversion, where the
# low-VDS sweeps carry the DIBL that a cascoded device sees; deeper in they are in triode.
proc isabias::char::window_points {curve figures w l {saturated 0.0} {least ""}} {
    variable window
    variable triode_level
    lassign $window lowest greatest
    if {$least eq ""} {
        set least $lowest
    }
    set kept {}
    foreach point $curve {
        lassign $point vg vs vd current
        if {$current <= 0} continue
        set level [isabias::inversion_level $figures $w $l $vg $vs $vd]
        if {$level < $least || $level > $greatest} continue
        if {$vd - $vs < $saturated - 1e-6 && $level > $triode_level} continue
        lappend kept $point
    }
    return $kept
}

# Starting values: the slope factor from the steepest subthreshold slope, VT0 and kp from the
# steepest rise of sqrt(I), both on the curve at the highest VDS with the source on the bulk.
proc isabias::char::first_guess {curve w l kelvin} {
    set ut [isabias::thermal_voltage $kelvin]
    set top_vd [lindex [lsort -real -index 2 [lmap point $curve {expr {[lindex $point 1] == 0 ? $point : [continue]}}]] end 2]
    set points [lsort -real -index 0 [lmap point $curve {
        lassign $point vg vs vd current
        expr {$vs == 0 && abs($vd - $top_vd) < 1e-6 && $current > 1e-13 ? $point : [continue]}
    }]]
    if {[llength $points] < 6} {
        isabias::fail "too few points with current to fit (L = $l um)"
    }
    set steepest 0.0
    set rise 0.0
    set at {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a vg_a - - i_a
        lassign $b vg_b - - i_b
        set slope [expr {log($i_b / $i_a) / ($vg_b - $vg_a)}]
        set steepest [expr {max($steepest, $slope)}]
        set root_slope [expr {(sqrt($i_b) - sqrt($i_a)) / ($vg_b - $vg_a)}]
        if {$root_slope > $rise} {
            set rise $root_slope
            set at $b
        }
    }
    set n [expr {max(1.05, min(2.5, 1.0 / ($ut * $steepest)))}]
    lassign $at vg - - current
    set vt0 [expr {$vg - sqrt($current) / $rise}]
    set kp [expr {2.0 * $n * $rise * $rise * $l / $w}]
    dict create vt0 $vt0 log_kp [expr {log($kp)}] n $n gamma 0.4 psi $isabias::char::psi \
        theta 0.1 sigma 0.01 delta 0.0 knee 0.1 lambda 0.05
}

# Fits the free parameters, starting from and holding the others at the values given; the fit
# window is found again after each pass. Options: -passes, -rounds, -saturated (the drain voltage
# below which only points up to moderate inversion count), -least (the lowest inversion level),
# and -reference (a drain voltage, which judges the change from it rather than the current).
proc isabias::char::fit_free {curve w l kelvin values free args} {
    set options [dict merge {-passes 2 -rounds 4 -saturated 0.0 -least "" -reference ""} $args]
    set scales {vt0 0.03 log_kp 0.3 n 0.1 gamma 0.1 theta 0.1 sigma 0.01 delta 0.01 knee 0.1 lambda 0.03}
    set fixed [dict remove $values {*}$free]
    for {set pass 1} {$pass <= [dict get $options -passes]} {incr pass} {
        set points [window_points $curve [figures_from $values $kelvin] $w $l \
            [dict get $options -saturated] [dict get $options -least]]
        set cost cost
        if {[dict get $options -reference] ne ""} {
            set points [ratio_points $points $curve [dict get $options -reference]]
            set cost ratio_cost
        }
        if {[llength $points] < 8} {
            isabias::fail "too few points in the fit window (L = $l um, pass $pass)"
        }
        set vector [minimise $cost $points $w $l $kelvin $fixed $free \
            [lmap name $free {dict get $values $name}] [lmap name $free {dict get $scales $name}] \
            [dict get $options -rounds]]
        foreach name $free value $vector {
            dict set values $name $value
        }
    }
    return $values
}

# The full fit at the reference temperature and typical process, in three steps: every
# parameter but the low-VDS DIBL term on the saturated points (VDS of half and all of the
# supply, and the body-biased copies); the drain-voltage terms on the change of current from
# half the supply over every drain voltage; then VT0, kp, n and theta again on the saturated
# points.
proc isabias::char::fit_reference {curve w l kelvin half supply bodies} {
    set saturated [concat [select $curve [list $half $supply] 0] [select $curve [list $half] $bodies]]
    set values [fit_free $saturated $w $l $kelvin [first_guess $saturated $w $l $kelvin] \
        {vt0 log_kp n gamma theta sigma lambda} -passes 3]
    set drain [select $curve [drain_list $curve] 0]
    set values [fit_free $drain $w $l $kelvin $values {sigma delta knee lambda} -saturated $half -reference $half]
    set values [fit_free $saturated $w $l $kelvin $values {vt0 log_kp n theta} -passes 2]
    set figures [figures_from $values $kelvin]
    list $values [window_points $saturated $figures $w $l]
}

proc isabias::char::drain_list {curve} {
    lsort -unique -real [lmap point $curve {expr {[lindex $point 2] - [lindex $point 1]}}]
}

proc isabias::char::errors_pct {figures points w l} {
    set squares 0.0
    set worst 0.0
    foreach point $points {
        lassign $point vg vs vd measured
        set error [expr {100.0 * ([isabias::ekv_current $figures $w $l $vg $vs $vd] / $measured - 1.0)}]
        set squares [expr {$squares + $error * $error}]
        set worst [expr {max($worst, abs($error))}]
    }
    list [expr {sqrt($squares / [llength $points])}] $worst
}

# Least-squares line through the points {x y}, as {slope intercept}.
proc isabias::char::line {points} {
    set count [llength $points]
    if {$count < 2} {
        isabias::fail "a line needs two points or more"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        isabias::fail "a line through points of one abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    list $slope [expr {($sy - $slope * $sx) / $count}]
}

# MISMATCH

# Every instance of a size sees the same gate sweep. Its current's deviation from the geometric
# mean of the size, d(vg) = ln(I/Imean), is fitted per instance to dbeta/beta - (gm/I) dVT over
# the points from weak to strong inversion, and AVT and ABETA follow from the spread of the
# pairs, sigma(pair) = sqrt(2) sigma(single).
proc isabias::char::mismatch_deck {kit samples sizes} {
    variable sweep_step
    set vdd [lindex [dict get $kit supply] 1]
    set lines [list "* isabias mismatch sampling of [dict get $kit name]"]
    lappend lines {*}[model_lines $kit mismatch] ".temp 27" ".option seed=$isabias::char::mismatch_seed"
    lappend lines "vg g 0 0" "vd d 0 [expr {$vdd / 2.0}]" "egp gp 0 g 0 -1" "edp dp 0 d 0 -1"
    set vectors {}
    foreach kind {nmos pmos} {
        foreach size $sizes {
            lassign $size w l
            for {set index 1} {$index <= $samples} {incr index} {
                set name [mismatch_name $kind $w $l $index]
                if {$kind eq "nmos"} {
                    lappend lines "v$name d d$name 0" [mos_line $kit $name nmos $w $l d$name g 0 0]
                } else {
                    lappend lines "v$name d$name dp 0" [mos_line $kit $name pmos $w $l d$name gp 0 0]
                }
                lappend vectors "i(v$name)"
            }
        }
    }
    set rows [expr {int(round($vdd / $sweep_step)) + 1}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "dc vg 0 $vdd $sweep_step" "wrdata mismatch.txt [join $vectors]" ".endc" ".end"
    list [join $lines \n]\n $rows
}

proc isabias::char::mismatch_name {kind w l index} {
    string map {. p} "m[string index $kind 0]_${w}_${l}_$index"
}

proc isabias::char::deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {sqrt($squares / ($count - 1))}
}

# Curves is a list of current lists, one per instance, on the gate voltages vgs; figures is the
# typical fit of the size for the window.
proc isabias::char::mismatch_spread {vgs curves figures w l vds} {
    set count [llength $curves]
    set log_mean [lmap index [lsearch -all $vgs *] {
        set total 0.0
        foreach curve $curves {
            set current [lindex $curve $index]
            if {$current <= 0} {
                isabias::fail "mismatch sample with no current at VG = [lindex $vgs $index]"
            }
            set total [expr {$total + log($current)}]
        }
        expr {$total / $count}
    }]
    set used {}
    for {set index 1} {$index < [llength $vgs] - 1} {incr index} {
        set vg [lindex $vgs $index]
        set level [isabias::inversion_level $figures $w $l $vg 0.0 $vds]
        if {$level < 0.03 || $level > 30} continue
        set slope [expr {([lindex $log_mean $index+1] - [lindex $log_mean $index-1])
            / ([lindex $vgs $index+1] - [lindex $vgs $index-1])}]
        lappend used [list $index $slope]
    }
    if {[llength $used] < 4} {
        isabias::fail "too few mismatch points between weak and strong inversion ($w/$l)"
    }
    set shifts {}
    set gains {}
    foreach curve $curves {
        set points [lmap entry $used {
            lassign $entry index slope
            list [expr {-$slope}] [expr {log([lindex $curve $index]) - [lindex $log_mean $index]}]
        }]
        lassign [line $points] shift gain
        lappend shifts $shift
        lappend gains $gain
    }
    set area [expr {sqrt($w * $l)}]
    dict create w $w l $l samples $count \
        avt_mv_um [expr {sqrt(2.0) * [deviation $shifts] * $area * 1e3}] \
        abeta_pct_um [expr {sqrt(2.0) * [deviation $gains] * $area * 100.0}]
}

# Pelgrom's constant over several sizes, each size weighted alike: the mean of sigma^2 W L.
proc isabias::char::pelgrom {entries key} {
    set total 0.0
    foreach entry $entries {
        set total [expr {$total + pow([dict get $entry $key], 2)}]
    }
    expr {sqrt($total / [llength $entries])}
}

# RESISTORS

proc isabias::char::res_deck {kit corner celsius {probe ""}} {
    variable res_volts
    set lines [list "* isabias resistor characterisation of [dict get $kit name], $corner at $celsius C"]
    lappend lines {*}[model_lines $kit $corner] ".temp $celsius"
    set echoes {}
    foreach w [dict get $kit res_widths] {
        foreach l [dict get $kit res_lengths] {
            set name [res_name $w $l]
            lappend lines "v$name a$name 0 $res_volts" [res_line $kit $name $w $l a$name 0 0]
            lappend echoes "echo \"$name = \$&i(v$name)\""
        }
    }
    if {$probe ne ""} {
        lappend lines "bprobe probe 0 v=\{$probe\}" "rprobe probe 0 1meg"
        lappend echoes "echo \"probe = \$&v(probe)\""
    }
    lappend lines ".control" "op" {*}$echoes ".endc" ".end"
    join $lines \n
}

proc isabias::char::res_name {w l} {
    string map {. p} "r_${w}_$l"
}

proc isabias::char::res_values {folder kit corner celsius {probe ""}} {
    variable res_volts
    set output [run $folder $kit [res_deck $kit $corner $celsius $probe]\n]
    set values {}
    foreach w [dict get $kit res_widths] {
        foreach l [dict get $kit res_lengths] {
            set name [res_name $w $l]
            if {![regexp -line "^$name = (\\S+)\\s*$" $output - current] || ![string is double -strict $current]} {
                isabias::fail "no current for resistor $name in the ngspice output of $folder"
            }
            dict set values $w $l [expr {-$res_volts / $current}]
        }
    }
    if {$probe ne ""} {
        if {![regexp -line {^probe = (\S+)\s*$} $output - value] || ![string is double -strict $value]} {
            isabias::fail "no value for $probe in the ngspice output of $folder"
        }
        dict set values probe $value
    }
    return $values
}

# R = ohm_per_um L + end_ohm for each width.
proc isabias::char::res_lines {values kit} {
    set lines {}
    foreach w [dict get $kit res_widths] {
        dict set lines $w [line [lmap l [dict get $kit res_lengths] {list $l [dict get $values $w $l]}]]
    }
    return $lines
}

# The model card's coefficients of the body and heads, which this kit's ngspice model does not
# apply to the body. The body's tc1 is written in terms of the sheet parameter.
proc isabias::char::model_card {kit} {
    lassign [dict get $kit model_card] relative subcircuit
    set text [isabias::read_file [kit_file $kit $relative]]
    if {![regexp "(?s)\\.subckt\\s+$subcircuit\\s(.*?)\\.ends\\s+$subcircuit" $text - body]} {
        isabias::fail "no subcircuit $subcircuit in $relative"
    }
    set number {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?}
    if {![regexp "\\.model resbody r tc1 = \\{($number)($number)\\*(\\w+)\\} tc2 = ($number) tnom = ($number)" \
            $body - base per_ohm parameter body_tc2 tnom]} {
        isabias::fail "cannot read the body coefficients of $subcircuit in $relative"
    }
    if {![regexp "\\.model reshead r tc1 = ($number) tc2 = ($number) tnom = ($number)" $body - head_tc1 head_tc2]} {
        isabias::fail "cannot read the head coefficients of $subcircuit in $relative"
    }
    dict create base $base per_ohm $per_ohm parameter $parameter body_tc2 $body_tc2 tnom $tnom \
        head_tc1 $head_tc1 head_tc2 $head_tc2
}

# WHOLE CHARACTERISATION

proc isabias::char::log {message} {
    puts stderr "characterize: $message"
}

proc isabias::characterize {kit_name folder} {
    set kit [load_kit $kit_name]
    foreach key {libraries lengths widths fit_width res_widths res_lengths mismatch_sizes osdi size_unit} {
        if {![dict exists $kit $key]} {
            fail "kit $kit_name has no $key for characterisation"
        }
    }
    set mos [char::fit_mos $kit $folder]
    set fit [dict create mos $mos]
    set mismatch [char::fit_mismatch $kit $folder $fit]
    lassign [char::fit_res $kit $folder] res sheet res_card
    dict create kit $kit_name conditions [dict create reference_width_um [dict get $kit fit_width] \
        vds [char::drain_voltages $kit] vsb [char::body_voltages $kit] \
        temperatures $char::fit_temperatures step_v $char::sweep_step window $char::window \
        condition_least $char::condition_least triode_level $char::triode_level \
        mismatch_samples $char::mismatch_samples res_volts $char::res_volts \
        res_lengths_um [dict get $kit res_lengths] res_temperatures $char::res_temperatures] \
        mos $mos mismatch $mismatch res $res sheet $sheet res_card $res_card
}

proc isabias::char::drain_voltages {kit} {
    set supply [lindex [dict get $kit supply] 1]
    list 0.1 0.2 0.4 [expr {$supply / 2.0}] $supply
}

proc isabias::char::body_voltages {kit} {
    set supply [lindex [dict get $kit supply] 1]
    list [expr {$supply / 4.0}] [expr {$supply / 2.0}]
}

# MOS FITS

# The reference width takes the full fit at tt and 27 C from every drain voltage with the source
# on the bulk and from the body-biased copies at half the supply. Each other corner and
# temperature refits VT0, kp and n; each other width refits them and its drain-voltage terms at
# tt and 27 C, and the shift it finds is carried to every corner and temperature.
proc isabias::char::fit_mos {kit folder} {
    variable fit_temperatures
    variable condition_least
    set supply [lindex [dict get $kit supply] 1]
    set vds_list [drain_voltages $kit]
    set half [expr {$supply / 2.0}]
    set bodies [body_voltages $kit]
    set reference_w [dict get $kit fit_width]
    set devices {}
    foreach kind {nmos pmos} {
        foreach l [dict get $kit lengths] {
            foreach w [dict get $kit widths] {
                set name [string map {. p} "[string index $kind 0]_${w}_$l"]
                lappend devices [list $name $kind $w $l [expr {$w == $reference_w ? [list 0 {*}$bodies] : 0}]]
            }
        }
    }

    # Only tt at 27 C sweeps every width. Each other condition sweeps the reference width, so a
    # bin that the kit refuses at one corner (SKY130's 1/8 PMOS has a negative pclm at ss and
    # -40 C) stays out of it.
    set reference_devices [lmap device $devices {expr {[lindex $device 2] == $reference_w ? $device : [continue]}}]
    set curves {}
    foreach corner {tt ss ff} {
        foreach celsius $fit_temperatures {
            log "MOS sweeps, $corner at $celsius C"
            set swept [expr {$corner eq "tt" && $celsius == 27 ? $devices : $reference_devices}]
            dict set curves $corner $celsius [sweep [file join $folder ${corner}_$celsius] $kit $corner $celsius $swept $vds_list]
        }
    }

    set reference_kelvin [expr {27 + $isabias::zero_celsius}]
    set mos {}
    foreach kind {nmos pmos} {
        foreach l [dict get $kit lengths] {
            log "fitting $kind L = $l um"
            set name [string map {. p} "[string index $kind 0]_${reference_w}_$l"]
            set curve [dict get $curves tt 27 $name]
            lassign [fit_reference $curve $reference_w $l $reference_kelvin $half $supply $bodies] reference used
            lassign [errors_pct [figures_from $reference $reference_kelvin] $used $reference_w $l] rms worst
            set entry [dict create]
            foreach key {vt0 n gamma psi theta sigma delta knee lambda} {
                dict set entry $key [dict get $reference $key]
            }
            dict set entry kp [expr {exp([dict get $reference log_kp])}]

            set conditions {}
            foreach corner {tt ss ff} {
                foreach celsius $fit_temperatures {
                    if {$corner eq "tt" && $celsius == 27} {
                        set values $reference
                    } else {
                        set kelvin [expr {$celsius + $isabias::zero_celsius}]
                        set subset [select [dict get $curves $corner $celsius $name] [list $half $supply] 0]
                        set values [fit_free $subset $reference_w $l $kelvin $reference {vt0 log_kp n} \
                            -rounds 3 -least $condition_least]
                    }
                    dict set conditions $corner $celsius [dict create vt0 [dict get $values vt0] \
                        kp [expr {exp([dict get $values log_kp])}] n [dict get $values n]]
                }
            }
            dict set entry conditions $conditions

            # Each width gets its own drain-voltage terms too: SKY130's bins give a wide PMOS
            # several times the output conductance of the 5 um one.
            set widths {}
            foreach w [dict get $kit widths] {
                if {$w == $reference_w} {
                    set values $reference
                } else {
                    set other [dict get $curves tt 27 [string map {. p} "[string index $kind 0]_${w}_$l"]]
                    set subset [select $other [list $half $supply] 0]
                    set values [fit_free $subset $w $l $reference_kelvin $reference {vt0 log_kp n} -rounds 3]
                    set values [fit_free [select $other $vds_list 0] $w $l $reference_kelvin $values \
                        {sigma delta knee lambda} -saturated $half -reference $half]
                    set values [fit_free $subset $w $l $reference_kelvin $values {vt0 log_kp n} -rounds 2]
                }
                dict set widths $w [dict create dvt0 [expr {[dict get $values vt0] - [dict get $reference vt0]}] \
                    kp_ratio [expr {exp([dict get $values log_kp] - [dict get $reference log_kp])}] \
                    dn [expr {[dict get $values n] - [dict get $reference n]}] \
                    sigma [dict get $values sigma] delta [dict get $values delta] \
                    knee [dict get $values knee] lambda [dict get $values lambda]]
            }
            dict set entry widths $widths
            dict set entry rms_pct $rms
            dict set entry worst_pct $worst
            dict set entry points [llength $used]
            dict set mos $kind $l $entry
        }
    }
    return $mos
}

# MISMATCH FIT

proc isabias::char::fit_mismatch {kit folder fit} {
    variable mismatch_samples
    log "mismatch sampling"
    set sizes [dict get $kit mismatch_sizes]
    set supply [lindex [dict get $kit supply] 1]
    lassign [mismatch_deck $kit $mismatch_samples $sizes] deck rows
    set mismatch_folder [file join $folder mismatch]
    run $mismatch_folder $kit $deck
    set path [file join $mismatch_folder mismatch.txt]
    set table [read_table $path $rows]
    set vgs [lindex [dict values $table] 0]
    set mismatch {}
    foreach kind {nmos pmos} {
        set entries {}
        foreach size $sizes {
            lassign $size w l
            set curves {}
            for {set index 1} {$index <= $mismatch_samples} {incr index} {
                lappend curves [column $table i(v[mismatch_name $kind $w $l $index]) $path]
            }
            set figures [isabias::fit_at $fit $kind $w $l 27]
            lappend entries [mismatch_spread $vgs $curves $figures $w $l [expr {$supply / 2.0}]]
        }
        dict set mismatch $kind [dict create avt_mv_um [pelgrom $entries avt_mv_um] \
            abeta_pct_um [pelgrom $entries abeta_pct_um] seed $isabias::char::mismatch_seed sizes $entries]
    }
    return $mismatch
}

# RESISTOR FIT

proc isabias::char::fit_res {kit folder} {
    variable res_temperatures
    set probe ""
    if {[dict exists $kit model_card]} {
        set card [model_card $kit]
        set probe [dict get $card parameter]
    }
    set resistance {}
    foreach celsius $res_temperatures {
        log "resistors, typical at $celsius C"
        dict set resistance typical $celsius [res_values [file join $folder res_tt_$celsius] $kit tt $celsius \
            [expr {$celsius == 27 ? $probe : ""}]]
    }
    foreach corner {res_high res_low} {
        log "resistors, $corner at 27 C"
        dict set resistance $corner [res_values [file join $folder $corner] $kit $corner 27 $probe]
    }
    set lines_by_temperature {}
    foreach celsius $res_temperatures {
        dict set lines_by_temperature $celsius [res_lines [dict get $resistance typical $celsius] $kit]
    }
    set high [res_lines [dict get $resistance res_high] $kit]
    set low [res_lines [dict get $resistance res_low] $kit]
    set res {}
    foreach width [dict get $kit res_widths] {
        lassign [dict get $lines_by_temperature 27 $width] per_um end
        set ratios [lmap celsius $res_temperatures {
            list [expr {$celsius - 27.0}] [expr {[lindex [dict get $lines_by_temperature $celsius $width] 0] / $per_um - 1.0}]
        }]
        lassign [quadratic $ratios] tc1 tc2
        dict set res [format %g $width] [dict create ohm_per_um $per_um end_ohm $end tc1 $tc1 tc2 $tc2 \
            high [expr {[lindex [dict get $high $width] 0] / $per_um}] \
            low [expr {[lindex [dict get $low $width] 0] / $per_um}]]
    }
    set inverse [lmap width [dict get $kit res_widths] {
        list $width [expr {1.0 / [dict get $res [format %g $width] ohm_per_um]}]
    }]
    lassign [line $inverse] slope intercept
    set sheet [dict create ohm_sq [expr {1.0 / $slope}] dw_um [expr {-$intercept / $slope}]]
    set res_card {}
    if {$probe ne ""} {
        set res_card [dict create base_tc1 [dict get $card base] per_ohm_tc1 [dict get $card per_ohm] \
            body_tc2 [dict get $card body_tc2] head_tc1 [dict get $card head_tc1] \
            head_tc2 [dict get $card head_tc2] tnom [dict get $card tnom] \
            sheet_typical [dict get $resistance typical 27 probe] \
            sheet_high [dict get $resistance res_high probe] sheet_low [dict get $resistance res_low probe]]
    }
    list $res $sheet $res_card
}

# tc1 and tc2 about the reference from {delta ratio-1} points, exactly through three points.
proc isabias::char::quadratic {points} {
    if {[llength $points] != 3} {
        isabias::fail "the temperature fit needs three temperatures"
    }
    lassign $points a b c
    lassign $a x1 y1
    lassign $b x2 y2
    lassign $c x3 y3
    set denominator [expr {($x1 - $x2) * ($x1 - $x3) * ($x2 - $x3)}]
    set tc2 [expr {($x3 * ($y2 - $y1) + $x2 * ($y1 - $y3) + $x1 * ($y3 - $y2)) / $denominator}]
    set tc1 [expr {($x3 * $x3 * ($y1 - $y2) + $x2 * $x2 * ($y3 - $y1) + $x1 * $x1 * ($y2 - $y3)) / $denominator}]
    list $tc1 $tc2
}

# FIT FILE TEXT

proc isabias::char::numbers {values} {
    dict map {key value} $values {
        if {[string is double -strict $value]} {format %.6g $value} else {numbers $value}
    }
}

proc isabias::fit_text {fit command} {
    set lines [list "# Generated by `$command`; do not edit. Voltages in V, lengths and widths in um," \
        "# kp in A/V^2, temperatures in C, AVT in mV um and ABETA in % um for a pair." ""]
    lappend lines "fit [dict get $fit kit]" "conditions [list [dict get $fit conditions]]" ""
    dict for {kind table} [dict get $fit mos] {
        foreach l [lsort -real [dict keys $table]] {
            set entry [dict get $table $l]
            set text {}
            dict for {key value} $entry {
                if {$key in {conditions widths}} {
                    lappend text $key [char::numbers $value]
                } else {
                    lappend text $key [format %.6g $value]
                }
            }
            lappend lines "mos $kind $l [list $text]"
        }
    }
    lappend lines ""
    dict for {kind entry} [dict get $fit mismatch] {
        set sizes [lmap size [dict get $entry sizes] {char::numbers $size}]
        lappend lines "mismatch $kind [list [list avt_mv_um [format %.4g [dict get $entry avt_mv_um]] \
            abeta_pct_um [format %.4g [dict get $entry abeta_pct_um]] seed [dict get $entry seed] sizes $sizes]]"
    }
    lappend lines ""
    dict for {width entry} [dict get $fit res] {
        lappend lines "res rhigh $width [list [char::numbers $entry]]"
    }
    lappend lines "sheet rhigh [list [char::numbers [dict get $fit sheet]]]"
    if {[dict size [dict get $fit res_card]] > 0} {
        lappend lines "res_card [list [char::numbers [dict get $fit res_card]]]"
    }
    return [join $lines \n]\n
}

# COMMAND LINE

proc isabias::cli::characterize {arguments} {
    lassign [options $arguments {--kit --folder -o}] positional options
    no_positional $positional
    if {![dict exists $options --kit]} {
        isabias::fail "give the kit with --kit"
    }
    set kit [dict get $options --kit]
    set folder [expr {[dict exists $options --folder] ? [dict get $options --folder] : [file join build characterize $kit]}]
    file delete -force $folder
    set fit [isabias::characterize $kit $folder]
    set command "bin/isabias characterize --kit $kit"
    if {![dict exists $options -o]} {
        dict set options -o [isabias::fit_path $kit]
    }
    write $options [isabias::fit_text $fit $command]
}
