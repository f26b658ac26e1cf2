namespace eval prim {
    variable grid 0.005
    variable netlist {}
}

proc prim::fail {msg} {
    return -code error -errorcode PRIM "prim: $msg"
}

proc prim::g {v} {
    variable grid
    return [format %.3f [expr {round(double($v) / $grid) * $grid}]]
}

proc prim::number {name value {min ""} {max ""}} {
    if {![string is double -strict $value]} {
        prim::fail "$name must be a number, got '$value'"
    }
    if {$min ne "" && $value < $min} {
        prim::fail "$name of $value is below $min"
    }
    if {$max ne "" && $value > $max} {
        prim::fail "$name of $value is above $max"
    }
    return $value
}

proc prim::count {name value {min 1} {max ""}} {
    if {![string is integer -strict $value]} {
        prim::fail "$name must be a whole number, got '$value'"
    }
    return [prim::number $name $value $min $max]
}

proc prim::oneof {name value choices} {
    if {$value ni $choices} {
        prim::fail "$name must be one of [join $choices {, }], got '$value'"
    }
    return $value
}

# parameter dicts: defaults merged, unknown keys refused
proc prim::params {proc defaults given} {
    if {[catch {dict size $given}] || [llength $given] % 2} {
        prim::fail "$proc: parameters are not a key-value list: '$given'"
    }
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            prim::fail "$proc: unknown parameter '$key'"
        }
    }
    return [dict merge $defaults $given]
}

# device limits of the kit models
proc prim::device_check {type w l} {
    prim::oneof type $type {p n}
    prim::number W $w
    prim::number L $l
    if {$type eq "p" && $l < 0.35} {
        prim::fail "pfet_01v8_lvt L of $l um is below 0.35 um"
    }
    if {$type eq "n" && $l < 0.15} {
        prim::fail "nfet_01v8_lvt L of $l um is below 0.15 um"
    }
    if {$w < 0.42} {
        prim::fail "[prim::model $type] W of $w um is below 0.42 um"
    }
}

# diffusion, channel, contact, tap and tap contact of a device type
proc prim::layers {type} {
    return [dict get {
        p {pdiff pfetlvt pdc nsd nsc}
        n {ndiff nfetlvt ndc psd psc}
    } $type]
}

proc prim::model {type} {
    return [dict get {p sky130_fd_pr__pfet_01v8_lvt n sky130_fd_pr__nfet_01v8_lvt} $type]
}

# mim capacitance from the kit's area and fringe figures
proc prim::mim_ff {w l} {
    return [expr {2.0 * $w * $l + 0.19 * 2.0 * ($w + $l)}]
}

# square side that gives a target capacitance in fF
proc prim::mim_side {c_ff} {
    prim::number "C_B" $c_ff 0.001
    set side [expr {(-0.76 + sqrt(0.76 * 0.76 + 8.0 * $c_ff)) / 4.0}]
    set side [expr {round($side / 0.01) * 0.01}]
    if {$side < 2.0} {
        prim::fail "a MIM unit of $c_ff fF is below the kit's 2 um side"
    }
    if {$side > 30.0} {
        prim::fail "a MIM unit of $c_ff fF is above the kit's 30 um side"
    }
    return [format %.2f $side]
}

# drain and source junctions of a device on diffusion strips {width devices},
# each strip split evenly among the devices on it and counted with its whole
# outline as perimeter, as Magic's extraction counts it
proc prim::junctions {w drain source} {
    set figures {}
    foreach strip [list $drain $source] {
        lassign $strip width devices
        lappend figures [expr {$w * $width / $devices}] [expr {2.0 * ($w + $width) / $devices}]
    }
    lassign $figures ad pd as ps
    return [format "ad=%.6g as=%.6g pd=%.6g ps=%.6g" $ad $as $pd $ps]
}

# strip k of a row of strip widths with a gate between each two
proc prim::strip {widths k} {
    set devices [expr {($k > 0) + ($k < [llength $widths] - 1)}]
    return [list [lindex $widths $k] $devices]
}
