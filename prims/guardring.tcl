# closed tap ring whose inner edge is the given box; returns its outer box
proc prim::draw_ring {inner type width pitch dnw net} {
    lassign $inner x0 y0 x1 y1
    set w $width
    set ox0 [expr {$x0 - $w}]
    set oy0 [expr {$y0 - $w}]
    set ox1 [expr {$x1 + $w}]
    set oy1 [expr {$y1 + $w}]
    if {$type eq "p"} {
        set tap psd
        set cont psc
    } else {
        set tap nsd
        set cont nsc
    }

    # tap, li and met1 strips
    foreach layer [list $tap li m1] {
        prim::rect $layer $ox0 $oy0 $ox1 $y0
        prim::rect $layer $ox0 $y1 $ox1 $oy1
        prim::rect $layer $ox0 $y0 $x0 $y1
        prim::rect $layer $x1 $y0 $ox1 $y1
    }

    # contacts along the centre line
    set half 0.085
    set cx0 [expr {$x0 - $w / 2.0}]
    set cy0 [expr {$y0 - $w / 2.0}]
    set cx1 [expr {$x1 + $w / 2.0}]
    set cy1 [expr {$y1 + $w / 2.0}]
    set nx [expr {max(1, int(floor(($cx1 - $cx0) / $pitch)))}]
    set ny [expr {max(1, int(floor(($cy1 - $cy0) / $pitch)))}]
    set sx [expr {($cx1 - $cx0) / $nx}]
    set sy [expr {($cy1 - $cy0) / $ny}]
    set points {}
    for {set i 0} {$i <= $nx} {incr i} {
        set x [expr {$cx0 + $i * $sx}]
        lappend points $x $cy0 $x $cy1
    }
    for {set j 1} {$j < $ny} {incr j} {
        set y [expr {$cy0 + $j * $sy}]
        lappend points $cx0 $y $cx1 $y
    }
    foreach {x y} $points {
        set xa [prim::g [expr {$x - $half}]]
        set ya [prim::g [expr {$y - $half}]]
        prim::rect $cont $xa $ya [expr {$xa + 0.17}] [expr {$ya + 0.17}]
        prim::rect mcon $xa $ya [expr {$xa + 0.17}] [expr {$ya + 0.17}]
    }

    # n-well under an n ring, wide enough to seal a deep n-well
    if {$type eq "n"} {
        set e 0.18
        set wx0 [expr {$ox0 - $e}]
        set wy0 [expr {$oy0 - $e}]
        set wx1 [expr {$ox1 + $e}]
        set wy1 [expr {$oy1 + $e}]
        set band [expr {max($w + 2 * $e, 0.84)}]
        if {$dnw} {
            set band [expr {max($band, 1.5)}]
        }
        prim::rect nwell $wx0 $wy0 $wx1 [expr {$wy0 + $band}]
        prim::rect nwell $wx0 [expr {$wy1 - $band}] $wx1 $wy1
        prim::rect nwell $wx0 $wy0 [expr {$wx0 + $band}] $wy1
        prim::rect nwell [expr {$wx1 - $band}] $wy0 $wx1 $wy1
        if {$dnw} {
            prim::rect dnwell [expr {$wx0 + 0.4}] [expr {$wy0 + 0.4}] [expr {$wx1 - 0.4}] [expr {$wy1 - 0.4}]
        }
        set ox0 $wx0
        set oy0 $wy0
        set ox1 $wx1
        set oy1 $wy1
    }

    if {$net ne ""} {
        prim::pin $net m1 [expr {$x0 - $w}] [expr {$y0 - $w}] $x0 $y0
    }
    return [list $ox0 $oy0 $ox1 $oy1]
}

# inner free box that a ring of these settings leaves inside a deep n-well seal
proc prim::ring_clearance {type width dnw} {
    if {$type eq "n" && $dnw} {
        return [expr {max(0.0, 1.5 - $width - 0.18)}]
    }
    return 0.0
}

proc prim::guardring {name given} {
    set p [prim::params guardring {width 10 height 10 type p ring 0.5 pitch 0.5 dnw 0} $given]
    dict with p {}
    prim::number width $width 1.0
    prim::number height $height 1.0
    prim::oneof type $type {p n}
    prim::number ring $ring 0.42
    prim::number pitch $pitch 0.4
    prim::oneof dnw $dnw {0 1}
    if {$dnw && $type ne "n"} {
        prim::fail "guardring: a deep n-well ring must be of type n"
    }
    if {$dnw && ($width < 3.0 || $height < 3.0)} {
        prim::fail "guardring: a deep n-well needs an inner box of 3 um or more"
    }
    return [list \
        draw [list prim::draw_ring [list 0 0 $width $height] $type $ring $pitch $dnw RING] \
        ports {RING} \
        body {}]
}
