# MARGIN CHECK
# The core_margins bench prints VDS - VDSAT in mV of every mirror, cascode and feed device at
# trim codes 0 and 7, one line per corner, as signoff sim prints it. A device's margin is the
# lesser of its two codes, and every device that the description sizes as a mirror, cascode or
# feed must be there.

namespace eval isabias::margins {
    variable limit_mv 50.0
    variable corners {slow_cold fast_85c}
    variable codes {code0 code7}
}

proc isabias::margins::parse {text bench} {
    set parsed {}
    set number {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+): (.*)\$" $line - corner rest]} {
            continue
        }
        if {[dict exists $parsed $corner]} {
            isabias::fail "corner $corner is printed twice"
        }
        set figures {}
        foreach pair [split $rest ,] {
            set pair [string trim $pair]
            if {![regexp {^(\w+)=(\S*)$} $pair - name value]} {
                isabias::fail "corner $corner: cannot read '$pair'"
            }
            if {[regexp {^code[0-9]+_} $name] && ![regexp $number $value]} {
                isabias::fail "corner $corner: $name = '$value' is not a number"
            }
            dict set figures $name $value
        }
        dict set parsed $corner $figures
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

proc isabias::margins::report {rows failures} {
    variable limit_mv
    set lines [list [format "%-10s %-8s %12s %6s" corner device "margin (mV)" code]]
    foreach row $rows {
        lassign $row corner device value code
        lappend lines [format "%-10s %-8s %12.1f %6s" $corner $device $value $code]
    }
    if {[llength $failures] > 0} {
        lappend lines [format "MARGINS FAIL: %d under %.0f mV: %s" [llength $failures] $limit_mv [join $failures]]
    } else {
        lappend lines [format "MARGINS PASS: every device %.0f mV or more from VDSAT" $limit_mv]
    }
    join $lines \n
}

# The bench's device names: a repeated device is read at its first instance.
proc isabias::margins::bench_names {design cell names} {
    lmap name $names {
        expr {[dict get $design cells $cell devices $name repeat] > 1 ? "${name}_1" : $name}
    }
}

proc isabias::cli::margins {arguments} {
    lassign [options $arguments {--kit --from}] positional options
    lassign [design_from $positional $options] design kit
    set kit_name [dict get $kit name]
    set names [isabias::margins::bench_names $design bias_core [isabias::margin_devices $design bias_core]]
    if {[dict exists $options --from]} {
        set text [isabias::read_file [dict get $options --from]]
    } else {
        set config [file join [file dirname $isabias::home] signoff bias_generator_$kit_name.toml]
        if {[auto_execok signoff] eq ""} {
            isabias::fail "signoff is not on the PATH"
        }
        if {[catch {exec signoff sim $config core_margins --schematic 2>@1} text]} {
            isabias::fail "signoff sim core_margins failed: $text"
        }
    }
    lassign [isabias::margins::judge [isabias::margins::parse $text core_margins] $names] rows failures
    puts [isabias::margins::report $rows $failures]
    expr {[llength $failures] > 0}
}
