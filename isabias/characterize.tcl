package require math::optimize

namespace eval isabias::char {
    variable sweep_step 0.05
    variable mismatch_samples 100
    variable mismatch_seed 1
    variable fit_temperatures {-40 27 125}
    variable res_volts 0.1
    variable window {1e-3 100}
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

# Every device shares the gate and drain sweeps; a PMOS sees them mirrored below its source
# and bulk at 0 V, so that all currents are read in the NMOS sense. A second copy of each device
# has its bulk vsb below its source, for the body effect.
proc isabias::char::sweep_deck {kit corner celsius devices vds_list vsb} {
    variable sweep_step
    set vdd [lindex [dict get $kit supply] 1]
    set lines [list "* isabias characterisation of [dict get $kit name], $corner at $celsius C"]
    lappend lines {*}[model_lines $kit $corner] ".temp $celsius"
    lappend lines "vg g 0 0" "vd d 0 [lindex $vds_list 0]" "egp gp 0 g 0 -1" "edp dp 0 d 0 -1" \
        "vbn bn 0 [expr {-$vsb}]" "vbp bp 0 $vsb"
    set vectors {}
    foreach device $devices {
        lassign $device name kind w l
        foreach copy [list $name ${name}b] bulk {0 b} {
            if {$kind eq "nmos"} {
                set body [expr {$bulk eq "b" ? "bn" : 0}]
                lappend lines "v$copy d d$copy 0" [mos_line $kit $copy nmos $w $l d$copy g 0 $body]
            } else {
                set body [expr {$bulk eq "b" ? "bp" : 0}]
                lappend lines "v$copy d$copy dp 0" [mos_line $kit $copy pmos $w $l d$copy gp 0 $body]
            }
            lappend vectors "i(v$copy)"
        }
    }
    set points [expr {int(round($vdd / $sweep_step)) + 1}]
    set vds_low [lindex $vds_list 0]
    set vds_high [lindex $vds_list end]
    set vds_step [expr {[llength $vds_list] > 1 ? $vds_high - $vds_low : 1}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "dc vg 0 $vdd $sweep_step vd $vds_low $vds_high $vds_step" \
        "wrdata sweep.txt v(d) [join $vectors]" ".endc" ".end"
    list [join $lines \n]\n [expr {$points * [llength $vds_list]}]
}

# Each device's curve is a list of {vg vs vd current} from the bulk, both copies together.
proc isabias::char::sweep {folder kit corner celsius devices vds_list vsb} {
    lassign [sweep_deck $kit $corner $celsius $devices $vds_list $vsb] deck rows
    run $folder $kit $deck
    set path [file join $folder sweep.txt]
    set table [read_table $path $rows]
    set gates [lindex [dict values $table] 0]
    set drains [column $table v(d) $path]
    set curves {}
    foreach device $devices {
        set name [lindex $device 0]
        set points [lmap vg $gates vd $drains current [column $table i(v$name) $path] {
            list $vg 0.0 $vd $current
        }]
        foreach vg $gates vd $drains current [column $table i(v${name}b) $path] {
            lappend points [list [expr {$vg + $vsb}] $vsb [expr {$vd + $vsb}] $current]
        }
        dict set curves $name $points
    }
    return $curves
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

namespace eval isabias::char {
    variable parameters {vt0 log_kp n gamma theta sigma lambda}
    variable psi 0.8
}

proc isabias::char::figures_from {values kelvin} {
    set figures [dict create kelvin $kelvin]
    foreach key {vt0 n gamma psi theta sigma lambda} {
        dict set figures $key [dict get $values $key]
    }
    dict set figures kp [expr {exp([dict get $values log_kp])}]
    return $figures
}

# The squared error of ln(I) over the points in the fit window. Values outside the physical
# range (n under 1, a negative gamma or theta) are kept out by a steep penalty.
proc isabias::char::cost {points w l kelvin fixed free args} {
    set values $fixed
    foreach name $free value $args {
        dict set values $name $value
    }
    dict with values {}
    if {$n < 1.0 || $n > 4.0 || $gamma < 0 || $gamma > 3.0 || $theta < 0} {
        return 1e9
    }
    set figures [figures_from $values $kelvin]
    set total 0.0
    foreach point $points {
        lassign $point vg vs vd measured
        set model [isabias::ekv_current $figures $w $l $vg $vs $vd]
        if {$model <= 0} {
            return 1e9
        }
        set total [expr {$total + pow(log($model / $measured), 2)}]
    }
    return $total
}

proc isabias::char::minimise {points w l kelvin fixed free start scale} {
    set best $start
    for {set round 0} {$round < 4} {incr round} {
        set result [math::optimize::nelderMead \
            [list isabias::char::cost $points $w $l $kelvin $fixed $free] $best \
            -scale $scale -maxiter 3000 -ftol 1e-10]
        set best [dict get $result x]
        set scale [lmap value $scale {expr {$value / 4.0}}]
    }
    return $best
}

proc isabias::char::window_points {curve figures w l} {
    variable window
    lassign $window least greatest
    set kept {}
    foreach point $curve {
        lassign $point vg vs vd current
        if {$current <= 0} continue
        set level [isabias::inversion_level $figures $w $l $vg $vs $vd]
        if {$level >= $least && $level <= $greatest} {
            lappend kept $point
        }
    }
    return $kept
}

# Starting values: the slope factor from the steepest subthreshold slope, VT0 and kp from the
# steepest rise of sqrt(I), both on the curve at the lowest VDS with the source on the bulk.
proc isabias::char::first_guess {curve w l kelvin} {
    set ut [isabias::thermal_voltage $kelvin]
    set low_vd [lindex [lsort -real -index 2 $curve] 0 2]
    set points [lsort -real -index 0 [lmap point $curve {
        lassign $point vg vs vd current
        expr {$vs == 0 && abs($vd - $low_vd) < 1e-6 && $current > 1e-13 ? $point : [continue]}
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
        theta 0.1 sigma 0.01 lambda 0.05
}

# Fits the free parameters, starting from and holding the others at the values given; the fit
# window is found again after each pass.
proc isabias::char::fit_free {curve w l kelvin values free passes} {
    set scales {vt0 0.03 log_kp 0.3 n 0.1 gamma 0.1 theta 0.1 sigma 0.01 lambda 0.03}
    set fixed [dict remove $values {*}$free]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set points [window_points $curve [figures_from $values $kelvin] $w $l]
        if {[llength $points] < 8} {
            isabias::fail "too few points in the fit window (L = $l um, pass $pass)"
        }
        set vector [minimise $points $w $l $kelvin $fixed $free \
            [lmap name $free {dict get $values $name}] [lmap name $free {dict get $scales $name}]]
        foreach name $free value $vector {
            dict set values $name $value
        }
    }
    return $values
}

# The full fit at the reference temperature and typical process.
proc isabias::char::fit_reference {curve w l kelvin} {
    variable parameters
    set values [fit_free $curve $w $l $kelvin [first_guess $curve $w $l $kelvin] $parameters 3]
    set figures [figures_from $values $kelvin]
    list $values [window_points $curve $figures $w $l]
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

# Pelgrom's constant over several sizes, least squares on the variances.
proc isabias::char::pelgrom {entries key} {
    set top 0.0
    set bottom 0.0
    foreach entry $entries {
        set area [expr {[dict get $entry w] * [dict get $entry l]}]
        set variance [expr {pow([dict get $entry $key], 2) / $area}]
        set top [expr {$top + $variance / $area}]
        set bottom [expr {$bottom + 1.0 / ($area * $area)}]
    }
    expr {sqrt($top / $bottom)}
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
    variable char::fit_temperatures
    foreach key {libraries lengths fit_width res_widths res_lengths mismatch_sizes osdi size_unit} {
        if {![dict exists $kit $key]} {
            fail "kit $kit_name has no $key for characterisation"
        }
    }
    set supply [lindex [dict get $kit supply] 1]
    set vds_list [list [expr {$supply / 2.0}] $supply]
    set w [dict get $kit fit_width]
    set devices {}
    foreach kind {nmos pmos} {
        foreach l [dict get $kit lengths] {
            lappend devices [list [string map {. p} "[string index $kind 0]$l"] $kind $w $l]
        }
    }

    # SWEEPS
    set vsb [expr {$supply / 4.0}]
    set curves {}
    foreach celsius $fit_temperatures {
        char::log "MOS sweeps, tt at $celsius C"
        dict set curves tt $celsius [char::sweep [file join $folder tt_$celsius] $kit tt $celsius $devices $vds_list $vsb]
    }
    foreach corner {ss ff} {
        char::log "MOS sweeps, $corner at 27 C"
        dict set curves $corner 27 [char::sweep [file join $folder ${corner}_27] $kit $corner 27 $devices $vds_list $vsb]
    }

    # MOS FITS
    # Temperature moves VT0, kp and n; the process corners move VT0 and kp.
    set mos {}
    set reference_kelvin [expr {27 + $isabias::zero_celsius}]
    foreach device $devices {
        lassign $device name kind w l
        char::log "fitting $kind L = $l um"
        lassign [char::fit_reference [dict get $curves tt 27 $name] $w $l $reference_kelvin] reference points
        lassign [char::errors_pct [char::figures_from $reference $reference_kelvin] $points $w $l] rms worst
        set temperatures {}
        foreach celsius $fit_temperatures {
            set kelvin [expr {$celsius + $isabias::zero_celsius}]
            if {$celsius == 27} {
                dict set temperatures $celsius $reference
            } else {
                dict set temperatures $celsius [char::fit_free [dict get $curves tt $celsius $name] $w $l $kelvin \
                    $reference {vt0 log_kp n} 2]
            }
        }
        set slopes {}
        foreach key {vt0 n} {
            dict set slopes $key [lindex [char::line [lmap celsius $fit_temperatures {
                list $celsius [dict get $temperatures $celsius $key]
            }]] 0]
        }
        set bex [lindex [char::line [lmap celsius $fit_temperatures {
            list [expr {log(($celsius + $isabias::zero_celsius) / $reference_kelvin)}] \
                [expr {[dict get $temperatures $celsius log_kp] - [dict get $reference log_kp]}]
        }]] 0]
        set entry [dict create]
        foreach key {vt0 n gamma psi theta sigma lambda} {
            dict set entry $key [dict get $reference $key]
        }
        dict set entry kp [expr {exp([dict get $reference log_kp])}]
        dict set entry dvt0_dt [dict get $slopes vt0]
        dict set entry dn_dt [dict get $slopes n]
        dict set entry bex $bex
        foreach corner {ss ff} {
            set shifted [char::fit_free [dict get $curves $corner 27 $name] $w $l $reference_kelvin $reference {vt0 log_kp} 2]
            dict set entry $corner [dict create dvt0 [expr {[dict get $shifted vt0] - [dict get $reference vt0]}] \
                kp_ratio [expr {exp([dict get $shifted log_kp] - [dict get $reference log_kp])}]]
        }
        dict set entry rms_pct $rms
        dict set entry worst_pct $worst
        dict set entry points [llength $points]
        dict set mos $kind $l $entry
    }

    # MISMATCH
    char::log "mismatch sampling"
    set sizes [dict get $kit mismatch_sizes]
    set samples $char::mismatch_samples
    lassign [char::mismatch_deck $kit $samples $sizes] deck rows
    set mismatch_folder [file join $folder mismatch]
    char::run $mismatch_folder $kit $deck
    set path [file join $mismatch_folder mismatch.txt]
    set table [char::read_table $path $rows]
    set vgs [lindex [dict values $table] 0]
    set vds [expr {$supply / 2.0}]
    set mismatch {}
    set fit [dict create mos $mos]
    foreach kind {nmos pmos} {
        set entries {}
        foreach size $sizes {
            lassign $size mw ml
            set curves_of_size {}
            for {set index 1} {$index <= $samples} {incr index} {
                lappend curves_of_size [char::column $table i(v[char::mismatch_name $kind $mw $ml $index]) $path]
            }
            set figures [fit_at $fit $kind $ml 27]
            lappend entries [char::mismatch_spread $vgs $curves_of_size $figures $mw $ml $vds]
        }
        dict set mismatch $kind [dict create avt_mv_um [char::pelgrom $entries avt_mv_um] \
            abeta_pct_um [char::pelgrom $entries abeta_pct_um] seed $char::mismatch_seed sizes $entries]
    }

    # RESISTORS
    set probe ""
    if {[dict exists $kit model_card]} {
        set card [char::model_card $kit]
        set probe [dict get $card parameter]
    }
    set res {}
    set resistance {}
    foreach celsius $fit_temperatures {
        char::log "resistors, typical at $celsius C"
        dict set resistance typical $celsius [char::res_values [file join $folder res_tt_$celsius] $kit tt $celsius \
            [expr {$celsius == 27 ? $probe : ""}]]
    }
    foreach corner {res_high res_low} {
        char::log "resistors, $corner at 27 C"
        dict set resistance $corner [char::res_values [file join $folder $corner] $kit $corner 27]
    }
    set lines_by_temperature {}
    foreach celsius $fit_temperatures {
        dict set lines_by_temperature $celsius [char::res_lines [dict get $resistance typical $celsius] $kit]
    }
    set high [char::res_lines [dict get $resistance res_high] $kit]
    set low [char::res_lines [dict get $resistance res_low] $kit]
    foreach width [dict get $kit res_widths] {
        lassign [dict get $lines_by_temperature 27 $width] per_um end
        set ratios [lmap celsius $fit_temperatures {
            list [expr {$celsius - 27.0}] [expr {[lindex [dict get $lines_by_temperature $celsius $width] 0] / $per_um - 1.0}]
        }]
        lassign [char::quadratic $ratios] tc1 tc2
        dict set res [format %g $width] [dict create ohm_per_um $per_um end_ohm $end tc1 $tc1 tc2 $tc2 \
            high [expr {[lindex [dict get $high $width] 0] / $per_um}] \
            low [expr {[lindex [dict get $low $width] 0] / $per_um}]]
    }
    set inverse [lmap width [dict get $kit res_widths] {
        list $width [expr {1.0 / [dict get $res [format %g $width] ohm_per_um]}]
    }]
    lassign [char::line $inverse] slope intercept
    set sheet [dict create ohm_sq [expr {1.0 / $slope}] dw_um [expr {-$intercept / $slope}]]
    set res_card {}
    if {$probe ne ""} {
        set sheet_parameter [dict get $resistance typical 27 probe]
        set res_card [dict create sheet_param $sheet_parameter \
            body_tc1 [expr {[dict get $card base] + [dict get $card per_ohm] * $sheet_parameter}] \
            body_tc2 [dict get $card body_tc2] head_tc1 [dict get $card head_tc1] \
            head_tc2 [dict get $card head_tc2] tnom [dict get $card tnom]]
    }

    dict create kit $kit_name conditions [dict create width_um $w vds $vds_list vsb $vsb temperatures $fit_temperatures \
        step_v $char::sweep_step window $char::window mismatch_samples $samples res_volts $char::res_volts \
        res_lengths_um [dict get $kit res_lengths]] \
        mos $mos mismatch $mismatch res $res sheet $sheet res_card $res_card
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

proc isabias::fit_text {fit command} {
    set lines [list "# Generated by `$command`; do not edit. Voltages in V, lengths in um, kp in A/V^2," \
        "# temperature slopes per C about 27 C, AVT in mV um and ABETA in % um for a pair." ""]
    lappend lines "fit [dict get $fit kit]" "conditions [list [dict get $fit conditions]]" ""
    dict for {kind table} [dict get $fit mos] {
        foreach l [lsort -real [dict keys $table]] {
            set entry [dict get $table $l]
            set text [lmap {key value} $entry {
                if {$key in {ss ff}} {
                    list $key [dict map {k v} $value {format %.6g $v}]
                } else {
                    list $key [format %.6g $value]
                }
            }]
            lappend lines "mos $kind $l [list [join $text]]"
        }
    }
    lappend lines ""
    dict for {kind entry} [dict get $fit mismatch] {
        set sizes [lmap size [dict get $entry sizes] {dict map {k v} $size {format %.6g $v}}]
        lappend lines "mismatch $kind [list [list avt_mv_um [format %.4g [dict get $entry avt_mv_um]] \
            abeta_pct_um [format %.4g [dict get $entry abeta_pct_um]] seed [dict get $entry seed] sizes $sizes]]"
    }
    lappend lines ""
    dict for {width entry} [dict get $fit res] {
        lappend lines "res rhigh $width [list [dict map {k v} $entry {format %.6g $v}]]"
    }
    lappend lines "sheet rhigh [list [dict map {k v} [dict get $fit sheet] {format %.6g $v}]]"
    if {[dict size [dict get $fit res_card]] > 0} {
        lappend lines "res_card [list [dict map {k v} [dict get $fit res_card] {format %.6g $v}]]"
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
