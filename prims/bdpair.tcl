# via stack centred at x y from one metal level to another (0 li .. 4 m4)
proc prim::stack {x y from to} {
    set metals {li m1 m2 m3 m4}
    set vias {mcon via1 via2 via3}
    set sizes {0.17 0.26 0.4 0.4}
    for {set k $from} {$k <= $to} {incr k} {
        set h [expr {$k == 0 ? 0.25 : 0.3}]
        prim::rect [lindex $metals $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set k $from} {$k < $to} {incr k} {
        set h [expr {[lindex $sizes $k] / 2.0}]
        prim::rect [lindex $vias $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# one well island of fingers with its bulk tap; returns the x of every node,
# the gate contact and the tap
proc prim::draw_island {type w l fingers} {
    lassign [prim::layers $type] diff gate dc tap tc
    set sd 0.4
    set x 0.0
    set nodes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend nodes [expr {$x + $sd / 2.0}]
        set x [expr {$x + $sd}]
        if {$i < $fingers} {
            prim::rect $gate $x 0 [expr {$x + $l}] $w
            prim::rect poly $x -0.13 [expr {$x + $l}] [expr {$w + 0.43}]
            set x [expr {$x + $l}]
        }
    }
    set length $x
    prim::rect $diff 0 0 $length $w
    foreach c $nodes {
        prim::rect $dc [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$w - 0.06}]
    }

    # gate bar and contact on the left
    prim::rect poly -0.9 [expr {$w + 0.13}] [expr {$length - $sd}] [expr {$w + 0.43}]
    set gx -0.6
    prim::rect pc [expr {$gx - 0.085}] [expr {$w + 0.195}] [expr {$gx + 0.085}] [expr {$w + 0.365}]
    prim::rect li [expr {$gx - 0.165}] [expr {$w + 0.195}] [expr {$gx + 0.165}] [expr {$w + 0.9}]

    # tap on the right
    set tx0 [expr {$length + 0.4}]
    set tx1 [expr {$tx0 + 0.5}]
    prim::rect $tap $tx0 0 $tx1 [expr {max($w, 0.5)}]
    set tc0 [expr {max($w, 0.5) / 2.0 - 0.085}]
    prim::rect $tc [expr {$tx0 + 0.165}] $tc0 [expr {$tx1 - 0.165}] [expr {$tc0 + 0.17}]
    set tx [expr {($tx0 + $tx1) / 2.0}]
    prim::rect li [expr {$tx - 0.165}] $tc0 [expr {$tx + 0.165}] [expr {$w + 0.9}]
    if {$type eq "p"} {
        prim::rect nwell -1.1 -0.4 [expr {$tx1 + 0.2}] [expr {$w + 0.6}]
    }
    return [list $nodes $gx $tx [expr {$tx1 + 0.2}]]
}

proc prim::bdpair_check {p} {
    dict with p {}
    prim::device_check $type $w $l
    prim::count nf $nf 1 16
    prim::count inputs $inputs 1 4
    prim::number cb $cb 0.0
    if {$cb <= 0} {
        prim::fail "bdpair: C_B of $cb pF must be above zero"
    }
    prim::device_check p $rmos_w $rmos_l
    prim::count rmos_stack $rmos_stack 1 8
    if {$type eq "p" && $nf % 2} {
        prim::fail "bdpair: a common-centroid pfet pair needs an even nf, got $nf"
    }
    prim::oneof diode $diode {0 1}
    if {$diode && $type ne "p"} {
        prim::fail "bdpair: diode devices are drawn for the pfet pair only, not type $type"
    }
    prim::oneof shared $shared {0 1}
    set fingers [expr {$type eq "p" ? $nf / 2 : $nf}]
    if {$shared && $fingers % 2} {
        prim::fail "bdpair: shared sources need an even number of fingers on each island, nf $nf gives $fingers"
    }
    return $p
}

proc prim::bdpair_ports {type inputs {diode 0}} {
    set ports [expr {$diode ? {DA GA KA SA DB GB KB SB} : {DA GA SA DB GB SB}}]
    foreach side {A B} {
        for {set i 1} {$i <= $inputs} {incr i} {
            lappend ports I$side$i
        }
    }
    lappend ports BA BB RING
    if {$type eq "n"} {
        lappend ports NW
    }
    return $ports
}

proc prim::draw_bdpair {p} {
    dict with p {}
    set side [prim::mim_side [expr {$cb * 1000.0}]]

    # islands: ABBA for the pfet pair, AB with a deep n-well each for the nfet pair;
    # diode devices (K) take the second and fourth island
    if {$type eq "p"} {
        set order {A B B A}
        set roles [expr {$diode ? {D K D K} : {D D D D}}]
        set fingers [expr {$nf / 2}]
        set island_gap 1.6
    } else {
        set order {A B}
        set roles {D D}
        set fingers $nf
        set island_gap 8.0
    }
    set rails_up [expr {$diode ? {DA DB GA GB KA KB BA BB} : {DA DB GA GB BA BB}}]
    set rails_down {SA SB}
    if {$type eq "n"} {
        lappend rails_down NW
    }
    set rail_y0 [expr {$w + 1.3}]
    set x 0.0
    set stubs {}
    foreach s $order role $roles {
        set margin [expr {$type eq "n" ? 3.0 : 1.1}]
        set x [expr {$x + $margin}]
        set info [prim::at $x 0 [list prim::draw_island $type $w $l $fingers]]
        lassign $info nodes gx tx xend
        set gate [expr {$role eq "K" ? "K" : "G"}]
        foreach c $nodes i [lsearch -all $nodes *] {
            set drain [expr {$i % 2 != $shared}]
            lappend stubs [expr {$x + $c}] [expr {$drain ? "$role$s" : "S$s"}] [expr {$drain ? "drain" : "source"}]
        }
        lappend stubs [expr {$x + $gx}] $gate$s gate [expr {$x + $tx}] B$s tap
        if {$type eq "n"} {
            lappend rings [list [expr {$x - 2.2}] [expr {-1.3 - 0.8 * [llength $rails_down]}] [expr {$x + $xend + 1.2}] [expr {$rail_y0 + 0.8 * [llength $rails_up] + 0.2}]]
        }
        set x [expr {$x + $xend + $island_gap}]
    }
    set block_right $x

    # rails and stubs
    set y $rail_y0
    foreach r $rails_up {
        dict set rail $r $y
        set y [expr {$y + 0.8}]
    }
    set rails_top $y
    set y -1.3
    foreach r $rails_down {
        set y [expr {$y - 0.8}]
        dict set rail $r $y
    }
    set rails_bottom $y
    set x_left -3.0
    foreach {sx net kind} $stubs {
        set ry [dict get $rail $net]
        if {$kind eq "source"} {
            prim::rect li [expr {$sx - 0.165}] -0.6 [expr {$sx + 0.165}] [expr {$w - 0.06}]
            prim::stack $sx -0.45 0 1
            prim::rect m1 [expr {$sx - 0.13}] [expr {$ry + 0.2}] [expr {$sx + 0.13}] -0.45
        } else {
            if {$kind eq "drain"} {
                prim::rect li [expr {$sx - 0.165}] 0.06 [expr {$sx + 0.165}] [expr {$w + 0.9}]
            }
            prim::stack $sx [expr {$w + 0.75}] 0 1
            prim::rect m1 [expr {$sx - 0.13}] [expr {$w + 0.75}] [expr {$sx + 0.13}] [expr {$ry + 0.2}]
        }
        prim::stack $sx [expr {$ry + 0.2}] 1 2
    }

    # deep n-well seals of the nfet islands on their own rail
    if {$type eq "n"} {
        foreach box $rings {
            set outer [prim::draw_ring $box n 0.5 0.5 1 ""]
            set rx [expr {[lindex $box 0] - 0.25}]
            set ry [dict get $rail NW]
            prim::stack $rx [expr {$ry + 0.2}] 1 2
        }
        set x_left [expr {[lindex [lindex $rings 0] 0] - 2.0}]
    }

    # R_MOS row above the rails, one per input, with its bulk lines
    set rmos_y [expr {$rails_top + ($type eq "n" ? 6.0 : 2.0)}]
    set line_y [expr {$rmos_y - 1.2}]
    dict set rline BA $line_y
    dict set rline BB [expr {$line_y - 0.8}]
    set x 0.0
    set inputs_all {}
    foreach s {A B} {
        for {set i 1} {$i <= $inputs} {incr i} {
            lappend inputs_all $s $i
        }
    }
    set pins {}
    foreach {s i} $inputs_all {
        set x [expr {$x + 0.2}]
        set box [prim::at $x $rmos_y [list prim::draw_rmos p $rmos_w $rmos_l $rmos_stack {"" "" ""}]]
        lassign $box bx0 by0 bx1 by1
        set length [expr {$bx1 - 0.18}]
        set wy [expr {$rmos_y - 0.84 + 0.25}]
        set top [expr {$rmos_y + $rmos_w + 0.41 + 0.6}]
        set ax [expr {$x + 0.18}]
        set bx [expr {$x + $length - 0.18}]
        prim::rect m1 [expr {$bx - 0.145}] [expr {$top - 0.2}] [expr {$x + $length + 0.6}] [expr {$top + 0.2}]
        prim::rect m1 [expr {$x + $length + 0.2}] [dict get $rline B$s] [expr {$x + $length + 0.6}] [expr {$top + 0.2}]
        prim::rect m1 [expr {$x + $length - 0.2}] [expr {$rmos_y - 0.735}] [expr {$x + $length + 0.6}] [expr {$rmos_y - 0.445}]
        prim::stack [expr {$x + $length + 0.4}] [expr {[dict get $rline B$s] + 0.2}] 1 2
        lappend pins $s $i $ax $top
        set x [expr {$x + $bx1 + 1.6}]
    }
    set rmos_right $x
    set rmos_top [expr {$rmos_y + $rmos_w + 2.0}]

    # bulk lines of the R_MOS row tied to the block's bulk rails
    set right [expr {max($block_right, $rmos_right)}]
    foreach s {A B} k {0 1} {
        set ly [dict get $rline B$s]
        prim::rect m2 $x_left $ly $right [expr {$ly + 0.4}]
        set jx [expr {$x_left + 0.4 + $k * 1.0}]
        set ry [dict get $rail B$s]
        prim::rect m3 [expr {$jx - 0.3}] [expr {$ry + 0.2}] [expr {$jx + 0.3}] [expr {$ly + 0.2}]
        prim::stack $jx [expr {$ry + 0.2}] 2 3
        prim::stack $jx [expr {$ly + 0.2}] 2 3
    }

    # input lines from the R_MOS A ends to the drops, right of the R_MOS row
    set groups [expr {2 * $inputs}]
    set probe [prim::mim_plan 1 $groups 1 $inputs]
    set array_w [expr {[lindex $probe 0] * ($side + 1.5) - 1.5}]
    set in_y [expr {$rmos_top + 0.8}]
    set drop_x0 [expr {$right + 2.0}]
    set k 0
    foreach {s i ax ay} $pins {
        set ly [expr {$in_y + $k * 1.0}]
        set dx [expr {$drop_x0 + $k * 1.0}]
        prim::rect m1 [expr {$ax - 0.145}] $ay [expr {$ax + 0.145}] $ly
        prim::stack $ax $ly 1 3
        prim::rect m3 [expr {$ax - 0.3}] [expr {$ly - 0.25}] [expr {$dx + 0.3}] [expr {$ly + 0.25}]
        prim::stack $dx $ly 3 4
        dict set drops I$s$i [list $dx $ly]
        incr k
    }
    foreach s {A B} {
        set dx [expr {$drop_x0 + $k * 1.0}]
        set ly [dict get $rline B$s]
        prim::rect m2 $right $ly $dx [expr {$ly + 0.4}]
        prim::stack $dx [expr {$ly + 0.2}] 2 4
        dict set drops B$s [list $dx [expr {$ly + 0.2}]]
        incr k
    }
    set drop_right [expr {$drop_x0 + $k * 1.0}]
    set lines_top [expr {$in_y + 2 * $inputs * 1.0}]

    # rails end to end, labelled on the left
    foreach r [concat $rails_up $rails_down] {
        set ry [dict get $rail $r]
        prim::rect m2 $x_left $ry $right [expr {$ry + 0.4}]
        prim::pin $r m2 $x_left $ry [expr {$x_left + 0.8}] [expr {$ry + 0.4}]
    }

    # pair ring
    set pair_inner [list [expr {$x_left - 1.0}] [expr {$rails_bottom - 1.0 - ($type eq "n" ? 1.5 : 0)}] [expr {$drop_right + 1.0}] [expr {$lines_top + 0.5}]]
    set pair_outer [prim::draw_ring $pair_inner p 0.5 0.5 0 RING]

    # C_B array above, group g of side A is input g+1, then side B
    set tops {}
    set bottoms {}
    foreach s {A B} {
        for {set i 1} {$i <= $inputs} {incr i} {
            lappend tops I$s$i
            lappend bottoms ""
        }
    }
    set ay0 [expr {[lindex $pair_outer 3] + 3.0}]
    set ax0 [expr {$drop_right - $array_w}]
    set margin 1.0
    set local [prim::at $ax0 $ay0 [list prim::draw_mimarray $side 1 $groups 1 $inputs $tops $bottoms RING $margin]]
    set array_outer [list [expr {[lindex $local 0] + $ax0}] [expr {[lindex $local 1] + $ay0}] \
        [expr {[lindex $local 2] + $ax0}] [expr {[lindex $local 3] + $ay0}]]
    set buses $::prim::mim_buses

    # drops from the array buses
    foreach {net at} $drops {
        lassign $at dx dy
        if {[string index $net 0] eq "I"} {
            set g [lsearch $tops $net]
            set by [expr {$ay0 + [dict get $buses T$g] + 0.25}]
            prim::rect m4 [expr {$dx - 0.3}] $dy [expr {$dx + 0.3}] $by
            prim::stack $dx $by 3 4
        } else {
            set s [string index $net 1]
            set first [expr {$s eq "A" ? 0 : $inputs}]
            set ytop $dy
            for {set g $first} {$g < $first + $inputs} {incr g} {
                set by [expr {$ay0 + [dict get $buses B$g] + 0.25}]
                prim::stack $dx $by 3 4
                set ytop [expr {max($ytop, $by)}]
            }
            prim::rect m4 [expr {$dx - 0.3}] $dy [expr {$dx + 0.3}] $ytop
        }
    }

    # tie the two rings
    set sx [lindex $pair_inner 2]
    prim::rect m1 $sx [lindex $pair_outer 3] [expr {$sx + 0.5}] [expr {[lindex $array_outer 1] + 0.5}]
}

proc prim::bdpair_lines {p} {
    dict with p {}
    set side [prim::mim_side [expr {$cb * 1000.0}]]
    set model [prim::model $type]
    set lines {}

    # islands as draw_island draws them: 0.4 um strips, drains on the odd
    # ones, or on the even ones with shared sources
    set fingers [expr {$type eq "p" ? $nf / 2 : $nf}]
    set strips [lrepeat [expr {$fingers + 1}] 0.4]
    foreach s {A B} {
        for {set f 0} {$f < $nf} {incr f} {
            lassign [expr {$diode && $f >= $nf / 2 ? "K$s K$s" : "D$s G$s"}] drain gate
            set k [expr {$f % $fingers}]
            set drain_node [expr {$k % 2 == $shared ? $k + 1 : $k}]
            set drain_strip [prim::strip $strips $drain_node]
            set source_strip [prim::strip $strips [expr {2 * $k + 1 - $drain_node}]]
            lappend lines "XM$s$f $drain $gate S$s B$s $model w=$w l=$l [prim::junctions $w $drain_strip $source_strip]"
        }
        for {set i 1} {$i <= $inputs} {incr i} {
            lappend lines {*}[prim::rmos_lines RI$s$i p $rmos_w $rmos_l $rmos_stack [list I$s$i B$s B$s]]
        }
    }
    set tops {}
    set bottoms {}
    foreach s {A B} {
        for {set i 1} {$i <= $inputs} {incr i} {
            lappend tops I$s$i
            lappend bottoms B$s
        }
    }
    lappend lines {*}[prim::mimarray_lines CB $side 1 [expr {2 * $inputs}] 1 $inputs $tops $bottoms RING]
    return $lines
}

proc prim::bdpair {name given} {
    set defaults {type p w 4 l 1 nf 2 inputs 3 cb 0.5 rmos_w 0.42 rmos_l 4 rmos_stack 2 diode 0 shared 0}
    set p [prim::bdpair_check [prim::params bdpair $defaults $given]]
    return [list \
        draw [list prim::draw_bdpair $p] \
        ports [prim::bdpair_ports [dict get $p type] [dict get $p inputs] [dict get $p diode]] \
        body [prim::bdpair_lines $p]]
}
