package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizing.tcl]
source [file join $root design topology.tcl]
set cases [file join $root tests cases sizing]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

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

# equation 3
test beta-equal {three equal units give 1/3} {
    near [sizing::beta {0.5e-12 0.5e-12 0.5e-12} 0] [expr {1.0 / 3}] 1e-9
} ok

test beta-unequal {the larger unit takes the larger share, either input} {
    list [near [sizing::beta {0.5e-12 1e-12 0.5e-12} 1] 0.5 1e-9] \
        [near [sizing::beta {1e-12 0.5e-12 0.5e-12} 1] 0.25 1e-9]
} {ok ok}

test beta-negative {a negative capacitance is refused} -body {
    sizing::beta {0.5e-12 -0.5e-12 0.5e-12} 0
} -returnCodes error -match glob -result {*C_B must be a positive number*}

test beta-zero {a zero capacitance is refused} -body {
    sizing::beta {0.5e-12 0 0.5e-12} 0
} -returnCodes error -match glob -result {*C_B must be a positive number*}

test beta-no-input {an input past the last is refused} -body {
    sizing::beta {0.5e-12 0.5e-12} 2
} -returnCodes error -match glob -result {*no input 2*}

# equations 17 and 18
test f0-hand {20 pF, 20 pF and 25 nS give 198.9 Hz} {
    format %.1f [expr {[sizing::omega0 25e-9 25e-9 20e-12 20e-12] / (2 * acos(-1))}]
} 198.9

test f0-negative-c {a negative C2 is refused} -body {
    sizing::omega0 25e-9 25e-9 20e-12 -20e-12
} -returnCodes error -match glob -result {*C2 must be a positive number*}

test q-capacitor-ratio {Q rises as sqrt(C2/C1) and falls as sqrt(C1/C2)} {
    list [near [sizing::quality 25e-9 25e-9 20e-12 40e-12] [expr {sqrt(2)}] 1e-9] \
        [near [sizing::quality 25e-9 25e-9 40e-12 20e-12] [expr {sqrt(0.5)}] 1e-9]
} {ok ok}

test q-gm-ratio {Q rises with gm2 and falls with gm3} {
    list [near [sizing::quality 50e-9 25e-9 20e-12 20e-12] [expr {sqrt(2)}] 1e-9] \
        [near [sizing::quality 25e-9 50e-9 20e-12 20e-12] [expr {sqrt(0.5)}] 1e-9]
} {ok ok}

# equation 8: 0.25 x 2/3 x 5 nA / (1.3 x 25.865 mV) = 24.78 nS
test eq8-hand {MO-TA gm by hand at eta 0.25, k 0.5, 5 nA, n 1.3, 27 C} {
    format %.2f [expr {1e9 * [sizing::ta_gm 0.25 0.5 5e-9 1.3 27]}]
} 24.78

test eq8-k-zero {a degeneration ratio of zero is refused} -body {
    sizing::ta_gm 0.25 0 5e-9 1.3 27
} -returnCodes error -match glob -result {*k must be a positive number*}

# widths are totals over the fingers: (15/1) / (30/1)
test eq8-k-hand {k of a two-finger input and a one-finger degeneration by hand} {
    sizing::ta_k {input {type p w 30 l 1 nf 2} degeneration {type p w 15 l 1 nf 1}}
} 0.5

test eq8-k-length {k follows W/L, not the finger count} {
    list [sizing::ta_k {input {type p w 30 l 1 nf 2} degeneration {type p w 15 l 2 nf 1}}] \
        [sizing::ta_k {input {type p w 30 l 1 nf 1} degeneration {type p w 15 l 1 nf 3}}]
} {0.25 0.5}

test eq8-k-no-width {a degeneration without width is refused} -body {
    sizing::ta_k {input {type p w 30 l 1 nf 2} degeneration {type p w 0 l 1 nf 1}}
} -returnCodes error -result {sizing: W of the degeneration must be a positive number, got '0'}

# figures of one run, each gds its own value
proc run_figures {args} {
    set f {}
    set gds 1
    foreach role {m1a m2a m3 m5 m7 m9 m12 m13 m15 m16} {
        dict set f ${role}_gm 100e-9
        dict set f ${role}_gmbs 30e-9
        dict set f ${role}_gds [expr {$gds * 1e-9}]
        dict set f ${role}_id 5e-9
        incr gds
    }
    dict set f m9_gm 40e-9
    dict set f m7_gm 40e-9
    foreach {key value} {ta_gm 130e-9 ta_gmbs 42e-9 ta_gds 8e-9 ta_id 5e-9 beta_f0 0.3 c_div 0.35e-12
        gm_ta 26e-9 gm_ta_fast 80e-9 gout_ta 0.3e-9 beta_dc 0.1 beta_dc_alt 0.1 g_div 2e-12 g_div_alt 2e-12
        follow_hz 5e3 fast_gain_db -0.1 follow_fast 36e3} {
        dict set f $key $value
    }
    return [dict merge $f $args]
}

# equations 5 and 6
test ppf-hand {PPF ratios by hand, gds terms in the denominator} {
    list [format %.4f [sizing::ppf_lower 50e-9 100e-9 1e-9 2e-9 3e-9]] \
        [format %.4f [sizing::ppf_upper 60e-9 100e-9 4e-9 0 0]]
} {0.4717 0.5769}

# every gds differs, so a gds taken from the wrong device moves the fifth digit:
# m1 = 40 / (100 + gds5 4 + gds1a 1 + gds9 6), m2 = 40 / (100 + gds2a 2 + gds3 3 + gds7 5)
test ppf-nodes {m1 from the conductances at da and m2 from those at ka} {
    set d [sizing::ddta [run_figures] 27]
    list [format %.5f [dict get $d m1]] [format %.5f [dict get $d m2]]
} {0.36036 0.36364}

# equation 4: 1/3 x (80 / 2) x (700 / 14) x 4 = 2666.7
test eq4-hand {open-loop gain by hand with m1 = m2 = 0.5} {
    format %.1f [sizing::dda_gain [expr {1.0 / 3}] 40e-9 1e-9 1e-9 700e-9 7e-9 7e-9 0.5 0.5]
} 2666.7

# 2 x 25 nS / (0.5 x 0.5)
test eq4-stage-hand {first-stage transconductance by hand} {
    format %.1f [expr {1e9 * [sizing::stage_gm 25e-9 0.5 0.5]}]
} 200.0

test eq4-m1-one {m1 of 1.0 is refused} -body {
    sizing::dda_gain 0.3 40e-9 1e-9 1e-9 700e-9 7e-9 7e-9 1.0 0.5
} -returnCodes error -match glob -result {*m1 of 1.0 is outside 0 to 1*}

test eq4-m1-below-one {m1 of 0.999 is taken} {
    expr {[sizing::dda_gain 0.3 40e-9 1e-9 1e-9 700e-9 7e-9 7e-9 0.999 0.5] > 0}
} 1

test eq4-m2-one {m2 of 1.0 is refused} -body {
    sizing::dda_gain 0.3 40e-9 1e-9 1e-9 700e-9 7e-9 7e-9 0.5 1.0
} -returnCodes error -match glob -result {*m2 of 1.0 is outside 0 to 1*}

test eq4-m1-negative {a negative m1 is refused} -body {
    sizing::dda_gain 0.3 40e-9 1e-9 1e-9 700e-9 7e-9 7e-9 -0.01 0.5
} -returnCodes error -match glob -result {*m1 of -0.01*}

# Cc rule: 2 x 1/3 x 200 nS x 10 pF / 700 nS = 1.905 pF
test cc-min-hand {least Cc by hand} {
    format %.3f [expr {1e12 * [sizing::cc_min [expr {1.0 / 3}] 200e-9 10e-12 700e-9]}]
} 1.905

test cc-check-under {a Cc just below the least value of one point stops the script, either order} {
    set rows [list {corner tt vdd 0.5 cc_min_pf 1.9} {corner ff vdd 0.5 cc_min_pf 2.001}]
    list [catch {sizing::check_cc $rows 2e-12} first] [catch {sizing::check_cc [lreverse $rows] 2e-12} second] \
        [string match "*below the 2.001 pF that about 60 degrees needs at ff 0.50 V" $first] [expr {$first eq $second}]
} {1 1 1 1}

test cc-check-over {a Cc just above the least value of every point passes} {
    sizing::check_cc [list {corner tt vdd 0.5 cc_min_pf 1.999} {corner ff vdd 0.5 cc_min_pf 1.9}] 2e-12
} {}

test cc-min-no-load {a load that is not positive is refused} -body {
    sizing::cc_min 0.3 200e-9 0 700e-9
} -returnCodes error -match glob -result {*load capacitance must be a positive number*}

# fast bias: 36 kHz x 2 pi x 0.67 pF / 80 nS = 1.894
test fast-hand {follower bandwidth over the Z loop's crossover by hand} {
    format %.3f [sizing::fast_ratio 36e3 80e-9 0.67e-12]
} 1.894

test fast-no-cz {a C_Z of zero is refused} -body {
    sizing::fast_ratio 36e3 80e-9 0
} -returnCodes error -match glob -result {*C_Z*}

test fast-no-bandwidth {a follower bandwidth of zero is refused} -body {
    sizing::fast_ratio 0 80e-9 0.67e-12
} -returnCodes error -match glob -result {*follower bandwidth*}

test fast-not-following {a fast stage below -3 dB at 10 Hz reads a ratio of 0, just above it reads its bandwidth} -body {
    list [sizing::fast_point {fast_gain_db -3.01 follow_fast 0} 80e-9 0.67e-12] \
        [format %.4f [sizing::fast_point {fast_gain_db -2.99 follow_fast 36e3} 80e-9 0.67e-12]]
} -result {0.0 1.8944}

test fast-pass {the least ratio at or above the margin passes, either order} -body {
    list [sizing::check_fast [list {corner tt vdd 0.5 fast_ratio 1.9} {corner ss vdd 0.5 fast_ratio 1.5}] {ibias 5e-9 ibias_fast 50e-9}] \
        [sizing::check_fast [list {corner ss vdd 0.5 fast_ratio 1.5} {corner tt vdd 0.5 fast_ratio 1.9}] {ibias 5e-9 ibias_fast 50e-9}]
} -match glob -output "*at ss 0.5 V\n*at ss 0.5 V\n" -result {1.5 1.5}

test fast-short {a ratio just below the margin at one point prints a miss, either order} -body {
    list [sizing::check_fast [list {corner tt vdd 0.5 fast_ratio 1.9} {corner ff vdd 0.45 fast_ratio 1.499}] {ibias 5e-9 ibias_fast 50e-9}] \
        [sizing::check_fast [list {corner ff vdd 0.45 fast_ratio 1.499} {corner tt vdd 0.5 fast_ratio 1.9}] {ibias 5e-9 ibias_fast 50e-9}]
} -match glob -output "*at ff 0.45 V\nsizing: miss: the follower at ibias_fast is 1.499 x the Z loop's crossover at ff 0.45 V, below 1.50\n*at ff 0.45 V\nsizing: miss: *below 1.50\n" -result {1.499 1.499}

test fast-none {no point to hold the fast bias to is an error} -body {
    sizing::check_fast {} {ibias 5e-9 ibias_fast 50e-9}
} -returnCodes error -result {sizing: no point to hold the fast bias to}

# losses
test lp-lossless {no losses give gm1/gm3, either way round} {
    list [near [sizing::lp_dc_gain 25e-9 25e-9 25e-9 0 0] 1.0 1e-9] \
        [near [sizing::lp_dc_gain 50e-9 25e-9 25e-9 0 0] 2.0 1e-9] \
        [near [sizing::lp_dc_gain 25e-9 25e-9 50e-9 0 0] 0.5 1e-9]
} {ok ok ok}

# 625 / (625 + 1 x 26) with conductances in nS
test lp-losses {1 nS at X and Y by hand} {
    format %.5f [sizing::lp_dc_gain 25e-9 25e-9 25e-9 1e-9 1e-9]
} 0.96006

test lp-negative-loss {a negative gX is refused} -body {
    sizing::lp_dc_gain 25e-9 25e-9 25e-9 -1e-9 0
} -returnCodes error -match glob -result {*gX must not be negative*}

test tracking-hand {a loop gain of 99 tracks within 1 %} {
    format %.4f [sizing::tracking 99]
} 0.9900

proc lossless {c1 c2 gm2 gm3} {
    dict create c1 $c1 c2 $c2 gx 0 gy 0 gm1 $gm3 gm2 $gm2 gm3 $gm3 \
        alpha2 1 alpha3 1 dc1 1 dc2 1 dc3 1
}

test biquad-lossless {the loss model falls back on equations 17 and 18} {
    set p [sizing::biquad [lossless 20e-12 40e-12 25e-9 30e-9]]
    list [near [dict get $p f0] [expr {[sizing::omega0 25e-9 30e-9 20e-12 40e-12] / (2 * acos(-1))}] 1e-9] \
        [near [dict get $p q] [sizing::quality 25e-9 30e-9 20e-12 40e-12] 1e-9] \
        [near [dict get $p dc] 1.0 1e-9]
} {ok ok ok}

test c-ratio-lossless {without losses the ratio is Q2 gm3/gm2} {
    near [sizing::c_ratio 1.0 0 30e-9 [expr {25e-9 * 30e-9}]] [expr {30.0 / 25}] 1e-9
} ok

proc ddta_figures {args} {
    dict merge {m1 0.45 m2 0.48 avo_f0 1400 avo_dc 500 gm 26e-9 gout 0.3e-9 g_div 2e-12 c_div 0.35e-12} $args
}

test trims-round-trip {the trims give 0 dB and the design Q at the point they were found} {
    set design {f0 200.0 q 1.0 c1 20e-12 c2 20e-12}
    set ddta [ddta_figures]
    lassign [sizing::trims $design $ddta] trim ratio
    set p [sizing::predict $design $ddta $trim $ratio]
    list [near [dict get $p dc] 1.0 1e-4] [near [dict get $p q] 1.0 1e-4] [expr {$trim > 1 && $ratio > 1}]
} {ok ok 1}

# extremes over corners
set rows_up [list {corner tt vdd 0.5 f0_hz 190} {corner ff vdd 0.5 f0_hz 210}]
test extremes-rising {least and greatest with the rows rising} {
    sizing::extremes $rows_up f0_hz
} {{tt 0.5 V} 190 {ff 0.5 V} 210}

test extremes-falling {least and greatest with the rows falling} {
    sizing::extremes [lreverse $rows_up] f0_hz
} {{tt 0.5 V} 190 {ff 0.5 V} 210}

test extremes-empty {no rows is an error} -body {
    sizing::extremes {} f0_hz
} -returnCodes error -match glob -result {*no rows*}

# worse of two solver settings
test worse-beta-first {the lower DC divider gain is taken when the first setting reads lower} {
    dict get [sizing::ddta [run_figures beta_dc 0.05 beta_dc_alt 0.12] 27] beta_dc
} 0.05

test worse-beta-second {the lower DC divider gain is taken when the second setting reads lower} {
    dict get [sizing::ddta [run_figures beta_dc 0.12 beta_dc_alt 0.05] 27] beta_dc
} 0.05

test worse-load-both {the larger divider load is taken in both orders} {
    list [dict get [sizing::ddta [run_figures g_div 3e-12 g_div_alt 1e-12] 27] g_div] \
        [dict get [sizing::ddta [run_figures g_div 1e-12 g_div_alt 3e-12] 27] g_div]
} {3e-12 3e-12}

# MO-TA figures: eta 42/130, n = 5 nA / (130 nS x 25.865 mV)
test ddta-ta-hand {eta, n, gm and gout of the MO-TA from its figures} {
    set d [sizing::ddta [run_figures] 27]
    list [format %.5f [dict get $d eta]] [format %.4f [dict get $d n]] \
        [dict get $d gm] [dict get $d gm_fast] [dict get $d gout]
} {0.32308 1.4870 26e-9 80e-9 0.3e-9}

test ddta-ta-sign {a MO-TA gm or gout below zero stops the script} {
    list [catch {sizing::ddta [run_figures gm_ta -26e-9] 27} one] $one \
        [catch {sizing::ddta [run_figures gm_ta_fast -80e-9] 27} two] $two \
        [catch {sizing::ddta [run_figures gout_ta -0.3e-9] 27} three] $three
} {1 {sizing: MO-TA gm must be a positive number, got '-26e-9'} 1 {sizing: MO-TA gm at the fast bias must be a positive number, got '-80e-9'} 1 {sizing: MO-TA output conductance must be a positive number, got '-0.3e-9'}}

test ddta-latch {figures that put m1 at 1 or more stop the script} -body {
    sizing::ddta [run_figures m9_gm 120e-9] 27
} -returnCodes error -match glob -result {*m1 of * is outside 0 to 1*}

test ddta-latch-upper {figures that put m2 at 1 or more stop the script} -body {
    sizing::ddta [run_figures m7_gm 110e-9] 27
} -returnCodes error -match glob -result {*m2 of * is outside 0 to 1*}

# corners of the locked limits
test corners-locked {the locked limits give five corners and the 0.45 V supply} {
    lassign [sizing::corners [file join $root signoff biquad.limits.toml]] corners supplies
    list [lmap c $corners {dict get $c name}] $supplies
} {{tt ss ff tt_cold tt_hot} 0.45}

set limits_dir [makeDirectory limits]
proc limits {text} {
    global limits_dir
    write_file [file join $limits_dir case.toml] $text
}

test corners-no-tt {limits without a tt corner are refused} -body {
    sizing::corners [limits "\[\[corner\]\]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 0.5\ntemp = 27\n"]
} -returnCodes error -match glob -result {*no tt corner*}

test corners-no-temp {a corner without a temperature is refused} -body {
    sizing::corners [limits "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.5\n"]
} -returnCodes error -match glob -result {*a corner has no temp*}

test corners-wrong-process {a process that the kit has not is refused} -body {
    sizing::corners [limits "\[\[corner\]\]\nname = \"tt\"\nprocess = \"nokit\"\nvdd = 0.5\ntemp = 27\n"]
} -returnCodes error -match glob -result {*process of tt must be one of*}

test corners-garbled {an unreadable corner line is refused} -body {
    sizing::corners [limits "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"]
} -returnCodes error -match glob -result {*unreadable corner line*}

test corners-empty {limits without corners are refused} -body {
    sizing::corners [limits "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {*holds no corner*}

test corners-missing-file {a missing limits file is refused} -body {
    sizing::corners [file join $limits_dir nothing.toml]
} -returnCodes error -match glob -result {*no limits file*}

# ngspice output
set run_text [read_file [file join $cases tt_run.out]]
set run_names [sizing::figure_names]

proc with_value {text name value} {
    regsub -line "^fig $name = .*\$" $text "fig $name = $value"
}

test figures-whole {a whole run gives every figure} {
    set f [sizing::figures $run_text $run_names]
    list [dict get $f gm_ta] [dict get $f gout_ta]
} {2.63561E-08 3.67406E-10}

test figures-gout-missing {a run without the MO-TA output conductance is refused} -body {
    regsub -line {^fig gout_ta = .*\n} $run_text {} text
    sizing::figures $text $run_names
} -returnCodes error -result {sizing: ngspice printed no gout_ta}

test figures-gout-garbled {a garbled output conductance is refused} -body {
    sizing::figures [with_value $run_text gout_ta "1.34-349E-10"] $run_names
} -returnCodes error -result {sizing: gout_ta is not a number: '1.34-349E-10'}

test figures-truncated {a run cut short is refused} -body {
    sizing::figures [join [lrange [split $run_text \n] 0 end-5] \n] $run_names
} -returnCodes error -match glob -result {*ngspice printed no*}

test figures-garbled {a garbled value is refused} -body {
    sizing::figures [with_value $run_text gm_ta "2.61.923E-08"] $run_names
} -returnCodes error -match glob -result {*gm_ta is not a number*}

test figures-empty-value {a figure that ngspice could not compute is refused} -body {
    sizing::figures [with_value $run_text gm_ta ""] $run_names
} -returnCodes error -match glob -result {*unreadable figure line*}

test figures-nan {a nan is refused} -body {
    sizing::figures [with_value $run_text gm_ta "nan"] $run_names
} -returnCodes error -match glob -result {*gm_ta is not a number*}

test figures-twice {a figure printed twice is refused} -body {
    sizing::figures "$run_text\nfig gm_ta = 1e-9" $run_names
} -returnCodes error -match glob -result {*gm_ta is printed twice*}

test figures-error-line {an error reported by ngspice is refused} -body {
    sizing::figures "Error: The operating point could not be simulated successfully.\n$run_text" $run_names
} -returnCodes error -match glob -result {*ngspice reports*}

test figures-vs {the run gives the source rail vs} {
    dict get [sizing::figures $run_text $run_names] vs_mv
} 369.164

test figures-vs-garbled {a garbled vs is refused} -body {
    sizing::figures [with_value $run_text vs_mv "369.1.64"] $run_names
} -returnCodes error -result {sizing: vs_mv is not a number: '369.1.64'}

test figures-vs-missing {a run without vs is refused} -body {
    regsub -line {^fig vs_mv = .*\n} $run_text {} text
    sizing::figures $text $run_names
} -returnCodes error -result {sizing: ngspice printed no vs_mv}

# 130 mV at 27 C is 0.13 V / 25.865 mV
test rail-ut-hand {VDD - vs in UT by hand} {
    format %.3f [sizing::rail_ut 0.5 370 27]
} 5.026

test rail-ut-garbled {a vs that is not a number is refused} -body {
    sizing::rail_ut 0.5 "" 27
} -returnCodes error -result {sizing: vs must be a number, got ''}

test run-failing {a deck that ngspice cannot read stops the run} -body {
    set dir [makeDirectory badrun]
    write_file [file join $dir deck.sp] "bad\nX1 a b nosuch\n.end\n"
    sizing::run [list [list $dir {x}]] 1
} -returnCodes error -match glob -result {*ngspice failed in*} -cleanup {
    removeDirectory badrun
}

# the schematic's netlist written afresh, and changed copies of it
proc table {} {
    source [file join $::root design table.tcl]
    return $design
}

proc check_netlist {path} {
    set design [table]
    sizing::check_netlist $path [dict get $design dda] [dict get $design divider]
}

set netlist_dir [makeDirectory sizing_netlist]
set fresh [file join $netlist_dir midda.spice]
set netlist_status [catch {exec [info nameofexecutable] [file join $root xschem netlist.tcl] [file join $root xschem midda.sch] \
    [file join $root build prims] $fresh 2>@1} netlist_log]

set ta_fresh [file join $netlist_dir $sizing::ta_netlist.spice]
set ta_status [catch {exec [info nameofexecutable] [file join $root xschem netlist.tcl] [file join $root xschem $sizing::ta_netlist.sch] \
    [file join $root build prims] $ta_fresh 2>@1} ta_log]

proc changed {args} {
    global fresh netlist_status netlist_log
    if {$netlist_status} {
        error "netlist.tcl failed: $netlist_log"
    }
    edited $fresh {*}$args
}

proc changed_ta {args} {
    global ta_fresh ta_status ta_log
    if {$ta_status} {
        error "netlist.tcl failed: $ta_log"
    }
    edited $ta_fresh {*}$args
}

proc edited {path args} {
    global netlist_dir
    set text [read_file $path]
    foreach {from to} $args {
        if {![regsub -line -- $from $text $to text]} {
            error "the case edit '$from' matches nothing"
        }
    }
    write_file [file join $netlist_dir case.spice] $text
}

test netlist-schematic {the schematic's netlist holds exactly the table's devices} -body {
    if {$netlist_status} {
        error "netlist.tcl failed: $netlist_log"
    }
    check_netlist $fresh
} -result 34

test netlist-width {a changed width names its device} -body {
    check_netlist [changed {^(XM9 .*) W=6 nf=1} {\1 W=7 nf=1}]
} -returnCodes error -match glob -result {*XM9 has w 7, the table 6}

test netlist-missing {a missing device is named} -body {
    check_netlist [changed {^XM10 .*\n\+.*\n} {}]
} -returnCodes error -match glob -result {*has no XM10 of the device table}

test netlist-extra {a device that the table lacks is named} -body {
    check_netlist [changed {^(XM3 )} "XM99 da db VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1 m=1\n\\1"]
} -returnCodes error -match glob -result {*holds XM99 (n), which the device table lacks}

test netlist-first {of two changed devices the first of the table is named, either way round} {
    set first [catch {check_netlist [changed {^(XM9 .*) W=6 nf=1} {\1 W=7 nf=1} {^(XM3 .*) W=16 nf=1} {\1 W=17 nf=1}]} one]
    set second [catch {check_netlist [changed {^(XM3 .*) W=16 nf=1} {\1 W=17 nf=1} {^(XM9 .*) W=6 nf=1} {\1 W=7 nf=1}]} two]
    list $first $second [string match {*XM3 has w 17, the table 16} $one] [expr {$one eq $two}]
} {1 1 1 1}

test netlist-net {a device on another net is named} -body {
    check_netlist [changed {^XM9 da db } {XM9 da da }]
} -returnCodes error -match glob -result {*XM9 has nets da da vss vss, the table da db vss vss}

test netlist-finger {a changed finger inside the pair is named} -body {
    check_netlist [changed {^(XMA1 .*) w=12 } {\1 w=13 }]
} -returnCodes error -match glob -result {*XPAIR.XMA1 has w 13, the table 12}

test netlist-m {a changed m is named, and a mult that differs from m} {
    list [catch {check_netlist [changed {^(XM5 .*\n\+.*) mult=2 m=2} {\1 mult=3 m=3}]} one] $one \
        [catch {check_netlist [changed {^(XM5 .*\n\+.*) mult=2 m=2} {\1 mult=3 m=2}]} two] $two
} {1 {sizing: XM5 has m 3, the table 2} 1 {sizing: XM5 has mult 3 but m 2}}

test netlist-divider {a pair short of one R_MOS device is refused} -body {
    check_netlist [changed {^XRIB3_3 .*\n} {}]
} -returnCodes error -match glob -result {*the pair holds 23 R_MOS devices and 6 C_B units, the divider 24 and 6}

test netlist-pair-nodes {a pair instance short of a node is refused} -body {
    check_netlist [changed {bulk_p VSS bdpair_p_n3_d12x3_sh} {bulk_p bdpair_p_n3_d12x3_sh}]
} -returnCodes error -match glob -result {*XPAIR has 16 nodes, bdpair_p_n3_d12x3_sh has 17 ports}

test netlist-ports {a cell with other ports is refused} -body {
    check_netlist [changed {^(\.subckt midda .*) W IBIAS$} {\1 IBIAS W}]
} -returnCodes error -match glob -result {*midda has ports * ibias w, the table * w ibias}

test netlist-no-cell {a netlist without the cell is refused} -body {
    check_netlist [changed {^\.subckt midda } {.subckt other }]
} -returnCodes error -match glob -result {*holds no .subckt midda}

test netlist-no-file {a missing netlist is refused} -body {
    check_netlist [file join $netlist_dir nothing.spice]
} -returnCodes error -match glob -result {*no netlist * (make netlists writes it)}

test netlist-rail {a shunt of the rail on another net is named} -body {
    check_netlist [changed {^XMS VSS pf vs vs } {XMS VSS pf vs VDD }]
} -returnCodes error -match glob -result {*XMS has nets vss pf vs vdd, the table vss pf vs vs}

# the DDTA netlist of the deck: the MI-DDA inside it and the MO-TA cell
proc check_ta {path} {
    sizing::check_ta $path $sizing::ta_cell [dict get [table] ta]
}

test ta-netlist-schematic {the DDTA schematic's netlist holds the table's MI-DDA and a MO-TA of the table's sizes} -body {
    if {$ta_status} {
        error "netlist.tcl failed: $ta_log"
    }
    list [check_netlist $ta_fresh] [check_ta $ta_fresh]
} -result {34 {}}

test ta-netlist-width {a degeneration of another width is named} -body {
    set w [dict get [table] ta degeneration w]
    list [catch {check_ta [changed_ta {^(XM11 s1 vb s2 IN \S+ L=\S+) W=\S+} "\\1 W=[expr {$w + 1}]"]} message] \
        [expr {$message eq "sizing: XM11 of mota2 has w [expr {$w + 1}], the table's degeneration $w"}]
} -result {1 1}

test ta-netlist-fingers {an input pair device of another finger count is named} -body {
    set nf [dict get [table] ta input nf]
    list [catch {check_ta [changed_ta {^(XM2 d2 vb s2 VCM .*) nf=\d+} "\\1 nf=[expr {$nf + 1}]"]} message] \
        [expr {$message eq "sizing: XM2 of mota2 has nf [expr {$nf + 1}], the table's input $nf"}]
} -result {1 1}

test ta-netlist-ports {a MO-TA with its ports in another order is refused} -body {
    check_ta [changed_ta {^\.subckt mota2 VDD VSS VCM IN OP1 ISET$} {.subckt mota2 VDD VSS VCM IN ISET OP1}]
} -returnCodes error -result {sizing: mota2 has ports vdd vss vcm in iset op1, the deck wires vdd vss vcm in op1 iset}

test ta-netlist-no-cell {a netlist without the MO-TA is refused} -body {
    check_ta $fresh
} -returnCodes error -match glob -result {*midda.spice holds no .subckt mota2}

# DDTA1's drawn trim against the computed one
test trim-within {drawn trims within 1 % of the computed one pass, above and below} -body {
    list [sizing::check_trim 1.0 1.0099] [sizing::check_trim 1.0 0.9901]
} -output "sizing: DDTA1 outputs drawn at 1.0000 x, gm1/gm3 at tt 1.0099\nsizing: DDTA1 outputs drawn at 1.0000 x, gm1/gm3 at tt 0.9901\n" -result {{} {}}

test trim-off {a drawn trim more than 1 % off stops the script, below and above} -body {
    list [catch {sizing::check_trim 1.0 1.024} one] $one \
        [catch {sizing::check_trim 1.0 0.985} two] [string match {*drawn at 1.0000 x, +1.52 % off the gm1/gm3 of 0.9850 at tt.*} $two]
} -output "*" -match glob -result {1 {sizing: DDTA1 outputs are drawn at 1.0000 x, -2.34 % off the gm1/gm3 of 1.0240 at tt. Set variants ddta1 trim in design/table.tcl within 1 % of it.} 1 1}

# the rail by hand: VDD - vs is VSG of MP less VSG of MS, so in weak
# inversion n UT ln((I_MP/S_MP)/(I_MS/S_MS)), with n of MP from its gm and
# id. The rest is the threshold of the 1 um MS against the 8 um MP.
test rail-hand {VDD - vs of the tt run against the currents of MP and MS within 20 %} {
    set f [sizing::figures $run_text $run_names]
    set devices [dict get [table] dda devices]
    set ut [sizing::thermal_voltage 27]
    set n [expr {[dict get $f mp_id] / ([dict get $f mp_gm] * $ut)}]
    set squares_mp [expr {[dict get $devices xmp w] * [dict get $devices xmp m] / double([dict get $devices xmp l])}]
    set squares_ms [expr {[dict get $devices xms w] * [dict get $devices xms m] / double([dict get $devices xms l])}]
    set hand [expr {$n * $ut * log(([dict get $f mp_id] / $squares_mp) / ([dict get $f ms_id] / $squares_ms))}]
    near [expr {[sizing::rail_ut 0.5 [dict get $f vs_mv] 27] * $ut}] $hand 0.2
} ok

# an operating point without a solution: the B source draws current out of
# a at every voltage, and a transient would end on the capacitor's ramp
set no_op {"no solution" "Ba a 0 i = 1m + 0.5m * tanh(v(a))" "Ca a 0 1n"}
set no_op_probe {op "let x = v(a)" {echo "fig x = $&x"} .endc .end}

test op-no-convergence {an operating point that does not converge stops the run} -body {
    set dir [makeDirectory noop]
    sizing::folder $dir [join [concat $no_op [sizing::solver_lines] $no_op_probe] \n]
    sizing::run [list [list $dir {x}]] 1
} -returnCodes error -match glob -result {*ngspice failed in*operating point could not be simulated*} -cleanup {
    removeDirectory noop
}

test op-fallback {without the solver lines ngspice takes the transient's end for the operating point} -body {
    set dir [makeDirectory fallback]
    sizing::folder $dir [join [concat $no_op .control $no_op_probe] \n]
    set here [pwd]
    cd $dir
    set log [exec ngspice -b deck.sp 2>@1]
    cd $here
    list [string match "*Transient op finished successfully*" $log] [regexp -line {^fig x = (\S+)$} $log - x] [expr {$x < -1}]
} -result {1 1 1} -cleanup {
    cd $here
    removeDirectory fallback
}

# second simulation of the loss model: ideal DDTAs with the same losses
test loss-model-simulated {f0, Q and DC gain of the loss model against the ideal biquad} {
    set p {gm1 26e-9 gm2 25e-9 gm3 25e-9 gm4 25e-9 c1 20e-12 c2 23e-12 gx 1e-9 gy 2e-9 alpha 0.98}
    set model [sizing::biquad [dict create c1 20e-12 c2 23e-12 gx 1e-9 gy 2e-9 gm1 26e-9 gm2 25e-9 gm3 25e-9 \
        alpha2 0.98 alpha3 0.98 dc1 0.98 dc2 0.98 dc3 0.98]]
    set f0 [dict get $model f0]
    set dir [makeDirectory loss]
    lassign [topology::simulate $p {V1 1} Vo2 [list [expr {$f0 * 1e-4}] $f0] $dir] low peak
    removeDirectory loss
    set phase [expr {[math::complexnumbers::arg $peak] * 180 / acos(-1)}]
    set q [expr {[math::complexnumbers::mod $peak] / [math::complexnumbers::mod $low]}]
    list [expr {abs($phase + 90) < 0.05}] [near $q [dict get $model q] 1e-3] \
        [near [math::complexnumbers::mod $low] [dict get $model dc] 1e-3]
} {1 ok ok}

# second simulation of the MO-TA cell: DC steps of 5 mV either way against
# the deck's AC figures, at ISET and at the fast ISET
proc ta_steps {} {
    global pdk ta_fresh ta_status ta_log ta_figures
    if {[info exists ta_figures]} {
        return $ta_figures
    }
    if {$ta_status} {
        error "netlist.tcl failed: $ta_log"
    }
    set iset 6e-9
    set fast [expr {$iset * sqrt(10)}]
    set lines [list "MO-TA steps" ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        ".param vdd=0.5" "Vdd vdd 0 {vdd}" "Vcm vcm 0 {vdd/2}" ".include $ta_fresh" \
        {*}[sizing::ta_lines $sizing::ta_cell $iset] {*}[sizing::solver_lines]]
    foreach {name source sign current} [list gout_dc vtop -1 $iset gm_dc vtin 1 $iset gm_fast_dc vtin 1 $fast] {
        lappend lines "alter iset dc = $current" "alter $source dc = 0.005" "op" "let up = i(vtop)" {set up = "$&up"} \
            "alter $source dc = -0.005" "op" "let g = $sign * (\$up - i(vtop)) / 0.01" "echo \"fig $name = \$&g\"" \
            "alter $source dc = 0"
    }
    lappend lines "alter iset dc = $iset" {*}[sizing::ta_ac_lines $iset] ".endc" ".end"
    set dir [makeDirectory ta_steps]
    sizing::folder $dir [join $lines \n]
    set ta_figures [lindex [sizing::run [list [list $dir {gout_dc gm_dc gm_fast_dc gm_ta gout_ta gm_ta_fast}]] 1] 0]
    removeDirectory ta_steps
    return $ta_figures
}

test gout-dc-steps {the output conductance of OP1 from two operating points} {
    set f [ta_steps]
    near [dict get $f gout_dc] [dict get $f gout_ta] 0.05
} ok

test gm-dc-steps {gm into OP1 from two operating points, positive for the + output, at ISET and the fast ISET} {
    set f [ta_steps]
    list [expr {[dict get $f gm_ta] > 0}] [near [dict get $f gm_dc] [dict get $f gm_ta] 0.05] \
        [near [dict get $f gm_fast_dc] [dict get $f gm_ta_fast] 0.05]
} {1 ok ok}

# committed predictions
proc predictions {} {
    global root
    set lines [split [string trim [read_file [file join $root design predictions.csv]]] \n]
    set header [split [lindex $lines 1] ,]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set row {}
        foreach key $header value [split $line ,] {
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

test predictions-generated {the file says that it is generated} {
    string match "# generated by design/sizing.tcl*" [lindex [split [read_file [file join $root design predictions.csv]] \n] 0]
} 1

test predictions-points {every corner at 0.5 V and 0.45 V} {
    lsort [lmap row [predictions] {string cat [dict get $row corner] _ [dict get $row vdd]}]
} {ff_0.45 ff_0.50 ss_0.45 ss_0.50 tt_0.45 tt_0.50 tt_cold_0.45 tt_cold_0.50 tt_hot_0.45 tt_hot_0.50}

test predictions-f0-tt {the predicted f0 at tt and 0.5 V is within 1 % of 200 Hz} {
    foreach row [predictions] {
        if {[dict get $row corner] eq "tt" && [dict get $row vdd] == 0.5} {
            return [near [dict get $row f0_hz] 200.0 0.01]
        }
    }
    return none
} ok

test predictions-eq8 {equation 8 and the simulated stage agree within 15 % at every point} {
    set off {}
    foreach row [predictions] {
        if {[near [dict get $row gm_eq8_ns] [dict get $row gm2_ns] 0.15] ne "ok"} {
            lappend off [dict get $row corner]
        }
    }
    set off
} {}

test predictions-fast-bias {the committed predictions give the follower at the fast bias at every point} -body {
    set rows [predictions]
    expr {[llength $rows] == 10 && [sizing::check_fast $rows [dict get [table] dda]] > 0}
} -match glob -output "sizing: ibias_fast 30 nA *" -result 1

test predictions-cc {the table's Cc is at least the least Cc of every point} {
    sizing::check_cc [predictions] [dict get [table] dda cc]
} {}

test predictions-ppf {m1 and m2 stay below 1 at every point} {
    lmap row [predictions] {expr {[dict get $row m1] < 1 && [dict get $row m2] < 1}}
} {1 1 1 1 1 1 1 1 1 1}

test predictions-rail {the committed predictions give vs below VDD at every point} {
    lmap row [predictions] {
        expr {[dict exists $row vs_mv] && [dict get $row vs_mv] < 1000 * [dict get $row vdd] && [dict get $row vdd_vs_ut] > 0}
    }
} {1 1 1 1 1 1 1 1 1 1}

removeDirectory limits
removeDirectory sizing_netlist
cleanupTests
