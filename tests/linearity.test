package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches thd.tcl]
set standin [file join $root tests cases linearity follower.spice]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance ? "ok" : $value}
}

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

# a wave as the deck writes it: points a period over periods periods of 10 Hz, a fundamental and
# harmonics 2, 3, ... in mV, and a drift in mV a period
proc write_wave {path fundamental harmonics {points 200} {periods 2} {drift 0.0}} {
    set text " time                deviation_mv\n"
    set step [expr {0.1 / $points}]
    set start [expr {0.4 - $periods * 0.1}]
    for {set index 0} {$index <= $points * $periods} {incr index} {
        set time [expr {$start + $index * $step}]
        set phase [expr {2 * acos(-1) * 10 * $time}]
        set value [expr {$fundamental * sin($phase) + $drift * $index / $points}]
        set order 2
        foreach size $harmonics {
            set value [expr {$value + $size * sin($order * $phase)}]
            incr order
        }
        append text [format " %.12e  %.12e\n" $time $value]
    }
    write_file $path $text
}

proc figures {text} {
    lmap {- value} [regexp -all -inline -line {^thd_pct = (\S+)$} $text] {set value}
}

# the post step on a run folder, as exit status and output
proc post {folder} {
    global root
    set status [catch {exec tclsh [file join $root benches thd.tcl] linearity $folder 2>@1} output]
    list $status [string map {"\nchild process exited abnormally" ""} $output]
}

proc two_reads {name first second} {
    set dir [makeDirectory $name]
    write_wave [file join $dir w_200.txt] 75.0 $first 200
    write_wave [file join $dir w_1000.txt] 75.0 $second 1000
    set result [post $dir]
    removeDirectory $name
    return $result
}

# the linearity deck on the follower stand-in, with the ngspice log, the post output and its status
proc run_standin {{changes {}}} {
    global root standin
    set dir [makeDirectory linearity_standin]
    write_file [file join $dir .spiceinit] "set num_threads=1\n"
    write_file [file join $dir standin.spice] [string map $changes [read_file $standin]]
    set lines [split [read_file [file join $root benches ddta_linearity.sp]] \n]
    set deck [join [linsert $lines 1 ".param vdd=0.5" ".temp 27" ".include standin.spice"] \n]
    write_file [file join $dir deck.sp] $deck
    set here [pwd]
    cd $dir
    catch {exec ngspice -b deck.sp 2>@1} log
    lassign [post $dir] status output
    cd $here
    removeDirectory linearity_standin
    list $log $output $status
}

# deck and post step on stand-ins
test standin-ideal {an ideal follower reads below 0.01 % at both steps} {
    lassign [run_standin] log output status
    set values [figures $output]
    list $status [llength $values] [lsort -unique [lmap value $values {expr {$value < 0.01}}]] \
        [regexp {undecided|unsettled|collapsed} $output]
} {0 2 1 0}

# a = 8 /V^2 and A = 75 mV: HD3 = a A^2/4 / (1 + 3 a A^2/4) = 0.01125 / 1.03375 = 1.0883 %
test standin-cubic {W - VCM = x + 8 x^3 reads its hand-computed HD3 of 1.0883 % within 10 % at both steps} {
    lassign [run_standin {{follower_cubic = 0} {follower_cubic = 8}}] log output status
    lmap value [figures $output] {near $value 1.0883 0.1}
} {ok ok}

# 0.36 mV/s moves W by 36 uV a period, 0.39 mV/s by 39 uV, against 37.5 uV allowed
test standin-drift-under {a follower drifting by 36 uV a period settles at the first run} {
    lassign [run_standin {{follower_drift = 0} {follower_drift = 0.36e-3}}] log output status
    list [regexp -all {4 periods: W moves} $log] [regexp -all {8 periods} $log] [lsort -unique [lmap value [figures $output] {expr {$value < 0.5}}]]
} {2 0 1}

test standin-drift-over {a follower drifting by 39 uV a period runs to 32 periods and then fails the row} {
    lassign [run_standin {{follower_drift = 0} {follower_drift = 0.39e-3}}] log output status
    list [regexp -all {32 periods: W moves} $log] [regexp -all {W still drifts} $log] \
        [regexp -all -line {^unsettled: } $output] [lindex [figures $output] end]
} {2 2 2 100}

# limit of the row, 0.5 %
test limit-past {a THD of 0.501 % reads past the limit} {
    set dir [makeDirectory past]
    set result [thd::analyse [write_wave [file join $dir w_200.txt] 75.0 {0.37575}] 10.0 75.0]
    removeDirectory past
    set value [dict get $result thd_pct]
    list [near $value 0.501 1e-6] [expr {$value > 0.5}]
} {ok 1}

test limit-inside {a THD of 0.499 % over two harmonics reads inside the limit} {
    set dir [makeDirectory inside]
    set third [expr {sqrt(0.499 ** 2 - 0.3 ** 2) * 0.75}]
    set result [thd::analyse [write_wave [file join $dir w_200.txt] 75.0 [list 0.225 $third]] 10.0 75.0]
    removeDirectory inside
    set value [dict get $result thd_pct]
    list [near $value 0.499 1e-6] [expr {$value < 0.5}]
} {ok 1}

test limit-printed {the post step prints 0.5010 and 0.4990 as they are, with nothing else} {
    list [two_reads past {0.37575} {0.37575}] [two_reads inside {0.37425} {0.37425}]
} {{0 {w_1000.txt: fundamental 75.000 mV, harmonics 2 to 5 375.75, 0.00, 0.00, 0.00 uV, 2 periods of 1000 points
thd_pct = 0.5010
w_200.txt: fundamental 75.000 mV, harmonics 2 to 5 375.75, 0.00, 0.00, 0.00 uV, 2 periods of 200 points
thd_pct = 0.5010}} {0 {w_1000.txt: fundamental 75.000 mV, harmonics 2 to 5 374.25, 0.00, 0.00, 0.00 uV, 2 periods of 1000 points
thd_pct = 0.4990
w_200.txt: fundamental 75.000 mV, harmonics 2 to 5 374.25, 0.00, 0.00, 0.00 uV, 2 periods of 200 points
thd_pct = 0.4990}}}

test harmonics-each {each of harmonics 2 to 19 is read, and a 20th is not} {
    set dir [makeDirectory each]
    set sizes {}
    for {set order 2} {$order <= 20} {incr order} {
        lappend sizes [expr {$order / 100.0}]
    }
    set result [thd::analyse [write_wave [file join $dir w_200.txt] 75.0 $sizes] 10.0 75.0]
    removeDirectory each
    set read [lmap size [dict get $result harmonics_mv] {format %.6f $size}]
    list [expr {$read eq [lmap size [lrange $sizes 0 end-1] {format %.6f $size}]}] \
        [near [dict get $result thd_pct] [expr {100 * sqrt([tcl::mathop::+ {*}[lmap size [lrange $sizes 0 end-1] {expr {$size ** 2}}]]) / 75}] 1e-6]
} {1 ok}

# collapsed output: 7.5 mV with 1 % HD2 of its own reads 0.1 % against 75 mV
test collapsed-reference {a fundamental of 7.5 mV reads its harmonics against 75 mV} {
    set dir [makeDirectory collapsed]
    set result [thd::analyse [write_wave [file join $dir w_200.txt] 7.5 {0.075}] 10.0 75.0]
    removeDirectory collapsed
    list [near [dict get $result thd_pct] 0.1 1e-6] [near [dict get $result fundamental_mv] 7.5 1e-6]
} {ok ok}

test collapsed-larger {a fundamental above 75 mV is its own reference} {
    set dir [makeDirectory larger]
    set result [thd::analyse [write_wave [file join $dir w_200.txt] 80.0 {0.4}] 10.0 75.0]
    removeDirectory larger
    near [dict get $result thd_pct] 0.5 1e-6
} ok

test collapsed-fails {a collapsed W fails the row, though its harmonics read clean} {
    set dir [makeDirectory collapsed_run]
    write_wave [file join $dir w_200.txt] 7.5 {0.075} 200
    write_wave [file join $dir w_1000.txt] 7.5 {0.075} 1000
    lassign [post $dir] status output
    removeDirectory collapsed_run
    list $status [regexp -all -line {^collapsed: } $output] [figures $output]
} {0 2 {0.1000 0.1000 100}}

# files that cannot be read
test refused-missing {a missing data file is an error} -body {
    thd::analyse [file join [temporaryDirectory] nowhere.txt] 10.0 75.0
} -returnCodes error -match glob -result {*nowhere.txt: no such data file}

test refused-empty {an empty data file is an error} -body {
    thd::analyse [makeFile "" empty_wave.txt] 10.0 75.0
} -returnCodes error -match glob -result {*empty_wave.txt: no points}

test refused-header {a file of its header alone is an error} -body {
    thd::analyse [makeFile " time deviation_mv\n" header_wave.txt] 10.0 75.0
} -returnCodes error -match glob -result {*header_wave.txt: no points}

test refused-garbled {a line of three fields is an error with its line number} -body {
    set dir [makeDirectory garbled]
    set path [write_wave [file join $dir w_200.txt] 75.0 {}]
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines 5 5 "0.2004 1.2 3.4"] \n]
    thd::analyse $path 10.0 75.0
} -cleanup {
    removeDirectory garbled
} -returnCodes error -match glob -result {*w_200.txt:6: expected time and value, got "0.2004 1.2 3.4"}

test refused-number {a value that is no number is an error} -body {
    set dir [makeDirectory number]
    set path [write_wave [file join $dir w_200.txt] 75.0 {}]
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines 3 3 " 2.01e-01  -nan"] \n]
    thd::analyse $path 10.0 75.0
} -cleanup {
    removeDirectory number
} -returnCodes error -match glob -result {*w_200.txt:4: not a number: "-nan"}

test refused-text {a value of words is an error} -body {
    thd::analyse [makeFile "0.2 1.0\n0.2005 one\n" text_wave.txt] 10.0 75.0
} -returnCodes error -match glob -result {*text_wave.txt:2: not a number: "one"}

test refused-few {one period is too few for the settling check} -body {
    set dir [makeDirectory few]
    thd::analyse [write_wave [file join $dir w_200.txt] 75.0 {} 200 1] 10.0 75.0
} -cleanup {
    removeDirectory few
} -returnCodes error -match glob -result {*w_200.txt: too few points, 201 do not span the two periods of 200 steps that the settling check needs}

test refused-sparse {20 points a period are too few for harmonic 19} -body {
    set dir [makeDirectory sparse]
    thd::analyse [write_wave [file join $dir w_20.txt] 75.0 {} 20 4] 10.0 75.0
} -cleanup {
    removeDirectory sparse
} -returnCodes error -match glob -result {*w_20.txt: too few points, 20 a period where harmonic 19 needs 40}

test refused-two {two points are too few for a time base} -body {
    thd::analyse [makeFile "0.2 1.0\n0.2005 1.1\n" two_wave.txt] 10.0 75.0
} -returnCodes error -match glob -result {*two_wave.txt: 2 points are too few for a time base}

test refused-uneven {a time base with one step moved is an error} -body {
    set dir [makeDirectory uneven]
    set path [write_wave [file join $dir w_200.txt] 75.0 {}]
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines 10 10 " 2.0460e-01  1.0"] \n]
    thd::analyse $path 10.0 75.0
} -cleanup {
    removeDirectory uneven
} -returnCodes error -match glob -result {*w_200.txt:11: time step 0.0006 s where the file's mean is 0.0005 s, so the time base is not uniform}

test refused-fraction {a step that does not divide the period is an error} -body {
    set text ""
    for {set index 0} {$index <= 420} {incr index} {
        append text "[expr {$index * 0.1 / 201.5}] 0.0\n"
    }
    thd::analyse [makeFile $text fraction_wave.txt] 10.0 75.0
} -returnCodes error -match glob -result {*fraction_wave.txt: a period of 0.1 s is 201.5 steps of 0.000496278 s, not a whole number}

test refused-folder {a run folder with one read is an error} -body {
    set dir [makeDirectory one_read]
    write_wave [file join $dir w_200.txt] 75.0 {}
    thd::main linearity $dir
} -cleanup {
    removeDirectory one_read
} -returnCodes error -match glob -result {*one_read holds 1 file of w_*.txt where the reads at two time steps need 2}

test refused-command {the post step exits non-zero with its reason on a folder without data} {
    set dir [makeDirectory no_reads]
    lassign [post $dir] status output
    removeDirectory no_reads
    list $status [string match "thd linearity: *no_reads holds 0 files of w_\*.txt where the reads at two time steps need 2" $output]
} {1 1}

test refused-bench {an unknown bench is an error} -body {
    thd::main biquad [temporaryDirectory]
} -returnCodes error -result {unknown bench "biquad", known: linearity}

# two time steps
test steps-apart {reads of 0.30 % and 0.36 % are undecided and fail the row} {
    lassign [two_reads apart {0.27} {0.225}] status output
    list $status [regexp -line {^undecided: thd_pct 0.3000 vs 0.3600, more than 0.05 points apart$} $output] [figures $output]
} {0 1 {0.3000 0.3600 100}}

test steps-close {reads of 0.30 % and 0.34 % are decided} {
    lassign [two_reads close {0.255} {0.225}] status output
    list $status [regexp {undecided} $output] [figures $output]
} {0 0 {0.3000 0.3400}}

# settling, 37.5 uV between the last two periods
test settle-under {a move of 36 uV between the last two periods is settled} {
    set dir [makeDirectory settle_under]
    write_wave [file join $dir w_200.txt] 75.0 {} 200 2 0.036
    write_wave [file join $dir w_1000.txt] 75.0 {} 1000 2 0.036
    lassign [post $dir] status output
    removeDirectory settle_under
    list $status [regexp {unsettled} $output] [llength [figures $output]]
} {0 0 2}

test settle-over {a move of 39 uV between the last two periods fails the row} {
    set dir [makeDirectory settle_over]
    write_wave [file join $dir w_200.txt] 75.0 {} 200 2 0.039
    write_wave [file join $dir w_1000.txt] 75.0 {} 1000 2 0.039
    lassign [post $dir] status output
    removeDirectory settle_over
    list $status [regexp -all -line {^unsettled: w_\d+.txt moves by 39.00 uV between its last two periods$} $output] [lindex [figures $output] end]
} {0 2 100}

test settle-window {the first point, where linearize starts, lies outside the window} {
    set dir [makeDirectory window]
    set path [write_wave [file join $dir w_200.txt] 75.0 {0.3}]
    set lines [split [read_file $path] \n]
    lassign [lindex $lines 1] time value
    write_file $path [join [lreplace $lines 1 1 [format " %.12e  %.12e" $time [expr {$value + 5.0}]]] \n]
    set result [thd::analyse $path 10.0 75.0]
    removeDirectory window
    list [dict get $result periods] [near [dict get $result thd_pct] 0.4 1e-6] [expr {[dict get $result drift_mv] < 1e-9}]
} {2 ok 1}

cleanupTests
