namespace eval isabias::check {
    variable corners {typical slow_cold}
    variable cell bias_core
    variable limit 0.10
    variable false_limit 0.01
    variable rail_margin 0.1
    variable ramp 10u
    variable step 0.1u
    variable settle 40u
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# CORNERS

proc isabias::check::limits_path {design kit} {
    file join [file dirname $isabias::home] signoff "[dict get $design name]_[dict get $kit name].limits.toml"
}

# Only the [[corner]] tables are read. Every line in them must be a key and a value, and the
# keys we use must hold a quoted string or a number as TOML writes them.
proc isabias::check::read_corner {path name} {
    set tables {}
    set inside 0
    set count 0
    foreach line [split [isabias::read_file $path] \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[corner\]\]"}]
            if {$inside} {
                lappend tables {}
            }
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line - key value]} {
            isabias::fail "$path line $count: cannot read '$line'"
        }
        set table [lindex $tables end]
        if {[dict exists $table $key]} {
            isabias::fail "$path line $count: $key given twice in one corner"
        }
        lset tables end [dict set table $key $value]
    }

    set found {}
    foreach table $tables {
        if {[dict exists $table name] && [toml_string $path name [dict get $table name]] eq $name} {
            lappend found $table
        }
    }
    if {[llength $found] == 0} {
        isabias::fail "$path has no corner '$name'"
    }
    if {[llength $found] > 1} {
        isabias::fail "$path has [llength $found] corners named '$name'"
    }
    set table [lindex $found 0]

    set corner [dict create name $name]
    foreach {key type} {process string vdd number temp number res string cap string} {
        if {![dict exists $table $key]} {
            if {$key in {res cap}} continue
            isabias::fail "$path: corner $name has no $key"
        }
        dict set corner $key [toml_$type "$path: corner $name" $key [dict get $table $key]]
    }
    if {[dict exists $table params]} {
        set text [dict get $table params]
        if {![regexp {^\{(.*)\}\s*(#.*)?$} $text - inner]} {
            isabias::fail "$path: corner $name has params = $text, not an inline table"
        }
        set params {}
        foreach pair [split $inner ,] {
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $pair - key value]} {
                isabias::fail "$path: corner $name: cannot read parameter '[string trim $pair]'"
            }
            dict set params $key [toml_number "$path: corner $name" $key $value]
        }
        dict set corner params $params
    }
    return $corner
}

proc isabias::check::toml_string {label key text} {
    if {![regexp {^"([^"\\]*)"\s*(#.*)?$} $text - value]} {
        isabias::fail "$label: $key = $text is not a plain string"
    }
    return $value
}

proc isabias::check::toml_number {label key text} {
    variable number
    regexp {^(\S+)\s*(#.*)?$} $text - text
    if {![regexp $number $text]} {
        isabias::fail "$label: $key = $text is not a number"
    }
    return $text
}

# The corner as the prediction takes it, with the kit's default for a missing resistor or
# capacitor corner and every value checked against the kit's choices.
proc isabias::check::corner {kit read} {
    set corner [dict create name [dict get $read name] process [dict get $read process] \
        vdd [dict get $read vdd] celsius [dict get $read temp]]
    set defaults [entry $kit op_defaults]
    dict for {key choices} [entry $kit op_choices] {
        if {[dict exists $read $key]} {
            set value [dict get $read $key]
        } elseif {[dict exists $defaults $key]} {
            set value [dict get $defaults $key]
        } else {
            isabias::fail "corner [dict get $read name] has no $key"
        }
        if {$value ni $choices} {
            isabias::fail "kit [dict get $kit name]: corner [dict get $read name] has $key '$value' (the kit has [join $choices {, }])"
        }
        dict set corner $key $value
    }
    if {![dict exists $corner res]} {
        isabias::fail "kit [dict get $kit name] gives no resistor corners"
    }
    return $corner
}

proc isabias::check::entry {kit key} {
    if {![dict exists $kit $key]} {
        isabias::fail "kit [dict get $kit name] has no $key for the operating-point check"
    }
    dict get $kit $key
}

proc isabias::check::prediction_corner {corner} {
    dict filter $corner key name process vdd celsius res
}

# DECK

proc isabias::check::model_lines {kit corner} {
    set tokens {}
    dict for {key value} $corner {
        lappend tokens "%$key%" $value
    }
    dict for {alias entry} [entry $kit op_aliases] {
        lassign $entry key names
        set value [dict get $corner $key]
        if {![dict exists $names $value]} {
            isabias::fail "kit [dict get $kit name]: alias $alias has no name for $key '$value'"
        }
        lappend tokens "%$alias%" [dict get $names $value]
    }

    set lines {}
    foreach template [entry $kit op_models] {
        set text [string map $tokens $template]
        if {[regexp {%[a-z_]+%} $text token]} {
            isabias::fail "kit [dict get $kit name]: no value for $token in '$template'"
        }
        switch -- [lindex $text 0] {
            .include {lappend lines [format {.include "%s"} [isabias::char::kit_file $kit [lindex $text 1]]]}
            .lib {lappend lines [format {.lib "%s" %s} [isabias::char::kit_file $kit [lindex $text 1]] [lindex $text 2]]}
            default {lappend lines $text}
        }
    }
    return $lines
}

# Each figure is {name vectors magnitude path}: the vectors are summed (the instances of a
# repeated device), and path places the value in the simulated dict.
proc isabias::check::plan {design kit cell prediction} {
    set body [dict get $design cells $cell]
    set ports [dict get $body ports]
    set nets $ports
    dict for {name device} [dict get $body devices] {
        lappend nets {*}[dict get $device nets]
    }

    set plan {}
    dict for {net volts} [dict get $prediction nodes] {
        if {$net ni $nets || $net eq "vss"} {
            isabias::fail "predicted node '$net' is not a net of $cell"
        }
        set vector [expr {$net in $ports ? "v($net)" : "v(xdut.$net)"}]
        lappend plan [list "v($net)" [list $vector] 0 [list nodes $net]]
    }
    dict for {name amperes} [dict get $prediction currents] {
        if {$name in {vdd vsr}} {
            lappend plan [list "i($name)" [list "i($name)"] 1 [list currents $name]]
            continue
        }
        set vectors [lmap instance [instances $design $kit $body $name] {probe $kit $body $name $instance current}]
        lappend plan [list "i($name)" $vectors 1 [list currents $name]]
    }
    dict for {name margin} [dict get $prediction margins] {
        set instance [lindex [instances $design $kit $body $name] 0]
        foreach field {vds vdsat} {
            lappend plan [list "$field\($name\)" [list [probe $kit $body $name $instance $field]] 1 [list margins $name $field]]
        }
    }
    return $plan
}

proc isabias::check::instances {design kit body name} {
    if {![dict exists $body devices $name]} {
        isabias::fail "predicted device '$name' is not in the cell"
    }
    lmap instance [isabias::instance_names $design $kit $body $name] {string tolower "x$instance"}
}

proc isabias::check::probe {kit body name instance field} {
    set kind [dict get $body devices $name kind]
    if {![dict exists [entry $kit op_probes] $kind]} {
        isabias::fail "kit [dict get $kit name] has no probe for $kind devices (device $name)"
    }
    set spec [dict get $kit op_probes $kind]
    format {%s.xdut.%s.%s[%s]} [dict get $spec prefix] $instance [dict get $spec inner] [dict get $spec $field]
}

# The core sits on its ports in order: the supply, pd low, vsr to ground through a 0 V source
# and the first CODE trim lines high. The transient ramps every high line with the supply from
# zero, so that it finds the state a real power-up reaches.
proc isabias::check::deck {kit corner code ports plan netlist cell title} {
    variable ramp
    variable step
    variable settle
    foreach port {vdd vss vsr pd} {
        if {$port ni $ports} {
            isabias::fail "$cell has no port $port"
        }
    }

    set lines [list $title]
    lappend lines {*}[model_lines $kit $corner]
    lappend lines [format {.include "%s"} $netlist] ".temp [dict get $corner celsius]" ""

    set vdd [dict get $corner vdd]
    set high "dc $vdd pwl(0 0 $ramp $vdd)"
    lappend lines "vdd vdd 0 $high" "vpd pd 0 0" "vsr vsr 0 0"
    foreach port $ports {
        if {[regexp {^trim_t([0-9]+)$} $port - index]} {
            lappend lines "vtrim$index $port 0 [expr {$index <= $code ? $high : 0}]"
        }
    }
    set nets [lmap port $ports {expr {$port eq "vss" ? 0 : $port}}]
    lappend lines "xdut [join $nets] $cell" "" .control

    # OPERATING POINT
    lappend lines op
    set index 0
    foreach figure $plan {
        lassign $figure name vectors magnitude
        set sum [join $vectors " + "]
        lappend lines "let op_figure_[incr index] = [expr {$magnitude ? "abs($sum)" : $sum}]"
        lappend lines "echo \"op:$name = \$&op_figure_$index\""
    }

    # TRANSIENT FROM ZERO
    set saved [lsort -unique [lmap vector [concat {*}[lmap figure $plan {lindex $figure 1}]] {
        expr {[string index $vector 0] eq "@" ? $vector : [continue]}
    }]]
    lappend lines "save all [join $saved]" "tran $step $settle uic"
    set index 0
    foreach figure $plan {
        lassign $figure name vectors magnitude
        incr index
        set parts {}
        foreach vector $vectors {
            set part "tran_part_${index}_[expr {[llength $parts] + 1}]"
            lappend lines "meas tran $part find $vector at=$settle"
            lappend parts $part
        }
        set sum [join $parts " + "]
        lappend lines "let tran_figure_$index = [expr {$magnitude ? "abs($sum)" : $sum}]"
        lappend lines "echo \"tran:$name = \$&tran_figure_$index\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# OUTPUT

# Every figure of the plan exactly once, as a plain number. NaN and inf pass [string is
# double], so the pattern is spelled out.
proc isabias::check::read_figures {output plan analysis} {
    variable number
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(.*?)\s*$} $line - name value]} {
            dict lappend found $name $value
        }
    }
    set values {}
    set problems {}
    foreach figure $plan {
        set name [lindex $figure 0]
        set key "$analysis:$name"
        set copies {}
        if {[dict exists $found $key]} {
            set copies [dict get $found $key]
        }
        if {[llength $copies] == 0} {
            lappend problems "$key is missing"
        } elseif {[llength $copies] > 1} {
            lappend problems "$key is printed [llength $copies] times"
        } elseif {![regexp $number [lindex $copies 0]]} {
            lappend problems "$key = '[lindex $copies 0]' is not a number"
        } else {
            dict set values $name [lindex $copies 0]
        }
    }
    if {[llength $problems] > 0} {
        isabias::fail "ngspice output: [join $problems {; }]"
    }
    return $values
}

# The transient's figures replace every .op figure when the core currents of the two differ by
# more than 1%, because the high-value poly resistor can hold .op in a false state. A step of the
# transient can land on such a state too (review findings B4 and B5), so a solution with a node
# more than rail_margin outside the supply rails is false whichever analysis gave it.
proc isabias::check::off_rails {figures vdd} {
    variable rail_margin
    set outside {}
    dict for {name value} $figures {
        if {[string match v(*) $name] && ($value > $vdd + $rail_margin || $value < -$rail_margin)} {
            lappend outside $name
        }
    }
    return $outside
}

proc isabias::check::pick {op tran vdd} {
    variable false_limit
    set op_core [dict get $op i(vsr)]
    set tran_core [dict get $tran i(vsr)]
    set op_outside [off_rails $op $vdd]
    set tran_outside [off_rails $tran $vdd]
    if {[llength $op_outside] && [llength $tran_outside]} {
        isabias::fail "both the .op and the transient are in a false state, with [lindex $op_outside 0] and [lindex $tran_outside 0] outside the rails"
    }
    if {[llength $tran_outside]} {
        set source op
    } elseif {[llength $op_outside]} {
        set source tran
    } else {
        set source [expr {abs($op_core - $tran_core) > $false_limit * abs($tran_core) ? "tran" : "op"}]
    }
    dict create source $source figures [expr {$source eq "tran" ? $tran : $op}] \
        op_core $op_core tran_core $tran_core tran_false [expr {[llength $tran_outside] > 0}]
}

proc isabias::check::simulated {plan values} {
    set result [dict create nodes {} currents {} margins {}]
    foreach figure $plan {
        lassign $figure name - - path
        dict set result {*}$path [dict get $values $name]
    }
    return $result
}

# COMPARISON

proc isabias::check::check_prediction {prediction ports} {
    variable number
    foreach key {code nodes currents margins} {
        if {![dict exists $prediction $key]} {
            isabias::fail "prediction has no $key"
        }
    }
    set lines [llength [lsearch -all -regexp $ports {^trim_t[0-9]+$}]]
    set code [dict get $prediction code]
    if {![string is integer -strict $code] || $code < 0 || $code > $lines} {
        isabias::fail "prediction: trim code '$code' is not a whole number from 0 to $lines"
    }
    foreach name {vdd vsr} {
        if {![dict exists $prediction currents $name]} {
            isabias::fail "prediction has no current $name"
        }
    }
    if {[dict size [dict get $prediction margins]] == 0} {
        isabias::fail "prediction gives no margins"
    }
    foreach group {nodes currents} {
        dict for {name value} [dict get $prediction $group] {
            if {![regexp $number $value]} {
                isabias::fail "prediction: $group $name = '$value' is not a number"
            }
        }
    }
    dict for {name margin} [dict get $prediction margins] {
        foreach field {vds vdsat} {
            if {![dict exists $margin $field] || ![regexp $number [dict get $margin $field]]} {
                isabias::fail "prediction: margin of $name has no number for $field"
            }
        }
    }
}

# Pure: the predicted and simulated dicts in, the rows, the figures beyond the limit and the
# worst figure out.
proc isabias::check::compare {predicted simulated} {
    variable limit
    set rows {}
    set failed {}
    set worst ""
    set worst_error 0.0
    foreach {group prefix} {nodes v currents i} {
        dict for {name value} [dict get $predicted $group] {
            set figure "$prefix\($name\)"
            if {![dict exists $simulated $group $name]} {
                isabias::fail "no simulated value for $figure"
            }
            set actual [dict get $simulated $group $name]
            set difference [expr {double($value) - $actual}]
            if {$actual == 0} {
                set error [expr {$difference == 0 ? 0.0 : Inf}]
            } else {
                set error [expr {100.0 * $difference / abs($actual)}]
            }
            set ok [expr {abs($difference) <= $limit * abs($actual)}]
            if {!$ok} {
                lappend failed $figure
            }
            if {$worst eq "" || abs($error) > abs($worst_error)} {
                set worst $figure
                set worst_error $error
            }
            lappend rows [list $figure $value $actual $error $ok]
        }
    }

    set margins {}
    dict for {name margin} [dict get $predicted margins] {
        if {![dict exists $simulated margins $name]} {
            isabias::fail "no simulated margin for $name"
        }
        set vds [dict get $simulated margins $name vds]
        set vdsat [dict get $simulated margins $name vdsat]
        lappend margins [list $name $vds $vdsat [expr {$vds - $vdsat}] \
            [expr {[dict get $margin vds] - [dict get $margin vdsat]}]]
    }
    dict create rows $rows failed $failed worst $worst worst_error $worst_error margins $margins
}

# REPORT

proc isabias::check::show {figure value} {
    if {[string match {i(*} $figure]} {
        return [format "%.4g uA" [expr {$value * 1e6}]]
    }
    format "%.4g V" $value
}

proc isabias::check::report {corner code choice result} {
    variable settle
    set name [dict get $corner name]
    set lines {}
    set conditions [list [dict get $corner process] "vdd [dict get $corner vdd] V" "[dict get $corner celsius] C"]
    foreach key {res cap} {
        if {[dict exists $corner $key]} {
            lappend conditions "$key [dict get $corner $key]"
        }
    }
    lappend lines "CORNER $name ([join $conditions {, }]), trim code $code"
    lappend lines [format "Core current %s at .op and %s in the transient from zero at %s." \
        [show i(vsr) [dict get $choice op_core]] [show i(vsr) [dict get $choice tran_core]] [string map {u " us"} $settle]]
    if {[dict get $choice source] eq "tran"} {
        lappend lines "The .op is in a false state, so every figure below is taken from the transient."
    } elseif {[dict get $choice tran_false]} {
        lappend lines "The transient is in a false state, with a node outside the rails, so every figure below is taken from the .op."
    } else {
        lappend lines "Every figure below is taken from the .op."
    }

    lappend lines "" [format "%-12s %14s %14s %9s  %s" figure predicted simulated "error %" result]
    foreach row [dict get $result rows] {
        lassign $row figure predicted simulated error ok
        lappend lines [format "%-12s %14s %14s %9.2f  %s" $figure [show $figure $predicted] \
            [show $figure $simulated] $error [expr {$ok ? "ok" : "FAIL"}]]
    }

    lappend lines "" [format "%-12s %10s %10s %12s %12s" device "vds (V)" "vdsat (V)" vds-vdsat predicted]
    foreach row [dict get $result margins] {
        lassign $row device vds vdsat margin predicted
        lappend lines [format "%-12s %10.4f %10.4f %12.4f %12.4f" $device $vds $vdsat $margin $predicted]
    }

    set failed [dict get $result failed]
    set count [llength [dict get $result rows]]
    set summary "$name: [llength $failed] of $count figures beyond 10%"
    if {[llength $failed] > 0} {
        append summary " ([join $failed])"
    }
    append summary [format ", worst %s at %.2f%%, figures from the %s" [dict get $result worst] \
        [dict get $result worst_error] [expr {[dict get $choice source] eq "tran" ? "transient" : ".op"}]]
    lappend lines "" $summary ""
    return [join $lines \n]
}

proc isabias::check::verdict {failures} {
    if {[llength $failures] == 0} {
        return "CHECK PASS"
    }
    return "CHECK FAIL: [llength $failures] figures beyond 10%: [join $failures]"
}

# RUN

proc isabias::check::simulate {folder kit corner code ports plan netlist cell title} {
    set output [isabias::char::run $folder $kit [deck $kit $corner $code $ports $plan $netlist $cell $title]]
    pick [read_figures $output $plan op] [read_figures $output $plan tran] [dict get $corner vdd]
}

proc isabias::check::run_corner {design kit corner folder origin predictor} {
    variable cell
    set prediction [{*}$predictor $design $kit [prediction_corner $corner]]
    set ports [dict get $design cells $cell ports]
    check_prediction $prediction $ports
    set plan [plan $design $kit $cell $prediction]

    file mkdir $folder
    set netlist $cell.spice
    isabias::char::write_text [file join $folder $netlist] \
        [isabias::netlist $design $kit $cell "* $cell for [dict get $kit name], $origin"]
    set title "* $cell operating point at [dict get $corner name] for [dict get $kit name], generated by bin/isabias check"
    set code [dict get $prediction code]
    set choice [simulate $folder $kit $corner $code $ports $plan $netlist $cell $title]
    set result [compare $prediction [simulated $plan [dict get $choice figures]]]
    set failures [lmap figure [dict get $result failed] {string cat [dict get $corner name] : $figure}]
    list [report $corner $code $choice $result] $failures
}

# Every corner runs before the verdict; a corner that cannot run stops the check.
proc isabias::check::run {design kit corners folder origin {predictor isabias::predict_op}} {
    if {[auto_execok ngspice] eq ""} {
        isabias::fail "ngspice is not on the PATH"
    }
    if {[namespace which -command [lindex $predictor 0]] eq ""} {
        isabias::fail "no prediction: [lindex $predictor 0] is not defined"
    }
    set text {}
    set failures {}
    foreach corner $corners {
        lassign [run_corner $design $kit $corner [file join $folder [dict get $corner name]] $origin $predictor] \
            report failed
        lappend text $report
        lappend failures {*}$failed
    }
    lappend text [verdict $failures]
    list [join $text \n] [llength $failures] $failures
}

# COMMAND LINE

# Misses that signoff/pending lists as roadmap:isabias_tracking:KIT:CORNER:FIGURE stay printed
# and do not fail the run; a miss that is not listed fails it, and so does a listed row whose
# figure is now within 10%, because the row must then be dropped.
proc isabias::check::listed {path kit_name} {
    set rows {}
    foreach line [split [isabias::read_file $path] \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[string match "roadmap:isabias_tracking:$kit_name:*" $key]} {
            lappend rows [string range $key [string length "roadmap:isabias_tracking:$kit_name:"] end]
        }
    }
    return $rows
}

proc isabias::check::against_listed {failures rows} {
    set unlisted [lmap failure $failures {expr {$failure in $rows ? [continue] : $failure}}]
    set met [lmap row $rows {expr {$row in $failures ? [continue] : $row}}]
    set lines {}
    if {[llength $unlisted] > 0} {
        lappend lines "not listed in signoff/pending: [join $unlisted]"
    }
    if {[llength $met] > 0} {
        lappend lines "listed in signoff/pending but now within 10%, so the row must go: [join $met]"
    }
    set status [expr {[llength $lines] > 0}]
    if {!$status && [llength $failures] > 0} {
        lappend lines "CHECK OPEN: [llength $failures] listed misses"
    }
    list $status [join $lines \n]
}

proc isabias::cli::check {arguments} {
    lassign [options $arguments {--kit --sizes --folder --listed}] positional options
    lassign [design_from $positional $options] design kit origin
    set kit_name [dict get $kit name]
    set folder [expr {[dict exists $options --folder] ? [dict get $options --folder] : [file join build check $kit_name]}]
    set limits [isabias::check::limits_path $design $kit]
    set corners [lmap name $isabias::check::corners {
        isabias::check::corner $kit [isabias::check::read_corner $limits $name]
    }]
    lassign [isabias::check::run $design $kit $corners $folder $origin] text count failures
    puts $text
    if {![dict exists $options --listed]} {
        return [expr {$count > 0}]
    }
    lassign [isabias::check::against_listed $failures [isabias::check::listed [dict get $options --listed] $kit_name]] status lines
    if {$lines ne ""} {
        puts $lines
    }
    return $status
}
