source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixture [file join $root tests fixtures core_margins_sim.txt]
set output [isabias::read_file $fixture]
set devices {MP1 MP2 MNC1 MNC2 MN1 MN2_1 MBP MVN}

# HELPERS

# The fixture with one figure of one corner replaced, or removed when the value is empty.
proc edited {text corner name value} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "core_margins $corner: *" $line]} {
            if {$value eq ""} {
                regsub "(, )?$name=\[^,\]*" $line "" line
            } else {
                regsub "$name=\[^,\]*" $line "$name=$value" line
            }
        }
        lappend lines $line
    }
    join $lines \n
}

proc margin_of {rows corner device} {
    foreach row $rows {
        if {[lindex $row 0] eq $corner && [lindex $row 1] eq $device} {
            return [lrange $row 2 3]
        }
    }
    return ""
}

# COMPLETE OUTPUT

test margins-1 {every device at both corners is judged from the complete output, and none fails} -body {
    lassign [isabias::margins::judge [isabias::margins::parse $output core_margins] $devices] rows failures
    list [llength $rows] $failures [margin_of $rows slow_cold MNC2]
} -result {16 {} {62.416 7}}

# LIMIT

test margins-2 {a margin of 50.01 mV passes and one of 49.99 mV fails and is named} -body {
    set inside [edited $output slow_cold code7_xmnc2 50.01]
    set past [edited $output fast_85c code0_xmn1 49.99]
    list [lindex [isabias::margins::judge [isabias::margins::parse $inside core_margins] $devices] 1] \
        [lindex [isabias::margins::judge [isabias::margins::parse $past core_margins] $devices] 1]
} -result {{} fast_85c:MN1}

test margins-3 {a negative margin, a device in triode, fails} -body {
    set text [edited $output slow_cold code0_xmn2_1 -12.5]
    lindex [isabias::margins::judge [isabias::margins::parse $text core_margins] $devices] 1
} -result slow_cold:MN2_1

# LEAST OF THE TWO CODES

test margins-4 {the lesser of the two codes is taken, whichever code holds it} -body {
    set first [edited [edited $output slow_cold code0_xmvn 55] slow_cold code7_xmvn 60]
    set second [edited [edited $output slow_cold code0_xmvn 60] slow_cold code7_xmvn 55]
    list [margin_of [lindex [isabias::margins::judge [isabias::margins::parse $first core_margins] $devices] 0] slow_cold MVN] \
        [margin_of [lindex [isabias::margins::judge [isabias::margins::parse $second core_margins] $devices] 0] slow_cold MVN]
} -result {{55 0} {55 7}}

# MISSING OR GARBLED

test margins-5 {a device missing at one code fails} -body {
    isabias::margins::judge [isabias::margins::parse [edited $output fast_85c code7_xmnc1 ""] core_margins] $devices
} -returnCodes error -result {fast_85c: no margin for MNC1 at 7}

test margins-6 {a corner that is not printed fails} -body {
    set text [join [lsearch -all -inline -not [split $output \n] "core_margins fast_85c: *"] \n]
    isabias::margins::judge [isabias::margins::parse $text core_margins] $devices
} -returnCodes error -result {no margins printed for fast_85c}

test margins-7 {a garbled margin fails} -body {
    isabias::margins::parse [edited $output slow_cold code0_xmp1 1.2.3] core_margins
} -returnCodes error -result {corner slow_cold: code0_xmp1 = '1.2.3' is not a number}

test margins-8 {a corner whose run ended in an ngspice error fails} -body {
    set lines [split $output \n]
    set index [lsearch $lines "core_margins slow_cold: *"]
    lset lines $index "core_margins slow_cold: ngspice: Error: no such vector as @m.xlow.xmnc1, and 3 more; see run.log"
    isabias::margins::parse [join $lines \n] core_margins
} -returnCodes error -match glob -result {corner slow_cold: cannot read *}

test margins-9 {a corner printed twice fails} -body {
    set line [lsearch -inline [split $output \n] "core_margins slow_cold: *"]
    isabias::margins::parse "$output\n$line" core_margins
} -returnCodes error -result {corner slow_cold is printed twice}

test margins-10 {a device that the description sizes but the bench does not print fails} -body {
    isabias::margins::judge [isabias::margins::parse $output core_margins] [concat $devices MPC1]
} -returnCodes error -result {slow_cold: no margin for MPC1 at 0}

# DESCRIPTION AND COMMAND

test margins-11 {the devices judged are the description's mirror, cascode and feed devices, MN2 at its first unit} -body {
    set design [isabias::load_design [file join $root designs bias_generator.tcl] [file join $root designs bias_generator_sky130.sizes.tcl]]
    isabias::margins::bench_names $design bias_core [isabias::margin_devices $design bias_core]
} -result {MP1 MP2 MNC1 MNC2 MN1 MN2_1 MBP MVN}

test margins-12 {the command passes on the fixture and ends with the verdict} -body {
    lassign [isabias_cli margins designs/bias_generator.tcl --kit sky130 --from tests/fixtures/core_margins_sim.txt] status text
    list $status [lindex [split $text \n] end]
} -result {0 {MARGINS PASS: every device 50 mV or more from VDSAT}}

test margins-13 {the command exits 1 on a margin under the limit} -setup {
    set path [file join [scratch_dir margins_past] output.txt]
    set handle [open $path w]
    puts -nonewline $handle [edited $output slow_cold code7_xmnc2 49.9]
    close $handle
} -body {
    lassign [isabias_cli margins designs/bias_generator.tcl --kit sky130 --from $path] status text
    list $status [lindex [split $text \n] end]
} -result {1 {MARGINS FAIL: 1 under 50 mV: slow_cold:MNC2}}

test margins-14 {a missing output file fails} -body {
    lindex [isabias_cli margins designs/bias_generator.tcl --kit sky130 --from tests/cases/no_such_file.txt] 0
} -result 1

test margins-15 {nokit fails} -body {
    isabias_cli margins designs/bias_generator.tcl --kit nokit --from tests/fixtures/core_margins_sim.txt
} -match glob -result {1 {isabias: unknown kit 'nokit'*}}

cleanupTests
