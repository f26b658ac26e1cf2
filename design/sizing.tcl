source [file join [file dirname [file dirname [file normalize [info script]]]] xschem spice.tcl]

namespace eval sizing {
    variable boltzmann_ev 8.617333262e-5
    variable models {p sky130_fd_pr__pfet_01v8_lvt n sky130_fd_pr__nfet_01v8_lvt}
    variable kinds {sky130_fd_pr__pfet_01v8_lvt p sky130_fd_pr__nfet_01v8_lvt n sky130_fd_pr__cap_mim_m3_1 mim}
    variable dda_roles {m1a m2a m3 m5 m7 m9 m12 m13 m15 m16}
    variable rail_roles {mp mf ms}
    variable ta_netlist ddta2
    variable ta_cell mota2
    variable ta_ports {vdd vss vcm in op1 iset}
    variable trim_tolerance 0.01
    variable cc_factor 2.0
    variable fast_margin 1.5
    variable solver {
        .options gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-5 itl1=20000 itl2=20000
    }
    variable search_limit 8
    variable f0_tolerance 1e-4
}

proc sizing::fail {msg} {
    return -code error -errorcode SIZING "sizing: $msg"
}

proc sizing::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        sizing::fail "$name must be a positive number, got '$value'"
    }
    return $value
}

proc sizing::thermal_voltage {temp} {
    variable boltzmann_ev
    return [expr {$boltzmann_ev * ($temp + 273.15)}]
}

# distance of the source rail vs below VDD in UT
proc sizing::rail_ut {vdd vs_mv temp} {
    sizing::positive VDD $vdd
    if {![string is double -strict $vs_mv]} {
        sizing::fail "vs must be a number, got '$vs_mv'"
    }
    return [expr {($vdd - 1e-3 * $vs_mv) / [sizing::thermal_voltage $temp]}]
}

# equation 3: gain of input i of a capacitive divider
proc sizing::beta {caps i} {
    if {![llength $caps]} {
        sizing::fail "a divider needs at least one capacitor"
    }
    set sum 0.0
    foreach c $caps {
        set sum [expr {$sum + [sizing::positive "C_B" $c]}]
    }
    if {![string is integer -strict $i] || $i < 0 || $i >= [llength $caps]} {
        sizing::fail "the divider has no input $i"
    }
    return [expr {[lindex $caps $i] / $sum}]
}

# equations 5 and 6 with the conductances at the node where each
# cross-coupled pair acts: da for M9 and M10, ka for M7 and M8
proc sizing::ppf_lower {gm9 gm5 gds5 gds1 gds9} {
    return [expr {$gm9 / ($gm5 + $gds5 + $gds1 + $gds9)}]
}

proc sizing::ppf_upper {gm7 gm2 gds2 gds3 gds7} {
    return [expr {$gm7 / ($gm2 + $gds2 + $gds3 + $gds7)}]
}

proc sizing::ppf_check {m1 m2} {
    foreach {name m} [list m1 $m1 m2 $m2] {
        if {![string is double -strict $m] || $m < 0 || $m >= 1} {
            sizing::fail "$name of $m is outside 0 to 1: the PPF pair latches"
        }
    }
}

# first-stage transconductance of equation 4
proc sizing::stage_gm {gmb1 m1 m2} {
    sizing::ppf_check $m1 $m2
    sizing::positive gmb1 $gmb1
    return [expr {2.0 * $gmb1 / ((1.0 - $m1) * (1.0 - $m2))}]
}

# least Cc for about 60 degrees: second pole gm16/CL at twice the loop's
# unity-gain frequency beta Gm1/Cc
proc sizing::cc_min {beta gm1 load gm16} {
    variable cc_factor
    foreach {name v} [list beta $beta Gm1 $gm1 "load capacitance" $load gm16 $gm16] {
        sizing::positive $name $v
    }
    return [expr {$cc_factor * $beta * $gm1 * $load / $gm16}]
}

# follower bandwidth at the fast bias over the Z loop's crossover
# gm4/(2 pi C_Z)
proc sizing::fast_ratio {f_fast gm4 c_z} {
    foreach {name v} [list "follower bandwidth" $f_fast gm4 $gm4 C_Z $c_z] {
        sizing::positive $name $v
    }
    return [expr {$f_fast * 2.0 * acos(-1) * $c_z / $gm4}]
}

# a fast-biased stage that no longer follows at 10 Hz cannot close the Z loop at all
proc sizing::fast_point {f gm4 c_z} {
    if {[dict get $f fast_gain_db] > -3} {
        return [sizing::fast_ratio [dict get $f follow_fast] $gm4 $c_z]
    }
    return 0.0
}

# equation 4: open-loop gain of the MI-DDA from one input
proc sizing::dda_gain {beta gmb1 gds15 gds12 gm16 gds16 gds13 m1 m2} {
    sizing::ppf_check $m1 $m2
    foreach {name g} [list beta $beta gmb1 $gmb1 gds15 $gds15 gds12 $gds12 gm16 $gm16 gds16 $gds16 gds13 $gds13] {
        sizing::positive $name $g
    }
    set first [expr {2.0 * $gmb1 / ($gds15 + $gds12)}]
    set second [expr {$gm16 / ($gds16 + $gds13)}]
    return [expr {$beta * $first * $second / ((1.0 - $m1) * (1.0 - $m2))}]
}

# equation 8: MO-TA transconductance
proc sizing::ta_gm {eta k iset n temp} {
    foreach {name v} [list eta $eta k $k ISET $iset n $n] {
        sizing::positive $name $v
    }
    set ut [sizing::thermal_voltage $temp]
    return [expr {$eta * 4.0 * $k / (4.0 * $k + 1.0) * $iset / ($n * $ut)}]
}

# equations 17 and 18
proc sizing::omega0 {gm2 gm3 c1 c2} {
    foreach {name v} [list gm2 $gm2 gm3 $gm3 C1 $c1 C2 $c2] {
        sizing::positive $name $v
    }
    return [expr {sqrt($gm2 * $gm3 / ($c1 * $c2))}]
}

proc sizing::quality {gm2 gm3 c1 c2} {
    foreach {name v} [list gm2 $gm2 gm3 $gm3 C1 $c1 C2 $c2] {
        sizing::positive $name $v
    }
    return [expr {sqrt($c2 * $gm2 / ($c1 * $gm3))}]
}

# LP DC gain with the losses at X and Y
proc sizing::lp_dc_gain {gm1 gm2 gm3 gx gy} {
    foreach {name v} [list gm1 $gm1 gm2 $gm2 gm3 $gm3] {
        sizing::positive $name $v
    }
    foreach {name v} [list gX $gx gY $gy] {
        if {![string is double -strict $v] || $v < 0} {
            sizing::fail "$name must not be negative, got '$v'"
        }
    }
    return [expr {$gm1 * $gm2 / ($gm2 * $gm3 + $gx * ($gm3 + $gy))}]
}

# tracking of a DDA in unity feedback with loop gain avo (equation 19)
proc sizing::tracking {avo} {
    sizing::positive "open-loop gain" $avo
    return [expr {$avo / (1.0 + $avo)}]
}

# biquad with losses and tracking: LP = K / (s2 C1 C2 + s b1 + b0)
proc sizing::biquad {p} {
    dict with p {}
    foreach {name v} [list C1 $c1 C2 $c2] {
        sizing::positive $name $v
    }
    set gy3 [expr {$gy + $alpha3 * $gm3}]
    set b0 [expr {$alpha2 * $alpha3 * $gm2 * $gm3 + $gx * $gy3}]
    set b1 [expr {$c1 * $gy3 + $c2 * $gx}]
    set w0 [expr {sqrt($b0 / ($c1 * $c2))}]
    # DDTA3's tracking scales Vo2 itself, the others their gm
    set dc [expr {$dc3 * [sizing::lp_dc_gain [expr {$dc1 * $gm1}] [expr {$dc2 * $gm2}] [expr {$dc3 * $gm3}] $gx $gy]}]
    return [dict create f0 [expr {$w0 / (2.0 * acos(-1))}] \
        q [expr {$c1 * $c2 * $w0 / $b1}] dc $dc gy3 $gy3 b0 $b0]
}

# C2/C1 that gives the design Q against the losses: smaller root of
# q2 (gy3 + r gx)^2 = r b0
proc sizing::c_ratio {q gx gy3 b0} {
    set a [expr {$q * $q * $gx * $gx}]
    set b [expr {2.0 * $q * $q * $gx * $gy3 - $b0}]
    set c [expr {$q * $q * $gy3 * $gy3}]
    if {$a == 0} {
        return [expr {-$c / $b}]
    }
    set disc [expr {$b * $b - 4.0 * $a * $c}]
    if {$disc < 0} {
        sizing::fail "no C2/C1 reaches Q of $q against gX of $gx S"
    }
    return [expr {(-$b - sqrt($disc)) / (2.0 * $a)}]
}

# least and greatest of a column over rows, with the rows' corners
proc sizing::extremes {rows column} {
    if {![llength $rows]} {
        sizing::fail "no rows to pick $column from"
    }
    set low {}
    set high {}
    foreach row $rows {
        set v [dict get $row $column]
        set where "[dict get $row corner] [dict get $row vdd] V"
        if {$low eq "" || $v < [lindex $low 1]} {
            set low [list $where $v]
        }
        if {$high eq "" || $v > [lindex $high 1]} {
            set high [list $where $v]
        }
    }
    return [list {*}$low {*}$high]
}

# corners and supplies of a locked limits file
proc sizing::corners {path} {
    if {![file readable $path]} {
        sizing::fail "no limits file $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set corners {}
    set supplies {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {[regexp {^at\s*=\s*\{.*vdd\s*=\s*([0-9.eE+-]+)} $line - vdd]} {
            lappend supplies $vdd
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line - key value]} {
            sizing::fail "$path: unreadable corner line '$line'"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }
    if {![llength $corners]} {
        sizing::fail "$path holds no corner"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                sizing::fail "$path: a corner has no $key"
            }
        }
        sizing::oneof "process of [dict get $corner name]" [dict get $corner process] {tt ss ff sf fs}
        sizing::positive "vdd of [dict get $corner name]" [dict get $corner vdd]
        if {![string is double -strict [dict get $corner temp]]} {
            sizing::fail "temp of [dict get $corner name] is not a number"
        }
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {"tt" ni $names} {
        sizing::fail "$path has no tt corner to set ISET at"
    }
    return [list $corners [lsort -unique -real $supplies]]
}

proc sizing::oneof {name value choices} {
    if {$value ni $choices} {
        sizing::fail "$name must be one of [join $choices {, }], got '$value'"
    }
    return $value
}

proc sizing::echo {name expression} {
    return [list "let $name = $expression" "echo \"fig $name = \$&$name\""]
}

# subcircuits of a netlist: ports and element cards of each, by name
proc sizing::subckts {text} {
    set subckts {}
    set name {}
    foreach card [spice::cards $text] {
        set words [spice::words $card]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            set ports [string tolower [lsearch -all -inline -not [lrange $words 2 end] *=*]]
            dict set subckts $name [dict create ports $ports cards {}]
        } elseif {$head eq ".ends"} {
            set name {}
        } elseif {$name ne "" && ![string match .* $head]} {
            set cards [dict get $subckts $name cards]
            lappend cards $words
            dict set subckts $name cards $cards
        }
    }
    return $subckts
}

# devices of a cell, flattened through the cells that the netlist defines.
# An inner device is named instance.device, and its inner nets likewise.
proc sizing::flatten {subckts cell {prefix ""} {map {}}} {
    variable kinds
    set devices {}
    foreach words [dict get $subckts $cell cards] {
        set name $prefix[string tolower [lindex $words 0]]
        set nodes [string tolower [lsearch -all -inline -not [lrange $words 1 end] *=*]]
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        set spec [dict create nets $nets]
        foreach word [lsearch -all -inline [lrange $words 1 end] *=*] {
            regexp {^([^=]+)=(.*)$} $word - key value
            dict set spec [string tolower $key] $value
        }
        if {[dict exists $kinds $model]} {
            dict set spec type [dict get $kinds $model]
        } else {
            dict set spec type $model
        }
        dict set devices $name $spec
        if {![dict exists $kinds $model] && [dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nets]} {
                sizing::fail "[string toupper $name] has [llength $nets] nodes, $model has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            set devices [dict merge $devices [sizing::flatten $subckts $model $name. $inner]]
        }
    }
    return $devices
}

proc sizing::same {have want} {
    if {[string is double -strict $have] && [string is double -strict $want]} {
        return [expr {abs($have - $want) <= 1e-9 * max(abs($have), abs($want))}]
    }
    return [expr {$have eq $want}]
}

# the netlist must hold exactly the table's devices, and the pair's own
# divider (R_MOS and C_B units) the divider of the table
proc sizing::check_netlist {path dda divider} {
    if {![file readable $path]} {
        sizing::fail "no netlist $path (make netlists writes it)"
    }
    set in [open $path]
    set subckts [sizing::subckts [read $in]]
    close $in
    set cell [dict get $dda cell]
    if {![dict exists $subckts $cell]} {
        sizing::fail "$path holds no .subckt $cell"
    }
    if {[dict get $subckts $cell ports] ne [dict get $dda ports]} {
        sizing::fail "$cell has ports [dict get $subckts $cell ports], the table [dict get $dda ports]"
    }
    set found [sizing::flatten $subckts $cell]
    set table [dict get $dda devices]

    dict for {name want} $table {
        set label [string toupper $name]
        if {![dict exists $found $name]} {
            sizing::fail "$path has no $label of the device table"
        }
        set have [dict merge {nf 1 m 1} [dict get $found $name]]
        foreach key {type w l nf m nets} {
            if {![dict exists $want $key]} {
                continue
            }
            if {![dict exists $have $key]} {
                sizing::fail "$label has no $key, the table [dict get $want $key]"
            }
            set ok [expr {$key eq "nets" ? [dict get $have $key] eq [dict get $want $key] : [sizing::same [dict get $have $key] [dict get $want $key]]}]
            if {!$ok} {
                sizing::fail "$label has $key [dict get $have $key], the table [dict get $want $key]"
            }
        }
        if {[dict exists $have mult] && ![sizing::same [dict get $have mult] [dict get $have m]]} {
            sizing::fail "$label has mult [dict get $have mult] but m [dict get $have m]"
        }
    }

    set rmos [dict get $divider rmos]
    set side [dict get $divider cb_side]
    set count_rmos 0
    set count_cb 0
    dict for {name have} $found {
        if {[dict exists $table $name]} {
            continue
        }
        set owner [lindex [split $name .] 0]
        set inside [expr {[string first . $name] > 0 && [dict exists $table $owner]}]
        set type [dict get $have type]
        if {$inside && $type eq [dict get $rmos type] && [dict exists $have w] && [dict exists $have l]
            && [sizing::same [dict get $have w] [dict get $rmos w]] && [sizing::same [dict get $have l] [dict get $rmos l]]} {
            incr count_rmos
            continue
        }
        if {$inside && $type eq "mim" && [dict exists $have w] && [dict exists $have l]
            && [sizing::same [dict get $have w] $side] && [sizing::same [dict get $have l] $side]} {
            if {[llength [lsort -unique [dict get $have nets]]] > 1} {
                incr count_cb
            }
            continue
        }
        sizing::fail "$path holds [string toupper $name] ($type), which the device table lacks"
    }
    set inputs [expr {2 * [llength [dict get $divider cb]]}]
    set want_rmos [expr {$inputs * 2 * [dict get $rmos stack]}]
    if {$count_rmos != $want_rmos || $count_cb != $inputs} {
        sizing::fail "the pair holds $count_rmos R_MOS devices and $count_cb C_B units, the divider $want_rmos and $inputs"
    }

    set units 0
    dict for {name want} $table {
        if {[dict get $want role] eq "cc"} {
            if {!([sizing::same [dict get $want w] $side] && [sizing::same [dict get $want l] $side])} {
                sizing::fail "[string toupper $name] is not a C_B-sized unit"
            }
            incr units [dict get $want m]
        }
    }
    set unit [lindex [dict get $divider cb] 0]
    if {![sizing::same [expr {$units * $unit}] [dict get $dda cc]]} {
        sizing::fail "Cc of [dict get $dda cc] F is not its $units units of $unit F"
    }
    return [dict size $table]
}

# the MO-TA cell: the ports that the deck wires, and the input and
# degeneration devices at the table's sizes that k is taken from
proc sizing::check_ta {path cell ta} {
    variable ta_ports
    if {![file readable $path]} {
        sizing::fail "no netlist $path (make netlists writes it)"
    }
    set in [open $path]
    set subckts [sizing::subckts [read $in]]
    close $in
    if {![dict exists $subckts $cell]} {
        sizing::fail "$path holds no .subckt $cell"
    }
    if {[dict get $subckts $cell ports] ne $ta_ports} {
        sizing::fail "$cell has ports [dict get $subckts $cell ports], the deck wires $ta_ports"
    }
    set found [sizing::flatten $subckts $cell]
    foreach {name role} {xm1 input xm2 input xm11 degeneration xm12 degeneration} {
        set label "[string toupper $name] of $cell"
        if {![dict exists $found $name]} {
            sizing::fail "$path has no $label"
        }
        set have [dict merge {nf 1} [dict get $found $name]]
        set want [dict merge {nf 1} [dict get $ta $role]]
        foreach key {type w l nf} {
            if {![dict exists $have $key] || ![sizing::same [dict get $have $key] [dict get $want $key]]} {
                set value [expr {[dict exists $have $key] ? [dict get $have $key] : "none"}]
                sizing::fail "$label has $key $value, the table's $role [dict get $want $key]"
            }
        }
    }
}

# sum of one figure over the table's instances of a role, m included
proc sizing::role_parameter {dda role key} {
    variable models
    set terms {}
    dict for {name spec} [dict get $dda devices] {
        if {[dict get $spec role] eq $role} {
            lappend terms "@m.xdut.$name.m[dict get $models [dict get $spec type]]\[$key\]"
        }
    }
    if {![llength $terms]} {
        sizing::fail "the device table has no $role"
    }
    return [join $terms " + "]
}

# MI-DDA in unity gain: every Y input at VCM, IBIAS from its own supply
proc sizing::dda_lines {dda netlist} {
    return [list ".include $netlist" "Vddd vddd 0 {vdd}" \
        "Vyp1 yp1 0 dc {vdd/2} ac 1" "Vyp2 yp2 vcm 0" "Vyn1 yn1 vcm 0" "Vyn2 yn2 vcm 0" \
        "Ibias vddd ibias [dict get $dda ibias]" "Cload w 0 [dict get $dda load]" \
        "Xdut vddd 0 vcm yp1 yp2 yn1 yn2 w ibias [dict get $dda cell]"]
}

# MO-TA cell on its own: input from Vtin, output held at VCM, ISET from VDD
proc sizing::ta_lines {cell iset} {
    return [list "Xta vdd 0 vcm tin top iset $cell" "Vtin tin vcm 0 ac 1" "Vtop top vcm 0" "Iset vdd iset $iset"]
}

# gm into the held output at 1 Hz, the output conductance with the input
# at rest, then gm at the fast ISET
proc sizing::ta_ac_lines {iset} {
    return [list "ac lin 1 1 1" {*}[sizing::echo gm_ta "real(i(vtop))"] \
        "alter vtin acmag = 0" "alter vtop acmag = 1" "ac lin 1 1 1" {*}[sizing::echo gout_ta "-real(i(vtop))"] \
        "alter vtin acmag = 1" "alter vtop acmag = 0" "alter iset dc = [expr {$iset * sqrt(10)}]" "ac lin 1 1 1" \
        {*}[sizing::echo gm_ta_fast "real(i(vtop))"] "alter iset dc = $iset"]
}

# input device XM1 of the MO-TA instance
proc sizing::ta_parameter {ta key} {
    variable models
    return "@m.xta.xm1.m[dict get $models [dict get $ta input type]]\[$key\]"
}

# degeneration over input in W/L, both widths totals over the fingers
proc sizing::ta_k {ta} {
    foreach role {input degeneration} {
        set w [sizing::positive "W of the $role" [dict get $ta $role w]]
        set l [sizing::positive "L of the $role" [dict get $ta $role l]]
        set squares($role) [expr {double($w) / $l}]
    }
    return [expr {$squares(degeneration) / $squares(input)}]
}

# deck of one corner and supply
proc sizing::deck {design corner vdd iset pdk netlist} {
    variable dda_roles
    variable rail_roles
    variable ta_cell
    set name [dict get $corner name]
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set dda [dict get $design dda]
    set lines [list "sizing operating points at $name, $vdd V, $temp C" \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".temp $temp" ".param vdd=$vdd" "Vdd vdd 0 {vdd}" "Vcm vcm 0 {vdd/2}"]
    lappend lines {*}[sizing::dda_lines $dda $netlist]
    lappend lines {*}[sizing::ta_lines $ta_cell $iset]
    lappend lines {*}[sizing::solver_lines]

    set devices {}
    foreach role [concat $dda_roles $rail_roles] {
        foreach key {gm gmbs gds id} {
            lappend devices {*}[sizing::echo ${role}_$key "abs([sizing::role_parameter $dda $role $key])"]
        }
    }
    foreach key {gm gmbs gds id} {
        lappend devices {*}[sizing::echo ta_$key "abs([sizing::ta_parameter [dict get $design ta] $key])"]
    }
    lappend devices {*}[sizing::echo supply_na "-1e9 * i(vddd)"] \
        {*}[sizing::echo w_mv "(v(w) - v(vcm)) * 1000"] \
        {*}[sizing::echo vs_mv "v(xdut.vs) * 1000"]
    set level [expr {$vdd / 2.0}]
    set step 0.01
    foreach {suffix gmin} {"" 1e-15 _alt 1e-18} {
        lappend lines "option gmin=$gmin" "alter vyp1 dc = $level" "op"
        if {$suffix eq ""} {
            lappend lines {*}$devices
        }
        lappend lines {*}[sizing::echo bulk_mv$suffix "(v(xdut.bulk_p) - v(vcm)) * 1000"] \
            {*}[sizing::echo bulk_n_mv$suffix "(v(xdut.bulk_n) - v(vcm)) * 1000"] \
            "let bulk0 = v(xdut.bulk_p)" {set bulk0 = "$&bulk0"} "let input0 = i(vyp1)" {set input0 = "$&input0"} \
            "alter vyp1 dc = [expr {$level + $step}]" "op" \
            {*}[sizing::echo beta_dc$suffix "(v(xdut.bulk_p) - \$bulk0) / $step"] \
            {*}[sizing::echo g_div$suffix "-(i(vyp1) - \$input0) / $step"]
    }
    lappend lines "option gmin=1e-15" "alter vyp1 dc = $level" \
        "ac lin 1 [dict get $design f0] [dict get $design f0]" \
        {*}[sizing::echo beta_f0 "mag(v(xdut.bulk_p))"] \
        {*}[sizing::echo c_div "mag(imag(i(vyp1))) / (2 * pi * [dict get $design f0])"] \
        {*}[sizing::echo loop_f0 "mag(v(xdut.bulk_n) / (v(xdut.bulk_p) - v(xdut.bulk_n)))"] \
        "ac lin 1 1e-5 1e-5" \
        {*}[sizing::echo loop_dc "mag(v(xdut.bulk_n) / (v(xdut.bulk_p) - v(xdut.bulk_n)))"] \
        {*}[sizing::ta_ac_lines $iset] \
        "ac dec 20 10 1e6" "meas ac follow when vdb(w)=-3" {*}[sizing::echo follow_hz follow] \
        "alter ibias dc = [dict get $dda ibias_fast]" "op" \
        "ac dec 20 10 1e6" {*}[sizing::echo fast_gain_db "vdb(w)\[0\]"] \
        "if fast_gain_db > -3" "meas ac follow_f when vdb(w)=-3" "else" "let follow_f = 0" "end" \
        {*}[sizing::echo follow_fast follow_f] \
        ".endc" ".end"
    return [join $lines \n]
}

# solver settings of every deck. optran without its transient keeps a
# failed operating point failed instead of taking the end of a transient.
proc sizing::solver_lines {} {
    variable solver
    return [list [string trim $solver] ".control" "optran 1 1 1 0 0 0"]
}

proc sizing::figure_names {} {
    variable dda_roles
    variable rail_roles
    set names {}
    foreach role [concat $dda_roles $rail_roles ta] {
        foreach key {gm gmbs gds id} {
            lappend names ${role}_$key
        }
    }
    return [concat $names {supply_na w_mv vs_mv bulk_mv bulk_n_mv beta_dc g_div bulk_mv_alt bulk_n_mv_alt beta_dc_alt g_div_alt
        beta_f0 c_div loop_f0 loop_dc gm_ta gm_ta_fast gout_ta follow_hz fast_gain_db follow_fast}]
}

# figures printed by a run; every name once, every value a finite number
proc sizing::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|singular matrix|no convergence|timestep too small} $line]} {
            sizing::fail "ngspice reports '[string trim $line]'"
        }
        if {![string match "fig *" $line]} {
            continue
        }
        if {![regexp {^fig (\w+) = (\S+)$} $line - name value]} {
            sizing::fail "unreadable figure line '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            sizing::fail "$name is not a number: '$value'"
        }
        if {[dict exists $found $name]} {
            sizing::fail "$name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            sizing::fail "ngspice printed no $name"
        }
    }
    return $found
}

# run folder with its deck and a one-thread .spiceinit
proc sizing::folder {dir text {init {set ngbehavior=hsa}}} {
    file mkdir $dir
    set out [open [file join $dir deck.sp] w]
    puts $out $text
    close $out
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\n$init"
    close $out
}

proc sizing::prepare {design corner vdd iset dir pdk netlist} {
    sizing::folder $dir [sizing::deck $design $corner $vdd $iset $pdk $netlist]
    return [list $dir [sizing::figure_names]]
}

# runs of prepared folders, at most jobs at once, one ngspice thread each
proc sizing::run {runs jobs} {
    set results {}
    for {set first 0} {$first < [llength $runs]} {incr first $jobs} {
        set open {}
        foreach run [lrange $runs $first [expr {$first + $jobs - 1}]] {
            lassign $run dir names
            set here [pwd]
            cd $dir
            set chan [open "|ngspice -b deck.sp 2>@1"]
            cd $here
            lappend open $chan $dir $names
        }
        set failed {}
        foreach {chan dir names} $open {
            set log [read $chan]
            set status [catch {close $chan} message]
            set out [open [file join $dir run.out] w]
            puts -nonewline $out $log
            close $out
            if {$status} {
                set reason [lindex [regexp -inline -line {^Error:.*$} $log] 0]
                lappend failed "ngspice failed in $dir: [expr {$reason ne "" ? $reason : $message}]"
            } elseif {[catch {sizing::figures $log $names} figures]} {
                lappend failed "$dir: $figures"
            } else {
                lappend results $figures
            }
        }
        if {[llength $failed]} {
            sizing::fail [join $failed "\n"]
        }
    }
    return $results
}

# MI-DDA and MO-TA figures of one run
proc sizing::ddta {figures temp} {
    variable dda_roles
    set f $figures
    foreach role $dda_roles {
        foreach key {gm gmbs gds id} {
            set $role$key [dict get $f ${role}_$key]
        }
    }
    set m1 [sizing::ppf_lower $m9gm $m5gm $m5gds $m1agds $m9gds]
    set m2 [sizing::ppf_upper $m7gm $m2agm $m2agds $m3gds $m7gds]
    set gm_stage [sizing::stage_gm $m1agmbs $m1 $m2]
    set avo_f0 [sizing::dda_gain [dict get $f beta_f0] $m1agmbs $m15gds $m12gds $m16gm $m16gds $m13gds $m1 $m2]

    # DC figures of the bulk at the worse of two solver settings
    set beta_dc [expr {min([dict get $f beta_dc], [dict get $f beta_dc_alt])}]
    set g_div [expr {max([dict get $f g_div], [dict get $f g_div_alt])}]
    set avo_dc [sizing::dda_gain $beta_dc $m1agmbs $m15gds $m12gds $m16gm $m16gds $m13gds $m1 $m2]
    set eta [expr {[dict get $f ta_gmbs] / [dict get $f ta_gm]}]
    set n [expr {[dict get $f ta_id] / ([dict get $f ta_gm] * [sizing::thermal_voltage $temp])}]

    # OP1 is a + output, so a gm below zero means a wrong output
    foreach {name key} {"MO-TA gm" gm_ta "MO-TA gm at the fast bias" gm_ta_fast "MO-TA output conductance" gout_ta} {
        sizing::positive $name [dict get $f $key]
    }
    return [dict create m1 $m1 m2 $m2 gm_stage $gm_stage gm16 $m16gm avo_f0 $avo_f0 avo_dc $avo_dc \
        eta $eta n $n gm [dict get $f gm_ta] gm_fast [dict get $f gm_ta_fast] gout [dict get $f gout_ta] \
        g_div [sizing::positive "divider load" $g_div] c_div [dict get $f c_div] \
        beta_dc $beta_dc beta_f0 [dict get $f beta_f0]]
}

# gm1 = trim gm, C2 = ratio C1; X carries DDTA1 OP1, DDTA3 ON1 and the
# divider of DDTA2, Y carries DDTA2 OP1, DDTA3 ON2 and that of DDTA3
proc sizing::predict {design ddta trim ratio} {
    dict with ddta {}
    set c1 [expr {[dict get $design c1] + $c_div}]
    set c2 [expr {$ratio * [dict get $design c1] + $c_div}]
    set gx [expr {($trim + 1.0) * $gout + $g_div}]
    set gy [expr {2.0 * $gout + $g_div}]
    set ac [sizing::tracking $avo_f0]
    set dc [sizing::tracking $avo_dc]
    set p [dict create c1 $c1 c2 $c2 gx $gx gy $gy gm1 [expr {$trim * $gm}] gm2 $gm gm3 $gm \
        alpha2 $ac alpha3 $ac dc1 $dc dc2 $dc dc3 $dc]
    return [dict merge $p [sizing::biquad $p]]
}

# trims at one run: C2/C1 for the design Q, then gm1/gm3 for 0 dB; the
# DC gain and the terms of Q do not depend on C2
proc sizing::trims {design ddta} {
    set c1 [expr {[dict get $design c1] + [dict get $ddta c_div]}]
    set trim 1.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set p [sizing::predict $design $ddta $trim 1.0]
        set ratio_eff [sizing::c_ratio [dict get $design q] [dict get $p gx] [dict get $p gy3] [dict get $p b0]]
        set ratio [expr {($ratio_eff * $c1 - [dict get $ddta c_div]) / [dict get $design c1]}]
        set trim [expr {$trim / [dict get $p dc]}]
    }
    return [list $trim $ratio]
}

proc sizing::row {corner vdd iset p ddta} {
    return [dict create corner [dict get $corner name] vdd $vdd temp [dict get $corner temp] \
        iset_na [expr {$iset * 1e9}] \
        gm1_ns [expr {[dict get $p gm1] * 1e9}] gm2_ns [expr {[dict get $p gm2] * 1e9}] \
        gm3_ns [expr {[dict get $p gm3] * 1e9}] gm4_ns [expr {[dict get $p gm3] * 1e9}] \
        gx_ns [expr {[dict get $p gx] * 1e9}] gy_ns [expr {[dict get $p gy] * 1e9}] \
        c1_pf [expr {[dict get $p c1] * 1e12}] c2_pf [expr {[dict get $p c2] * 1e12}] \
        f0_hz [dict get $p f0] q [dict get $p q] lp_dc_gain_db [expr {20.0 * log10([dict get $p dc])}] \
        avo_db [expr {20.0 * log10([dict get $ddta avo_f0])}] avo_dc_db [expr {20.0 * log10([dict get $ddta avo_dc])}] \
        m1 [dict get $ddta m1] m2 [dict get $ddta m2] \
        beta_f0 [dict get $ddta beta_f0] beta_dc [dict get $ddta beta_dc] \
        gm_eq8_ns [expr {1e9 * [dict get $ddta gm_eq8]}] bulk_mv [dict get $ddta bulk_mv] \
        bulk_mv_alt [dict get $ddta bulk_mv_alt] loop_f0_db [expr {20.0 * log10([dict get $ddta loop_f0])}] \
        loop_dc_db [expr {20.0 * log10([dict get $ddta loop_dc])}] \
        cc_min_pf [expr {1e12 * [dict get $ddta cc_min]}] fast_ratio [dict get $ddta fast_ratio] \
        vs_mv [dict get $ddta vs_mv] vdd_vs_ut [sizing::rail_ut $vdd [dict get $ddta vs_mv] [dict get $corner temp]]]
}

proc sizing::columns {} {
    return {
        corner %s vdd %.2f temp %g iset_na %.4f gm1_ns %.3f gm2_ns %.3f gm3_ns %.3f gm4_ns %.3f
        gx_ns %.4f gy_ns %.4f c1_pf %.3f c2_pf %.3f f0_hz %.2f q %.4f lp_dc_gain_db %.3f
        avo_db %.2f avo_dc_db %.2f m1 %.3f m2 %.3f beta_f0 %.4f beta_dc %.4f gm_eq8_ns %.3f
        bulk_mv %.1f bulk_mv_alt %.1f loop_f0_db %.2f loop_dc_db %.2f cc_min_pf %.3f fast_ratio %.3f
        vs_mv %.1f vdd_vs_ut %.2f
    }
}

proc sizing::csv {rows} {
    set lines [list "# generated by design/sizing.tcl (make sizing); do not edit"]
    lappend lines [join [dict keys [sizing::columns]] ,]
    foreach row $rows {
        set cells {}
        dict for {column fmt} [sizing::columns] {
            lappend cells [format $fmt [dict get $row $column]]
        }
        lappend lines [join $cells ,]
    }
    return [join $lines \n]\n
}

proc sizing::measure {design corner iset f} {
    set ddta [sizing::ddta $f [dict get $corner temp]]
    foreach key {bulk_mv bulk_mv_alt bulk_n_mv bulk_n_mv_alt supply_na w_mv vs_mv loop_f0 loop_dc mp_id mf_id ms_id} {
        dict set ddta $key [dict get $f $key]
    }
    set k [sizing::ta_k [dict get $design ta]]
    dict set ddta gm_eq8 [sizing::ta_gm [dict get $ddta eta] $k $iset [dict get $ddta n] [dict get $corner temp]]

    # Cc rule at the capacitive beta, the fast bias at the measured one
    set dda [dict get $design dda]
    set beta [sizing::beta [dict get $design divider cb] 0]
    dict set ddta cc_min [sizing::cc_min $beta [dict get $ddta gm_stage] [dict get $dda load] [dict get $ddta gm16]]
    dict set ddta fast_ratio [sizing::fast_point $f [dict get $ddta gm_fast] [dict get $design c_z]]
    return $ddta
}

# ISET for the design f0 at tt and the nominal supply, with the trims
proc sizing::search {design corner vdd dir pdk netlist} {
    variable search_limit
    variable f0_tolerance
    set iset [dict get $design iset_start]
    for {set pass 1} {$pass <= $search_limit} {incr pass} {
        set run [sizing::prepare $design $corner $vdd $iset [file join $dir search$pass] $pdk $netlist]
        set ddta [sizing::measure $design $corner $iset [lindex [sizing::run [list $run] 1] 0]]
        lassign [sizing::trims $design $ddta] trim ratio
        set f0 [dict get [sizing::predict $design $ddta $trim $ratio] f0]
        puts [format "sizing: pass %d, ISET %.4f nA, f0 %.2f Hz" $pass [expr {$iset * 1e9}] $f0]
        if {abs($f0 / [dict get $design f0] - 1.0) < $f0_tolerance} {
            return [list $iset $trim $ratio]
        }
        set iset [expr {$iset * [dict get $design f0] / $f0}]
    }
    sizing::fail "ISET search did not reach [dict get $design f0] Hz in $search_limit passes"
}

# Cc against its least value at every point
proc sizing::check_cc {rows cc} {
    foreach row $rows {
        set least [expr {1e-12 * [dict get $row cc_min_pf]}]
        if {$cc < $least} {
            sizing::fail [format "Cc of %.3f pF is below the %.3f pF that about 60 degrees needs at %s %.2f V" \
                [expr {$cc * 1e12}] [dict get $row cc_min_pf] [dict get $row corner] [dict get $row vdd]]
        }
    }
}

# the follower at the fast bias against the margin above the Z loop at
# every point
proc sizing::check_fast {rows dda} {
    variable fast_margin
    if {![llength $rows]} {
        sizing::fail "no point to hold the fast bias to"
    }
    lassign [sizing::extremes $rows fast_ratio] worst_at worst
    set fast [dict get $dda ibias_fast]
    puts [format "sizing: ibias_fast %.4g nA (%.4g x IBIAS) puts the follower at %.3f x the Z loop's crossover at worst, at %s" \
        [expr {$fast * 1e9}] [expr {$fast / [dict get $dda ibias]}] $worst $worst_at]
    # a miss of the margin is a design figure, listed and not fatal
    if {$worst < $fast_margin} {
        puts [format "sizing: miss: the follower at ibias_fast is %.3f x the Z loop's crossover at %s, below %.2f" \
            $worst $worst_at $fast_margin]
    }
    return $worst
}

# DDTA1's drawn output width against the trim found at tt
proc sizing::check_trim {drawn trim} {
    variable trim_tolerance
    sizing::positive "the drawn trim of DDTA1" $drawn
    sizing::positive "gm1/gm3" $trim
    puts [format "sizing: DDTA1 outputs drawn at %.4f x, gm1/gm3 at tt %.4f" $drawn $trim]
    set off [expr {$drawn / $trim - 1.0}]
    if {abs($off) > $trim_tolerance} {
        sizing::fail [format "DDTA1 outputs are drawn at %.4f x, %+.2f %% off the gm1/gm3 of %.4f at tt.\
            Set variants ddta1 trim in design/table.tcl within %g %% of it." $drawn [expr {100 * $off}] $trim [expr {100 * $trim_tolerance}]]
    }
}

proc sizing::report {row ddta} {
    puts [format "sizing: %s %.2f V: m1 %.4f, m2 %.4f, A beta %.1f dB in band and %.1f dB at DC (simulated loop %.1f dB at f0, %.1f dB at DC),\
        bulk_p %+.1f / %+.1f mV, bulk_n %+.1f / %+.1f mV, W %+.1f mV, vs %.1f mV, %.2f UT below VDD (MP %.2f nA, MF %.2f nA, MS %.2f nA),\
        supply %.1f nA, Cc at least %.3f pF, follower at the fast bias %.3f x the Z loop,\
        MO-TA gm %.3f nS (equation 8 %.3f nS), gout %.4f nS per output" \
        [dict get $row corner] [dict get $row vdd] [dict get $ddta m1] [dict get $ddta m2] \
        [dict get $row avo_db] [dict get $row avo_dc_db] [dict get $row loop_f0_db] [dict get $row loop_dc_db] \
        [dict get $ddta bulk_mv] [dict get $ddta bulk_mv_alt] [dict get $ddta bulk_n_mv] [dict get $ddta bulk_n_mv_alt] \
        [dict get $ddta w_mv] [dict get $row vs_mv] [dict get $row vdd_vs_ut] \
        [expr {1e9 * [dict get $ddta mp_id]}] [expr {1e9 * [dict get $ddta mf_id]}] [expr {1e9 * [dict get $ddta ms_id]}] \
        [dict get $ddta supply_na] [dict get $row cc_min_pf] [dict get $row fast_ratio] \
        [dict get $row gm2_ns] [dict get $row gm_eq8_ns] [expr {1e9 * [dict get $ddta gout]}]]
}

proc sizing::main {root out dir jobs} {
    variable ta_netlist
    variable ta_cell
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    source [file join $root design table.tcl]

    # the DDTA netlist carries the MI-DDA and the pair as well
    set netlist [file join $root build xschem $ta_netlist.spice]
    set count [sizing::check_netlist $netlist [dict get $design dda] [dict get $design divider]]
    sizing::check_ta $netlist $ta_cell [dict get $design ta]
    puts "sizing: $netlist holds the $count devices of the table and $ta_cell"
    lassign [sizing::corners [file join $root signoff biquad.limits.toml]] corners extra
    set nominal {}
    foreach corner $corners {
        if {[dict get $corner name] eq "tt"} {
            set nominal $corner
        }
    }
    lassign [sizing::search $design $nominal [dict get $nominal vdd] $dir $pdk $netlist] iset trim ratio
    puts [format "sizing: ISET %.4f nA, gm1/gm3 %.4f, C2/C1 %.4f" [expr {$iset * 1e9}] $trim $ratio]

    set points {}
    set runs {}
    foreach corner $corners {
        set supplies [dict get $corner vdd]
        foreach vdd $extra {
            if {$vdd != [dict get $corner vdd]} {
                lappend supplies $vdd
            }
        }
        foreach vdd $supplies {
            lappend points $corner $vdd
            lappend runs [sizing::prepare $design $corner $vdd $iset [file join $dir [dict get $corner name]_$vdd] $pdk $netlist]
        }
    }
    set rows {}
    foreach {corner vdd} $points f [sizing::run $runs $jobs] {
        set ddta [sizing::measure $design $corner $iset $f]
        set p [sizing::predict $design $ddta $trim $ratio]
        set row [sizing::row $corner $vdd $iset $p $ddta]
        sizing::report $row $ddta
        lappend rows $row
    }
    foreach column {f0_hz q lp_dc_gain_db bulk_mv vs_mv vdd_vs_ut m1 m2 avo_db avo_dc_db cc_min_pf} {
        lassign [sizing::extremes $rows $column] low_at low high_at high
        puts [format "sizing: %s from %.4g (%s) to %.4g (%s)" $column $low $low_at $high $high_at]
    }
    sizing::check_cc $rows [dict get $design dda cc]
    sizing::check_fast $rows [dict get $design dda]
    sizing::check_trim [dict get $design variants ddta1 trim] $trim
    set file [open $out w]
    puts -nonewline $file [sizing::csv $rows]
    close $file
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv out dir jobs
    if {[catch {sizing::main [file dirname [file dirname [file normalize [info script]]]] $out $dir $jobs} message]} {
        puts stderr $message
        exit 1
    }
}
