package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file delete -force $scratch
file mkdir $scratch
set report [file join $scratch report.txt]
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 -verbose e -outfile $report {*}$argv
tcltest::runAllTests
close [tcltest::outputChannel]

set handle [open $report]
set text [read $handle]
close $handle
puts -nonewline $text

# The closing line counts every case, and a suite that ran none, or skipped one, or a test file
# that stopped on an error, cannot pass.
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text - total passed skipped failed]} {
    puts "no tcltest summary"
    puts "0 passed, 1 failed"
    exit 1
}
# A test file that stops on an error drops its remaining cases from the totals, so it counts
# as a failure of its own.
set file_errors [regexp -all -line {^Test file error:} $text]
set failed [expr {$failed + $skipped + $file_errors + ($total == 0)}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
