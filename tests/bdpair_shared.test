package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bdpair_shared]

# the procs run in their own interpreter, with Magic's drawing commands recorded
set sandbox [interp create]
$sandbox eval [list set root $root]
$sandbox eval {
    foreach file {lib draw guardring mimarray rmos bdpair sweep} {
        source [file join $root prims $file.tcl]
    }
    set trace {}
    foreach command {box paint erase label port} {
        proc $command {args} [string map [list NAME $command] {lappend ::trace [linsert $args 0 NAME]}]
    }
    proc drawn {params} {
        set ::trace {}
        uplevel #0 [dict get [prim::bdpair b $params] draw]
        return $::trace
    }
}

proc pair {params} {
    global sandbox
    return [$sandbox eval [list prim::bdpair b $params]]
}

proc pair_refused {params} {
    global sandbox
    if {[catch {$sandbox eval [list prim::bdpair b $params]} msg options]} {
        return [expr {[dict get $options -errorcode] eq "PRIM" ? $msg : "crash: $msg"}]
    }
    return "accepted"
}

proc sweep_point {name} {
    global sandbox
    foreach {proc cell params} [$sandbox eval {set prim::sweep}] {
        if {$cell eq $name} {
            return $params
        }
    }
    error "no sweep point $name"
}

proc read_case {name} {
    global cases
    set path [file join $cases $name]
    if {![file readable $path]} {
        return -code error "no case $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# junctions of the pair's own devices on one net, summed over drain and source
proc net_junctions {params net} {
    set area 0.0
    set perimeter 0.0
    foreach line [dict get [pair $params] body] {
        if {![regexp {^XM[AB]\d+ (\S+) \S+ (\S+) } $line -> drain source]} {
            continue
        }
        foreach {node a p} [list $drain ad pd $source as ps] {
            if {$node eq $net} {
                regexp "\\m$a=(\\S+)" $line -> value
                set area [expr {$area + $value}]
                regexp "\\m$p=(\\S+)" $line -> value
                set perimeter [expr {$perimeter + $value}]
            }
        }
    }
    return [format "%.2f %.2f" $area $perimeter]
}

# earlier sweep points

test shared-off-default {shared 0 given and left out give the same cell} {
    set params [sweep_point bdpair_p_n3_d4x6]
    expr {[pair $params] eq [pair [concat $params shared 0]]}
} 1

test shared-off-spice {every earlier pair sweep point writes its SPICE as before, junctions included} {
    set changed {}
    foreach entry [split [string trim [read_case today.txt]] \n] {
        lassign $entry name params
        set cell [$sandbox eval [list prim::bdpair $name [sweep_point $name]]]
        set text [join [concat [list ".subckt $name [join [dict get $cell ports]]"] [dict get $cell body]] \n]
        if {$params ne [sweep_point $name] || $text ne [string trimright [read_case $name.spice] \n]} {
            lappend changed $name
        }
    }
    set changed
} {}

test shared-off-drawing {every earlier pair sweep point draws exactly as before} {
    set changed {}
    foreach entry [split [string trim [read_case today.txt]] \n] {
        lassign $entry name params crc count
        set trace [$sandbox eval [list drawn $params]]
        set now [format %08x [zlib crc32 [join $trace \n]]]
        if {$now ne $crc || [llength $trace] != $count} {
            lappend changed "$name ($now, [llength $trace] calls)"
        }
    }
    set changed
} {}

# the shared sweep point

test shared-ports {the shared diode pair keeps the ports of the diode pair} {
    dict get [pair [sweep_point bdpair_p_n3_d4x6_sh]] ports
} {DA GA KA SA DB GB KB SB IA1 IA2 IA3 IB1 IB2 IB3 BA BB RING}

test shared-ports-plain {a shared pair without diode devices has the plain ports} {
    dict get [pair {type p nf 4 inputs 2 shared 1}] ports
} {DA GA SA DB GB SB IA1 IA2 IB1 IB2 BA BB RING}

test shared-devices {shared sources change the junctions only} {
    set nets {}
    foreach shared {0 1} {
        set devices {}
        foreach line [dict get [pair [list type p w 4 l 6 nf 4 diode 1 shared $shared]] body] {
            lappend devices [regsub -all {\s(ad|as|pd|ps)=\S+} $line {}]
        }
        lappend nets $devices
    }
    expr {[lindex $nets 0] eq [lindex $nets 1]}
} 1

test shared-inner-sources {every finger of a shared island has half an inner source strip and an end drain} {
    lsort -unique [lmap line [lsearch -all -inline [dict get [pair [sweep_point bdpair_p_n3_d4x6_sh]] body] XM*] {
        lindex [regexp -inline {ad=\S+ as=\S+ pd=\S+ ps=\S+} $line] 0
    }]
} {{ad=1.6 as=0.8 pd=8.8 ps=4.4}}

test shared-source-halved {the source junction on each bulk halves in area and perimeter} {
    lmap name {bdpair_p_n3_d4x6 bdpair_p_n3_d4x6_sh} {
        lmap net {SA SB} {net_junctions [sweep_point $name] $net}
    }
} {{{6.40 35.20} {6.40 35.20}} {{3.20 17.60} {3.20 17.60}}}

test shared-nfet {an nfet pair of nf 2 shares one source on each island} {
    lmap line [lsearch -all -inline [dict get [pair {type n w 2 l 0.5 nf 2 inputs 1 shared 1}] body] XMA*] {
        lindex [regexp -inline {ad=\S+ as=\S+ pd=\S+ ps=\S+} $line] 0
    }
} {{ad=0.8 as=0.4 pd=4.8 ps=2.4} {ad=0.8 as=0.4 pd=4.8 ps=2.4}}

test shared-drawing-differs {shared sources move the stubs of the drawing} {
    expr {[$sandbox eval {drawn {type p nf 4 inputs 1}}] ne [$sandbox eval {drawn {type p nf 4 inputs 1 shared 1}}]}
} 1

# refusals

test shared-two {shared 2 is refused} {
    pair_refused {nf 4 shared 2}
} {prim: shared must be one of 0, 1, got '2'}

test shared-word {a shared value that is no 0 or 1 is refused} {
    pair_refused {nf 4 shared yes}
} {prim: shared must be one of 0, 1, got 'yes'}

test shared-one-finger {a pfet pair of nf 2 has one finger on each island and is refused} {
    pair_refused {type p nf 2 shared 1}
} {prim: bdpair: shared sources need an even number of fingers on each island, nf 2 gives 1}

test shared-three-fingers {a pfet pair of nf 6 has three fingers on each island and is refused} {
    pair_refused {type p nf 6 diode 1 shared 1}
} {prim: bdpair: shared sources need an even number of fingers on each island, nf 6 gives 3}

test shared-nfet-odd {an nfet pair of odd nf is refused} {
    pair_refused {type n w 2 l 0.5 nf 3 inputs 1 shared 1}
} {prim: bdpair: shared sources need an even number of fingers on each island, nf 3 gives 3}

test shared-at-four {a pfet pair of nf 4 is taken} {
    pair_refused {type p nf 4 shared 1}
} accepted

test shared-odd-off {an odd nfet pair without shared sources is taken} {
    pair_refused {type n w 2 l 0.5 nf 3 inputs 1 shared 0}
} accepted

interp delete $sandbox
cleanupTests
