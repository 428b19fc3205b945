source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixtures [file join $root tests fixtures margins]
set output [isabias::margins::read_runs [file join $fixtures core_margins]]
set devices {MP1_1 MP2_1 MNC1_1 MNC2_1 MN1 MN2_1 MBP MVN}

# HELPERS

# The parsed runs with one figure of one corner replaced, or removed when the value is empty.
proc edited {parsed corner name value} {
    if {$value eq ""} {
        dict unset parsed $corner $name
    } else {
        dict set parsed $corner $name $value
    }
    return $parsed
}

proc margin_of {rows corner device} {
    foreach row $rows {
        if {[lindex $row 0] eq $corner && [lindex $row 1] eq $device} {
            return [lrange $row 2 3]
        }
    }
    return ""
}

# A copy of a fixture folder with one corner's log replaced by text.
proc folder_with {name corner text} {
    global fixtures
    set folder [scratch_dir margins_$name]
    file copy -force {*}[glob [file join $fixtures core_margins *]] $folder
    set handle [open [file join $folder $corner run.log] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

# COMPLETE OUTPUT

test margins-1 {every device at both corners is judged from the complete output, and none fails} -body {
    lassign [isabias::margins::judge $output $devices] rows failures
    list [llength $rows] $failures [margin_of $rows slow_cold MNC2_1]
} -result {16 {} {100.305 7}}

# LIMIT

test margins-2 {a margin of 50.01 mV passes and one of 49.99 mV fails and is named} -body {
    set inside [edited $output slow_cold code7_xmnc2_1 50.01]
    set past [edited $output fast_85c code0_xmn1 49.99]
    list [lindex [isabias::margins::judge $inside $devices] 1] \
        [lindex [isabias::margins::judge $past $devices] 1]
} -result {{} fast_85c:MN1}

test margins-3 {a negative margin, a device in triode, fails} -body {
    set text [edited $output slow_cold code0_xmn2_1 -12.5]
    lindex [isabias::margins::judge $text $devices] 1
} -result slow_cold:MN2_1

# LEAST OF THE TWO CODES

test margins-4 {the lesser of the two codes is taken, whichever code holds it} -body {
    set first [edited [edited $output slow_cold code0_xmvn 55] slow_cold code7_xmvn 60]
    set second [edited [edited $output slow_cold code0_xmvn 60] slow_cold code7_xmvn 55]
    list [margin_of [lindex [isabias::margins::judge $first $devices] 0] slow_cold MVN] \
        [margin_of [lindex [isabias::margins::judge $second $devices] 0] slow_cold MVN]
} -result {{55 0} {55 7}}

# MISSING OR GARBLED

test margins-5 {a device missing at one code fails} -body {
    isabias::margins::judge [edited $output fast_85c code7_xmnc1_1 ""] $devices
} -returnCodes error -result {fast_85c: no margin for MNC1_1 at 7}

test margins-6 {a corner without a run fails} -setup {
    set folder [scratch_dir margins_no_corner]
    file copy -force [file join $fixtures core_margins slow_cold] $folder
} -body {
    isabias::margins::read_runs $folder
} -returnCodes error -match glob -result {no run of fast_85c in *}

test margins-7 {a garbled margin fails} -body {
    isabias::margins::parse "code0_xmp1 = 1.2.3" slow_cold
} -returnCodes error -result {slow_cold: code0_xmp1 = '1.2.3' is not a number}

test margins-8 {a run with an ngspice error fails} -body {
    isabias::margins::read_runs [folder_with error slow_cold "code0_xmp1 = 850.1\nError: no such vector @m.xlow.xmnc1\n"]
} -returnCodes error -result {slow_cold: ngspice: Error: no such vector @m.xlow.xmnc1}

test margins-9 {a margin printed twice fails} -body {
    isabias::margins::parse "code0_xmp1 = 850.1\ncode0_xmp1 = 851.0" slow_cold
} -returnCodes error -result {slow_cold: code0_xmp1 is printed twice}

test margins-16 {an empty margin, as ngspice leaves a failed measure, fails} -body {
    isabias::margins::parse "code0_xmp1 = " slow_cold
} -returnCodes error -result {slow_cold: code0_xmp1 = '' is not a number}

test margins-10 {a device that the description sizes but the bench does not print fails} -body {
    isabias::margins::judge $output [concat $devices MPC1]
} -returnCodes error -result {slow_cold: no margin for MPC1 at 0}

# DESCRIPTION AND COMMAND

test margins-11 {the devices judged are the core's mirror, cascode and feed devices and, in the block, the bank's, a repeated or fingered one at its first instance} -body {
    set design [isabias::load_design [file join $root designs bias_generator.tcl] [file join $root designs bias_generator_sky130.sizes.tcl]]
    set kit [isabias::load_kit sky130]
    list [isabias::margins::devices $design $kit bias_core] [lrange [isabias::margins::devices $design $kit bias_generator] 8 end]
} -result {{MP1_1 MP2_1 MNC1_1 MNC2_1 MN1 MN2_1 MBP MVN} {MFP_1 MFPC_1 MRNC_1 MRN_1 MFNC_1 MFN_1 MRPC MRP_1 MSN1_1 MSNC1_1 MSP1_1 MSPC1_1 MSN2_1 MSNC2_1 MSP2_1 MSPC2_1 MSN3_1 MSNC3_1 MSP3_1 MSPC3_1 MSN4_1 MSNC4_1 MSP4_1 MSPC4_1}}

test margins-12 {the command passes on the fixture and ends with the verdict} -body {
    lassign [isabias_cli margins designs/bias_generator.tcl --kit sky130 --from tests/fixtures/margins/core_margins] status text
    list $status [lindex [split $text \n] end]
} -result {0 {MARGINS PASS: every device 50 mV or more from VDSAT}}

test margins-13 {the command exits 1 on a margin under the limit} -body {
    set log [isabias::read_file [file join $fixtures core_margins slow_cold run.log]]
    regsub -line {^code7_xmnc2_1 = .*$} $log "code7_xmnc2_1 = 49.9" log
    lassign [isabias_cli margins designs/bias_generator.tcl --kit sky130 --from [folder_with past slow_cold $log]] status text
    list $status [lindex [split $text \n] end]
} -result {1 {MARGINS FAIL: 1 under 50 mV: slow_cold:MNC2_1}}

test margins-14 {a missing folder of runs fails} -body {
    lindex [isabias_cli margins designs/bias_generator.tcl --kit sky130 --from tests/cases/no_such_folder] 0
} -result 1

test margins-15 {nokit fails} -body {
    isabias_cli margins designs/bias_generator.tcl --kit nokit --from tests/fixtures/margins/core_margins
} -match glob -result {1 {isabias: unknown kit 'nokit'*}}

# LISTED MISSES

test margins-17 {a listed miss keeps the run open, and an unlisted one or a listed device that is met fails it} -body {
    list [isabias::margins::against_listed {slow_cold:MSP1_1} {slow_cold:MSP1_1}] \
        [lindex [isabias::margins::against_listed {slow_cold:MSP1_1 fast_85c:MRP} {slow_cold:MSP1_1}] 0] \
        [lindex [isabias::margins::against_listed {} {slow_cold:MSP1_1}] 0]
} -result {{0 {{MARGINS OPEN: 1 listed misses}}} 1 1}

test margins-18 {the block's bench with its misses listed keeps the run open} -setup {
    set folder [scratch_dir margins_listed_runs]
    file copy -force {*}[glob [file join $fixtures margins *]] $folder
    set log [isabias::read_file [file join $folder slow_cold run.log]]
    regsub -line {^code7_xmsp1_1 = .*$} $log "code7_xmsp1_1 = 40.5" log
    regsub -line {^code7_xmrp_1 = .*$} $log "code7_xmrp_1 = 12.0" log
    set handle [open [file join $folder slow_cold run.log] w]
    puts -nonewline $handle $log
    close $handle
    set path [file join [scratch_dir margins_listed] pending]
    set handle [open $path w]
    puts $handle "roadmap:margins:sky130:slow_cold:MSP1_1    a case\nroadmap:margins:sky130:slow_cold:MRP_1    a case"
    close $handle
} -body {
    lassign [isabias_cli margins designs/bias_generator.tcl --kit sky130 --cell bias_generator --from $folder --listed $path] status text
    list $status [lindex [split $text \n] end]
} -result {0 {MARGINS OPEN: 2 listed misses}}

test margins-19 {a cell without a margin bench fails} -body {
    isabias_cli margins designs/bias_generator.tcl --kit sky130 --cell pair --from tests/fixtures/margins/margins
} -result {1 {isabias: no margin bench for cell 'pair'}}

cleanupTests
