package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require isabias

proc isabias_cli {args} {
    global root
    set status 0
    if {[catch {exec sh -c {cd "$0" && exec tclsh bin/isabias "$@"} $root {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc scratch_dir {name} {
    global root
    set folder [file join $root build test_runs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# One ngspice thread per run, in a folder of its own.
proc run_ngspice {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set status [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output]
    if {$status} {
        error "ngspice failed: [string range $output end-400 end]"
    }
    return $output
}

proc figures {output name} {
    lmap {- value} [regexp -all -inline -line "^$name\[ \t\]*=\[ \t\]*(\\S+)" $output] {set value}
}

# A bench's measurement, taken from the bench itself, run on a circuit that stands in for the
# core and gives known currents.
proc bench_on {bench circuit parameters temperature} {
    global root
    set text [isabias::read_file [file join $root benches $bench]]
    if {![regexp {(?s)\n(\.control\n.*\n\.endc)\n} $text - control]} {
        error "$bench has no control section"
    }
    set lines [list "* $bench measurement on a stand-in circuit" ".temp $temperature"]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines {*}[regexp -all -inline -line {^\.csparam .*$} $text] $circuit $control .end
    return [join $lines \n]\n
}

# LAYOUT
# Magic in a folder of its own, with the environment settings given; returns the exit status and
# what the script wrote to stderr.
proc layout_run {name settings {script bias_core}} {
    global root env
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set folder [scratch_dir layout_$name]
    set settings [linsert $settings 0 ISABIAS_GDS=[file join $folder $script.gds]]
    set status 0
    if {[catch {exec sh -c {cd "$1" && shift && exec env "$@" < /dev/null > magic.log} sh \
            $folder {*}$settings magic -dnull -noconsole \
            -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
            [file join $root layout sky130 $script.tcl]} output options]} {
        # Magic writes notes on stderr on a good run too, and exec reports them with the code NONE.
        set code [dict get $options -errorcode]
        set status [expr {$code eq "NONE" ? 0 : [lindex $code end]}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# KLayout's Python on a script or on a program given on stdin (klayout_python - ARGS << TEXT)
proc klayout_python {args} {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python {*}$args 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        error $output
    }
    return $output
}
