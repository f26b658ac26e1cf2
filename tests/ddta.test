package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ddta.tcl]
set standin [file join $root tests cases ddta midda_ideal.spice]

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

# a ddta bench deck run on the ideal stand-in, with its log and, for the range bench, its post step
proc run_standin {bench {changes {}}} {
    global root standin
    set dir [makeDirectory ddta_$bench]
    write_file [file join $dir .spiceinit] "set num_threads=1\nset numdgt=10\n"
    write_file [file join $dir standin.spice] [string map $changes [read_file $standin]]
    set lines [split [string map [list \$ROOT $root] [read_file [file join $root benches ddta_$bench.sp]]] \n]
    set deck [join [linsert $lines 1 ".param vdd=0.5" ".temp 27" ".include standin.spice"] \n]
    write_file [file join $dir deck.sp] $deck
    set here [pwd]
    cd $dir
    catch {exec ngspice -b deck.sp 2>@1} log
    if {$bench eq "range"} {
        catch {exec tclsh [file join $root benches ddta.tcl] range $dir 2>@1} post
        append log \n $post
    }
    cd $here
    removeDirectory ddta_$bench
    return $log
}

# the loop gain of the stand-in, 100 / ((1 + j f/10) (1 + j f/1500)), at its crossover
proc standin_margin {} {
    set low 1.0
    set high 1e5
    for {set step 0} {$step < 200} {incr step} {
        set frequency [expr {sqrt($low * $high)}]
        set gain [expr {100 / hypot(1, $frequency / 10.0) / hypot(1, $frequency / 1500.0)}]
        if {$gain > 1} {
            set low $frequency
        } else {
            set high $frequency
        }
    }
    set margin [expr {180 - (atan($frequency / 10.0) + atan($frequency / 1500.0)) * 180 / acos(-1)}]
    list $frequency $margin
}

# figures of a log
test figures-clean {values are read under each name asked for} {
    ddta::figures "a_dc = 300\nbeta_dc = 0.333\nother = 1" {a_dc 1 beta_dc 1}
} {a_dc 300.0 beta_dc 0.333}

test figures-exponent {upper-case exponents as ngspice prints them are numbers} {
    dict get [ddta::figures "a_dc_deg = -2.52544E-05" {a_dc_deg 1}] a_dc_deg
} -2.52544e-5

test figures-missing {a figure that the log lacks is an error} -body {
    ddta::figures "a_dc = 300" {a_dc 1 beta_dc 1}
} -returnCodes error -result {figure beta_dc: missing}

test figures-garbled {a value that is no number is an error} -body {
    ddta::figures "a_dc = 3.0.0" {a_dc 1}
} -returnCodes error -result {figure a_dc: garbled value "3.0.0"}

test figures-empty {an empty value, as a failed expression prints it, is an error} -body {
    ddta::figures "pm_deg = \npm_deg = 60" {pm_deg 2}
} -returnCodes error -result {figure pm_deg: garbled value ""}

test figures-nan {nan is an error} -body {
    ddta::figures "noise_uvrms = nan" {noise_uvrms 1}
} -returnCodes error -result {figure noise_uvrms: garbled value "nan"}

test figures-duplicated {two values where one is expected is an error} -body {
    ddta::figures "offset_mv = 1\noffset_mv = 2" {offset_mv 1}
} -returnCodes error -result {figure offset_mv: 2 values where 1 were expected}

test figures-short {three values where four are expected is an error} -body {
    ddta::figures "slack_ut = 5\nslack_ut = 6\nslack_ut = 7" {slack_ut 4}
} -returnCodes error -result {figure slack_ut: 3 values where 4 were expected}

test figures-any {any count is taken where none is set} {
    dict get [ddta::figures "drift_mv = 1\ndrift_mv = 2\ndrift_mv = 3" {drift_mv *}] drift_mv
} {1.0 2.0 3.0}

# statistics and relations
test sigma-known {sample sigma of 1, 2, 3, 4, in either order} {
    list [near [ddta::sigma {1 2 3 4}] 1.2909944487 1e-9] [near [ddta::sigma {4 3 2 1}] 1.2909944487 1e-9]
} {ok ok}

test sigma-one {one value has no sigma} -body {
    ddta::sigma {5}
} -returnCodes error -result {sigma needs two values or more, got 1}

test tracking-loop {A beta of 99 with equal sides gives exactly 1 %} {
    near [ddta::tracking_error 99 0 1 0 1 0] 1.0 1e-9
} ok

test tracking-past {A beta of 98 is just past 1 %} {
    expr {[ddta::tracking_error 98 0 1 0 1 0] > 1.0}
} 1

test tracking-sign {feedback of the wrong sign reads far from the loop figure} {
    expr {[ddta::tracking_error 99 0 1 0 1 180] > 100}
} 1

test tracking-sides {a fed-back side 2 % weaker than the driven one adds about 2 %, either way round} {
    list [near [ddta::tracking_error 1000 0 0.102 0 0.1 0] [expr {100 * (102.0 / 101 - 1)}] 1e-9] \
        [near [ddta::tracking_error 1000 0 0.1 0 0.102 0] [expr {100 * (1 - 100.0 / 103)}] 1e-9]
} {ok ok}

test tracking-phase {a quarter turn of A beta gives 1 / |1 + j A beta|} {
    near [ddta::tracking_error 100 -90 1 0 1 0] [expr {100 / hypot(1, 100)}] 1e-9
} ok

test overshoot-half {damping 0.5: 51.83 degrees and 16.3 %} {
    list [near [ddta::damping 51.8273] 0.5 1e-4] [near [ddta::overshoot 51.8273] 16.3034 1e-4]
} {ok ok}

test overshoot-flat {damping 1/sqrt(2): 65.53 degrees and 4.32 %} {
    near [ddta::overshoot 65.5302] 4.3214 1e-3
} ok

test overshoot-margin {4.32 % of overshoot gives back 65.53 degrees, 16.3 % gives 51.83} {
    list [near [ddta::margin_for_overshoot 4.3214] 65.5302 1e-4] [near [ddta::margin_for_overshoot 16.3034] 51.8273 1e-4]
} {ok ok}

test overshoot-none {no overshoot has no margin to give} -body {
    ddta::margin_for_overshoot 0
} -returnCodes error -result {overshoot 0 is outside 0 to 100 %}

test overshoot-range {a margin outside 0 to 90 degrees is refused} -body {
    ddta::overshoot 95
} -returnCodes error -result {phase margin 95 is outside 0 to 90 degrees}

# linear range
proc line {error {settled {}}} {
    set points {}
    for {set step -6} {$step <= 6} {incr step} {
        set x [expr {25.0 * $step}]
        lappend points [list $x [expr {2 + $x * (1 + $error)}] [expr {$x in $settled ? 0 : 1}]]
    }
    return $points
}

test range-inside {a gain error of 0.99 % keeps the whole 150 mV} {
    near [ddta::linear_range [line 0.0099]] 150 1e-9
} ok

test range-past {a gain error of 1.01 % fails at the first point} {
    ddta::linear_range [line -0.0101]
} 0.0

proc bent {side} {
    lmap point [line 0] {
        lassign $point x deviation settled
        if {$x * $side > 110} {
            set deviation [expr {$deviation + 0.05 * $x}]
        }
        list $x $deviation $settled
    }
}

test range-bend {a bend past 100 mV on either side ends the span at 100 mV, in either order} {
    list [ddta::linear_range [bent 1]] [ddta::linear_range [bent -1]] [ddta::linear_range [lreverse [bent 1]]]
} {100.0 100.0 100.0}

test range-unsettled {a point still drifting ends the span before it} {
    ddta::linear_range [line 0 {-50.0}]
} 25.0

test range-reach {the span never exceeds the shorter side} {
    ddta::linear_range [lrange [line 0] 2 end]
} 100.0

test range-no-zero {data without a point at VCM is refused} -body {
    ddta::linear_range {{10 10 1} {-10 -10 1}}
} -returnCodes error -result {no point at x = 0}

test points-clean {header and three columns are read} {
    set path [makeFile "x_mv deviation_mv settled\n-10 -10.2 1\n0 -0.2 1\n10 9.8 0\n" clean.txt]
    ddta::read_points $path
} {{-10.0 -10.2 1} {0.0 -0.2 1} {10.0 9.8 0}}

test points-columns {a row of two columns is refused with its line} -body {
    set path [makeFile "x_mv deviation_mv settled\n0 1 1\n10 11\n" short.txt]
    ddta::read_points $path
} -returnCodes error -match glob -result {*short.txt:3: expected x, deviation and settled, got "10 11"}

test points-garbled {a value that is no number is refused} -body {
    set path [makeFile "0 0.001 1\n0.01 -nan 1\n" garbled.txt]
    ddta::read_points $path
} -returnCodes error -match glob -result {*garbled.txt:2: not a number: "-nan"}

test points-flag {a settled flag other than 0 or 1 is refused} -body {
    set path [makeFile "0 0.001 2\n" flag.txt]
    ddta::read_points $path
} -returnCodes error -match glob -result {*flag.txt:1: settled flag must be 0 or 1, got "2"}

test points-empty {a file without points is refused} -body {
    set path [makeFile "x_mv deviation_mv settled\n" empty.txt]
    ddta::read_points $path
} -returnCodes error -match glob -result {*empty.txt: no points}

test range-main-nothing {a run folder without data is refused} -body {
    ddta::range_main [makeDirectory nothing]
} -returnCodes error -match glob -result {no stair data in *nothing}

# bench decks on the ideal stand-in
test op-standin {55 nA from VDD and the slack of the feed, vs 50 mV below VDD, at every setting and start} {
    set figures [ddta::figures [run_standin op] {supply_current_na 4 slack_ut 4 bulk_p_mv 4 bulk_n_mv 4}]
    set thermal [expr {8.617333e-5 * 300.15}]
    list [lsort -unique [lmap value [dict get $figures supply_current_na] {near $value 55 1e-6}]] \
        [lsort -unique [lmap value [dict get $figures slack_ut] {near $value [expr {0.05 / $thermal}] 1e-5}]] \
        [lsort -unique [lmap value [concat [dict get $figures bulk_p_mv] [dict get $figures bulk_n_mv]] {expr {abs($value) < 1e-6}}]]
} {ok ok 1}

test op-standin-fails {an operating point that cannot be solved prints an error and no figure} {
    set log [run_standin op {{Vbias IBIAS VSS 0.2} {Vbias IBIAS VSS 0.2
Vclash1 clash VSS 0.1
Vclash2 clash VSS 0.2}}]
    list [regexp {Error: no solution with gmin 1e-15} $log] [catch {ddta::figures $log {supply_current_na 4}} message] $message
} {1 1 {figure supply_current_na: missing}}

test track-standin-dc {A beta of 100 reads 1/101 at every setting and start} {
    set figures [ddta::figures [run_standin track] {track_dc_pct 4 a_dc 2 beta_dc 4 beta_n_dc 4}]
    list [lsort -unique [lmap value [dict get $figures track_dc_pct] {near $value [expr {100.0 / 101}] 1e-4}]] \
        [lsort -unique [lmap value [dict get $figures a_dc] {near $value 300 1e-6}]] \
        [lsort -unique [lmap value [concat [dict get $figures beta_dc] [dict get $figures beta_n_dc]] {near $value [expr {1.0 / 3}] 1e-5}]]
} {ok ok ok}

test track-standin-10hz {the 10 Hz error is 1 / |1 + T(10 Hz)| and 1 - A beta / (1 + A beta) of the printed gains} {
    set figures [ddta::figures [run_standin track] {track_10hz_pct 2 a_10hz 2 a_10hz_deg 2 beta_10hz 2 beta_10hz_deg 2 beta_n_10hz 2 beta_n_10hz_deg 2}]
    set loop_re [expr {100.0 * (1 - 10.0 / 1500)}]
    set loop_im [expr {-100.0 * (1 + 10.0 / 1500)}]
    set denominator [expr {(1 - 10.0 / 1500) ** 2 + (1 + 10.0 / 1500) ** 2}]
    set expected [expr {100 / hypot(1 + $loop_re / $denominator, $loop_im / $denominator)}]
    set printed [ddta::tracking_error {*}[lmap name {a_10hz a_10hz_deg beta_10hz beta_10hz_deg beta_n_10hz beta_n_10hz_deg} {lindex [dict get $figures $name] 0}]]
    list [near [lindex [dict get $figures track_10hz_pct] 0] $expected 1e-4] [near $printed $expected 1e-4]
} {ok ok}

test range-standin-inside {A beta of 100 keeps the whole 150 mV, in the sweeps and the held steps} {
    dict get [ddta::figures [run_standin range] {linear_range_mv 4}] linear_range_mv
} {150.0 150.0 150.0 150.0}

test range-standin-past {A beta of 98 fails the 1 % band at the first point} {
    dict get [ddta::figures [run_standin range {{standin_gain = 300} {standin_gain = 294}}] {linear_range_mv 4}] linear_range_mv
} {0.0 0.0 0.0 0.0}

# bulk_p on 100 TOhm with a capacitive gain of 1/2 against a resistive 1/3, behind a 1 Ohm probe,
# so that each held step freezes at a level set by the time step
test range-standin-frozen {held points whose two steps disagree count as unsettled, so only the operating points keep 150 mV} {
    set changes {{Cp1 YP1 bulk_p 0.5p} {Cp1 YP1 bulk_p 1p} {Rp1 YP1 bulk_p 1T} {Rp1 YP1 bulk_p 100T}
        {Rp2 YP2 bulk_p 1T} {Rp2 YP2 bulk_p 100T} {Rp3 VCM bulk_p 1T} {Rp3 VCM bulk_p 100T}
        {Gfirst} {Rprobe bulk_p probe 1
Gfirst}}
    set log [run_standin range $changes]
    list [expr {[regexp -all -line {^undecided: deviation_mv at } $log] > 0}] \
        [dict get [ddta::figures $log {linear_range_mv 4}] linear_range_mv]
} {1 {150.0 150.0 0.0 0.0}}

test track-standin-past {A beta of 98 reads just past 1 %} {
    set figures [ddta::figures [run_standin track {{standin_gain = 300} {standin_gain = 294}}] {track_dc_pct 4}]
    lsort -unique [lmap value [dict get $figures track_dc_pct] {expr {$value > 1.0 && $value < 1.02}}]
} 1

# closed loop 100 / ((1 + s/p1) (1 + s/p2) + 100), damping (p1 + p2) / (2 sqrt(101 p1 p2))
test stability-standin {margin, crossover and overshoot of the two-pole stand-in} {
    set figures [ddta::figures [run_standin stability] {pm_deg 1 ugf_hz 1 overshoot_pct 1 pm_fast_deg 1 overshoot_fast_pct 1}]
    lassign [standin_margin] crossover margin
    set zeta [expr {1510 / (2 * sqrt(101 * 10 * 1500.0))}]
    set overshoot [expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta ** 2))}]
    list [expr {abs([dict get $figures pm_deg] - $margin) < 0.2}] [near [dict get $figures ugf_hz] $crossover 0.005] \
        [expr {abs([dict get $figures overshoot_pct] - $overshoot) < 0.1}]
} {1 ok 1}

test stability-standin-relation {the two-pole relation gives the margin from the overshoot within 5 degrees} {
    set figures [ddta::figures [run_standin stability] {pm_deg 1 overshoot_pct 1}]
    expr {abs([ddta::margin_for_overshoot [dict get $figures overshoot_pct]] - [dict get $figures pm_deg]) < 5}
} 1

test offset-standin {one offset figure for each run, none on the ideal cell} {
    set figures [ddta::figures [run_standin offset] {offset_mv 1}]
    expr {abs([dict get $figures offset_mv]) < 1e-6}
} 1

test noise-standin {one noise figure, positive} {
    set figures [ddta::figures [run_standin noise] {noise_uvrms 1}]
    expr {[dict get $figures noise_uvrms] > 0}
} 1

# bench decks on the MI-DDA schematic at tt, through signoff sim
proc run_schematic {bench corner args} {
    global root
    if {![file exists [file join $root build xschem midda.spice]]} {
        error "build/xschem/midda.spice is missing, make netlists writes it"
    }
    set spec [file join $root build signoff ddta.sim.$bench spec]
    file delete -force [file dirname $spec]
    set here [pwd]
    cd $root
    # a missed row ends signoff sim with status 1; a run that failed shows as a missing figure
    catch {exec signoff sim signoff/ddta.toml $bench --schematic {*}$corner {*}$args 2>@1}
    cd $here
    return $spec
}

proc schematic_log {bench corner} {
    read_file [file join [run_schematic $bench [list --corner $corner]] $bench $corner run.log]
}

test track-schematic-10hz {the 10 Hz error is 1 - A beta / (1 + A beta_n) of the printed gains at either setting} {
    set names {a_10hz a_10hz_deg beta_10hz beta_10hz_deg beta_n_10hz beta_n_10hz_deg}
    set figures [ddta::figures [schematic_log track tt] [concat {track_10hz_pct 2} [join [lmap name $names {list $name 2}]]]]
    lmap setting {0 1} {
        set predicted [ddta::tracking_error {*}[lmap name $names {lindex [dict get $figures $name] $setting}]]
        near [lindex [dict get $figures track_10hz_pct] $setting] $predicted 0.05
    }
} {ok ok}

# the loop term 1/(1 + A beta) is held through the printed A: twice or half of it moves the prediction
# by more than the tolerance, which covers the precision of the operating points
test track-schematic-dc {the DC error of the operating points is 1 - A beta / (1 + A beta_n) of their own steps} {
    set figures [ddta::figures [schematic_log track tt] {track_dc_pct 4 beta_dc 4 beta_n_dc 4 a_dc 2}]
    set result {}
    foreach index {0 2} {
        set a [lindex [dict get $figures a_dc] [expr {$index / 2}]]
        set measured [lindex [dict get $figures track_dc_pct] $index]
        set arguments [list $a 0 [lindex [dict get $figures beta_dc] $index] 0 [lindex [dict get $figures beta_n_dc] $index] 0]
        set predicted [ddta::tracking_error {*}$arguments]
        set loop [expr {100 / (1 + $a * [lindex [dict get $figures beta_n_dc] $index])}]
        lappend result [expr {abs($measured - $predicted) < 0.25 * $loop}]
    }
    return $result
} {1 1}

test stability-schematic {the margin given by the overshoot lies within 5 degrees of the one measured, at either bias} {
    set figures [ddta::figures [schematic_log stability tt] {pm_deg 1 overshoot_pct 1 pm_fast_deg 1 overshoot_fast_pct 1}]
    list [expr {abs([ddta::margin_for_overshoot [dict get $figures overshoot_pct]] - [dict get $figures pm_deg]) < 5}] \
        [expr {abs([ddta::margin_for_overshoot [dict get $figures overshoot_fast_pct]] - [dict get $figures pm_fast_deg]) < 5}]
} {1 1}

test offset-schematic {sigma of the 40 printed offsets, one in each run, is the sigma that the row judged} {
    set spec [run_schematic offset {} --samples 40]
    set in [open [file join $spec values.csv]]
    set rows [split [read $in] \n]
    close $in
    set result {}
    foreach corner {tt tt_hot} {
        set values {}
        for {set sample 1} {$sample <= 40} {incr sample} {
            set log [read_file [file join $spec offset ${corner}_sample_$sample run.log]]
            lappend values [lindex [dict get [ddta::figures $log {offset_mv 1}] offset_mv] 0]
        }
        set judged {}
        foreach row $rows {
            if {[regexp "^offset,\"$corner, sigma of 40 samples\",(\\S+?),mV," $row - value]} {
                set judged $value
            }
        }
        lappend result [llength [lsort -unique $values]] [near [ddta::sigma $values] $judged 1e-6]
    }
    return $result
} {40 ok 40 ok}

cleanupTests
