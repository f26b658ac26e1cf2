package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# a bench deck run on a stand-in of its cell, one ngspice thread; returns
# the exit status and every figure it prints, each name with all its values
proc bench_run {deck stub} {
    global root
    set dir [makeDirectory bench_case]
    set in [open [file join $root benches $deck]]
    set lines [split [string map [list \$ROOT $root] [read $in]] \n]
    close $in
    set text [join [linsert $lines 1 ".param vdd=0.5" ".include [file join $root tests cases benches $stub]"] \n]
    set out [open [file join $dir deck.sp] w]
    puts $out $text
    close $out
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    close $out
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b deck.sp 2>@1} log]
    cd $here
    removeDirectory bench_case
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = ([-0-9.eE+]+)$} $log] {
        dict lappend figures $name $value
    }
    return [list $status $figures $log]
}

proc run_bench {deck stub} {
    return [lindex [bench_run $deck $stub] 1]
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance ? "ok" : $value}
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

test rmos-known {the R_MOS bench reads 10 GOhm from a 10 GOhm stand-in} {
    near [dict get [run_bench rmos_r.sp rmos_10g.spice] r_gohm] 10.0 0.01
} ok

test divider-ac-known {the divider bench reads 2/(2+1+1) in band on the larger input} {
    near [dict get [run_bench bdpair_divider.sp divider_ideal.spice] beta_ac] 0.5 0.01
} ok

# two gmin settings, each from the operating point and from a settled transient
test divider-dc-known {the divider bench reads the resistive gain 1/3 at DC, four times} {
    lmap value [dict get [run_bench bdpair_divider.sp divider_ideal.spice] beta_dc] {
        near $value [expr {1.0 / 3}] 0.01
    }
} {ok ok ok ok}

test divider-level-known {the divider bench reads no bulk rise without a junction, four times} {
    lmap value [dict get [run_bench bdpair_divider.sp divider_ideal.spice] bulk_mv] {expr {abs($value) < 5e-4}}
} {1 1 1 1}

# the transients run 400 s, then 1600 s, then 6400 s, until the last
# quarter moves by less than 0.1 mV
test divider-drift-under {a move of 0.099 mV in the last quarter of 400 s counts as settled} {
    rounded [dict get [run_bench bdpair_divider.sp divider_drift_under.spice] bulk_mv]
} {0.000 0.099 0.000 0.099}

test divider-drift-over {a move of 0.101 mV in the last quarter of 400 s runs on to 6400 s} {
    rounded [dict get [run_bench bdpair_divider.sp divider_drift_over.spice] bulk_mv]
} {0.000 1.101 0.000 1.101}

test divider-drift-last {a move that ends before the last quarter of 6400 s counts as settled} {
    rounded [dict get [run_bench bdpair_divider.sp divider_drift_last.spice] bulk_mv]
} {0.000 2.101 0.000 2.101}

test divider-drift-endless {a move inside the last quarter of 6400 s prints values that fail every row} {
    set figures [run_bench bdpair_divider.sp divider_drift_endless.spice]
    list [rounded [dict get $figures bulk_mv]] [rounded [dict get $figures beta_dc]]
} {{0.000 1000000.000 -1000000.000 0.000 1000000.000 -1000000.000} {0.333 1000000.000 -1000000.000 0.333 1000000.000 -1000000.000}}

test divider-no-op {a cell without an operating point ends the run in error with no figure} {
    lassign [bench_run bdpair_divider.sp divider_no_op.spice] status figures log
    list $status $figures [regexp {Error: divider: no operating point} $log]
} {1 {} 1}

# 1 TOhm / 3 against 4 pF decays with 1.33 s from the capacitive 0.5 toward 1/3
test settling-known {the settling bench reads the partly decayed step at 40 ms} {
    set tau [expr {1e12 / 3 * 4e-12}]
    set expected [expr {1.0 / 3 + (0.5 - 1.0 / 3) * exp(-0.04 / $tau)}]
    near [dict get [run_bench bdpair_settling.sp divider_ideal.spice] gain_40ms] $expected 0.01
} ok

test settling-no-op {the settling bench ends in error with no figure when no operating point exists} {
    lassign [bench_run bdpair_settling.sp divider_no_op.spice] status figures log
    list $status $figures [regexp {Error: settling: no operating point} $log]
} {1 {} 1}

cleanupTests
