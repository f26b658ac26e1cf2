namespace eval thd {
    # frequency in Hz, expected fundamental in mV, data files of the run, the largest gap in
    # percentage points between the reads at two time steps (a tenth of the row's limit), and the
    # largest move in mV between the last two periods (a tenth of the harmonics the row allows)
    variable benches {
        linearity {frequency 10.0 amplitude 75.0 pattern w_*.txt allowed 0.05 settle 0.0375}
    }
    variable highest 19
}

# rows of time in seconds and value in millivolts, on a uniform time base
proc thd::read_wave {path} {
    if {![file exists $path]} {
        error "$path: no such data file"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set times {}
    set values {}
    set numbers {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$fields eq {time deviation_mv} && [llength $times] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path:$number: expected time and value, got \"[string trim $line]\""
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path:$number: not a number: \"$field\""
            }
        }
        lappend times [expr {double([lindex $fields 0])}]
        lappend values [expr {double([lindex $fields 1])}]
        lappend numbers $number
    }
    if {[llength $times] == 0} {
        error "$path: no points"
    }
    if {[llength $times] < 3} {
        error "$path: [llength $times] points are too few for a time base"
    }

    set count [expr {[llength $times] - 1}]
    set step [expr {([lindex $times end] - [lindex $times 0]) / $count}]
    if {$step <= 0} {
        error "$path: time does not advance"
    }
    for {set index 1} {$index <= $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $step) > 1e-6 * $step} {
            error "$path:[lindex $numbers $index]: time step [format %.6g $gap] s where the file's mean is [format %.6g $step] s, so the time base is not uniform"
        }
    }
    list $step $values
}

# amplitude of harmonic order over the samples, which span periods whole periods
proc thd::harmonic {values periods order} {
    set count [llength $values]
    set angle [expr {2 * acos(-1) * $order * $periods / double($count)}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set real [expr {$real + $value * cos($angle * $index)}]
        set imaginary [expr {$imaginary - $value * sin($angle * $index)}]
        incr index
    }
    expr {2 * hypot($real, $imaginary) / $count}
}

# coherent Fourier of the last whole periods of a wave file: THD in percent against the larger of
# the measured and the expected fundamental, the fundamental and harmonics 2 to highest in mV, and
# the largest move in mV between the last two periods
proc thd::analyse {path frequency amplitude} {
    variable highest
    lassign [thd::read_wave $path] step values
    set exact [expr {1.0 / ($frequency * $step)}]
    set per_period [expr {round($exact)}]
    if {abs($exact - $per_period) > 1e-6 * $exact} {
        error "$path: a period of [format %.6g [expr {1.0 / $frequency}]] s is [format %.6g $exact] steps of [format %.6g $step] s, not a whole number"
    }
    set needed [expr {2 * $highest + 2}]
    if {$per_period < $needed} {
        error "$path: too few points, $per_period a period where harmonic $highest needs $needed"
    }
    set periods [expr {([llength $values] - 1) / $per_period}]
    if {$periods < 2} {
        error "$path: too few points, [llength $values] do not span the two periods of $per_period steps that the settling check needs"
    }
    set window [lrange $values end-[expr {$periods * $per_period - 1}] end]
    set drift 0.0
    foreach earlier [lrange $window end-[expr {2 * $per_period - 1}] end-$per_period] later [lrange $window end-[expr {$per_period - 1}] end] {
        set drift [expr {max($drift, abs($later - $earlier))}]
    }

    set fundamental [thd::harmonic $window $periods 1]
    set power 0.0
    set harmonics {}
    for {set order 2} {$order <= $highest} {incr order} {
        set size [thd::harmonic $window $periods $order]
        lappend harmonics $size
        set power [expr {$power + $size ** 2}]
    }
    set reference [expr {max($fundamental, $amplitude)}]
    dict create thd_pct [expr {100 * sqrt($power) / $reference}] fundamental_mv $fundamental \
        harmonics_mv $harmonics drift_mv $drift periods $periods per_period $per_period
}

# post step: one thd_pct line for each data file of the run, and one of 100 % where a read is
# unsettled or collapsed or the two reads differ, which lies far past any THD limit
proc thd::main {bench folder} {
    variable benches
    if {![dict exists $benches $bench]} {
        error "unknown bench \"$bench\", known: [dict keys $benches]"
    }
    dict with benches $bench {}
    set paths [lsort [glob -nocomplain -directory $folder $pattern]]
    if {[llength $paths] < 2} {
        set files [expr {[llength $paths] == 1 ? "file" : "files"}]
        error "$folder holds [llength $paths] $files of $pattern where the reads at two time steps need 2"
    }
    set reads {}
    set failures {}
    foreach path $paths {
        set name [file tail $path]
        set result [thd::analyse $path $frequency $amplitude]
        set value [dict get $result thd_pct]
        set fundamental [dict get $result fundamental_mv]
        set drift [dict get $result drift_mv]
        set sizes [lmap size [lrange [dict get $result harmonics_mv] 0 3] {format %.2f [expr {1000 * $size}]}]
        puts "$name: fundamental [format %.3f $fundamental] mV, harmonics 2 to 5 [join $sizes {, }] uV,\
            [dict get $result periods] periods of [dict get $result per_period] points"
        puts "thd_pct = [format %.4f $value]"
        lappend reads $value
        if {$drift > $settle} {
            lappend failures "unsettled: $name moves by [format %.2f [expr {1000 * $drift}]] uV between its last two periods"
        }
        # the harmonics are read against the expected fundamental, so a W that barely moves reads
        # clean; it fails here instead
        if {$fundamental < $amplitude / 2} {
            lappend failures "collapsed: $name has a fundamental of [format %.3f $fundamental] mV against $amplitude mV"
        }
    }
    set low [tcl::mathfunc::min {*}$reads]
    set high [tcl::mathfunc::max {*}$reads]
    if {$high - $low > $allowed} {
        lappend failures "undecided: thd_pct [format %.4f $low] vs [format %.4f $high], more than $allowed points apart"
    }
    if {[llength $failures] > 0} {
        puts [join $failures \n]
        puts "thd_pct = 100"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 1]
    if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {[llength $argv] < 1 || [llength $argv] > 2 || $folder eq ""} {
        puts stderr "usage: tclsh thd.tcl BENCH ?FOLDER? (FOLDER defaults to SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {thd::main [lindex $argv 0] $folder} message]} {
        puts stderr "thd [lindex $argv 0]: $message"
        exit 1
    }
}
