package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches biquad.tcl]
source $script

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance ? "ok" : $value}
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : $value}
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

# the post step on a folder, as exit status, figures, standard error and standard output
proc post {command folder {corner tt} {vdd 0.5}} {
    global script env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    if {$corner ne ""} {
        set env(SIGNOFF_CORNER) $corner
        set env(SIGNOFF_VDD) $vdd
    }
    set errors [file join $folder stderr.out]
    set status [catch {exec tclsh $script $command $folder 2> $errors} output]
    array unset env SIGNOFF_*
    array set env $saved
    set output [string map {"child process exited abnormally" ""} $output]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    list $status $figures [string trim [read_file $errors]] [string trim $output]
}

# sweep of the benches, 0.1 Hz to 100 kHz
proc sweep {{per_decade 50}} {
    set frequencies {}
    for {set step 0} {$step <= 6 * $per_decade} {incr step} {
        lappend frequencies [expr {0.1 * 10 ** (double($step) / $per_decade)}]
    }
    return $frequencies
}

# second-order functions of unity gain, and the first-order low-pass, as {re im}
proc shape {kind frequency f0 q {pole {}}} {
    set x [expr {double($frequency) / $f0}]
    set real [expr {1 - $x ** 2}]
    set imaginary [expr {$x / $q}]
    switch -- $kind {
        lp { set numerator {1.0 0.0} }
        bp { set numerator [list 0.0 $imaginary] }
        hp { set numerator [list [expr {-($x ** 2)}] 0.0] }
        first { set real 1.0; set imaginary $x; set numerator {1.0 0.0} }
        flat { return {1.0 0.0} }
    }
    lassign $numerator a b
    set size [expr {$real ** 2 + $imaginary ** 2}]
    set value [list [expr {($a * $real + $b * $imaginary) / $size}] [expr {($b * $real - $a * $imaginary) / $size}]]
    if {$pole ne ""} {
        set x [expr {double($frequency) / $pole}]
        lassign $value a b
        set size [expr {1 + $x ** 2}]
        set value [list [expr {($a + $b * $x) / $size}] [expr {($b - $a * $x) / $size}]]
    }
    return $value
}

# a vector as a list of weighted shapes, e.g. {lp 1 bp -1}
proc evaluate {terms frequency f0 q {pole {}}} {
    set sum {0.0 0.0}
    foreach {kind weight} $terms {
        lassign [shape $kind $frequency $f0 $q [expr {$kind eq "hp" ? $pole : ""}]] a b
        set sum [list [expr {[lindex $sum 0] + $weight * $a}] [expr {[lindex $sum 1] + $weight * $b}]]
    }
    return $sum
}

# a data file as wrdata writes it; vectors is a dict of names and terms
proc write_data {path vectors {f0 200.0} {q 1.5} {frequencies {}} {pole {}}} {
    if {[llength $frequencies] == 0} {
        set frequencies [sweep]
    }
    set text [format " %-15s" frequency]
    dict for {name terms} $vectors {
        append text [format " %-15s %-15s" $name $name]
    }
    append text \n
    foreach frequency $frequencies {
        append text [format " %.8e" $frequency]
        dict for {name terms} $vectors {
            append text [format "  %.8e  %.8e" {*}[evaluate $terms $frequency $f0 $q $pole]]
        }
        append text \n
    }
    write_file $path $text
}

# voltage-mode runs of a second-order filter, V4 giving the inverted band-pass
proc write_ac {dir {lp {lp 1}}} {
    write_data [file join $dir ac_v1.txt] [list v(vo1) $lp v(vo2) $lp v(vo3) $lp]
    write_data [file join $dir ac_v3.txt] {v(vo1) {bp 1} v(vo2) {bp 1} v(vo3) {bp 1}}
    write_data [file join $dir ac_v4.txt] {v(vo1) {bp -1} v(vo2) {bp -1} v(vo3) {bp -1}}
    write_data [file join $dir ac_v5.txt] {v(vo1) {hp 1} v(vo2) {hp 1} v(vo3) {flat 0}}
}

# series RLC from V1, its capacitor the low-pass, its inductor the high-pass and its resistor the
# band-pass; f0 = 1 / (2 pi sqrt(L C)) and Q = sqrt(L / C) / R
set rlc_f0 200.0
set rlc_q 1.5
set rlc_c 1e-6
set rlc_l [expr {1 / ((2 * acos(-1) * $rlc_f0) ** 2 * $rlc_c)}]
set rlc_r [expr {sqrt($rlc_l / $rlc_c) / $rlc_q}]

proc rlc_run {dir} {
    global rlc_c rlc_l rlc_r
    write_file [file join $dir .spiceinit] "set num_threads=1\n"
    # outputs of each run: vo1 and vo3 of V1 are 2 LP and LP + BP, vo3 of V5 is -BP, so the
    # sum of V1 and V5 at vo3 is the LP again
    foreach {input vo1 vo2 vo3} {
        v1 {b 0 2} {b 0 1} {b 0 1}
        v3 {b 0 0} {in a 1} {b 0 0}
        v4 {b 0 0} {a in 1} {b 0 0}
        v5 {a b 1} {a b 1} {a in 1}
    } {
        set extra [expr {$input eq "v1" ? "Eband m 0 in a 1" : "Eband m 0 b 0 0"}]
        set lines [list "series rlc of known f0 and Q" \
            "V1 in 0 dc 0 ac 1" "R1 in a $rlc_r" "L1 a b $rlc_l" "C1 b 0 $rlc_c" \
            "Evo1 vo1 0 $vo1" "Evo2 vo2 0 $vo2" "Evo3 vo3 m $vo3" $extra \
            ".control" "set wr_singlescale" "set wr_vecnames" "ac dec 50 0.1 100k" \
            "wrdata ac_$input.txt v(vo1) v(vo2) v(vo3)" ".endc" ".end"]
        write_file [file join $dir $input.sp] [join $lines \n]\n
        set here [pwd]
        cd $dir
        catch {exec ngspice -b $input.sp 2>@1} log
        cd $here
        if {![file exists [file join $dir ac_$input.txt]]} {
            error "ngspice wrote no ac_$input.txt: $log"
        }
    }
}

# reading of f0 and Q
test ac-rlc {the RLC of f0 = 200 Hz and Q = 1.5 reads within 0.5 % and 1 %, the -3 dB point lying 43 % higher} {
    set dir [makeDirectory ac_rlc]
    rlc_run $dir
    lassign [post ac $dir] status figures errors
    removeDirectory ac_rlc
    list $status $errors [near [dict get $figures f0_hz] $rlc_f0 0.005] [near [dict get $figures q] $rlc_q 0.01] \
        [near [dict get $figures f0_ratio] [expr {$rlc_f0 / 199.99}] 0.005] \
        [near [dict get $figures q_ratio] [expr {$rlc_q / 1.0}] 0.01]
} {0 {} ok ok ok ok}

# hand values: |LP| at f0 is Q, 3.522 dB; |LP| at f0/10 and |HP| at 10 f0 are
# 1 / sqrt(0.99^2 + (0.1/1.5)^2), 0.0677 dB; |BP| at f0 is 1; LP + HP - BP is an all-pass
test ac-rlc-gains {the RLC functions read their hand gains within 0.01 dB} {
    set dir [makeDirectory ac_rlc]
    rlc_run $dir
    lassign [post ac $dir] status figures
    removeDirectory ac_rlc
    list [within [dict get $figures lp_dc_db] 0.0 0.01] [within [dict get $figures lp_f0_db] 3.5218 0.01] \
        [within [dict get $figures lp_f0div10_db] 0.0677 0.01] [within [dict get $figures hp_f0x10_db] 0.0677 0.01] \
        [within [dict get $figures bp_f0_db] 0.0 0.01] [expr {[dict get $figures bs_f0_db] < -20}] \
        [within [dict get $figures ap_f0div10_db] 0.0 0.01] [within [dict get $figures ap_f0_db] 0.0 0.01] \
        [within [dict get $figures ap_f0x10_db] 0.0 0.01] \
        [near [dict get $figures vo1_f0_hz] $rlc_f0 0.005] [within [dict get $figures vo1_dc_db] 6.0206 0.01] \
        [near [dict get $figures vo3_f0_hz] $rlc_f0 0.005] [within [dict get $figures vo3_dc_db] 0.0 0.01]
} {ok ok ok ok ok 1 ok ok ok ok ok ok ok}

test ac-names {the ac step prints its figures in order, each once} {
    set dir [makeDirectory ac_names]
    write_ac $dir
    lassign [post ac $dir] status figures errors output
    removeDirectory ac_names
    list $status [llength [split $output \n]] [dict keys $figures]
} {0 24 {f0_hz f0_ratio q q_ratio lp_dc_db lp_f0div10_db lp_f0_db lp_f0x10_db hp_f0div10_db hp_f0_db hp_f0x10_db bp_f0div10_db bp_f0_db bp_f0x10_db bs_f0div10_db bs_f0_db bs_f0x10_db ap_f0div10_db ap_f0_db ap_f0x10_db vo1_f0_hz vo1_dc_db vo3_f0_hz vo3_dc_db}}

test ac-corner {f0 and Q are read against the row of the corner and supply} {
    set dir [makeDirectory ac_corner]
    write_ac $dir
    lassign [post ac $dir ss 0.45] status figures
    removeDirectory ac_corner
    list $status [near [dict get $figures f0_ratio] [expr {200 / 155.96}] 1e-3] \
        [near [dict get $figures q_ratio] [expr {1.5 / 0.9876}] 1e-3]
} {0 ok ok}

test natural-unit {low-passes of Q = 3 on and between grid points read f0 within 0.02 %} {
    set frequencies [sweep]
    lmap f0 {1000.0 333.3 123.4} {
        near [biquad::natural $frequencies [lmap f $frequencies {shape lp $f $f0 3.0}] test] $f0 2e-4
    }
} {ok ok ok}

test natural-inverted {an inverted low-pass never falls through -90 degrees} -body {
    set frequencies [sweep]
    biquad::natural $frequencies [lmap f $frequencies {evaluate {lp -1} $f 200.0 1.5}] {v(vo2) of ac_v1.txt}
} -returnCodes error -result {v(vo2) of ac_v1.txt: phase never crosses -90 degrees, it runs from 180.0 to 0.1 degrees}

# prediction lookup
test prediction-row {the row of a corner and supply, the supply matched as a number} {
    list [biquad::prediction ss 0.45] [biquad::prediction tt_hot 0.5000000001]
} {{f0_hz 155.96 q 0.9876} {f0_hz 205.19 q 0.9914}}

test prediction-corner {a corner that the file lacks is refused} -body {
    biquad::prediction tt_warm 0.5
} -returnCodes error -match glob -result {*predictions.csv: no prediction for corner tt_warm at 0.5 V}

test prediction-supply {a supply that the file lacks is refused} -body {
    biquad::prediction tt 0.55
} -returnCodes error -match glob -result {*predictions.csv: no prediction for corner tt at 0.55 V}

test prediction-post {the ac step stops on a missing prediction and prints no figure} {
    set dir [makeDirectory ac_prediction]
    write_ac $dir
    set result [post ac $dir tt_warm 0.5]
    removeDirectory ac_prediction
    lassign $result status figures errors output
    list $status $output [string match {biquad ac: *no prediction for corner tt_warm at 0.5 V} $errors]
} {1 {} 1}

# damaged data, each stopping the step before any figure
proc damaged {name change} {
    set dir [makeDirectory $name]
    write_ac $dir
    apply [list dir $change] $dir
    set result [post ac $dir]
    removeDirectory $name
    lassign $result status figures errors output
    list $status $output [regsub {^biquad ac: (\S*/)?} $errors {}]
}

test data-garbled {a value that is no number} {
    damaged garbled {
        set path [file join $dir ac_v3.txt]
        set lines [split [read_file $path] \n]
        lset lines 100 [regsub {\S+$} [lindex $lines 100] abc]
        write_file $path [join $lines \n]
    }
} {1 {} {ac_v3.txt:101: not a number: "abc"}}

test data-nan {a value of nan} {
    damaged nan {
        set path [file join $dir ac_v1.txt]
        set lines [split [read_file $path] \n]
        lset lines 5 [regsub {\S+$} [lindex $lines 5] nan]
        write_file $path [join $lines \n]
    }
} {1 {} {ac_v1.txt:6: not a number: "nan"}}

test data-short {a run cut off in its last row} {
    damaged short {
        set path [file join $dir ac_v5.txt]
        set text [read_file $path]
        write_file $path [string range $text 0 end-20]
    }
} {1 {} {ac_v5.txt:302: 6 fields where the header names 7}}

test data-empty {a header without rows} {
    damaged empty {
        set path [file join $dir ac_v4.txt]
        write_file $path [lindex [split [read_file $path] \n] 0]\n
    }
} {1 {} {ac_v4.txt: too few points for a frequency response (0)}}

test data-missing {a missing file} {
    damaged missing {
        file delete [file join $dir ac_v4.txt]
    }
} {1 {} {ac_v4.txt: no such data file}}

test data-column {a missing vector} {
    damaged column {
        write_data [file join $dir ac_v5.txt] {v(vo1) {hp 1} v(vo2) {hp 1}}
    }
} {1 {} {ac_v5.txt: no vector v(vo3), the file holds v(vo1), v(vo2)}}

test data-pairs {a header whose columns do not pair} {
    damaged pairs {
        set path [file join $dir ac_v1.txt]
        set lines [split [read_file $path] \n]
        lset lines 0 [string map {"v(vo3)          v(vo3)" "v(vo3)          v(vo4)"} [lindex $lines 0]]
        write_file $path [join $lines \n]
    }
} {1 {} {ac_v1.txt:1: column 6 is v(vo3) but column 7 is v(vo4)}}

test grid-count {runs of unequal length} {
    damaged count {
        write_data [file join $dir ac_v3.txt] {v(vo1) {bp 1} v(vo2) {bp 1} v(vo3) {bp 1}} 200.0 1.5 [sweep 40]
    }
} {1 {} {ac_v3.txt: 241 frequencies where ac_v1.txt has 301, so the runs cannot be summed}}

test grid-shifted {runs of equal length on other frequencies} {
    damaged shifted {
        set frequencies [lmap frequency [sweep] {expr {1.01 * $frequency}}]
        write_data [file join $dir ac_v5.txt] {v(vo1) {hp 1} v(vo2) {hp 1} v(vo3) {flat 0}} 200.0 1.5 $frequencies
    }
} {1 {} {ac_v5.txt: point 1 is at 0.101 Hz where ac_v1.txt has 0.1 Hz, so the runs cannot be summed}}

test grid-order {frequencies that do not rise} {
    damaged order {
        set path [file join $dir ac_v1.txt]
        set lines [split [read_file $path] \n]
        set row [lindex $lines 10]
        lset lines 10 [lindex $lines 11]
        lset lines 11 $row
        write_file $path [join $lines \n]
    }
} {1 {} {ac_v1.txt:12: frequency 0.151356125 Hz does not rise above 0.158489319 Hz}}

test phase-first-order {a first-order low-pass never reaches -90 degrees} {
    damaged first {
        write_ac $dir {first 1}
    }
} {1 {} {v(vo2) of ac_v1.txt: phase never crosses -90 degrees, it runs from -0.0 to -89.9 degrees}}

test ac-unset {the ac step needs the corner} {
    set dir [makeDirectory unset]
    write_ac $dir
    lassign [post ac $dir {}] status figures errors output
    removeDirectory unset
    list $status $output $errors
} {1 {} {biquad ac: SIGNOFF_CORNER is not set}}

# tuning
proc tune_case {low high {q_low 1.0} {q_high 1.0}} {
    set dir [makeDirectory tune]
    write_data [file join $dir tune_low.txt] {v(vo2) {lp 1}} $low $q_low
    write_data [file join $dir tune_high.txt] {v(vo2) {lp 1}} $high $q_high
    lassign [post tune $dir] status figures errors
    removeDirectory tune
    list $status [dict keys $figures] [near [dict get $figures f0_low_hz] $low 1e-4] \
        [near [dict get $figures f0_high_hz] $high 1e-4] [dict get $figures f0_span] \
        [dict get $figures q_low] [dict get $figures q_high]
}

test tune-span {f0 of 63 Hz and 630 Hz spans 10} {
    lassign [tune_case 63.0 630.0] status names low high span
    list $status $names $low $high [near $span 10.0 1e-4]
} {0 {f0_low_hz q_low f0_high_hz q_high f0_span} ok ok ok}

test tune-swapped {a high setting below the low one reads a span of 0.1, not 10} {
    lassign [tune_case 630.0 63.0] status names low high span
    list $status $names $low $high [near $span 0.1 1e-4]
} {0 {f0_low_hz q_low f0_high_hz q_high f0_span} ok ok ok}

test tune-unequal {f0 of 80 Hz and 500 Hz spans 6.25, and 0.16 the other way} {
    list [near [lindex [tune_case 80.0 500.0] 4] 6.25 1e-4] [near [lindex [tune_case 500.0 80.0] 4] 0.16 1e-4]
} {ok ok}

test tune-q {Q of 1.1 at the low end and 1.9 at the high end is read at each end, and the other way} {
    lassign [tune_case 70.0 500.0 1.1 1.9] - - - - - low_q high_q
    lassign [tune_case 70.0 500.0 1.9 1.1] - - - - - low_swapped high_swapped
    list [near $low_q 1.1 0.01] [near $high_q 1.9 0.01] [near $low_swapped 1.9 0.01] [near $high_swapped 1.1 0.01]
} {ok ok ok ok}

test tune-missing {a missing high run} {
    set dir [makeDirectory tune]
    write_data [file join $dir tune_low.txt] {v(vo2) {lp 1}} 63.0 1.0
    lassign [post tune $dir] status figures errors output
    removeDirectory tune
    list $status $output [regsub {^biquad tune: \S*/} $errors {}]
} {1 {} {tune_high.txt: no such data file}}

# current mode: I1 gives the LP, I2 the inverted BP and I3 the HP at IO1, IO2 their negatives
proc cm_case {i2 {pole {}} {opposite -1}} {
    set dir [makeDirectory cm]
    write_data [file join $dir cm_i1.txt] [list i(vio1) {lp 1} i(vio2) [list lp $opposite]]
    write_data [file join $dir cm_i2.txt] [list i(vio1) $i2 i(vio2) {bp 1}]
    write_data [file join $dir cm_i3.txt] {i(vio1) {hp 1} i(vio2) {hp -1}} 200.0 1.5 {} $pole
    set result [post cm $dir]
    removeDirectory cm
    return $result
}

test cm-names {the cm step prints its figures in order, each once} {
    lassign [cm_case {bp -1}] status figures errors output
    list $status [llength [split $output \n]] [dict keys $figures]
} {0 19 {cm_f0_hz cm_q cm_lp_f0div10_db cm_lp_f0_db cm_lp_f0x10_db cm_hp_f0div10_db cm_hp_f0_db cm_hp_f0x10_db cm_bp_f0div10_db cm_bp_f0_db cm_bp_f0x10_db cm_bs_f0div10_db cm_bs_f0_db cm_bs_f0x10_db cm_ap_f0div10_db cm_ap_f0_db cm_ap_f0x10_db cm_hp_error_db_f0x10 cm_io2_balance_db}}

# LP + HP has its notch at f0 and reads |1 - x^2| / |D| elsewhere, -0.0196 dB at
# x = 10; LP - BP + HP is an all-pass
test cm-signs {the CM functions are plain sums of the runs} {
    lassign [cm_case {bp -1}] status figures
    set edge [expr {20 * log10(99 / hypot(99, 10 / 1.5))}]
    list $status [near [dict get $figures cm_f0_hz] 200.0 1e-3] [near [dict get $figures cm_q] 1.5 1e-3] \
        [within [dict get $figures cm_lp_f0_db] 3.5218 0.01] [within [dict get $figures cm_bp_f0_db] 0.0 0.01] \
        [expr {[dict get $figures cm_bs_f0_db] < -20}] [within [dict get $figures cm_bs_f0x10_db] $edge 0.01] \
        [within [dict get $figures cm_ap_f0div10_db] 0.0 0.01] [within [dict get $figures cm_ap_f0_db] 0.0 0.01] \
        [within [dict get $figures cm_ap_f0x10_db] 0.0 0.01] [within [dict get $figures cm_hp_error_db_f0x10] 0.0 0.01] \
        [within [dict get $figures cm_io2_balance_db] 0.0 0.01]
} {0 ok ok ok ok 1 ok ok ok ok ok ok}

# a flat I2 run of 0.5 tells an added run from a subtracted one at 10 f0: LP + HP there is
# 99 (99 + j 6.667) / 9845.4, so LP + 0.5 + HP reads 3.50 dB where LP - 0.5 + HP would read -6.02 dB
test cm-added {the I2 run is added, not subtracted} {
    lassign [cm_case {flat 0.5}] status figures
    within [dict get $figures cm_ap_f0x10_db] 3.504 0.01
} ok

# a pole at 20 f0 in the I3 run takes 10 log10(1.25) = 0.9691 dB off the HP at 10 f0;
# IO2 of 1.1 times IO1 reads 20 log10(1.1) = 0.8279 dB
test cm-hp-error {the HP error and the IO2 balance read their hand values} {
    lassign [cm_case {bp -1} 4000.0 -1.1] status figures
    list $status [within [dict get $figures cm_hp_error_db_f0x10] -0.9691 0.005] \
        [within [dict get $figures cm_io2_balance_db] 0.8279 0.001]
} {0 ok ok}

test cm-column {a CM run without IO2} {
    set dir [makeDirectory cm]
    write_data [file join $dir cm_i1.txt] {i(vio1) {lp 1}}
    write_data [file join $dir cm_i2.txt] {i(vio1) {bp -1} i(vio2) {bp 1}}
    write_data [file join $dir cm_i3.txt] {i(vio1) {hp 1} i(vio2) {hp -1}}
    lassign [post cm $dir] status figures errors output
    removeDirectory cm
    list $status $output [regsub {^biquad cm: \S*/} $errors {}]
} {1 {} {cm_i1.txt: no vector i(vio2), the file holds i(vio1)}}

# the ideal comparison on data of the ideal model itself, the design's f0 = 200 Hz, Q = 1 and unity
# DC gain; the BS notch at f0 is exact in the model but only as deep as the grid points around it
# in the data, so that row is left out
test ideal-self {the ideal DDTA biquad compares with itself within 0.01 dB and 0.1 degrees} {
    set dir [makeDirectory ideal]
    set gm [expr {2 * acos(-1) * 200.0 * 20e-12}]
    set model [dict create gm1 $gm gm2 $gm gm3 $gm gm4 $gm c1 20e-12 c2 20e-12]
    if {![namespace exists ::topology]} {
        source [file join $root design topology.tcl]
    }
    write_file [file join $dir .spiceinit] "set num_threads=1\n"
    foreach input {V1 V3 V4 V5} {
        set name [string tolower $input]
        set lines [topology::netlist $model [list $input 1]]
        lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "ac dec 50 0.1 100k" \
            "wrdata ac_$name.txt v(vo1) v(vo2) v(vo3)" ".endc" ".end"
        write_file [file join $dir $name.sp] [join $lines \n]\n
        set here [pwd]
        cd $dir
        catch {exec ngspice -b $name.sp 2>@1}
        cd $here
    }
    set status [catch {exec tclsh $script ideal $dir 2>@1} output]
    removeDirectory ideal
    set rows [lrange [split [string trim $output] \n] 1 end]
    set worst_db 0.0
    set worst_deg 0.0
    set notch {}
    foreach row $rows {
        if {[lrange $row 0 2] eq {bs vo2 1}} {
            set notch [lindex $row 3]
            continue
        }
        set worst_db [expr {max($worst_db, abs([lindex $row 5]))}]
        set worst_deg [expr {max($worst_deg, abs([lindex $row 8]))}]
    }
    list $status [llength $rows] [lsort -unique [lmap row $rows {lrange $row 0 1}]] \
        [expr {$worst_db < 0.01}] [expr {$worst_deg < 0.1}] [expr {$notch < -30}]
} {0 21 {{ap vo2} {bp vo2} {bs vo2} {hp vo2} {lp vo1} {lp vo2} {lp vo3}} 1 1 1}

# dc: the worse of the two steps from VCM, the held value of a point that moves, and bad lines
test dc-worse-up {a low upper step is the worse, whichever step comes first} {
    list [format %.4f [biquad::worse_step {-0.01 0.240} {0 0.250} {0.01 0.2595}]] \
        [format %.4f [biquad::worse_step {-0.01 0.2405} {0 0.250} {0.01 0.260}]]
} {-0.4455 -0.4455}

test dc-worse-high {a step above 0 dB beats a smaller one below it, in both orders} {
    list [format %.4f [biquad::worse_step {-0.01 0.2388} {0 0.250} {0.01 0.2599}]] \
        [format %.4f [biquad::worse_step {-0.01 0.2401} {0 0.250} {0.01 0.2612}]]
} {0.9844 0.9844}

test dc-worse-latched {a step that does not rise reads -200 dB} {
    biquad::worse_step {-0.01 0.010} {0 0.010} {0.01 0.010}
} -200.0

proc dc_log {dir lines {ring 1.1e-05}} {
    if {$ring ne ""} {
        set lines [linsert $lines 0 "dc_ring $ring"]
    }
    write_file [file join $dir run.log] [join $lines \n]\n
}

proc dc_good_points {} {
    return {
        "dc_point 1e-15 -10m 0.25 0.240 0.240 0.2402 1e-6"
        "dc_point 1e-15 0 0.25 0.250 0.250 0.2501 1e-6"
        "dc_point 1e-15 10m 0.25 0.2595 0.2595 0.2600 1e-6"
        "dc_point 1e-18 -10m 0.25 0.240 0.240 0.240 1e-6"
        "dc_point 1e-18 0 0.25 0.250 0.250 0.250 3e-4"
        "dc_point 1e-18 10m 0.25 0.260 0.260 0.260 1e-6"
    }
}

test dc-figures {each gmin gives the gain from the operating points and from the holds, and VO2 at VCM} -body {
    set dir [makeDirectory dc_good]
    dc_log $dir [dc_good_points]
    lmap value [biquad::dc $dir] {
        if {[string is double $value]} {format %.4f $value} else {set value}
    }
} -cleanup {
    removeDirectory dc_good
} -result {vo2_swing_mv 0.0110 lp_dc_gain_db -0.4455 lp_dc_gain_db -0.0873 vo2_dc_mv 0.0000 lp_dc_gain_db 0.0000 lp_dc_gain_db -200.0000 vo2_dc_mv 0.0000}

test dc-latched-hold {a point that moves more than 5 mV in 100 ms reads its held value} -body {
    set dir [makeDirectory dc_latched]
    dc_log $dir {
        "dc_point 1e-15 -10m 0.25 0.240 0.001 0.001 1e-6"
        "dc_point 1e-15 0 0.25 0.250 0.001 0.001 1e-6"
        "dc_point 1e-15 10m 0.25 0.260 0.001 0.001 1e-6"
    }
    lrange [biquad::dc $dir] 2 5
} -cleanup {
    removeDirectory dc_latched
} -result {lp_dc_gain_db -200.0 lp_dc_gain_db -200.0}

test dc-garbled {a garbled dc_point value fails the post and prints no figure} -body {
    set dir [makeDirectory dc_garbled]
    dc_log $dir {"dc_point 1e-15 -10m 0.25 0.240 nan 0.240 1e-6"}
    post dc $dir
} -cleanup {
    removeDirectory dc_garbled
} -match glob -result {1 {} {*garbled value*}}

test dc-missing-level {a gmin with two levels fails} -body {
    set dir [makeDirectory dc_short]
    dc_log $dir {"dc_point 1e-15 -10m 0.25 0.240 0.240 0.240 1e-6" "dc_point 1e-15 10m 0.25 0.260 0.260 0.260 1e-6"}
    post dc $dir
} -cleanup {
    removeDirectory dc_short
} -match glob -result {1 {} {*2 levels at gmin 1e-15*}}

test dc-ring-past {a swing just above 10 mV reads -200 dB with no operating point} -body {
    set dir [makeDirectory dc_ring_past]
    dc_log $dir {} 0.0101
    lmap value [biquad::dc $dir] {
        if {[string is double $value]} {format %.4f $value} else {set value}
    }
} -cleanup {
    removeDirectory dc_ring_past
} -result {vo2_swing_mv 10.1000 lp_dc_gain_db -200.0000}

test dc-ring-within {a swing just below 10 mV reads the points} -body {
    set dir [makeDirectory dc_ring_within]
    dc_log $dir [dc_good_points] 0.0099
    lmap value [lrange [biquad::dc $dir] 0 3] {
        if {[string is double $value]} {format %.4f $value} else {set value}
    }
} -cleanup {
    removeDirectory dc_ring_within
} -result {vo2_swing_mv 9.9000 lp_dc_gain_db -0.4455}

test dc-ring-missing {a log without its dc_ring line fails} -body {
    set dir [makeDirectory dc_ring_missing]
    dc_log $dir [dc_good_points] ""
    post dc $dir
} -cleanup {
    removeDirectory dc_ring_missing
} -match glob -result {1 {} {*0 dc_ring lines*}}

test dc-ring-garbled {a garbled dc_ring value fails} -body {
    set dir [makeDirectory dc_ring_garbled]
    dc_log $dir [dc_good_points] nan
    post dc $dir
} -cleanup {
    removeDirectory dc_ring_garbled
} -match glob -result {1 {} {*garbled dc_ring line*}}

test dc-ring-points {points after a swing above the limit fail} -body {
    set dir [makeDirectory dc_ring_points]
    dc_log $dir [dc_good_points] 0.3
    post dc $dir
} -cleanup {
    removeDirectory dc_ring_points
} -match glob -result {1 {} {*dc_point lines after a swing*}}

test dc-no-log {a run without its log fails} -body {
    set dir [makeDirectory dc_none]
    post dc $dir
} -cleanup {
    removeDirectory dc_none
} -match glob -result {1 {} {*no run.log*}}

# the committed decks are what xschem/netlist.tcl writes from their testbenches today
foreach bench {op dc ac cm tune} {
    test deck-current-$bench "benches/biquad_$bench.sp is netlisted from xschem/biquad_${bench}_tb.sch" -body {
        set dir [makeDirectory deck_$bench]
        set deck [file join $dir biquad_$bench.sp]
        exec tclsh [file join $root xschem netlist.tcl] -bench [file join $root xschem biquad_${bench}_tb.sch] $deck
        expr {[read_file $deck] eq [read_file [file join $root benches biquad_$bench.sp]]}
    } -cleanup {
        removeDirectory deck_$bench
    } -result 1
}

cleanupTests
