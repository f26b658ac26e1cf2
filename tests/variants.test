package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval variants {
    variable root $::root
}

proc variants::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ISET of the tt 0.5 V row of the predictions, in nA
proc variants::predicted_iset {text} {
    set header {}
    foreach line [split $text \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set cells [split $line ,]
        if {![llength $header]} {
            set header $cells
            continue
        }
        set row {}
        foreach name $header cell $cells {
            dict set row $name $cell
        }
        if {[dict get $row corner] eq "tt" && [dict get $row vdd] == 0.5} {
            set value [dict get $row iset_na]
            if {![string is double -strict $value]} {
                error "the tt 0.5 V row has an unreadable ISET '$value'"
            }
            return $value
        }
    }
    error "the predictions hold no tt row at 0.5 V"
}

# .param iset of a deck, in nA
proc variants::deck_iset {text} {
    set found [regexp -all -inline -line {^\.param iset = (\S+)n$} $text]
    if {[llength $found] == 0} {
        error "the deck sets no .param iset in nA"
    }
    if {[llength $found] > 2} {
        error "the deck sets .param iset more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "unreadable ISET '$value'"
    }
    return $value
}

# a deck's ISET against the prediction, within 1e-4
proc variants::check {deck predictions} {
    set have [variants::deck_iset $deck]
    set want [variants::predicted_iset $predictions]
    if {abs($have / $want - 1.0) > 1e-4} {
        error "the deck's ISET $have nA differs from the predicted $want nA"
    }
    return ok
}

set predictions_text [variants::slurp [file join $root design predictions.csv]]
set canned "corner,vdd,iset_na\ntt,0.45,6.5\ntt,0.50,6.0007\n"

foreach deck [lsort [glob -directory [file join $root benches] ddta\[1-4\]_*.sp]] {
    test iset-[file rootname [file tail $deck]] "[file tail $deck] runs at the predicted ISET" -body {
        variants::check [variants::slurp $deck] $predictions_text
    } -result ok
}

test iset-decks-found {every variant has an op and a gm deck, and DDTA4 the Z-loop decks} -body {
    lsort [lmap deck [glob -directory [file join $root benches] ddta\[1-4\]_*.sp] {file rootname [file tail $deck]}]
} -result {ddta1_gm ddta1_op ddta2_gm ddta2_op ddta3_gm ddta3_op ddta4_gm ddta4_op ddta4_zloop ddta4_zstep}

test iset-canned {the 0.5 V row is taken, not the 0.45 V one} -body {
    variants::check "title\n.param iset = 6.0007n\n" $canned
} -result ok

test iset-past-high {an ISET 2e-4 above the prediction fails} -body {
    variants::check "title\n.param iset = 6.0019n\n" $canned
} -returnCodes error -result {the deck's ISET 6.0019 nA differs from the predicted 6.0007 nA}

test iset-past-low {an ISET 2e-4 below the prediction fails} -body {
    variants::check "title\n.param iset = 5.9995n\n" $canned
} -returnCodes error -result {the deck's ISET 5.9995 nA differs from the predicted 6.0007 nA}

test iset-missing {a deck without ISET fails} -body {
    variants::check "title\n.param ibias = 5n\n" $canned
} -returnCodes error -result {the deck sets no .param iset in nA}

test iset-twice {a deck that sets ISET twice fails} -body {
    variants::check "title\n.param iset = 6n\n.param iset = 6.0007n\n" $canned
} -returnCodes error -result {the deck sets .param iset more than once}

test iset-garbled {an unreadable ISET fails} -body {
    variants::check "title\n.param iset = 6.0.07n\n" $canned
} -returnCodes error -result {unreadable ISET '6.0.07'}

test iset-no-row {predictions without the tt 0.5 V row fail} -body {
    variants::check "title\n.param iset = 6n\n" "corner,vdd,iset_na\nss,0.50,6.0\n"
} -returnCodes error -result {the predictions hold no tt row at 0.5 V}

cleanupTests
