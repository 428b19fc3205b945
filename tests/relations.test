source [file join [file dirname [file normalize [info script]]] common.tcl]

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

proc relative {value target} {
    expr {abs($value / $target - 1.0)}
}

# RULE OF THUMB

# Current Sources lecture, Widlar Current Source: VT ln(Iref/I0) of about 18, 42, 60 and 120 mV.
foreach {ratio quoted} {2 18 5 42 10 60 100 120} {
    test rule-$ratio "VT ln(Iref/I0) for I0 = Iref/$ratio is within 1 mV of $quoted mV at 300 K" -body {
        set i0 [expr {1e-3 / $ratio}]
        set drop [expr {[isabias::widlar_r2 1e-3 $i0 300] * $i0 * 1e3}]
        within $drop $quoted 1.0
    } -result 1
}

test rule-table {bin/isabias rule-of-thumb prints each ratio beside the lecture's figure} -body {
    lassign [isabias_cli rule-of-thumb] status output
    list $status [regexp -line {^I0 = Iref/100 119.05 mV   lecture 120 mV$} $output]
} -result {0 1}

# BIPOLAR WIDLAR

test widlar-r2-1 {R2 for the lecture's example is 11.9 kOhm} -body {
    format %.1f [expr {[isabias::widlar_r2 1e-3 10e-6 300] / 1e3}]
} -result 11.9

test widlar-i0-1 {solving for I0 recovers the start, for two ratios} -body {
    lmap i0 {10e-6 500e-6} {
        set r2 [isabias::widlar_r2 1e-3 $i0 300]
        expr {[relative [isabias::widlar_i0 1e-3 $r2 300] $i0] < 1e-9}
    }
} -result {1 1}

test widlar-i0-2 {I0 from the lecture's R2 satisfies I0 R2 = VT ln(Iref/I0)} -body {
    set i0 [isabias::widlar_i0 1e-3 11.9e3 300]
    set vt [isabias::thermal_voltage 300]
    expr {abs($i0 * 11.9e3 - $vt * log(1e-3 / $i0)) < 1e-9}
} -result 1

test widlar-limit-1 {I0 equal to Iref needs no R2} -body {
    isabias::widlar_r2 1e-3 1e-3 300
} -result 0.0

test widlar-limit-2 {I0 just above Iref is refused} -body {
    isabias::widlar_r2 1e-3 1.000001e-3 300
} -returnCodes error -match glob -result {I0 (0.001000001 A) must not exceed Iref*}

test widlar-limit-3 {R2 of zero gives I0 = Iref} -body {
    isabias::widlar_i0 1e-3 0 300
} -result 0.001

test widlar-bad-1 {a zero current fails} -body {
    isabias::widlar_r2 0 10e-6 300
} -returnCodes error -result {Iref must be above zero, not 0}

test widlar-bad-2 {a negative I0 fails} -body {
    isabias::widlar_r2 1e-3 -10e-6 300
} -returnCodes error -result {I0 must be above zero, not -10e-6}

test widlar-bad-3 {a negative R2 fails} -body {
    isabias::widlar_i0 1e-3 -1 300
} -returnCodes error -result {R2 must not be negative, not -1}

test widlar-bad-4 {a temperature below 0 K fails} -body {
    isabias::widlar_r2 1e-3 10e-6 -1
} -returnCodes error -result {temperature must be above 0 K, not -1 K}

test widlar-bad-5 {a temperature of exactly 0 K fails} -body {
    isabias::widlar_r2 1e-3 10e-6 0
} -returnCodes error -result {temperature must be above 0 K, not 0 K}

test widlar-bad-6 {a current that is not a number fails} -body {
    isabias::widlar_i0 1mA 1e3 300
} -returnCodes error -result {Iref: '1mA' is not a number}

# SENSITIVITY

test sensitivity-1 {the lecture's example gives S = 1 / (1 + I0 R2 / VT), 0.178} -body {
    format %.4f [isabias::widlar_sensitivity 10e-6 11.9e3 300]
} -result 0.1785

test sensitivity-2 {S(I0) scales with S(Iref)} -body {
    set one [isabias::widlar_sensitivity 10e-6 11.9e3 300]
    set two [isabias::widlar_sensitivity 10e-6 11.9e3 300 2.0]
    expr {[relative $two [expr {2 * $one}]] < 1e-12}
} -result 1

test sensitivity-3 {a small supply step solved again agrees with the first-order figure} -body {
    set r2 [isabias::widlar_r2 1e-3 10e-6 300]
    set step [isabias::widlar_step_pct 1e-3 $r2 300 0.01]
    set first [expr {0.01 * [isabias::widlar_sensitivity 10e-6 $r2 300]}]
    expr {[relative $step $first] < 1e-3}
} -result 1

test sensitivity-4 {with no R2 the output follows Iref fully} -body {
    isabias::widlar_sensitivity 10e-6 0 300
} -result 1.0

test widlar-cli-1 {bin/isabias widlar prints R2, the recomputed and the quoted figures} -body {
    lassign [isabias_cli widlar --iref 1m --iout 10u] status output
    list $status [regexp -line {^R2 = 11.91 kOhm$} $output] \
        [regexp -line {supply change 10%: I0 moves 1.784% to first order} $output] \
        [regexp -line {quoted 1.39%, recomputed 1.78%$} $output]
} -result {0 1 1 1}

test widlar-cli-2 {bin/isabias widlar solves for I0 from R2} -body {
    lassign [isabias_cli widlar --iref 1m --r2 11.9k] status output
    list $status [regexp -line {^I0 = 10 uA$} $output]
} -result {0 1}

test widlar-cli-3 {both --iout and --r2 fail} -body {
    isabias_cli widlar --iref 1m --iout 10u --r2 1k
} -result {1 {isabias: give exactly one of --iout or --r2}}

test widlar-cli-4 {neither --iout nor --r2 fails} -body {
    isabias_cli widlar --iref 1m
} -result {1 {isabias: give exactly one of --iout or --r2}}

test widlar-cli-5 {a temperature without its unit fails} -body {
    isabias_cli widlar --iref 1m --iout 10u --temp 300
} -result {1 {isabias: temperature '300' needs its unit, such as 300K or 27C}}

test widlar-cli-6 {a garbled current fails} -body {
    isabias_cli widlar --iref 1x --iout 10u
} -result {1 {isabias: '1x' is not a number (engineering suffixes f p n u m k meg g are allowed)}}

test widlar-cli-7 {a temperature below 0 K in Celsius fails} -body {
    isabias_cli widlar --iref 1m --iout 10u --temp -274C
} -result {1 {isabias: temperature must be above 0 K, not -0.85 K}}

# NUMBERS AND TEMPERATURES

test numbers-1 {engineering suffixes} -body {
    lmap text {10u 11.9k 2meg 1m 3.3 1e-6 5n} {format %.6g [isabias::si_value $text]}
} -result {1e-05 11900 2e+06 0.001 3.3 1e-06 5e-09}

test numbers-2 {Celsius and kelvin} -body {
    lmap text {27C 300K 0C} {isabias::kelvin_value $text}
} -result {300.15 300.0 273.15}

# MOS WIDLAR

test mos-weak-1 {weak inversion: R2 then I0 recovers the start} -body {
    set r2 [isabias::mos_weak_r2 1e-6 0.25e-6 1.4 1 4 300]
    expr {[relative [isabias::mos_weak_i0 1e-6 $r2 1.4 1 4 300] 0.25e-6] < 1e-9}
} -result 1

test mos-weak-2 {weak inversion: I0 R2 = n UT ln((Iref/I0)(S2/S1))} -body {
    set r2 [isabias::mos_weak_r2 1e-6 1e-6 1.4 1 8 300]
    set expected [expr {1.4 * [isabias::thermal_voltage 300] * log(8)}]
    expr {[relative [expr {$r2 * 1e-6}] $expected] < 1e-12}
} -result 1

test mos-weak-limit-1 {weak inversion: I0 just above Iref S2/S1 is refused} -body {
    isabias::mos_weak_r2 1e-6 4.00001e-6 1.4 1 4 300
} -returnCodes error -match glob -result {I0 (4.00001e-6 A) is above Iref S2/S1*}

test mos-weak-limit-2 {weak inversion: I0 equal to Iref S2/S1 needs no R2} -body {
    isabias::mos_weak_r2 1e-6 4e-6 1.4 1 4 300
} -result 0.0

test mos-strong-1 {strong inversion: R2 then I0 recovers the start} -body {
    set r2 [isabias::mos_strong_r2 100e-6 20e-6 200e-6 1 4]
    expr {[relative [isabias::mos_strong_i0 100e-6 $r2 200e-6 1 4] 20e-6] < 1e-9}
} -result 1

test mos-strong-limit-1 {strong inversion: I0 just above Iref S2/S1 is refused} -body {
    isabias::mos_strong_r2 100e-6 400.01e-6 200e-6 1 4
} -returnCodes error -match glob -result {I0 (0.00040001 A) is above Iref S2/S1*}

test mos-bad-1 {a zero slope factor fails} -body {
    isabias::mos_weak_r2 1e-6 1e-7 0 1 4 300
} -returnCodes error -result {n must be above zero, not 0}

test mos-bad-2 {a negative size fails} -body {
    isabias::mos_strong_r2 1e-6 1e-7 1e-4 -1 4
} -returnCodes error -result {S1 must be above zero, not -1}

# ALL-REGION FORM AGAINST ITS LIMITS

set is_sq 1e-7
set slope 1.3
set ekv_kp [expr {$is_sq / (2 * $slope * pow([isabias::thermal_voltage 300], 2))}]

test ekv-1 {deep in weak inversion with the bulk on the source, the EKV form gives n UT ln} -body {
    set ekv [isabias::mos_ekv_r2 1e-13 1e-13 $is_sq $slope 1 8 300 source]
    set weak [isabias::mos_weak_r2 1e-13 1e-13 $slope 1 8 300]
    expr {[relative $ekv $weak] < 1e-3}
} -result 1

test ekv-2 {deep in weak inversion with the bulk on ground, the source rises by UT ln, not n UT ln} -body {
    set ekv [isabias::mos_ekv_r2 1e-13 1e-13 $is_sq $slope 1 8 300 ground]
    set expected [expr {[isabias::thermal_voltage 300] * log(8) / 1e-13}]
    expr {[relative $ekv $expected] < 1e-3}
} -result 1

# In strong inversion the EKV form is (kp / 2n) S (VGS - VT)^2 with the bulk on the source, so
# the square-law relation takes kp / n.
test ekv-3 {deep in strong inversion with the bulk on the source, the EKV form gives the square law} -body {
    set ekv [isabias::mos_ekv_r2 1e-2 1e-2 $is_sq $slope 1 8 300 source]
    set strong [isabias::mos_strong_r2 1e-2 1e-2 [expr {$ekv_kp / $slope}] 1 8]
    expr {[relative $ekv $strong] < 0.01}
} -result 1

test ekv-4 {the EKV form solves back for I0 with either bulk} -body {
    lmap bulk {ground source} {
        set r2 [isabias::mos_ekv_r2 2e-6 0.5e-6 $is_sq $slope 1 4 300 $bulk]
        expr {[relative [isabias::mos_ekv_i0 2e-6 $r2 $is_sq $slope 1 4 300 $bulk] 0.5e-6] < 1e-9}
    }
} -result {1 1}

test ekv-limit-1 {EKV form: I0 just above Iref S2/S1 is refused, and equal to it needs no R2} -body {
    set refused [catch {isabias::mos_ekv_r2 1e-6 4.00001e-6 $is_sq $slope 1 4 300 ground} message]
    list $refused [string match "I0 (4.00001e-6 A) is above what M2 passes*" $message] \
        [expr {abs([isabias::mos_ekv_r2 1e-6 4e-6 $is_sq $slope 1 4 300 ground]) < 1e-6}]
} -result {1 1 1}

# Every solver for I0 or the loop current refuses bad input with a message.
test solvers-bad-1 {the solvers refuse a negative R2, a zero current and a temperature below 0 K} -body {
    lmap call [list \
        {isabias::mos_weak_i0 1e-6 -1 1.4 1 4 300} \
        {isabias::mos_strong_i0 0 1e3 1e-4 1 4} \
        [list isabias::mos_ekv_i0 1e-6 1e3 $is_sq $slope 1 4 -5] \
        [list isabias::beta_ekv_current 8 0 $is_sq $slope 10 300] \
        {isabias::beta_strong_resistance 8 -1e-6 1e-4 10}] {
        catch $call message
        set message
    }
} -result {{R2 must not be negative, not -1} {Iref must be above zero, not 0} {temperature must be above 0 K, not -5 K} {R must be above zero, not 0} {I must be above zero, not -1e-6}}

test ekv-bad-1 {a slope factor under 1 fails} -body {
    isabias::mos_ekv_r2 1e-6 1e-7 1e-7 0.9 1 4 300
} -returnCodes error -result {n must be 1 or more, not 0.9}

test ekv-bad-2 {an unknown bulk connection fails} -body {
    isabias::mos_ekv_r2 1e-6 1e-7 1e-7 1.3 1 4 300 well
} -returnCodes error -result {bulk must be ground or source, not 'well'}

# BETA MULTIPLIER

test beta-1 {weak inversion: I = n UT ln(K) / R} -body {
    set current [isabias::beta_weak_current 8 30e3 1.4 300]
    expr {[relative $current [expr {1.4 * [isabias::thermal_voltage 300] * log(8) / 30e3}]] < 1e-12}
} -result 1

test beta-2 {strong inversion: I = 2 (1 - 1/sqrt K)^2 / (kp S1 R^2), and back} -body {
    set current [isabias::beta_strong_current 4 10e3 100e-6 10]
    list [format %.6g $current] [format %.6g [isabias::beta_strong_resistance 4 $current 100e-6 10]]
} -result {5e-06 10000}

test beta-3 {the EKV loop current tends to the weak-inversion figure when the devices are wide} -body {
    set ekv [isabias::beta_ekv_current 8 1e6 $is_sq $slope 1e6 300 source]
    set weak [isabias::beta_weak_current 8 1e6 $slope 300]
    expr {[relative $ekv $weak] < 1e-3}
} -result 1

test beta-4 {the EKV loop current tends to the square law when the devices are narrow} -body {
    set ekv [isabias::beta_ekv_current 8 1e4 $is_sq $slope 1e-3 300 source]
    set strong [isabias::beta_strong_current 8 1e4 [expr {$ekv_kp / $slope}] 1e-3]
    expr {[relative $ekv $strong] < 0.02}
} -result 1

test beta-5 {the EKV loop solves back for R with either bulk} -body {
    lmap bulk {ground source} {
        set current [isabias::beta_ekv_current 8 30e3 $is_sq $slope 10 300 $bulk]
        expr {[relative [isabias::beta_ekv_resistance 8 $current $is_sq $slope 10 300 $bulk] 30e3] < 1e-6}
    }
} -result {1 1}

test beta-limit-1 {K of 1 is refused} -body {
    isabias::beta_weak_current 1 30e3 1.4 300
} -returnCodes error -result {K must be above 1, not 1.0}

test beta-limit-2 {K just above 1 gives a small current} -body {
    expr {[isabias::beta_weak_current 1.001 30e3 1.4 300] < 2e-9}
} -result 1

test beta-cli-1 {bin/isabias beta-multiplier in strong inversion} -body {
    isabias_cli beta-multiplier --region strong --k 4 --r 10k --s1 10 --kp 100u
} -result {0 {beta multiplier, strong inversion, 300.00 K
K = 4
I = 5 uA
R = 10 kOhm
I R = 50.000 mV}}

test beta-cli-2 {bin/isabias beta-multiplier without the device figures fails} -body {
    isabias_cli beta-multiplier --region weak --k 8 --r 30k
} -result {1 {isabias: give --n, or --kit with --device and --l}}

test beta-cli-3 {bin/isabias beta-multiplier takes n from a kit fit} -body {
    lassign [isabias_cli beta-multiplier --region weak --k 8 --r 30k --kit sky130 --device nmos --l 1 --temp 27C] status output
    set n [dict get [isabias::fit_at [isabias::load_fit sky130] nmos 5 1 27] n]
    set expected [expr {$n * [isabias::thermal_voltage 300.15] * log(8) / 30e3}]
    list $status [regexp -line "^I = [string map {. \\.} [isabias::si_format $expected A]]\$" $output]
} -result {0 1}

test mos-cli-1 {bin/isabias mos-widlar in weak inversion} -body {
    lassign [isabias_cli mos-widlar --region weak --iref 1u --iout 0.5u --s1 1 --s2 4 --n 1.3] status output
    list $status [regexp -line {^R2 = 139.8 kOhm$} $output]
} -result {0 1}

test mos-cli-2 {bin/isabias mos-widlar with an unknown region fails} -body {
    isabias_cli mos-widlar --region deep --iref 1u --iout 0.5u --s1 1 --s2 4 --n 1.3
} -result {1 {isabias: region must be weak, strong, ekv or fit, not 'deep'}}

cleanupTests
