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

# a failed case listed as a tests: row of signoff/pending is a listed miss, not a failure
set listed {}
set in [open [file join [file dirname $here] signoff pending]]
foreach line [split [read $in] \n] {
    if {[regexp {^tests:(\S+)\s+\S} $line - name]} {
        lappend listed $name
    }
}
close $in
set misses {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
    if {$name in $listed && $name ni $misses} {
        lappend misses $name
    }
}
foreach name $misses {
    puts "tcltest: listed miss $name (tests:$name in signoff/pending)"
}
set failed [expr {$failed - [llength $misses]}]
puts "tcltest: [llength $misses] listed misses"
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
