# unit grid with group interleave; dummies take the group index "D"
proc prim::mim_plan {per_group groups dummies columns} {
    set active [expr {$per_group * $groups}]
    if {$columns == 0} {
        set columns [expr {int(ceil(sqrt($active)))}]
    }
    set rows [expr {int(ceil(double($active) / $columns))}]
    set grid {}
    for {set k 0} {$k < $rows * $columns} {incr k} {
        set row [expr {$k / $columns}]
        set col [expr {$k % $columns}]
        if {$row % 2} {
            set col [expr {$columns - 1 - $col}]
        }
        set group [expr {$k < $active ? $k % $groups : "D"}]
        dict set grid [expr {$col + $dummies}],[expr {$row + $dummies}] $group
    }
    set cols [expr {$columns + 2 * $dummies}]
    set rowsall [expr {$rows + 2 * $dummies}]
    for {set i 0} {$i < $cols} {incr i} {
        for {set j 0} {$j < $rowsall} {incr j} {
            if {![dict exists $grid $i,$j]} {
                dict set grid $i,$j D
            }
        }
    }
    return [list $cols $rowsall $grid]
}

# draws the array with its buses and ring; ports Tg, Bg and the ring net
proc prim::draw_mimarray {side per_group groups dummies columns tops bottoms ring {margin 0.0}} {
    lassign [prim::mim_plan $per_group $groups $dummies $columns] cols rows grid
    set gap_x 1.5
    set gap_y 2.0
    set px [expr {$side + $gap_x}]
    set py [expr {$side + $gap_y}]
    set slots [expr {$groups + 1}]
    if {0.5 + $slots * 1.0 > $side - 0.2} {
        prim::fail "mimarray: $slots tracks do not fit a unit of $side um"
    }
    set has_dummy [expr {"D" in [dict values $grid]}]

    # buses below the array, two per group and two for dummies
    set bus_pitch 1.0
    set nbus [expr {2 * $slots}]
    set array_y [expr {$nbus * $bus_pitch + 1.5}]
    set left -2.0
    set right [expr {$cols * $px - $gap_x + $margin}]
    set index 0
    foreach g [concat [lsearch -all [lrepeat $groups x] x] D] {
        if {$g eq "D" && !$has_dummy} {
            continue
        }
        set slot [expr {$g eq "D" ? $groups : $g}]
        foreach kind {B T} {
            set y [expr {$index * $bus_pitch}]
            dict set bus $kind$g $y
            set x0 [expr {$g eq "D" ? $left : 0.0}]
            prim::rect m3 $x0 $y $right [expr {$y + 0.5}]
            set net [expr {$g eq "D" ? "" : [lindex [expr {$kind eq "T" ? $tops : $bottoms}] $g]}]
            if {$net ne ""} {
                prim::pin $net m3 0 $y 1.0 [expr {$y + 0.5}]
            }
            incr index
        }
    }

    # units, tracks and contacts column by column
    for {set i 0} {$i < $cols} {incr i} {
        set x [expr {$i * $px}]
        set present {}
        set top_row -1
        for {set j 0} {$j < $rows} {incr j} {
            set g [dict get $grid $i,$j]
            set y [expr {$array_y + $j * $py}]
            set slot [expr {$g eq "D" ? $groups : $g}]
            set xb [expr {$x + 0.5 + $slot * 1.0}]
            prim::rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $side + 0.14}] [expr {$y + $side + 0.14}]
            prim::rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
            prim::rect m3 $xb [expr {$y - 0.61}] [expr {$xb + 0.4}] [expr {$y - 0.14}]
            prim::rect via2 $xb [expr {$y - 0.55}] [expr {$xb + 0.4}] [expr {$y - 0.15}]
            set yc [expr {$y + $side / 2.0 - 0.25}]
            prim::rect mimcc [expr {$xb + 0.05}] $yc [expr {$xb + 0.55}] [expr {$yc + 0.5}]
            dict set present $g [expr {$y + $side / 2.0 + 0.3}]
        }
        dict for {g ytop} $present {
            set slot [expr {$g eq "D" ? $groups : $g}]
            set xb [expr {$x + 0.5 + $slot * 1.0}]
            set yb [dict get $bus B$g]
            set yt [dict get $bus T$g]
            prim::rect m2 $xb $yb [expr {$xb + 0.4}] [expr {$ytop - $side / 2.0 - 0.3 - 0.15}]
            prim::rect m4 $xb $yt [expr {$xb + 0.6}] $ytop
            prim::rect via2 $xb [expr {$yb + 0.05}] [expr {$xb + 0.4}] [expr {$yb + 0.45}]
            prim::rect via3 [expr {$xb + 0.1}] [expr {$yt + 0.05}] [expr {$xb + 0.5}] [expr {$yt + 0.45}]
        }
    }

    # ring around it all, dummies tied to it
    set top [expr {$array_y + $rows * $py - $gap_y}]
    set ::prim::mim_buses $bus
    set ::prim::mim_right $right
    set inner [list [expr {$left - 1.5}] -1.5 [expr {$right + 1.5}] [expr {$top + 1.5}]]
    if {$has_dummy} {
        set y0 [dict get $bus BD]
        set y1 [dict get $bus TD]
        prim::rect m3 $left $y0 [expr {$left + 0.5}] [expr {$y1 + 0.5}]
        set xr [expr {[lindex $inner 0] - 0.5}]
        prim::rect m3 $xr $y0 $left [expr {$y0 + 0.5}]
        prim::rect m2 $xr $y0 [lindex $inner 0] [expr {$y0 + 0.5}]
        prim::rect via2 [expr {$xr + 0.05}] [expr {$y0 + 0.05}] [expr {$xr + 0.45}] [expr {$y0 + 0.45}]
        prim::rect via1 [expr {$xr + 0.07}] [expr {$y0 + 0.07}] [expr {$xr + 0.43}] [expr {$y0 + 0.43}]
    }
    return [prim::draw_ring $inner p 0.5 0.5 0 $ring]
}

proc prim::mimarray_lines {prefix side per_group groups dummies columns tops bottoms ring} {
    lassign [prim::mim_plan $per_group $groups $dummies $columns] cols rows grid
    set lines {}
    set k 0
    foreach key [lsort -dictionary [dict keys $grid]] {
        set g [dict get $grid $key]
        if {$g eq "D"} {
            lappend lines "X${prefix}D$k $ring $ring sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
        } else {
            lappend lines "X${prefix}C$k [lindex $tops $g] [lindex $bottoms $g] sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
        }
        incr k
    }
    return $lines
}

proc prim::mimarray_check {p} {
    dict with p {}
    prim::number side $side 2.0 30.0
    prim::count per_group $per_group 1 64
    prim::count groups $groups 1 8
    prim::oneof dummies $dummies {0 1}
    prim::count columns $columns 0 16
    return $p
}

proc prim::mimarray {name given} {
    set p [prim::mimarray_check [prim::params mimarray {side 15.6 per_group 1 groups 1 dummies 1 columns 0} $given]]
    dict with p {}
    set ports {}
    set tops {}
    set bottoms {}
    for {set g 0} {$g < $groups} {incr g} {
        lappend ports T$g B$g
        lappend tops T$g
        lappend bottoms B$g
    }
    lappend ports RING
    return [list \
        draw [list prim::draw_mimarray $side $per_group $groups $dummies $columns $tops $bottoms RING] \
        ports $ports \
        body [prim::mimarray_lines "" $side $per_group $groups $dummies $columns $tops $bottoms RING]]
}
