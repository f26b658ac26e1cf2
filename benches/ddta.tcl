namespace eval ddta {}

# name = value lines of a bench log, one list of values for each name asked for
proc ddta::figures {text counts} {
    set values {}
    foreach {name count} $counts {
        dict set values $name {}
    }
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line - name rest]} {
            continue
        }
        if {![dict exists $values $name]} {
            continue
        }
        set rest [string trim $rest]
        if {![string is double -strict $rest] || [regexp -nocase {nan|inf} $rest]} {
            error "figure $name: garbled value \"$rest\""
        }
        dict lappend values $name [expr {double($rest)}]
    }
    foreach {name count} $counts {
        set found [llength [dict get $values $name]]
        if {$found == 0} {
            error "figure $name: missing"
        }
        if {$count ne "*" && $found != $count} {
            error "figure $name: $found values where $count were expected"
        }
    }
    return $values
}

proc ddta::mean {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# sample standard deviation
proc ddta::sigma {values} {
    if {[llength $values] < 2} {
        error "sigma needs two values or more, got [llength $values]"
    }
    set mean [ddta::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# tracking error in percent, 1 - A beta_p / (1 + A beta_n), each gain as magnitude and phase in degrees
proc ddta::tracking_error {a a_deg beta beta_deg beta_n beta_n_deg} {
    set radians [expr {acos(-1) / 180.0}]
    set loop_re [expr {$a * $beta * cos(($a_deg + $beta_deg) * $radians)}]
    set loop_im [expr {$a * $beta * sin(($a_deg + $beta_deg) * $radians)}]
    set back_re [expr {1 + $a * $beta_n * cos(($a_deg + $beta_n_deg) * $radians)}]
    set back_im [expr {$a * $beta_n * sin(($a_deg + $beta_n_deg) * $radians)}]
    set denominator [expr {$back_re ** 2 + $back_im ** 2}]
    set ratio_re [expr {($loop_re * $back_re + $loop_im * $back_im) / $denominator}]
    set ratio_im [expr {($loop_im * $back_re - $loop_re * $back_im) / $denominator}]
    expr {100 * hypot(1 - $ratio_re, $ratio_im)}
}

# damping of a two-pole loop with this phase margin, and the overshoot of its closed-loop step in percent
proc ddta::damping {margin_deg} {
    if {$margin_deg <= 0 || $margin_deg >= 90} {
        error "phase margin $margin_deg is outside 0 to 90 degrees"
    }
    set tangent [expr {tan($margin_deg * acos(-1) / 180.0)}]
    # tan(PM) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), solved for zeta
    set low 0.0
    set high 5.0
    for {set step 0} {$step < 100} {incr step} {
        set zeta [expr {($low + $high) / 2}]
        set value [expr {2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
        if {$value < $tangent} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    return $zeta
}

proc ddta::overshoot {margin_deg} {
    set zeta [ddta::damping $margin_deg]
    if {$zeta >= 1} {
        return 0.0
    }
    expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta ** 2))}
}

# phase margin of a two-pole loop whose closed-loop step overshoots by this many percent
proc ddta::margin_for_overshoot {overshoot} {
    if {$overshoot <= 0 || $overshoot >= 100} {
        error "overshoot $overshoot is outside 0 to 100 %"
    }
    set logarithm [expr {log($overshoot / 100.0)}]
    set zeta [expr {-$logarithm / sqrt(acos(-1) ** 2 + $logarithm ** 2)}]
    expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)) * 180 / acos(-1)}
}

# rows of YP1 - VCM, W - VCM, both in millivolts, and a settled flag (1 or 0)
proc ddta::read_points {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$fields eq {x_mv deviation_mv settled}} {
            continue
        }
        if {[llength $fields] != 3} {
            error "$path:$number: expected x, deviation and settled, got \"$line\""
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path:$number: not a number: \"$field\""
            }
        }
        lassign $fields x deviation settled
        if {$settled != 0 && $settled != 1} {
            error "$path:$number: settled flag must be 0 or 1, got \"$settled\""
        }
        lappend points [list [expr {double($x)}] [expr {double($deviation)}] [expr {int($settled)}]]
    }
    if {[llength $points] == 0} {
        error "$path: no points"
    }
    return $points
}

# largest span s such that every point with |x| <= s is settled and lies within
# tolerance |x| of x plus the deviation at x = 0; s never exceeds the reach of either side
proc ddta::linear_range {points {tolerance 0.01}} {
    set resolution 1e-3
    set offset {}
    set ends {0.0 0.0}
    set checked {}
    foreach point $points {
        lassign $point x deviation settled
        if {abs($x) < $resolution} {
            if {!$settled} {
                return 0.0
            }
            if {$offset eq "" || abs($deviation) > abs($offset)} {
                set offset $deviation
            }
            continue
        }
        if {$x > 0} {
            lset ends 1 [expr {max([lindex $ends 1], $x)}]
        } else {
            lset ends 0 [expr {max([lindex $ends 0], -$x)}]
        }
        lappend checked $point
    }
    if {$offset eq ""} {
        error "no point at x = 0"
    }
    set reach [tcl::mathfunc::min {*}$ends]
    set failed [expr {$reach + 1.0}]
    foreach point $checked {
        lassign $point x deviation settled
        set error [expr {abs($deviation - $offset - $x)}]
        if {!$settled || $error > $tolerance * abs($x)} {
            set failed [expr {min($failed, abs($x))}]
        }
    }

    # the span ends at the last point before the first failure, on both sides
    set span 0.0
    foreach point $checked {
        set size [expr {abs([lindex $point 0])}]
        if {$size < $failed - $resolution && $size < $reach + $resolution} {
            set span [expr {max($span, $size)}]
        }
    }
    return $span
}

# post step of the range bench: one linear_range_mv line for each data file of the run; a held
# sweep is read at two time steps (stair_tran_* and coarse_tran_*), and spans that differ by more
# than a tenth of the 150 mV row print as undecided with 0 mV, so that the row fails
proc ddta::range_main {folder} {
    set paths [lsort [glob -nocomplain -directory $folder stair_*.txt]]
    if {[llength $paths] == 0} {
        error "no stair data in $folder"
    }
    foreach path $paths {
        set name [file tail $path]
        set span [ddta::linear_range [ddta::read_points $path]]
        puts "$name: linear range [format %.1f $span] mV"
        if {[string match stair_tran_* $name]} {
            set other [file join $folder coarse_[string range $name 6 end]]
            if {![file exists $other]} {
                error "$name has no second step: [file tail $other] is missing"
            }
            set coarse [ddta::linear_range [ddta::read_points $other]]
            if {abs($span - $coarse) > 15.0} {
                puts "undecided: linear_range_mv [format %.1f $coarse] vs [format %.1f $span]"
                set span 0.0
            }
        }
        puts "linear_range_mv = [format %.1f $span]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 1]
    if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {[lindex $argv 0] ne "range" || [llength $argv] > 2 || $folder eq ""} {
        puts stderr "usage: tclsh ddta.tcl range ?FOLDER? (FOLDER defaults to SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {ddta::range_main $folder} message]} {
        puts stderr "ddta range: $message"
        exit 1
    }
}
