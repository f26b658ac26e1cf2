namespace eval prim {
    variable dx 0.0
    variable dy 0.0
    variable labels {}
}

# draw a script with its origin moved
proc prim::at {x y script} {
    variable dx
    variable dy
    set saved [list $dx $dy]
    set dx [expr {$dx + $x}]
    set dy [expr {$dy + $y}]
    set code [catch {uplevel 1 $script} result options]
    lassign $saved dx dy
    return -options $options $result
}

proc prim::box_um {x0 y0 x1 y1} {
    variable dx
    variable dy
    set units {}
    foreach v [list [expr {min($x0, $x1) + $dx}] [expr {min($y0, $y1) + $dy}] \
                    [expr {max($x0, $x1) + $dx}] [expr {max($y0, $y1) + $dy}]] {
        lappend units [expr {round($v / 0.005)}]
    }
    lassign $units xa ya xb yb
    if {$xa == $xb || $ya == $yb} {
        prim::fail "empty box $x0 $y0 $x1 $y1"
    }
    box values ${xa}i ${ya}i ${xb}i ${yb}i
    return $units
}

proc prim::rect {layer x0 y0 x1 y1} {
    prim::box_um $x0 $y0 $x1 $y1
    paint $layer
}

proc prim::clear {layer x0 y0 x1 y1} {
    prim::box_um $x0 $y0 $x1 $y1
    erase $layer
}

# via of the named kind centred in a box, metals grown around it
proc prim::via {kind x0 y0 x1 y1} {
    set rules {
        mcon {li m1 0.00 0.06}
        via1 {m1 m2 0.06 0.06}
        via2 {m2 m3 0.06 0.06}
        via3 {m3 m4 0.06 0.06}
        via4 {m4 m5 0.19 0.19}
    }
    lassign [dict get $rules $kind] lower upper below above
    prim::rect $lower [expr {$x0 - $below}] [expr {$y0 - $below}] [expr {$x1 + $below}] [expr {$y1 + $below}]
    prim::rect $upper [expr {$x0 - $above}] [expr {$y0 - $above}] [expr {$x1 + $above}] [expr {$y1 + $above}]
    prim::rect $kind $x0 $y0 $x1 $y1
}

# port label inside a metal shape
proc prim::pin {name layer x0 y0 x1 y1} {
    variable labels
    prim::rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    lappend labels $name
}

# start a fresh top cell
proc prim::cell_begin {name} {
    variable labels
    variable dx
    variable dy
    set labels {}
    set dx 0.0
    set dy 0.0
    load $name -silent
    select top cell
    box values 0 0 0 0
}

# save the layout once every port label sits on its own metal
proc prim::cell_end {name dir} {
    variable labels
    set astray {}
    foreach label $labels {
        findlabel $label
        select clear
        select area
        set layer [setlabel layer]
        if {$layer ni [lindex [what -list] 0]} {
            lappend astray "$label ($layer)"
        }
    }
    select clear
    if {[llength $astray]} {
        prim::fail "$name: labels off their metal: [join $astray {, }]"
    }
    file mkdir $dir
    gds write [file join $dir $name.gds]
    save [file join $dir $name]
}
