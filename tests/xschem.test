package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases xschem]
set tclsh [info nameofexecutable]
source [file join $root xschem spice.tcl]
set pair bdpair_p_n3_d12x3_sh

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# nodes and model of a card, parameters as a dict with lower-case keys
proc parse_card {card} {
    set params {}
    foreach {all key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $card] {
        dict set params [string tolower $key] [string trim $value ']
    }
    regsub -all {\w+=('[^']*'|\S+)} $card {} bare
    set words [regexp -all -inline {\S+} $bare]
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $params]
}

# cards of one .subckt, without comments
proc subckt {text name} {
    set inside 0
    set body {}
    foreach card [spice::cards $text] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $card] 0]]
        if {$first eq ".subckt" && [lindex [regexp -all -inline {\S+} $card] 1] eq $name} {
            set inside 1
            set header $card
        } elseif {$inside && $first eq ".ends"} {
            return [list $header $body]
        } elseif {$inside && $first ne "" && ![string match {\**} $first]} {
            lappend body $card
        }
    }
    error "no .subckt $name"
}

proc ports {header} {
    lrange [lsearch -all -inline -not [regexp -all -inline {\S+} $header] *=*] 2 end
}

proc symbol_pins {path} {
    set pins {}
    foreach {all name} [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+)} [slurp $path]] {
        lappend pins $name
    }
    return $pins
}

# a value of the netlist, with W and nf of its own card put in
proc evaluate {value w nf} {
    regsub -all {\mW\M} $value [expr {double($w)}] value
    regsub -all {\mnf\M} $value $nf value
    expr $value
}

# the product's netlist, written afresh into a scratch folder
set built [makeDirectory xschem_netlist]
set netlist [file join $built midda.spice]
set status [catch {exec $tclsh [file join $root xschem netlist.tcl] [file join $root xschem midda.sch] \
    [file join $root build prims] $netlist 2>@1} log]
if {$status} {
    set netlist_error "netlist.tcl failed: $log"
} else {
    set netlist_error ""
    set text [slurp $netlist]
}

proc need_netlist {} {
    if {$::netlist_error ne ""} {
        error $::netlist_error
    }
}

# name, nodes, type, W, L, nf; the bias net vb is the pin IBIAS
set table {
    XM7  {ka kb vs bulk_n}     p 12 3   1 1
    XM8  {kb ka vs bulk_p}     p 12 3   1 1
    XM3  {ka IBIAS VSS VSS}    n 16 8   1 1
    XM4  {kb IBIAS VSS VSS}    n 16 8   1 1
    XM5  {da da VSS VSS}       n 6  4.5 1 2
    XM6  {db db VSS VSS}       n 6  4.5 1 2
    XM9  {da db VSS VSS}       n 6  4.5 1 1
    XM10 {db da VSS VSS}       n 6  4.5 1 1
    XM12 {n1 da VSS VSS}       n 6  4.5 1 2
    XM11 {n2 db VSS VSS}       n 6  4.5 1 2
    XM14 {n2 n2 VDD VDD}       p 16 8   1 1
    XM15 {n1 n2 VDD VDD}       p 16 8   1 1
    XM16 {W n1 VDD VDD}        p 12 6   1 6
    XM13 {W IBIAS VSS VSS}     n 16 8   1 6
    XMB  {IBIAS IBIAS VSS VSS} n 16 8   1 1
    XMRF {pf IBIAS VSS VSS}    n 16 8   1 1
    XMP  {pf pf VDD VDD}       p 16 8   1 1
    XMF  {vs pf VDD VDD}       p 16 8   1 5
    XMS  {VSS pf vs vs}        p 40 1   1 1
}
set pair_ports {DA GA KA SA DB GB KB SB IA1 IA2 IA3 IB1 IB2 IB3 BA BB RING}
set pair_nodes {da kb ka vs db ka kb vs YN1 YN2 W YP1 YP2 VCM bulk_n bulk_p VSS}
set midda_ports {VDD VSS VCM YP1 YP2 YN1 YN2 W IBIAS}

proc devices {} {
    set devices {}
    foreach card [lindex [subckt $::text midda] 1] {
        set parsed [parse_card $card]
        dict set devices [lindex $parsed 0] [lrange $parsed 1 end]
    }
    return $devices
}

test xschem-transistors {every transistor of the table with its nodes, model, W, L, nf and m} -body {
    need_netlist
    set devices [devices]
    set wrong {}
    foreach {name nodes type w l nf m} $table {
        if {![dict exists $devices $name]} {
            lappend wrong "$name missing"
            continue
        }
        lassign [dict get $devices $name] got model params
        set want [list $nodes sky130_fd_pr__${type}fet_01v8_lvt $w $l $nf $m]
        set have [list $got $model]
        foreach key {w l nf m} {
            lappend have [expr {[dict exists $params $key] ? [dict get $params $key] : "?"}]
        }
        if {$have ne $want} {
            lappend wrong "$name: $have, not $want"
        }
    }
    join $wrong \n
} -result {}

test xschem-junctions {ad, as, pd and ps of every transistor from W, nf and 0.4 um strips} -body {
    need_netlist
    set devices [devices]
    set wrong {}
    foreach {name nodes type w l nf m} $table {
        set params [lindex [dict get $devices $name] 2]
        set width [expr {double($w) / $nf}]
        set drains [expr {($nf + 1) / 2}]
        set sources [expr {($nf + 2) / 2}]
        set want [dict create ad [expr {$drains * $width * 0.4}] pd [expr {$drains * 2 * ($width + 0.4)}] \
            as [expr {$sources * $width * 0.4}] ps [expr {$sources * 2 * ($width + 0.4)}]]
        dict for {key value} $want {
            if {![dict exists $params $key]} {
                lappend wrong "$name has no $key"
            } elseif {abs([evaluate [dict get $params $key] $w $nf] - $value) > 1e-9} {
                lappend wrong "$name $key = [evaluate [dict get $params $key] $w $nf], not $value"
            }
        }
    }
    foreach card [lindex [subckt $text $pair] 1] {
        lassign [parse_card $card] name nodes model params
        if {[string match *fet* $model]} {
            foreach key {ad as pd ps} {
                if {![dict exists $params $key]} {
                    lappend wrong "$pair $name has no $key"
                }
            }
        }
    }
    join $wrong \n
} -result {}

test xschem-compensation {Cc is six separate 15.62 um MIM units from n1 (top) to W} -body {
    need_netlist
    set units {}
    dict for {name device} [devices] {
        lassign $device nodes model params
        if {[string match XCc* $name]} {
            lappend units [list $name $nodes $model [dict get $params w] [dict get $params l] [dict get $params mf]]
        }
    }
    join [lsort $units] \n
} -result [join [lmap k {1 2 3 4 5 6} {list XCc$k {n1 W} sky130_fd_pr__cap_mim_m3_1 15.62 15.62 1}] \n]

test xschem-count {the cell holds the 19 transistors, 6 Cc units and the pair, nothing else} -body {
    need_netlist
    lsort [dict keys [devices]]
} -result [lsort {XM3 XM4 XM5 XM6 XM7 XM8 XM9 XM10 XM11 XM12 XM13 XM14 XM15 XM16 XMB XMRF XMP XMF XMS XCc1 XCc2 XCc3 XCc4 XCc5 XCc6 XPAIR}]

test xschem-pair-instance {the pair is one instance with the settled nodes and no multiplier} -body {
    need_netlist
    lassign [dict get [devices] XPAIR] nodes model params
    list $nodes $model [dict keys $params]
} -result [list $pair_nodes $pair {}]

test xschem-pair-ports {the appended pair subcircuit and its symbol have the settled port order} -body {
    need_netlist
    list [ports [lindex [subckt $text $pair] 0]] [symbol_pins [file join $root xschem $pair.sym]]
} -result [list $pair_ports $pair_ports]

test xschem-cell-ports {the cell's .subckt and symbol have the settled pin order} -body {
    need_netlist
    list [ports [lindex [subckt $text midda] 0]] [symbol_pins [file join $root xschem midda.sym]]
} -result [list $midda_ports $midda_ports]

test xschem-self-contained {every subcircuit the netlist calls is a kit device or defined in it} -body {
    need_netlist
    set missing {}
    foreach card [spice::cards $text] {
        if {[string match -nocase {.inc*} $card] || [string match -nocase {.lib*} $card]} {
            lappend missing "includes: $card"
        }
        if {[string match -nocase x* $card]} {
            set model [lindex [parse_card $card] 2]
            if {![string match sky130_fd_pr__* $model] && [catch {subckt $text $model}]} {
                lappend missing $model
            }
        }
    }
    lsort -unique $missing
} -result {}

# a copy of xschem/ and the pair in a scratch folder; a case file may stand in for the pair
proc scratch {{pair_case ""}} {
    global root cases pair
    set dir [makeDirectory xschem_case]
    file delete -force $dir
    file mkdir $dir/prims $dir/bin
    file copy [file join $root xschem] $dir/xschem
    if {$pair_case eq ""} {
        file copy [file join $root build prims $pair.spice] $dir/prims
    } elseif {$pair_case ne "none"} {
        file copy [file join $cases $pair_case] $dir/prims/$pair.spice
    }
    return $dir
}

proc fake_xschem {dir case} {
    file copy -force [file join $::cases $case] $dir/bin/xschem
    file attributes $dir/bin/xschem -permissions 0755
}

# runs the script with changes to the environment; status, its last word, and whether it left a netlist
proc run_script {dir {environment {}}} {
    global env tclsh
    set saved {}
    foreach {key value} $environment {
        dict set saved $key $env($key)
        set env($key) $value
    }
    set status [catch {exec $tclsh $dir/xschem/netlist.tcl $dir/xschem/midda.sch $dir/prims $dir/out/midda.spice 2>@1} log]
    dict for {key value} $saved {
        set env($key) $value
    }
    set said [lindex [lsearch -all -inline [split $log \n] netlist:*] end]
    list [expr {$status ? "fail" : "pass"}] $said [file exists $dir/out/midda.spice]
}

test xschem-script-pass {the script on an unbroken copy writes the netlist} -body {
    set dir [scratch]
    run_script $dir
} -cleanup {removeDirectory xschem_case} -result [list pass "netlist: [file join [temporaryDirectory] xschem_case out midda.spice], 1 primitive(s) appended" 1]

test xschem-missing {no xschem on PATH fails the script} -body {
    set dir [scratch]
    run_script $dir [list PATH $dir/bin]
} -cleanup {removeDirectory xschem_case} -result {fail {netlist: xschem is not on PATH} 0}

test xschem-exit {an xschem that exits with an error fails the script} -body {
    set dir [scratch]
    fake_xschem $dir xschem_exit3
    run_script $dir [list PATH $dir/bin:$env(PATH)]
} -cleanup {removeDirectory xschem_case} -result [list fail "netlist: xschem failed on [file join [temporaryDirectory] xschem_case xschem midda.sch] (exit 3)" 0]

test xschem-silent {an xschem that exits cleanly without a netlist fails the script} -body {
    set dir [scratch]
    fake_xschem $dir xschem_silent
    run_script $dir [list PATH $dir/bin:$env(PATH)]
} -cleanup {removeDirectory xschem_case} -result [list fail "netlist: xschem wrote no netlist for [file join [temporaryDirectory] xschem_case xschem midda.sch]" 0]

test xschem-floating {a copy with the labels of kb removed makes xschem fail, with its reason} -body {
    set dir [scratch]
    set text [slurp $dir/xschem/midda.sch]
    set removed [regsub -all -line {^C \{devices/lab_pin.sym\} .* lab=kb\}$} $text {} text]
    set out [open $dir/xschem/midda.sch w]
    puts -nonewline $out $text
    close $out
    set status [catch {exec $tclsh $dir/xschem/netlist.tcl $dir/xschem/midda.sch $dir/prims $dir/out/midda.spice 2>@1} log]
    list [expr {$removed > 0}] $status [regexp {xschem: Error: undriven node} $log] \
        [regexp {netlist: xschem failed on .* \(exit 10\)} $log] [file exists $dir/out/midda.spice]
} -cleanup {removeDirectory xschem_case} -result {1 1 1 1 0}

test xschem-no-subckt {a copy whose xschemrc drops top_is_subckt writes no .subckt midda and fails} -body {
    set dir [scratch]
    set text [slurp $dir/xschem/xschemrc]
    set removed [regsub -line {^set top_is_subckt 1$} $text {} text]
    set out [open $dir/xschem/xschemrc w]
    puts -nonewline $out $text
    close $out
    concat $removed [run_script $dir]
} -cleanup {removeDirectory xschem_case} -result [list 1 fail "netlist: xschem's netlist of [file join [temporaryDirectory] xschem_case xschem midda.sch] has no .subckt midda" 0]

test xschem-no-pair {a missing pair subcircuit fails the script} -body {
    set dir [scratch none]
    run_script $dir
} -cleanup {removeDirectory xschem_case} -result [list fail "netlist: XPAIR instantiates $pair, which is neither in xschem's netlist nor in [file join [temporaryDirectory] xschem_case prims]" 0]

test xschem-garbled-pair {a pair file without its .subckt line fails the script} -body {
    set dir [scratch bdpair_garbled.spice]
    run_script $dir
} -cleanup {removeDirectory xschem_case} -result [list fail "netlist: [file join [temporaryDirectory] xschem_case prims $pair.spice] holds no .subckt $pair" 0]

test xschem-pair-short {a pair with one port fewer than the instance fails the script} -body {
    set dir [scratch bdpair_16ports.spice]
    run_script $dir
} -cleanup {removeDirectory xschem_case} -result [list fail "netlist: XPAIR has 17 nodes, $pair has 16 ports" 0]

test xschem-pair-long {a pair with one port more than the instance fails the script} -body {
    set dir [scratch bdpair_18ports.spice]
    run_script $dir
} -cleanup {removeDirectory xschem_case} -result [list fail "netlist: XPAIR has 17 nodes, $pair has 18 ports" 0]

test xschem-wrong-kit {a PDK_ROOT without sky130A fails the script} -body {
    set dir [scratch]
    run_script $dir {PDK_ROOT /nokit}
} -cleanup {removeDirectory xschem_case} -result {fail {netlist: no sky130A xschem symbols under /nokit} 0}

test xschem-no-schematic {a missing schematic fails the script} -body {
    set dir [scratch]
    file delete $dir/xschem/midda.sch
    run_script $dir
} -cleanup {removeDirectory xschem_case} -result [list fail "netlist: no schematic [file join [temporaryDirectory] xschem_case xschem midda.sch]" 0]

# the Makefile's own rule in a scratch copy of the repository's parts it reads
proc make_copy {} {
    global root pair
    set dir [makeDirectory xschem_make]
    file delete -force $dir
    file mkdir $dir/build/prims $dir/bin
    file copy [file join $root Makefile] [file join $root xschem] $dir
    foreach cell [list $pair mirror_p_11111_sc4] {
        file copy [file join $root build prims $cell.spice] $dir/build/prims
    }
    close [open $dir/build/prims/.built w]
    return $dir
}

proc run_make {dir target {path ""}} {
    global env
    set saved $env(PATH)
    if {$path ne ""} {
        set env(PATH) $path:$env(PATH)
    }
    set status [catch {exec make --no-print-directory -C $dir $target 2>@1} log]
    set env(PATH) $saved
    set written [file exists $dir/build/xschem/midda.spice]
    set subckt [expr {$written && [regexp -line {^\.subckt midda } [slurp $dir/build/xschem/midda.spice]]}]
    list [expr {$status ? "fail" : "pass"}] $written $subckt
}

test xschem-make-pass {make netlists in the copy writes the netlist} -body {
    run_make [make_copy] netlists
} -cleanup {removeDirectory xschem_make} -result {pass 1 1}

test xschem-make-fail {make netlists in the copy fails when xschem fails} -body {
    set dir [make_copy]
    fake_xschem $dir xschem_exit3
    run_make $dir netlists $dir/bin
} -cleanup {removeDirectory xschem_make} -result {fail 0 0}

test xschem-make-missing {make netlists in the copy fails without xschem} -body {
    set dir [make_copy]
    set saved $env(PATH)
    set kept {}
    foreach path [split $env(PATH) :] {
        if {![file executable [file join $path xschem]]} {
            lappend kept $path
        }
    }
    set env(PATH) [join $kept :]
    set result [run_make $dir netlists]
    set env(PATH) $saved
    set result
} -cleanup {removeDirectory xschem_make} -result {fail 0 0}

test xschem-layout {make layout builds the netlists} -body {
    set dir [make_copy]
    regexp -line {^tclsh xschem/netlist.tcl xschem/midda.sch build/prims build/xschem/midda.spice$} \
        [exec make --no-print-directory -n -C $dir layout]
} -cleanup {removeDirectory xschem_make} -result 1

cleanupTests
