# unit order of each row: half sequence by (j + 0.5) / r, then the
# same half reversed, in a second row or after the first
proc prim::mirror_plan {ratios rows} {
    set keys {}
    foreach r $ratios k [lsearch -all $ratios *] {
        for {set j 0} {$j < $r} {incr j} {
            lappend keys [list [expr {($j + 0.5) / $r}] $k]
        }
    }
    set half {}
    foreach key [lsort -real -index 0 [lsort -integer -index 1 $keys]] {
        lappend half [lindex $key 1]
    }
    if {$rows == 2} {
        return [list $half [lreverse $half]]
    }
    return [list [concat $half [lreverse $half]]]
}

# nodes and gates of one row from left to right: {node NET width} or
# {gate NET L NAME}; node nets are S, D<k>, X (dummy, strapped to S) or
# an internal node name
proc prim::mirror_row {row order dummies l cascode units_var} {
    upvar 1 $units_var units
    set sd 0.4
    set inner 0.35
    set tokens {}

    # fingers run from the source side: bottom, internal node, top
    set forward [expr {$cascode > 0 ? [list B $cascode T $l] : [list M $l]}]
    set backward {}
    foreach {part length} $forward {
        set backward [linsert $backward 0 $part $length]
    }

    # dummy fingers of each end, counted from the units outward and
    # turned like a unit finger would be in their place
    foreach side {L R} {
        set parts {}
        for {set d 0} {$d < $dummies} {incr d} {
            set gates [expr {($d % 2) == ($side eq "L" ? 0 : 1) ? $backward : $forward}]
            set finger {}
            foreach {part length} $gates {
                if {[llength $finger]} {
                    lappend finger [list node ND${row}_$side$d $inner]
                }
                lappend finger [list gate S $length XD$part${row}_$side$d]
            }
            if {$side eq "L"} {
                set parts [concat [list [list node X $sd]] $finger $parts]
            } else {
                lappend parts {*}$finger [list node X $sd]
            }
        }
        dict set ends $side $parts
    }

    lappend tokens {*}[dict get $ends L] [list node S $sd]
    foreach k $order {
        set u [expr {[dict exists $units $k] ? [dict get $units $k] : 0}]
        dict set units $k [expr {$u + 1}]
        foreach f {0 1} gates [list $forward $backward] {
            set first 1
            foreach {part length} $gates {
                if {!$first} {
                    lappend tokens [list node N${k}_${u}_$f $inner]
                }
                set first 0
                lappend tokens [list gate G $length X$part${k}_${u}_$f]
            }
            lappend tokens [list node [expr {$f ? "S" : "D$k"}] $sd]
        }
    }
    lappend tokens {*}[dict get $ends R]
    return $tokens
}

proc prim::mirror_rows {p} {
    dict with p {}
    set units {}
    set result {}
    set row 0
    foreach order [prim::mirror_plan $ratios $rows] {
        lappend result [prim::mirror_row $row $order $dummies $l $cascode units]
        incr row
    }
    return $result
}

proc prim::mirror_check {p} {
    dict with p {}
    prim::device_check $type $w $l
    prim::number cascode $cascode 0
    if {$cascode > 0 && [catch {prim::device_check $type $w $cascode} msg]} {
        prim::fail "cascode: [string range $msg 6 end]"
    }
    if {[catch {llength $ratios} size] || $size < 2} {
        prim::fail "ratios needs an input and at least one output, got '$ratios'"
    }
    foreach r $ratios {
        prim::count ratio $r 1 16
    }
    prim::count dummies $dummies 1 4
    prim::count rows $rows 1 2
    return $p
}

proc prim::mirror_ports {ratios} {
    set ports {}
    for {set k 0} {$k < [llength $ratios]} {incr k} {
        lappend ports D$k
    }
    return [concat $ports {G S WELL}]
}

# one row of fingers on one diffusion with its gate bar and tap; returns
# the stubs {x net} and the right end
proc prim::draw_mirror_row {type w tokens} {
    lassign [prim::layers $type] diff gate dc tap tc
    set bar0 [expr {$w + 0.38}]
    set bar1 [expr {$w + 0.68}]
    set up [expr {$w + 0.95}]
    set stubs {}

    # x of every token
    set x 0.0
    set spans {}
    foreach token $tokens {
        set x1 [expr {$x + [lindex $token 2]}]
        lappend spans [list $x $x1]
        set x $x1
    }
    set length $x
    prim::rect $diff 0 0 $length $w

    # gates, active ones up to the bar, dummies down to a contact
    set bar_end 0.0
    foreach token $tokens span $spans {
        lassign $token kind net
        lassign $span x0 x1
        if {$kind ne "gate"} {
            continue
        }
        prim::rect $gate $x0 0 $x1 $w
        if {$net eq "G"} {
            prim::rect poly $x0 -0.13 $x1 $bar1
            set bar_end $x1
            continue
        }
        set c [expr {($x0 + $x1) / 2.0}]
        set half [expr {max(($x1 - $x0) / 2.0, 0.135)}]
        prim::rect poly $x0 -0.49 $x1 [expr {$w + 0.13}]
        prim::rect poly [expr {$c - $half}] -0.49 [expr {$c + $half}] -0.16
        prim::rect pc [expr {$c - 0.085}] -0.41 [expr {$c + 0.085}] -0.24
    }

    # contacted nodes
    set straps {}
    foreach token $tokens span $spans {
        lassign $token kind net
        lassign $span x0 x1
        set c [expr {($x0 + $x1) / 2.0}]
        if {$kind ne "node" || ($net ni {S X} && ![string match D* $net])} {
            continue
        }
        prim::rect $dc [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$w - 0.06}]
        switch -glob $net {
            S {
                prim::rect li [expr {$c - 0.165}] -0.6 [expr {$c + 0.165}] [expr {$w - 0.06}]
                prim::stack $c -0.45 0 1
                lappend stubs $c S
                lappend straps $c
            }
            X {
                prim::rect li [expr {$c - 0.165}] -0.41 [expr {$c + 0.165}] [expr {$w - 0.06}]
                lappend straps $c
            }
            default {
                prim::rect li [expr {$c - 0.165}] 0.06 [expr {$c + 0.165}] $up
                prim::stack $c $up 0 1
                lappend stubs $c $net
            }
        }
    }

    # dummy straps: from the outer dummy node to the first source
    set left [lindex $straps 0]
    set right [lindex $straps end]
    set sources {}
    foreach {sx net} $stubs {
        if {$net eq "S"} {
            lappend sources $sx
        }
    }
    prim::rect li [expr {$left - 0.165}] -0.41 [expr {[lindex $sources 0] + 0.165}] -0.2
    prim::rect li [expr {[lindex $sources end] - 0.165}] -0.41 [expr {$right + 0.165}] -0.2

    # gate bar and contact on the left
    set gx -0.6
    prim::rect poly -0.9 $bar0 $bar_end $bar1
    prim::rect pc [expr {$gx - 0.085}] [expr {$bar0 + 0.065}] [expr {$gx + 0.085}] [expr {$bar1 - 0.065}]
    prim::rect li [expr {$gx - 0.165}] [expr {$bar0 - 0.015}] [expr {$gx + 0.165}] $up
    prim::stack $gx $up 0 1
    lappend stubs $gx G

    # tap on the right, and a strip under the row that keeps every
    # diffusion within the 15 um latch-up distance of a tap
    set tx0 [expr {$length + 0.4}]
    set tx1 [expr {$tx0 + 0.5}]
    set th [expr {max($w, 0.5)}]
    prim::rect $tap $tx0 0 $tx1 $th
    set tc0 [expr {$th / 2.0 - 0.085}]
    prim::rect $tc [expr {$tx0 + 0.165}] $tc0 [expr {$tx1 - 0.165}] [expr {$tc0 + 0.17}]
    prim::rect $tap 0 -1.4 $tx1 -0.9
    prim::rect $tc 0.1 -1.235 [expr {$tx1 - 0.1}] -1.065
    prim::rect li 0 -1.235 $tx1 -1.065
    set tx [expr {($tx0 + $tx1) / 2.0}]
    prim::rect li [expr {$tx - 0.165}] -1.235 [expr {$tx + 0.165}] $up
    prim::stack $tx $up 0 1
    lappend stubs $tx WELL
    return [list $stubs $tx1]
}

proc prim::draw_mirror {p} {
    dict with p {}
    set rails [lrange [prim::mirror_ports $ratios] 0 end-2]
    lappend rails WELL
    set count [llength $rails]
    set rows_drawn [prim::mirror_rows $p]
    set up [expr {$w + 0.95}]

    # rails above each row: drains, gate, well; the source rail below
    set top [expr {$w + 1.6 + 0.8 * $count - 0.4}]
    set pitch [expr {$top + 2.9}]
    set x_left [expr {$rows == 2 ? -1.6 - ($count + 1) * 1.0 : -1.6}]
    set right 0.0
    set joins {}
    foreach tokens $rows_drawn r [lsearch -all $rows_drawn *] {
        set y0 [expr {$r * $pitch}]
        lassign [prim::at 0 $y0 [list prim::draw_mirror_row $type $w $tokens]] stubs end
        set right [expr {$end + 0.5}]
        dict set rail S [expr {$y0 - 2.1}]
        foreach net $rails i [lsearch -all $rails *] {
            dict set rail $net [expr {$y0 + $w + 1.8 + 0.8 * $i}]
        }
        foreach {sx net} $stubs {
            set ry [dict get $rail $net]
            set from [expr {$y0 + ($net eq "S" ? -0.45 : $up)}]
            prim::rect m1 [expr {$sx - 0.13}] $from [expr {$sx + 0.13}] $ry
            prim::stack $sx $ry 1 2
        }
        dict for {net ry} $rail {
            prim::rect m2 $x_left [expr {$ry - 0.2}] $right [expr {$ry + 0.2}]
            dict lappend joins $net $ry
        }
    }

    # second row joined to the first by met3 at the left end
    if {$rows == 2} {
        foreach net [concat S $rails] i [lsearch -all [concat S $rails] *] {
            lassign [dict get $joins $net] ya yb
            set jx [expr {$x_left + 1.2 + $i * 1.0}]
            prim::rect m3 [expr {$jx - 0.3}] $ya [expr {$jx + 0.3}] $yb
            prim::stack $jx $ya 2 3
            prim::stack $jx $yb 2 3
        }
    }

    # labels on the first row
    foreach net [concat S $rails] {
        set ry [lindex [dict get $joins $net] 0]
        prim::pin $net m2 $x_left [expr {$ry - 0.2}] [expr {$x_left + 0.8}] [expr {$ry + 0.2}]
    }

    if {$type eq "p"} {
        set y1 [expr {($rows - 1) * $pitch + $w + 0.6}]
        prim::rect nwell -1.2 -1.6 [expr {$right - 0.2}] $y1
    }
}

proc prim::mirror_lines {p} {
    dict with p {}
    set model [prim::model $type]
    set lines {}
    foreach tokens [prim::mirror_rows $p] {
        # nodes and gates alternate, so gate i lies between strips (i - 1) / 2 and (i + 1) / 2
        set widths {}
        foreach token $tokens {
            if {[lindex $token 0] eq "node"} {
                lappend widths [lindex $token 2]
            }
        }
        foreach token $tokens i [lsearch -all $tokens *] {
            lassign $token kind net length name
            if {$kind ne "gate"} {
                continue
            }
            set a [lindex $tokens $i-1 1]
            set b [lindex $tokens $i+1 1]
            set a [expr {$a eq "X" ? "S" : $a}]
            set b [expr {$b eq "X" ? "S" : $b}]
            set strip_a [prim::strip $widths [expr {($i - 1) / 2}]]
            set strip_b [prim::strip $widths [expr {($i + 1) / 2}]]
            if {$a eq "S" || [string match D* $b]} {
                lassign [list $b $a $strip_b $strip_a] drain source drain_strip source_strip
            } else {
                lassign [list $a $b $strip_a $strip_b] drain source drain_strip source_strip
            }
            lappend lines "$name $drain $net $source WELL $model w=$w l=$length [prim::junctions $w $drain_strip $source_strip]"
        }
    }
    return $lines
}

proc prim::mirror {name given} {
    set defaults {type p w 1 l 1 ratios {1 1} dummies 1 cascode 0 rows 2}
    set p [prim::mirror_check [prim::params mirror $defaults $given]]
    return [list \
        draw [list prim::draw_mirror $p] \
        ports [prim::mirror_ports [dict get $p ratios]] \
        body [prim::mirror_lines $p]]
}
