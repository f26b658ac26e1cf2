package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem spice.tcl]

namespace eval mota {
    variable root $::root
    variable cases [file join $::root tests cases mota]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable iset 6.3e-9
    variable temp 27
    variable vdd 0.5
    variable runs {}
}

proc mota::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc mota::spill {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc mota::netlist {root variant} {
    set path [file join $root build xschem $variant.spice]
    if {![file exists $path]} {
        error "build/xschem/$variant.spice is missing, make netlists writes it"
    }
    return $path
}

# ports and cards of one .subckt
proc mota::subckt {path cell} {
    if {[catch {spice::subckt [slurp $path] $cell} found]} {
        error "$path holds no .subckt $cell"
    }
    return $found
}

# W/L of one device card
proc mota::aspect {cards name} {
    set card [lsearch -inline -nocase -regexp $cards "^$name\\s"]
    if {$card eq ""} {
        error "no $name in the cell"
    }
    foreach key {W L} {
        if {![regexp -nocase "\\s$key=(\[0-9.eE+-\]+)(\\s|\$)" $card - $key]} {
            error "$name has no $key"
        }
    }
    expr {double($W) / $L}
}

# name = value lines of a log, each name exactly once and a number
proc mota::figures {log names} {
    if {[regexp -nocase -line {^\s*error\M.*$} $log line]} {
        error "ngspice reports: [string trim $line]"
    }
    set found {}
    foreach line [split $log \n] {
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line - name value] || $name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "figure $name is not a number: \"$value\""
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name missing"
        }
    }
    return $found
}

# one cell with every output held at VCM
proc mota::deck {netlist cell ports} {
    variable pdk
    variable iset
    variable temp
    variable vdd
    set nets {VDD vdd VSS 0 VCM vcm IN in ISET iset}
    set outputs [lsearch -all -inline -not -regexp $ports {^(VDD|VSS|VCM|IN|ISET)$}]
    set lines [list "$cell alone at tt and $temp C" ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $netlist" ".temp $temp"]

    # tight tolerances, because the sweep moves the pin current by only 8 pA
    lappend lines ".options gmin=1e-15 abstol=1e-15 reltol=1e-4" \
        "Vdd vdd 0 $vdd" "Vcm vcm 0 [expr {$vdd / 2.0}]" "Vin in vcm 0 ac 1" "Iset vdd iset $iset"
    foreach pin $outputs {
        set net [string tolower $pin]
        lappend lines "V$net $net vcm 0"
        dict set nets $pin $net
    }
    lappend lines "Xta [join [lmap pin $ports {dict get $nets $pin}]] $cell" .control op
    foreach key {gm gmbs id} {
        lappend lines "let m1_$key = abs(@m.xta.xm1.msky130_fd_pr__pfet_01v8_lvt\[$key\])" "echo \"m1_$key = \$&m1_$key\""
    }
    lappend lines "ac lin 1 1 1"
    foreach pin $outputs {
        set net [string tolower $pin]
        lappend lines "let gm_$net = real(i(v$net))" "echo \"gm_$net = \$&gm_$net\""
    }

    # OP1 driven with IN at rest, then swept 10 mV either side of VCM
    lappend lines "alter vin acmag = 0" "alter vop1 acmag = 1" "ac lin 1 1 1" \
        "let gout_ac = -real(i(vop1))" {echo "gout_ac = $&gout_ac"} \
        "dc vop1 -0.01 0.01 0.001" "let into = -i(vop1)" "let last = length(into) - 1" \
        "let gout_dc = (into\[last\] - into\[0\]) / (v(op1)\[last\] - v(op1)\[0\])" {echo "gout_dc = $&gout_dc"} \
        .endc .end
    return [list "[join $lines \n]\n" [concat {m1_gm m1_gmbs m1_id} [lmap pin $outputs {string tolower "gm_$pin"}] {gout_ac gout_dc}]]
}

# figures of one cell, run once for every case that reads them
proc mota::run {variant cell} {
    variable root
    variable runs
    if {[dict exists $runs $cell]} {
        return [dict get $runs $cell]
    }
    set path [netlist $root $variant]
    lassign [deck $path $cell [dict get [subckt $path $cell] ports]] deck names
    set dir [makeDirectory mota_$cell]
    spill [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    spill [file join $dir deck.sp] $deck
    set here [pwd]
    cd $dir
    try {
        if {[catch {exec ngspice -b deck.sp 2>@1} log options] && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $log"
        }
    } finally {
        cd $here
        removeDirectory mota_$cell
    }
    set figures [figures $log $names]
    dict set runs $cell $figures
    return $figures
}

# equation 8, with eta and n of the input device
proc mota::equation8 {figures k} {
    variable iset
    variable temp
    set ut [expr {8.617333262e-5 * ($temp + 273.15)}]
    set gm [dict get $figures m1_gm]
    set eta [expr {[dict get $figures m1_gmbs] / $gm}]
    set n [expr {[dict get $figures m1_id] / ($gm * $ut)}]
    expr {$eta * 4 * $k / (4 * $k + 1) * $iset / ($n * $ut)}
}

proc mota::gm_verdict {figures k} {
    set plus [dict get $figures gm_op1]
    set minus [dict get $figures gm_on1]
    if {$plus <= 0} {
        error [format "OP1 has gm %.3f nS, a + output must source current for a rising IN" [expr {$plus * 1e9}]]
    }
    if {$minus >= 0} {
        error [format "ON1 has gm %.3f nS, a - output must sink current for a rising IN" [expr {$minus * 1e9}]]
    }
    set expected [equation8 $figures $k]
    set ratio [expr {abs($plus) / $expected}]
    set text [format "gm(OP1) %.2f nS, equation 8 %.2f nS, ratio %.3f" [expr {$plus * 1e9}] [expr {$expected * 1e9}] $ratio]
    if {$ratio < 0.6 || $ratio > 1.6} {
        error "$text, outside 0.6 to 1.6"
    }
    return $text
}

# AC conductance against the DC slope, both into the pin
proc mota::gout_verdict {ac dc} {
    set text [format "AC %.3f nS, DC slope %.3f nS" [expr {$ac * 1e9}] [expr {$dc * 1e9}]]
    if {$ac <= 0 || $dc <= 0} {
        error "$text, both must be positive"
    }
    if {$ac >= 5e-9 || $dc >= 5e-9} {
        error "$text, both must be below 5 nS"
    }
    set spread [expr {max($ac, $dc) / min($ac, $dc) - 1}]
    if {$spread > 0.2} {
        error [format "%s, %.0f %% apart, more than 20 %%" $text [expr {100 * $spread}]]
    }
    return $text
}

proc mota::canned {{changes {}}} {
    variable cases
    set text [slurp [file join $cases mota3.out]]
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no \"$pattern\" in the canned log"
        }
    }
    return $text
}

# figures of a log
set mota::names {m1_gm m1_gmbs m1_id gm_on1 gm_on2 gm_op1 gout_ac gout_dc}

test mota-figures-read {the echoed figures of a mota3 log are read, ngspice's own lines passed over} {
    set figures [mota::figures [mota::canned] $mota::names]
    list [dict get $figures gm_op1] [dict get $figures gout_dc] [dict size $figures]
} {2.76558E-08 4.12723E-10 8}

test mota-figures-missing {a log without gout_dc is refused} -body {
    mota::figures [mota::canned {{^gout_dc = .*\n} {}}] $mota::names
} -returnCodes error -result {figure gout_dc missing}

test mota-figures-garbled {a value of two numbers run together is refused} -body {
    mota::figures [mota::canned {{^gm_op1 = .*$} {gm_op1 = 2.61.9e-08}}] $mota::names
} -returnCodes error -result {figure gm_op1 is not a number: "2.61.9e-08"}

test mota-figures-nan {a nan is refused} -body {
    mota::figures [mota::canned {{^m1_gmbs = .*$} {m1_gmbs = nan}}] $mota::names
} -returnCodes error -result {figure m1_gmbs is not a number: "nan"}

test mota-figures-empty {an empty value is refused} -body {
    mota::figures [mota::canned {{^gout_ac = .*$} {gout_ac = }}] $mota::names
} -returnCodes error -result {figure gout_ac is not a number: ""}

test mota-figures-twice {a figure printed twice is refused, even with the same value} -body {
    mota::figures [mota::canned {{^(gm_on1 = .*)$} "\\1\n\\1"}] $mota::names
} -returnCodes error -result {figure gm_on1 printed twice}

test mota-figures-error {an ngspice error line is refused though every figure is there} -body {
    mota::figures [mota::canned {{^(m1_id = .*)$} "Error: RHS \"abs(@m.xta.xm9.msky130_fd_pr__pfet_01v8_lvt\[id\])\" invalid\n\\1"}] $mota::names
} -returnCodes error -result {ngspice reports: Error: RHS "abs(@m.xta.xm9.msky130_fd_pr__pfet_01v8_lvt[id])" invalid}

test mota-netlist-missing {a missing netlist fails the case with its reason} -body {
    set dir [makeDirectory mota_empty_root]
    mota::netlist $dir ddta3
} -returnCodes error -result {build/xschem/ddta3.spice is missing, make netlists writes it} -cleanup {
    removeDirectory mota_empty_root
}

# gm against equation 8
proc mota::k {variant cell} {
    set cards [dict get [mota::subckt [mota::netlist $mota::root $variant] $cell] cards]
    expr {[mota::aspect $cards XM11] / [mota::aspect $cards XM1]}
}

test mota-k {k of mota3 from its netlist is 0.5} {
    mota::k ddta3 mota3
} 0.5

test mota-gm-eq8 {mota3 at tt and 27 C: OP1 sources and ON1 sinks, gm(OP1) within 0.6 to 1.6 of equation 8} -body {
    set verdict [mota::gm_verdict [mota::run ddta3 mota3] [mota::k ddta3 mota3]]
    puts [outputChannel] "mota-gm-eq8: $verdict"
    return $verdict
} -match regexp -result {^gm\(OP1\) \S+ nS, equation 8 \S+ nS, ratio \S+$}

test mota-gm-canned {the logged mota3 figures pass} {
    mota::gm_verdict [mota::figures [mota::canned] $mota::names] 0.5
} {gm(OP1) 27.66 nS, equation 8 33.44 nS, ratio 0.827}

test mota-gm-double {a gm twice the logged one fails} -body {
    set figures [mota::figures [mota::canned] $mota::names]
    dict set figures gm_op1 [expr {2 * [dict get $figures gm_op1]}]
    mota::gm_verdict $figures 0.5
} -returnCodes error -result {gm(OP1) 55.31 nS, equation 8 33.44 nS, ratio 1.654, outside 0.6 to 1.6}

test mota-gm-half {a gm half the logged one fails} -body {
    set figures [mota::figures [mota::canned] $mota::names]
    dict set figures gm_op1 [expr {[dict get $figures gm_op1] / 2}]
    mota::gm_verdict $figures 0.5
} -returnCodes error -result {gm(OP1) 13.83 nS, equation 8 33.44 nS, ratio 0.414, outside 0.6 to 1.6}

test mota-gm-swapped {outputs of swapped sense fail} -body {
    set figures [mota::figures [mota::canned] $mota::names]
    lmap {plus minus} {-1 -1 1 1} {
        dict set figures gm_op1 [expr {$plus * abs([dict get $figures gm_op1])}]
        dict set figures gm_on1 [expr {$minus * abs([dict get $figures gm_on1])}]
        catch {mota::gm_verdict $figures 0.5} message
        set message
    }
} -result {{OP1 has gm -27.656 nS, a + output must source current for a rising IN} {ON1 has gm 27.660 nS, a - output must sink current for a rising IN}}

# output conductance, AC against the DC slope
test mota-gout-mota3 {OP1 of mota3: AC conductance and DC slope positive, below 5 nS and within 20 %} -body {
    set figures [mota::run ddta3 mota3]
    set verdict [mota::gout_verdict [dict get $figures gout_ac] [dict get $figures gout_dc]]
    puts [outputChannel] "mota-gout-mota3: $verdict"
    return $verdict
} -match regexp -result {^AC \S+ nS, DC slope \S+ nS$}

test mota-gout-mota2 {OP1 of mota2: AC conductance and DC slope positive, below 5 nS and within 20 %} -body {
    set figures [mota::run ddta2 mota2]
    set verdict [mota::gout_verdict [dict get $figures gout_ac] [dict get $figures gout_dc]]
    puts [outputChannel] "mota-gout-mota2: $verdict"
    return $verdict
} -match regexp -result {^AC \S+ nS, DC slope \S+ nS$}

test mota-gout-double {a DC slope twice the AC conductance fails, in either order} {
    lmap {ac dc} {0.4e-9 0.8e-9 0.8e-9 0.4e-9} {
        catch {mota::gout_verdict $ac $dc} message
        set message
    }
} {{AC 0.400 nS, DC slope 0.800 nS, 100 % apart, more than 20 %} {AC 0.800 nS, DC slope 0.400 nS, 100 % apart, more than 20 %}}

test mota-gout-sense {a slope of the opposite sense fails, in either order} {
    lmap {ac dc} {0.4e-9 -0.4e-9 -0.4e-9 0.4e-9} {
        catch {mota::gout_verdict $ac $dc} message
        set message
    }
} {{AC 0.400 nS, DC slope -0.400 nS, both must be positive} {AC -0.400 nS, DC slope 0.400 nS, both must be positive}}

test mota-gout-edges {17.5 % apart passes and 22.5 % fails, in either order} {
    lmap {ac dc} {0.4e-9 0.47e-9 0.47e-9 0.4e-9 0.4e-9 0.49e-9 0.49e-9 0.4e-9} {
        catch {mota::gout_verdict $ac $dc} message
        set message
    }
} {{AC 0.400 nS, DC slope 0.470 nS} {AC 0.470 nS, DC slope 0.400 nS} {AC 0.400 nS, DC slope 0.490 nS, 22 % apart, more than 20 %} {AC 0.490 nS, DC slope 0.400 nS, 22 % apart, more than 20 %}}

test mota-gout-limit {either value at 5 nS or more fails} {
    lmap {ac dc} {4.9e-9 5.1e-9 5.1e-9 4.9e-9} {
        catch {mota::gout_verdict $ac $dc} message
        set message
    }
} {{AC 4.900 nS, DC slope 5.100 nS, both must be below 5 nS} {AC 5.100 nS, DC slope 4.900 nS, both must be below 5 nS}}

cleanupTests
