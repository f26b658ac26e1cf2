package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases two_step]
source [file join $root benches ddta.tcl]

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# a deck of tests/cases/two_step with some lines changed, run as signoff runs it ($ROOT
# named), one ngspice thread; returns its log
proc run_case {deck {changes {}}} {
    global root cases
    set dir [makeDirectory two_step_run]
    write_file [file join $dir .spiceinit] "set num_threads=1\nset numdgt=10\n"
    set text [string map [list \$ROOT $root] [read_file [file join $cases $deck]]]
    write_file [file join $dir deck.sp] [string map $changes $text]
    set here [pwd]
    cd $dir
    catch {exec ngspice -b deck.sp 2>@1} log
    cd $here
    removeDirectory two_step_run
    return $log
}

# the values printed under a name, and whether an undecided line names it
proc verdict {log name} {
    set values [dict get [ddta::figures $log [list $name *]] $name]
    list [regexp -line "^undecided: $name " $log] $values
}

proc readings {coarse fine allowed failing {settled 1}} {
    list "set coarse = 1\n" "set coarse = $coarse\n" "set fine = 1\n" "set fine = $fine\n" \
        "set allowed = 0.1\n" "set allowed = $allowed\n" "set failing = 100\n" "set failing = $failing\n" \
        "set settled = 1\n" "set settled = $settled\n"
}

proc rc {resistance probe} {
    list "Rslow in node 1T\n" "Rslow in node $resistance\n" "Rprobe node probe 1k\n" "Rprobe node probe $probe\n"
}

# the rule on given readings, at a tenth of each row's limit
test decide-track-inside {DC tracking readings 0.0999 points apart print the finer one} {
    verdict [run_case decide.sp [readings 1.2 1.2999 0.1 100]] track_dc_pct
} {0 1.2999}

test decide-track-past {DC tracking readings 0.1001 points apart are undecided and print 100 %} {
    verdict [run_case decide.sp [readings 1.2 1.3001 0.1 100]] track_dc_pct
} {1 100.0}

test decide-supply {supply current readings 11.99 nA apart pass, 12.01 nA apart print 1e6 nA} {
    list [lindex [verdict [run_case decide.sp [readings 56 67.99 12 1e6]] track_dc_pct] 1] \
        [verdict [run_case decide.sp [readings 56 68.01 12 1e6]] track_dc_pct]
} {67.99 {1 1000000.0}}

test decide-slack {slack readings 0.399 UT apart pass, 0.401 UT apart print -1 UT, either way round} {
    list [lindex [verdict [run_case decide.sp [readings 6.2 5.801 0.4 -1]] track_dc_pct] 1] \
        [verdict [run_case decide.sp [readings 6.2 5.799 0.4 -1]] track_dc_pct] \
        [verdict [run_case decide.sp [readings 5.799 6.2 0.4 -1]] track_dc_pct]
} {5.801 {1 -1.0} {1 -1.0}}

test decide-divider {bulk level within 19.9 mV and gain within 0.0039 pass, 20.1 mV and 0.0041 print both failing values} {
    list [lindex [verdict [run_case decide.sp [readings 42 61.9 20 {( 1e6 -1e6 )}]] track_dc_pct] 1] \
        [verdict [run_case decide.sp [readings 42 62.1 20 {( 1e6 -1e6 )}]] track_dc_pct] \
        [lindex [verdict [run_case decide.sp [readings 0.143 0.1469 0.004 {( 1e6 -1e6 )}]] track_dc_pct] 1] \
        [verdict [run_case decide.sp [readings 0.143 0.1471 0.004 {( 1e6 -1e6 )}]] track_dc_pct]
} {61.9 {1 {1000000.0 -1000000.0}} 0.1469 {1 {1000000.0 -1000000.0}}}

test decide-unsettled {a step that never settled prints the failing value whatever its readings} {
    verdict [run_case decide.sp [readings 1.2 1.2 0.1 100 0]] track_dc_pct
} {0 100.0}

# the hold and both steps on an RC node
test rc-settled {a node of 1 s settles in the first hold, both steps agree, and the finer prints} {
    set log [run_case rc.sp]
    lassign [verdict $log level_mv] undecided values
    list $undecided [expr {abs([lindex $values 0] - 100) < 0.01}]
} {0 1}

# ngspice leaves a node of 100 TOhm and 1 pF behind a 1 Ohm probe at a level set by the time
# step (about 101.0 mV at the coarse step and 99.5 mV at the finer one after 1280 s), although
# its last quarter moves by only 0.01 mV, as the bulk nodes freeze in finding 18
test rc-frozen {a node frozen at a level set by the step is undecided and prints 1e6} {
    verdict [run_case rc.sp [rc 100T 1]] level_mv
} {1 1000000.0}

test rc-unsettled {a node of 1000 s still drifting after 1280 s prints 1e6 and no undecided line} {
    verdict [run_case rc.sp [rc 1000T 1k]] level_mv
} {0 1000000.0}

# 1e5 s, far longer than the hold: the last quarter of the first 20 s moves by 0.005 mV, and both
# steps read the same 0.02 mV of the 100 mV that the node will reach
test rc-slow {a node far slower than the hold is undecided and prints 1e6} {
    verdict [run_case rc.sp [rc 100000T 1k]] level_mv
} {1 1000000.0}

# the range post step on two readings of each held sweep
proc stair {path ends} {
    set text "x_mv deviation_mv settled\n"
    foreach x [concat [lmap end $ends {expr {-$end}}] 0 $ends] {
        append text "$x [expr {$x * 0.995}] 1\n"
    }
    write_file $path $text
}

proc range_post {fine coarse} {
    set dir [makeDirectory range_post]
    stair [file join $dir stair_tran_1e-15.txt] $fine
    stair [file join $dir coarse_tran_1e-15.txt] $coarse
    stair [file join $dir stair_op_1e-15.txt] $fine
    catch {exec tclsh [file join $::root benches ddta.tcl] range $dir 2>@1} log
    removeDirectory range_post
    return $log
}

test range-agree {held sweeps whose spans differ by 14.9 mV print the finer span} {
    verdict [range_post {10 40 54.9} {10 40}] linear_range_mv
} {0 {54.9 54.9}}

test range-undecided {held sweeps whose spans differ by 15.1 mV print 0 mV, the sweep from operating points its own} {
    verdict [range_post {10 40 55.1} {10 40}] linear_range_mv
} {1 {55.1 0.0}}

test range-second-missing {a held sweep without its second step is an error} -body {
    set dir [makeDirectory range_lone]
    stair [file join $dir stair_tran_1e-15.txt] {10 150}
    ddta::range_main $dir
} -returnCodes error -match glob -result {stair_tran_1e-15.txt has no second step: coarse_tran_1e-15.txt is missing}

cleanupTests
