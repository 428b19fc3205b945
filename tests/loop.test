source [file join [file dirname [file normalize [info script]]] common.tcl]

# PROXY CORE

# A beta multiplier of kit devices with an ideal 1:1 mirror: M1 is one unit, M2 is K units with
# its source on R, both drains held at vd, and two current-controlled sources close the loop on
# the gate node. A nodeset keeps the operating point off the zero-current state.
proc proxy_core {kit corner celsius kind w l k r vd} {
    set kit_table [isabias::load_kit $kit]
    set polarity [expr {$kind eq "nmos" ? 1 : -1}]
    set lines [list "* proxy beta multiplier, $kit $corner at $celsius C"]
    lappend lines {*}[isabias::char::model_lines $kit_table $corner] ".temp $celsius"
    lappend lines "vd1 dd1 0 [expr {$polarity * $vd}]" "vd2 dd2 0 [expr {$polarity * $vd}]" \
        [isabias::char::mos_line $kit_table m1 $kind $w $l dd1 g 0 0]
    for {set index 1} {$index <= $k} {incr index} {
        lappend lines [isabias::char::mos_line $kit_table m2_$index $kind $w $l dd2 g s 0]
    }
    lappend lines "r1 s 0 $r" "f2 0 g vd2 -1" "f1 g 0 vd1 -1" "rg g 0 1e12" \
        ".nodeset v(g)=[expr {$polarity * 0.6}]" \
        ".control" "op" {echo "loop = $&i(vd1) $&i(vd2)"} ".endc" ".end"
    set output [isabias::char::run [scratch_dir proxy_${kit}_${corner}_$celsius] $kit_table [join $lines \n]\n]
    if {![regexp -line {^loop = (\S+) (\S+)\s*$} $output - one two]} {
        error "no loop currents in the proxy output"
    }
    if {abs($one / $two - 1) > 1e-3 || abs($one) < 1e-9} {
        error "the proxy loop did not settle on a running state ($one, $two)"
    }
    expr {abs($two)}
}

# The loop current of the fitted model against the proxy, in percent.
proc loop_error_pct {kit corner celsius r} {
    set simulated [proxy_core $kit $corner $celsius nmos 10 1 8 $r 0.4]
    set figures [isabias::fit_at [isabias::load_fit $kit] nmos 10 1 $celsius $corner]
    set model [isabias::beta_fit_current $figures 10 1 8 $r {0.4 0.4}]
    expr {100.0 * ($model / $simulated - 1.0)}
}

foreach {kit r} {sky130 33e3 sg13g2 27e3} {
    foreach {corner celsius} {tt 27 ss -40 ff 125 ss 0 ff 85} {
        test loop-$kit-$corner-$celsius "$kit, $corner at $celsius C: the fitted loop current is within 10% of the proxy core" -body {
            set error [loop_error_pct $kit $corner $celsius $r]
            expr {abs($error) <= 10 ? "within" : [format "%+.1f%%" $error]}
        } -result within
    }
}

test loop-fit-1 {the fitted loop solves back for R} -body {
    set figures [isabias::fit_at [isabias::load_fit sky130] nmos 10 1 27]
    set current [isabias::beta_fit_current $figures 10 1 8 33e3 {0.4 0.4}]
    expr {abs([isabias::beta_fit_resistance $figures 10 1 8 $current {0.4 0.4}] / 33e3 - 1) < 1e-6}
} -result 1

test loop-fit-2 {the fitted Widlar solves back for I0, with M1 as a diode} -body {
    set figures [isabias::fit_at [isabias::load_fit sg13g2] nmos 10 1 27]
    set r2 [isabias::mos_fit_r2 $figures 10 1 2e-6 1e-6 8 {gate 0.6}]
    expr {abs([isabias::mos_fit_i0 $figures 10 1 2e-6 $r2 8 {gate 0.6}] / 1e-6 - 1) < 1e-6}
} -result 1

test loop-fit-3 {I0 above what M2 passes with its source on the bulk is refused} -body {
    set figures [isabias::fit_at [isabias::load_fit sky130] nmos 10 1 27]
    isabias::mos_fit_r2 $figures 10 1 1e-6 1e-4 8 {gate 0.9}
} -returnCodes error -match glob -result {I0 (0.0001 A) is above what M2 passes*}

test loop-fit-4 {a negative drain voltage or one drain alone fails} -body {
    set figures [isabias::fit_at [isabias::load_fit sky130] nmos 10 1 27]
    lmap drains {{gate -0.1} {0.4}} {
        catch {isabias::mos_fit_r2 $figures 10 1 1e-6 1e-6 8 $drains} message
        set message
    }
} -result {{M2's drain must not be negative, not -0.1} {give two drain voltages, M1's (or gate) and M2's}}

test loop-cli-1 {bin/isabias beta-multiplier --region fit} -body {
    lassign [isabias_cli beta-multiplier --region fit --k 8 --r 33k --kit sky130 --device nmos --w 10 --l 1 --vd1 0.4 --vd2 0.4 --temp 27C] status output
    list $status [regexp -line {^beta multiplier, fitted kit model, bulk on ground, 300.15 K$} $output] [regexp -line {^I = 2\.\d+ uA$} $output]
} -result {0 1 1}

cleanupTests
