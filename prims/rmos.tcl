# chain of 2*stack devices on one diffusion, each pair in anti-series with
# every gate tied to its own source; returns the outer box
proc prim::draw_rmos {type w l stack nets} {
    lassign $nets na nb nwell
    lassign [prim::layers $type] diff gate dc tap tc
    set end 0.36
    set mid 0.36
    set odd 0.35
    set count [expr {2 * $stack}]

    # x extent of every node and gate along the diffusion
    set x 0.0
    set nodes {}
    set gates {}
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2} {
            set width $odd
        } elseif {$i == 0 || $i == $count} {
            set width $end
        } else {
            set width $mid
        }
        lappend nodes [list $x [expr {$x + $width}]]
        set x [expr {$x + $width}]
        if {$i < $count} {
            lappend gates [list $x [expr {$x + $l}]]
            set x [expr {$x + $l}]
        }
    }
    set length $x

    # diffusion, channels and contacts
    prim::rect $diff 0 0 $length $w
    foreach g $gates {
        lassign $g g0 g1
        prim::rect $gate $g0 0 $g1 $w
    }
    set ytop [expr {$w + 0.24}]
    set ybar [expr {$ytop + 0.17}]
    foreach n $nodes i [lsearch -all $nodes *] {
        if {$i % 2} {
            continue
        }
        lassign $n n0 n1
        set c [expr {($n0 + $n1) / 2.0}]
        prim::rect $dc [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$w - 0.06}]
        prim::rect li [expr {$c - 0.165}] 0.06 [expr {$c + 0.165}] $ybar
    }

    # gate poly with a contact above the diffusion, on the side of its own source
    set pad [expr {min(max($l - 0.1, 0.17), 1.0)}]
    foreach g $gates i [lsearch -all $gates *] {
        lassign $g g0 g1
        prim::rect poly $g0 -0.13 $g1 [expr {$ybar + 0.08}]
        if {$i % 2 == 0} {
            set p0 [expr {$l >= 0.27 ? $g0 + 0.05 : ($g0 + $g1) / 2.0 - 0.085}]
        } else {
            set p0 [expr {$l >= 0.27 ? $g1 - 0.05 - $pad : ($g0 + $g1) / 2.0 - 0.085}]
        }
        set p1 [expr {$p0 + $pad}]
        prim::rect poly [expr {min($g0, $p0 - 0.05)}] [expr {$w + 0.08}] [expr {max($g1, $p1 + 0.05)}] [expr {$ybar + 0.08}]
        prim::rect pc $p0 $ytop $p1 $ybar
        set source [expr {$i % 2 ? $i + 1 : $i}]
        lassign [lindex $nodes $source] n0 n1
        set c [expr {($n0 + $n1) / 2.0}]
        prim::rect li [expr {min($p0 - 0.08, $c - 0.085)}] $ytop [expr {max($p1 + 0.08, $c + 0.085)}] $ybar
    }

    # end pads
    set ypad [expr {$ybar + 0.4}]
    foreach i [list 0 $count] net [list $na $nb] {
        lassign [lindex $nodes $i] n0 n1
        set c [expr {($n0 + $n1) / 2.0}]
        prim::rect li [expr {$c - 0.15}] $ybar [expr {$c + 0.15}] [expr {$ypad + 0.4}]
        prim::via mcon [expr {$c - 0.085}] [expr {$ypad}] [expr {$c + 0.085}] [expr {$ypad + 0.17}]
        if {$net ne ""} {
            prim::pin $net m1 [expr {$c - 0.145}] $ypad [expr {$c + 0.145}] [expr {$ypad + 0.4}]
        }
    }

    # well tap under the chain
    set t1 -0.34
    set t0 [expr {$t1 - 0.5}]
    prim::rect $tap 0 $t0 $length $t1
    prim::rect $tc 0.1 [expr {$t0 + 0.165}] [expr {$length - 0.1}] [expr {$t1 - 0.165}]
    prim::rect li 0 [expr {$t0 + 0.165}] $length [expr {$t1 - 0.165}]
    prim::via mcon 0.1 [expr {$t0 + 0.165}] [expr {$length - 0.1}] [expr {$t1 - 0.165}]
    if {$nwell ne ""} {
        prim::pin $nwell m1 0 [expr {$t0 + 0.105}] [expr {min($length, 2.0)}] [expr {$t1 - 0.105}]
    }
    set top [expr {$ypad + 0.4}]
    if {$type eq "p"} {
        prim::rect nwell -0.18 [expr {$t0 - 0.18}] [expr {$length + 0.18}] [expr {$top + 0.18}]
        return [list -0.18 [expr {$t0 - 0.18}] [expr {$length + 0.18}] [expr {$top + 0.18}]]
    }
    return [list 0 $t0 $length $top]
}

# strip widths along the chain as draw_rmos draws it, 0.35 um on odd nodes
proc prim::rmos_strips {stack} {
    set widths {}
    for {set i 0} {$i <= 2 * $stack} {incr i} {
        lappend widths [expr {$i % 2 ? 0.35 : 0.36}]
    }
    return $widths
}

proc prim::rmos_lines {prefix type w l stack nets} {
    lassign $nets na nb nwell
    set model [prim::model $type]
    set count [expr {2 * $stack}]
    set strips [prim::rmos_strips $stack]
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$i == 0 ? $na : "${prefix}n$i"}]
        set i1 [expr {$i + 1}]
        set right [expr {$i1 == $count ? $nb : "${prefix}n$i1"}]
        set left_strip [prim::strip $strips $i]
        set right_strip [prim::strip $strips $i1]
        if {$i % 2 == 0} {
            lappend lines "X${prefix}_$i $right $left $left $nwell $model w=$w l=$l [prim::junctions $w $right_strip $left_strip]"
        } else {
            lappend lines "X${prefix}_$i $left $right $right $nwell $model w=$w l=$l [prim::junctions $w $left_strip $right_strip]"
        }
    }
    return $lines
}

proc prim::rmos_check {p} {
    dict with p {}
    prim::device_check $type $w $l
    prim::count stack $stack 1 8
    return $p
}

proc prim::rmos {name given} {
    set p [prim::rmos_check [prim::params rmos {type p w 0.42 l 4 stack 1} $given]]
    dict with p {}
    return [list \
        draw [list prim::draw_rmos $type $w $l $stack {A B WELL}] \
        ports {A B WELL} \
        body [prim::rmos_lines "" $type $w $l $stack {A B WELL}]]
}
