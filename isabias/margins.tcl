# MARGIN CHECK
# A margin bench prints VDS - VDSAT in mV of every device that it reads, at trim codes 0 and 7,
# as code0_xNAME = VALUE in the log of each corner's run. A device's margin is the lesser of its
# two codes, and every device that the description sizes as a mirror, cascode, feed or bank
# device must be there.

namespace eval isabias::margins {
    variable limit_mv 50.0
    variable corners {slow_cold fast_85c}
    variable codes {code0 code7}
    variable benches {bias_core core_margins bias_generator margins}
    variable bank_sizes {feed_sink feed_sink_cascode bank_n bank_cascode_n bank_p bank_cascode_p}
}

proc isabias::margins::parse {text corner} {
    set figures {}
    set number {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|error:)} $line]} {
            isabias::fail "$corner: ngspice: [string trim $line]"
        }
        if {![regexp {^(code[0-9]+_\w+)\s*=\s*(.*)$} $line - name value]} {
            continue
        }
        set value [string trim $value]
        if {![regexp $number $value]} {
            isabias::fail "$corner: $name = '$value' is not a number"
        }
        if {[dict exists $figures $name]} {
            isabias::fail "$corner: $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Each corner's run log in the folder of the bench's runs.
proc isabias::margins::read_runs {folder} {
    variable corners
    set parsed {}
    foreach corner $corners {
        set path [file join $folder $corner run.log]
        if {![file exists $path]} {
            isabias::fail "no run of $corner in $folder"
        }
        dict set parsed $corner [parse [isabias::read_file $path] $corner]
    }
    return $parsed
}

# Rows of corner, device, least margin and its code; the devices under the limit.
proc isabias::margins::judge {parsed devices} {
    variable limit_mv
    variable corners
    variable codes
    set rows {}
    set failures {}
    foreach corner $corners {
        if {![dict exists $parsed $corner]} {
            isabias::fail "no margins printed for $corner"
        }
        foreach device $devices {
            set least ""
            foreach code $codes {
                set name ${code}_x[string tolower $device]
                if {![dict exists $parsed $corner $name]} {
                    isabias::fail "$corner: no margin for $device at [string range $code 4 end]"
                }
                set value [dict get $parsed $corner $name]
                if {$least eq "" || $value < [lindex $least 0]} {
                    set least [list $value $code]
                }
            }
            lassign $least value code
            lappend rows [list $corner $device $value [string range $code 4 end]]
            if {$value < $limit_mv} {
                lappend failures "$corner:$device"
            }
        }
    }
    list $rows $failures
}

# Rows roadmap:margins:KIT:CORNER:DEVICE of the open list.
proc isabias::margins::listed {path kit_name} {
    set prefix "roadmap:margins:$kit_name:"
    set rows {}
    foreach line [split [isabias::read_file $path] \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[string match "$prefix*" $key]} {
            lappend rows [string range $key [string length $prefix] end]
        }
    }
    return $rows
}

# 0 when every failure is listed and every listed device still fails, with the closing lines.
proc isabias::margins::against_listed {failures rows} {
    set unlisted [lmap failure $failures {expr {$failure in $rows ? [continue] : $failure}}]
    set met [lmap row $rows {expr {$row in $failures ? [continue] : $row}}]
    set lines {}
    if {[llength $unlisted] > 0} {
        lappend lines "not listed in signoff/pending: [join $unlisted]"
    }
    if {[llength $met] > 0} {
        lappend lines "listed in signoff/pending but now 50 mV or more, so the row must go: [join $met]"
    }
    set status [expr {[llength $lines] > 0}]
    if {!$status && [llength $failures] > 0} {
        lappend lines "MARGINS OPEN: [llength $failures] listed misses"
    }
    list $status $lines
}

proc isabias::margins::report {rows failures} {
    variable limit_mv
    set lines [list [format "%-10s %-10s %12s %6s" corner device "margin (mV)" code]]
    foreach row $rows {
        lassign $row corner device value code
        lappend lines [format "%-10s %-10s %12.1f %6s" $corner $device $value $code]
    }
    if {[llength $failures] > 0} {
        lappend lines [format "MARGINS FAIL: %d under %.0f mV: %s" [llength $failures] $limit_mv [join $failures]]
    } else {
        lappend lines [format "MARGINS PASS: every device %.0f mV or more from VDSAT" $limit_mv]
    }
    join $lines \n
}

# The devices that a cell's bench reads, a repeated or fingered device at its first instance:
# the core's mirror, cascode and feed devices, and in the block the bank's devices too.
proc isabias::margins::devices {design kit cell} {
    variable bank_sizes
    set core [dict get $design cells bias_core]
    set names [lmap name [isabias::margin_devices $design bias_core] {
        lindex [isabias::instance_names $design $kit $core $name] 0
    }]
    if {$cell eq "bias_core"} {
        return $names
    }
    set body [dict get $design cells $cell]
    dict for {name device} [dict get $body devices] {
        if {[dict get $device size] in $bank_sizes} {
            lappend names [lindex [isabias::instance_names $design $kit $body $name] 0]
        }
    }
    return $names
}

proc isabias::cli::margins {arguments} {
    lassign [options $arguments {--kit --cell --from --listed}] positional options
    lassign [design_from $positional $options] design kit
    set kit_name [dict get $kit name]
    set cell [expr {[dict exists $options --cell] ? [dict get $options --cell] : "bias_core"}]
    if {![dict exists $isabias::margins::benches $cell]} {
        isabias::fail "no margin bench for cell '$cell'"
    }
    set bench [dict get $isabias::margins::benches $cell]
    if {[dict exists $options --from]} {
        set folder [dict get $options --from]
    } else {
        set root [file dirname $isabias::home]
        set config [file join $root signoff bias_generator_$kit_name.toml]
        if {[auto_execok signoff] eq ""} {
            isabias::fail "signoff is not on the PATH"
        }
        if {[catch {exec signoff sim $config $bench --schematic 2>@1} text]} {
            isabias::fail "signoff sim $bench failed: $text"
        }
        set folder [file join $root build signoff bias_generator_$kit_name.sim.$bench spec $bench]
    }
    set parsed [isabias::margins::read_runs $folder]
    set devices [isabias::margins::devices $design $kit $cell]
    lassign [isabias::margins::judge $parsed $devices] rows failures
    puts [isabias::margins::report $rows $failures]
    if {![dict exists $options --listed]} {
        return [expr {[llength $failures] > 0}]
    }
    set rows [lmap row [isabias::margins::listed [dict get $options --listed] $kit_name] {
        expr {[lindex [split $row :] end] in $devices ? $row : [continue]}
    }]
    lassign [isabias::margins::against_listed $failures $rows] status lines
    foreach line $lines {
        puts $line
    }
    return $status
}
