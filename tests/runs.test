source [file join [file dirname [file normalize [info script]]] common.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc project_tool {tool args} {
    global root
    set status 0
    if {[catch {exec sh -c {cd "$0" && exec python3 "$@"} $root bin/$tool {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# FIGURE COMPARISON
# Two runs' values.csv, each given as lines after the header
proc figure_runs {name before after} {
    set folder [scratch_dir compare_$name]
    foreach side {before after} lines [list $before $after] {
        if {$lines ne "missing"} {
            write_file [file join $folder $side spec values.csv] "row,where,value,unit,netlist\n[join $lines \n]\n"
        }
    }
    project_tool compare_figures [file join $folder before] [file join $folder after]
}

set base {
    iout_low,typical,4.10169,uA,layout
    startup,typical,5.17772,us,layout
    startup,typical,6.15252,us,layout
    {mismatch_sink1,"typical, 3sigma of 30 samples",-1.49259,%,layout}
}

test runs-1 {equal figures are the same} -body {
    figure_runs same $base $base
} -result {0 {FIGURES SAME: 4 figures to 6 significant digits}}

test runs-2 {a figure moved in its sixth digit moves, and one moved under half of it does not} -body {
    list [figure_runs sixth $base [lreplace $base 0 0 iout_low,typical,4.10170,uA,layout]] \
        [figure_runs under $base [lreplace $base 0 0 iout_low,typical,4.101694,uA,layout]]
} -result {{1 {iout_low at typical, figure 1: 4.10169 before, 4.1017 after
FIGURES MOVED: 1 of 4 beyond 6 significant digits}} {0 {FIGURES SAME: 4 figures to 6 significant digits}}}

test runs-3 {the second of two figures at one place is compared with the second, in either order} -body {
    set swapped [lreplace $base 1 2 startup,typical,6.15252,us,layout startup,typical,5.17772,us,layout]
    list [lindex [figure_runs order $base $swapped] 0] [lindex [figure_runs order_back $swapped $base] 0]
} -result {1 1}

test runs-4 {a figure that one run lacks moves} -body {
    list [figure_runs lost $base [lrange $base 0 2]] [lindex [figure_runs gained [lrange $base 0 2] $base] 0]
} -result [list [list 1 "mismatch_sink1 at typical, 3sigma of 30 samples: 1 figures before, none after
FIGURES MOVED: 1 of 4 beyond 6 significant digits"] 1]

test runs-5 {a missing or garbled values.csv fails} -body {
    list [figure_runs missing $base missing] \
        [figure_runs garbled $base [lreplace $base 0 0 iout_low,typical,four,uA,layout]]
} -match glob -result {{1 {*after/spec/values.csv: no such file
FIGURES UNREAD}} {1 {*after/spec/values.csv:2: 'four' is not a number
FIGURES UNREAD}}}

test runs-6 {fewer digits let a small move pass} -body {
    figure_runs digits $base [lreplace $base 0 0 iout_low,typical,4.10170,uA,layout]
    project_tool compare_figures [file join $root build test_runs compare_digits before] \
        [file join $root build test_runs compare_digits after] --digits 5
} -result {0 {FIGURES SAME: 4 figures to 5 significant digits}}

# RUN TIMES
# A run folder with simulation folders whose deck and log carry given times, in seconds after a
# common start
proc timed_run {name benches faults} {
    set folder [scratch_dir times_$name]
    set start 1.8e9
    foreach {group entries} [list spec $benches faults $faults] {
        foreach {path span} $entries {
            lassign $span from to
            set deck [file join $folder $group $path run.sp]
            write_file $deck "* deck\n"
            file mtime $deck [expr {int($start + $from)}]
            if {$to ne ""} {
                set log [file join $folder $group $path run.log]
                write_file $log "figure = 1\n"
                file mtime $log [expr {int($start + $to)}]
            }
        }
    }
    return $folder
}

test runs-7 {each bench's runs are summed and its longest named, given first or last} -body {
    set one [timed_run order_one {startup/typical {0 150} startup/slow_cold {0 200} dc/typical {10 20}} {block/run/spec/dc/typical {0 40}}]
    set other [timed_run order_other {startup/typical {0 200} startup/slow_cold {0 150} dc/typical {10 20}} {block/run/spec/dc/typical {0 40}}]
    list [lindex [project_tool run_times $one] 1] [lindex [project_tool run_times $other] 1]
} -result [list [join {
    "| Bench | Runs | Run time, summed (s) | Longest run | Its time (s) |"
    "| --- | --- | --- | --- | --- |"
    "| dc | 1 | 10 | typical | 10 |"
    "| startup | 2 | 350 | slow_cold | 200 |"
    ""
    "| Fault | Runs | Wall time (s) | Longest run | Its time (s) |"
    "| --- | --- | --- | --- | --- |"
    "| block | 1 | 40 | run/spec/dc/typical | 40 |"} \n] [join {
    "| Bench | Runs | Run time, summed (s) | Longest run | Its time (s) |"
    "| --- | --- | --- | --- | --- |"
    "| dc | 1 | 10 | typical | 10 |"
    "| startup | 2 | 350 | typical | 200 |"
    ""
    "| Fault | Runs | Wall time (s) | Longest run | Its time (s) |"
    "| --- | --- | --- | --- | --- |"
    "| block | 1 | 40 | run/spec/dc/typical | 40 |"} \n]]

test runs-8 {a run that never wrote its log fails} -body {
    project_tool run_times [timed_run unfinished {startup/typical {0 150} dc/typical {10 ""}} {block/run/spec/dc/typical {0 40}}]
} -match glob -result {1 {*dc/typical: a run with no run.log
TIMES UNREAD}}

test runs-9 {a run folder without its faults fails} -body {
    project_tool run_times [timed_run no_faults {startup/typical {0 150}} {}]
} -match glob -result {1 {*faults: no such folder
TIMES UNREAD}}

test runs-10 {a fault that runs a command has no simulation, and one with neither fails} -body {
    set folder [timed_run command {dc/typical {10 20}} {block/run/spec/dc/typical {0 40}}]
    write_file [file join $folder faults rails command.log] "every PMOS on pg\n"
    set listed [lindex [split [lindex [project_tool run_times $folder] 1] \n] end]
    file delete [file join $folder faults rails command.log]
    write_file [file join $folder faults rails patch.log] "patching file\n"
    list $listed [project_tool run_times $folder]
} -match glob -result {{| rails | 0 | * | a command | |} {1 {*faults/rails: no simulation and no command
TIMES UNREAD}}}

cleanupTests
