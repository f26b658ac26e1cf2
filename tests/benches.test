package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# a bench deck run on an ideal stand-in of its cell, with the figures it prints
proc run_bench {deck stub} {
    global root
    set dir [makeDirectory bench_case]
    set in [open [file join $root benches $deck]]
    set lines [split [read $in] \n]
    close $in
    set text [join [linsert $lines 1 ".param vdd=0.5" ".include [file join $root tests cases benches $stub]"] \n]
    set path [file join $dir deck.sp]
    set out [open $path w]
    puts $out $text
    close $out
    catch {exec ngspice -b $path 2>@1} log
    removeDirectory bench_case
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = ([-0-9.eE+]+)$} $log] {
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance ? "ok" : $value}
}

test rmos-known {the R_MOS bench reads 10 GOhm from a 10 GOhm stand-in} {
    near [dict get [run_bench rmos_r.sp rmos_10g.spice] r_gohm] 10.0 0.01
} ok

test divider-ac-known {the divider bench reads 2/(2+1+1) in band on the larger input} {
    near [dict get [run_bench bdpair_divider.sp divider_ideal.spice] beta_ac] 0.5 0.01
} ok

test divider-dc-known {the divider bench reads the resistive gain 1/3 at DC} {
    near [dict get [run_bench bdpair_divider.sp divider_ideal.spice] beta_dc] [expr {1.0 / 3}] 0.01
} ok

test divider-level-known {the divider bench reads no bulk rise without a junction} {
    expr {abs([dict get [run_bench bdpair_divider.sp divider_ideal.spice] bulk_mv]) < 0.01}
} 1

# 1 TOhm / 3 against 4 pF decays with 1.33 s from the capacitive 0.5 toward 1/3
test settling-known {the settling bench reads the partly decayed step at 40 ms} {
    set tau [expr {1e12 / 3 * 4e-12}]
    set expected [expr {1.0 / 3 + (0.5 - 1.0 / 3) * exp(-0.04 / $tau)}]
    near [dict get [run_bench bdpair_settling.sp divider_ideal.spice] gain_40ms] $expected 0.01
} ok

cleanupTests
