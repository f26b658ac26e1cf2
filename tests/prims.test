package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {lib guardring mimarray rmos bdpair mirror sweep} {
    source [file join $root prims $file.tcl]
}

proc refused {script} {
    if {[catch {uplevel 1 $script} msg options]} {
        return [expr {[dict get $options -errorcode] eq "PRIM" ? $msg : "crash: $msg"}]
    }
    return "accepted"
}

test pfet-length-below {pfet L of 0.34 um is refused} {
    refused {prim::rmos r {type p w 0.42 l 0.34}}
} {prim: pfet_01v8_lvt L of 0.34 um is below 0.35 um}

test pfet-length-at {pfet L of 0.35 um is taken} {
    refused {prim::rmos r {type p w 0.42 l 0.35}}
} accepted

test pair-pfet-length-below {a pfet pair of L 0.34 um is refused} {
    refused {prim::bdpair b {type p l 0.34}}
} {prim: pfet_01v8_lvt L of 0.34 um is below 0.35 um}

test nfet-width-below {nfet W of 0.41 um is refused} {
    refused {prim::bdpair b {type n w 0.41 l 0.5}}
} {prim: sky130_fd_pr__nfet_01v8_lvt W of 0.41 um is below 0.42 um}

test nfet-width-at {nfet W of 0.42 um is taken} {
    refused {prim::bdpair b {type n w 0.42 l 0.5 inputs 1}}
} accepted

test inputs-zero {n = 0 is refused} {
    refused {prim::bdpair b {inputs 0}}
} {prim: inputs of 0 is below 1}

test cb-negative {a negative C_B is refused} {
    refused {prim::bdpair b {cb -0.5}}
} {prim: cb of -0.5 is below 0.0}

test cb-zero {a C_B of zero is refused} {
    refused {prim::bdpair b {cb 0}}
} {prim: bdpair: C_B of 0 pF must be above zero}

test polarity-unknown {an unknown polarity is refused} {
    refused {prim::bdpair b {type q}}
} {prim: type must be one of p, n, got 'q'}

test ring-polarity-unknown {a ring of unknown type is refused} {
    refused {prim::guardring g {type x}}
} {prim: type must be one of p, n, got 'x'}

test params-garbled {a parameter list of odd length is refused} {
    refused {prim::rmos r {type p w}}
} {prim: rmos: parameters are not a key-value list: 'type p w'}

test params-unbalanced {a parameter list with an open quote is refused} {
    refused {prim::mimarray m {side "15.6}}
} {prim: mimarray: parameters are not a key-value list: 'side "15.6'}

test params-unknown {an unknown parameter is refused} {
    refused {prim::mimarray m {sides 15.6}}
} {prim: mimarray: unknown parameter 'sides'}

test params-not-number {a width that is no number is refused} {
    refused {prim::rmos r {w 0.42um}}
} {prim: W must be a number, got '0.42um'}

test pair-odd-fingers {a common-centroid pfet pair refuses odd nf} {
    refused {prim::bdpair b {type p nf 3}}
} {prim: bdpair: a common-centroid pfet pair needs an even nf, got 3}

# 0.5 pF unit against the kit's 2.0 fF/um2 and 0.19 fF/um
proc unit_ff {lines} {
    foreach line $lines {
        if {[regexp {^XCBC\S+ IA1 BA sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$} $line -> w l]} {
            return [expr {2.0 * $w * $l + 0.19 * 2 * ($w + $l)}]
        }
    }
    return "no C_B unit on IA1"
}

test cb-hand-0p5 {the 0.5 pF C_B unit is within 1 % of a hand calculation} {
    set c [unit_ff [dict get [prim::bdpair b {cb 0.5}] body]]
    expr {abs($c / 500.0 - 1) < 0.01}
} 1

test cb-hand-0p25 {the 0.25 pF C_B unit is within 1 % of a hand calculation} {
    set c [unit_ff [dict get [prim::bdpair b {cb 0.25}] body]]
    expr {abs($c / 250.0 - 1) < 0.01}
} 1

test cb-hand-not-double {a doubled unit would miss the hand calculation} {
    set c [unit_ff [dict get [prim::bdpair b {cb 1.0}] body]]
    expr {abs($c / 500.0 - 1) < 0.01}
} 0

# every gate tied to its own source, drains meeting in the middle
test rmos-anti-series {each R_MOS device has its gate on its source} {
    set bad {}
    foreach line [dict get [prim::rmos r {stack 3}] body] {
        lassign $line name d g s b
        if {$g ne $s || $b ne "WELL"} {
            lappend bad $name
        }
    }
    list [llength [dict get [prim::rmos r {stack 3}] body]] $bad
} {6 {}}

test rmos-chain {the R_MOS chain runs from A to B} {
    set lines [dict get [prim::rmos r {stack 2}] body]
    lmap line $lines {lrange $line 1 3}
} {{n1 A A} {n1 n2 n2} {n3 n2 n2} {n3 B B}}

test divider-units {each input of a three-input pair has one C_B and one R_MOS pair} {
    set body [dict get [prim::bdpair b {inputs 3 rmos_stack 1}] body]
    set counts {}
    foreach net {IA1 IA2 IA3 IB1 IB2 IB3} {
        set caps [llength [lsearch -all -regexp $body "^XCBC\\S+ $net B\[AB\] "]]
        set rmos [llength [lsearch -all -regexp $body "^XR${net}_\\d+ "]]
        lappend counts $caps$rmos
    }
    set counts
} {12 12 12 12 12 12}

test mim-groups {a 2x3 array with dummies has three units a group and a dummy ring} {
    lassign [prim::mim_plan 3 2 1 3] cols rows grid
    set tally {}
    foreach g [dict values $grid] {
        dict incr tally $g
    }
    list $cols $rows [dict get $tally 0] [dict get $tally 1] [dict get $tally D]
} {5 4 3 3 14}

test mim-centroid {the 2x2 interleave is common-centroid} {
    lassign [prim::mim_plan 2 2 0 2] cols rows grid
    set sums {}
    dict for {key g} $grid {
        lassign [split $key ,] i j
        dict lappend sums $g [list $i $j]
    }
    lmap g {0 1} {
        set xs 0
        set ys 0
        foreach point [dict get $sums $g] {
            incr xs [lindex $point 0]
            incr ys [lindex $point 1]
        }
        list $xs $ys
    }
} {{1 1} {1 1}}

# junctions: strips of 0.36 um (R_MOS ends), 0.35 um (R_MOS drains) and
# 0.4 um (pair), each split among the devices on it, perimeter all round
proc junctions {lines} {
    lmap line $lines {
        lindex [regexp -inline {ad=\S+ as=\S+ pd=\S+ ps=\S+} $line] 0
    }
}

test rmos-junctions {an R_MOS pair shares its 0.35 um drain and owns its 0.36 um ends} {
    junctions [dict get [prim::rmos r {w 0.42 stack 1}] body]
} {{ad=0.0735 as=0.1512 pd=0.77 ps=1.56} {ad=0.0735 as=0.1512 pd=0.77 ps=1.56}}

test pair-junctions-odd {three nfet fingers own the outer strips and share the inner ones} {
    junctions [lsearch -all -inline [dict get [prim::bdpair b {type n w 4 nf 3 inputs 1}] body] XMA*]
} {{ad=0.8 as=1.6 pd=4.4 ps=8.8} {ad=0.8 as=0.8 pd=4.4 ps=4.4} {ad=1.6 as=0.8 pd=8.8 ps=4.4}}

test pair-junctions-total {the junction areas of a side add up to its drawn diffusion} {
    set sum 0.0
    foreach line [lsearch -all -inline [dict get [prim::bdpair b {type p w 2 nf 4 inputs 1}] body] XMA*] {
        regexp {ad=(\S+) as=(\S+)} $line -> drain source
        set sum [expr {$sum + $drain + $source}]
    }
    format %.3f $sum
} 4.800

test sweep-in-signoff {every sweep point is a cell of the signoff configuration} {
    set in [open [file join $root signoff primitives.toml]]
    set text [read $in]
    close $in
    regexp {cells = \[([^\]]*)\]} $text -> list
    set cells [lsort [regexp -all -inline {[a-z0-9_]+} $list]]
    set names [lsort [lmap {proc name params} $prim::sweep {set name}]]
    expr {$cells eq $names ? "same" : "toml {$cells} sweep {$names}"}
} same

test sweep-valid {every sweep point passes its proc's checks} {
    set bad {}
    foreach {proc name params} $prim::sweep {
        if {[catch {prim::$proc $name $params} msg]} {
            lappend bad "$name: $msg"
        }
    }
    set bad
} {}

cleanupTests
