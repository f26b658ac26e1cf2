package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {lib mirror sweep} {
    source [file join $root prims $file.tcl]
}

proc mirror_refused {params} {
    if {[catch {prim::mirror m $params} msg options]} {
        return [expr {[dict get $options -errorcode] eq "PRIM" ? $msg : "crash: $msg"}]
    }
    return "accepted"
}

# centroid of every output as {x y}, units counted along the row
proc plan_centroids {ratios rows} {
    set sums {}
    set row 0
    foreach order [prim::mirror_plan $ratios $rows] {
        foreach k $order x [lsearch -all $order *] {
            dict lappend sums $k [list $x $row]
        }
        incr row
    }
    set result {}
    foreach k [lsort -integer [dict keys $sums]] {
        set xs 0.0
        set ys 0.0
        set points [dict get $sums $k]
        foreach point $points {
            set xs [expr {$xs + [lindex $point 0]}]
            set ys [expr {$ys + [lindex $point 1]}]
        }
        lappend result [list [llength $points] [expr {$xs / [llength $points]}] [expr {$ys / [llength $points]}]]
    }
    return $result
}

# centroid of the drawn gates of every output, in um along each row
proc gate_centroids {params} {
    set p [prim::params mirror {type p w 1 l 1 ratios {1 1} dummies 1 cascode 0 rows 2} $params]
    set sums {}
    set row 0
    foreach tokens [prim::mirror_rows $p] {
        set x 0.0
        foreach token $tokens {
            lassign $token kind net length name
            if {$kind eq "gate" && $net eq "G"} {
                regexp {^X[MBT](\d+)_} $name -> k
                dict lappend sums $k [list [expr {$x + $length / 2.0}] $row]
            }
            set x [expr {$x + $length}]
        }
        incr row
    }
    set result {}
    foreach k [lsort -integer [dict keys $sums]] {
        set xs 0.0
        set ys 0.0
        foreach point [dict get $sums $k] {
            set xs [expr {$xs + [lindex $point 0]}]
            set ys [expr {$ys + [lindex $point 1]}]
        }
        set n [llength [dict get $sums $k]]
        lappend result [format "%.6f %.6f" [expr {$xs / $n}] [expr {$ys / $n}]]
    }
    return $result
}

proc same_centroid {centroids} {
    set first [lrange [lindex $centroids 0] end-1 end]
    foreach c $centroids {
        if {abs([lindex $c end-1] - [lindex $first 0]) > 1e-9 || abs([lindex $c end] - [lindex $first 1]) > 1e-9} {
            return "differ: $centroids"
        }
    }
    return same
}

# placement
test mirror-half-112 {a 1:1:2 mirror places its units 2 0 1 2, the second row reversed} {
    prim::mirror_plan {1 1 2} 2
} {{2 0 1 2} {2 1 0 2}}

test mirror-one-row-13 {a 1:3 mirror in one row is the half and its reverse} {
    prim::mirror_plan {1 3} 1
} {{1 0 1 1 1 1 0 1}}

foreach ratios {{1 3} {1 1 2} {2 1} {1 2}} {
    foreach rows {1 2} {
        test mirror-centroid-[join $ratios x]-rows$rows "outputs of $ratios in $rows row(s) share one centroid" {
            same_centroid [plan_centroids $ratios $rows]
        } same

        test mirror-units-[join $ratios x]-rows$rows "output k of $ratios in $rows row(s) has 2 r_k units" {
            lmap c [plan_centroids $ratios $rows] {lindex $c 0}
        } [lmap r $ratios {expr {2 * $r}}]
    }
}

test mirror-centroid-drawn {the drawn gates of a self-cascode 1:1:2 share one centroid} {
    same_centroid [gate_centroids {ratios {1 1 2} cascode 4 l 0.35 dummies 2}]
} same

test mirror-centroid-drawn-row {the drawn gates of a 1:3 in one row share one centroid} {
    same_centroid [gate_centroids {type n l 0.15 ratios {1 3} rows 1}]
} same

# netlist
set count_case 0
proc device_count {params} {
    set p [prim::params mirror {type p w 1 l 1 ratios {1 1} dummies 1 cascode 0 rows 2} $params]
    dict with p {}
    set stack [expr {$cascode > 0 ? 2 : 1}]
    set sum [tcl::mathop::+ {*}$ratios]
    expr {(4 * $sum + 2 * $dummies * $rows) * $stack}
}

foreach params {
    {}
    {ratios {1 3} type n l 0.15}
    {ratios {1 1 2} dummies 2}
    {ratios {1 1 1} cascode 8 type n}
    {ratios {1 1 1 1 1} cascode 4 rows 1 w 2}
    {ratios {16 1} dummies 4 rows 1}
} {
    test mirror-count-[incr count_case] "one device line for every drawn device, $params" {
        set body [dict get [prim::mirror m $params] body]
        list [expr {[llength $body] == [device_count $params]}] [lsearch -all -inline $body *m=*]
    } {1 {}}
}

test mirror-terminals {a self-cascode 1:2 in one row has its devices on the right nets} {
    set model sky130_fd_pr__nfet_01v8_lvt
    set junction { ad=\S+ as=\S+ pd=\S+ ps=\S+}
    set patterns [list \
        bottom "^XB(\\d+_\\d+_\\d) N\\1 G S WELL $model w=1 l=2$junction\$" \
        top "^XT((\\d+)_\\d+_\\d) D\\2 G N\\1 WELL $model w=1 l=0.5$junction\$" \
        dummy_bottom "^XDB(0_\[LR\]0) ND\\1 S S WELL $model w=1 l=2$junction\$" \
        dummy_top "^XDT(0_\[LR\]0) ND\\1 S S WELL $model w=1 l=0.5$junction\$"]
    set tally {}
    foreach line [dict get [prim::mirror m {type n l 0.5 cascode 2 ratios {1 2} rows 1}] body] {
        set kind other
        foreach {name pattern} $patterns {
            if {[regexp $pattern $line]} {
                set kind $name
            }
        }
        dict incr tally $kind
    }
    set tally
} {dummy_top 2 dummy_bottom 2 bottom 12 top 12}

test mirror-internal-nodes {each internal node joins exactly one bottom and one top device} {
    set seen {}
    foreach line [dict get [prim::mirror m {type p l 1 cascode 4 ratios {1 1 2} dummies 2}] body] {
        foreach net [lrange $line 1 4] {
            if {[string match N* $net]} {
                dict incr seen $net
            }
        }
    }
    lsort -unique [dict values $seen]
} 2

test mirror-plain-lines {a plain 1:1 mirror has its drains, shared gate and source} {
    dict get [prim::mirror m {ratios {1 1} rows 1}] body
} [list \
    {XDM0_L0 S S S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.4 pd=1.4 ps=2.8} \
    {XM0_0_0 D0 G S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} \
    {XM0_0_1 D0 G S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} \
    {XM1_0_0 D1 G S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} \
    {XM1_0_1 D1 G S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} \
    {XM1_1_0 D1 G S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} \
    {XM1_1_1 D1 G S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} \
    {XM0_1_0 D0 G S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} \
    {XM0_1_1 D0 G S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} \
    {XDM0_R0 S S S WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.4 as=0.2 pd=2.8 ps=1.4}]

test mirror-ports {one drain port for every ratio entry, then G, S and WELL} {
    dict get [prim::mirror m {ratios {1 1 2}}] ports
} {D0 D1 D2 G S WELL}

# limits
foreach {label params expected} {
    pfet-length-below {type p l 0.34} {prim: pfet_01v8_lvt L of 0.34 um is below 0.35 um}
    pfet-length-at {type p l 0.35} accepted
    nfet-length-below {type n l 0.14} {prim: nfet_01v8_lvt L of 0.14 um is below 0.15 um}
    nfet-length-at {type n l 0.15} accepted
    nfet-width-below {type n w 0.41} {prim: sky130_fd_pr__nfet_01v8_lvt W of 0.41 um is below 0.42 um}
    nfet-width-at {type n w 0.42} accepted
    ratio-zero {ratios {1 0}} {prim: ratio of 0 is below 1}
    ratio-above {ratios {1 17}} {prim: ratio of 17 is above 16}
    ratio-at {ratios {1 16}} accepted
    ratio-fraction {ratios {1 1.5}} {prim: ratio must be a whole number, got '1.5'}
    ratio-single {ratios {1}} {prim: ratios needs an input and at least one output, got '1'}
    dummies-zero {dummies 0} {prim: dummies of 0 is below 1}
    dummies-above {dummies 5} {prim: dummies of 5 is above 4}
    dummies-at {dummies 4} accepted
    rows-above {rows 3} {prim: rows of 3 is above 2}
    rows-zero {rows 0} {prim: rows of 0 is below 1}
    rows-one {rows 1} accepted
    cascode-pfet-below {type p cascode 0.3} {prim: cascode: pfet_01v8_lvt L of 0.3 um is below 0.35 um}
    cascode-pfet-at {type p cascode 0.35} accepted
    cascode-nfet-below {type n cascode 0.14} {prim: cascode: nfet_01v8_lvt L of 0.14 um is below 0.15 um}
    cascode-negative {cascode -1} {prim: cascode of -1 is below 0}
    type-unknown {type q} {prim: type must be one of p, n, got 'q'}
    params-unknown {ratio {1 2}} {prim: mirror: unknown parameter 'ratio'}
    params-odd {type p w} {prim: mirror: parameters are not a key-value list: 'type p w'}
} {
    test mirror-$label "mirror parameters $params" {
        mirror_refused $params
    } $expected
}

test mirror-ratio-garbled {a ratio list with an open brace is refused} {
    mirror_refused [list ratios "1 \{2"]
} "prim: ratios needs an input and at least one output, got '1 \{2'"

test mirror-sweep {every mirror point of the sweep passes its checks} {
    set names {}
    foreach {proc name params} $prim::sweep {
        if {$proc eq "mirror" && ![catch {prim::mirror $name $params}]} {
            lappend names $name
        }
    }
    set names
} {mirror_p_1x1_l1 mirror_n_1x3_l0p15 mirror_p_112_l0p35 mirror_n_1x1x1_sc8 mirror_p_11111_sc4}

cleanupTests
