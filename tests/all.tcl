package require tcltest
set here [file dirname [file normalize [info script]]]
set report [file join [pwd] tcltest.out]
tcltest::configure -testdir $here -singleproc 1 -outfile $report {*}$argv

# the last call carries the totals of every file
set passed 0
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
tcltest::runAllTests
close [tcltest::outputChannel]

# a test file that errors out counts as a failure
set in [open $report]
set text [read $in]
close $in
file delete $report
puts -nonewline $text
incr failed [regexp -all -line {^Test file error:} $text]
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
