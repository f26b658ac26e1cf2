package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bdpair_diode]

# the procs run in their own interpreter, with Magic's drawing commands recorded
set sandbox [interp create]
$sandbox eval [list set root $root]
$sandbox eval {
    foreach file {lib draw guardring mimarray rmos bdpair} {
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

# nets and size of the pair's own devices, junction figures left out
proc pair_devices {params} {
    set devices {}
    foreach line [dict get [pair $params] body] {
        if {[regexp {^XM[AB]\d+ } $line]} {
            lappend devices [concat [lrange $line 0 4] [lsearch -all -inline -regexp $line {^[wl]=}]]
        }
    }
    return $devices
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

# ports

test diode-ports {with diode devices each side has D, G, K and S ahead of the inputs} {
    dict get [pair {type p w 4 l 3 nf 2 diode 1 inputs 3}] ports
} {DA GA KA SA DB GB KB SB IA1 IA2 IA3 IB1 IB2 IB3 BA BB RING}

test diode-ports-one-input {diode ports of a one-input pair} {
    dict get [pair {type p nf 2 diode 1 inputs 1}] ports
} {DA GA KA SA DB GB KB SB IA1 IB1 BA BB RING}

test diode-labels {every diode port is labelled in the drawing} {
    set labels {}
    foreach call [$sandbox eval {drawn {type p w 4 l 3 nf 2 diode 1 inputs 3}}] {
        if {[lindex $call 0] eq "label"} {
            lappend labels [lindex $call 1]
        }
    }
    set ports [dict get [pair {type p w 4 l 3 nf 2 diode 1 inputs 3}] ports]
    expr {[lsort -unique $labels] eq [lsort $ports] ? "same" : "labels {[lsort -unique $labels]} ports {[lsort $ports]}"}
} same

# diode tie in the SPICE

test diode-tie {the diode device has drain and gate on K and shares S and B} {
    pair_devices {type p w 4 l 3 nf 2 diode 1 inputs 3}
} {{XMA0 DA GA SA BA w=4 l=3} {XMA1 KA KA SA BA w=4 l=3} {XMB0 DB GB SB BB w=4 l=3} {XMB1 KB KB SB BB w=4 l=3}}

test diode-tie-four-fingers {nf 4 gives two fingers to the output device and two to the diode} {
    lmap device [pair_devices {type p w 2 l 1 nf 4 diode 1 inputs 1}] {lrange $device 0 4}
} {{XMA0 DA GA SA BA} {XMA1 DA GA SA BA} {XMA2 KA KA SA BA} {XMA3 KA KA SA BA} {XMB0 DB GB SB BB} {XMB1 DB GB SB BB} {XMB2 KB KB SB BB} {XMB3 KB KB SB BB}}

test diode-junctions {each diode finger has the junctions of the output finger at its place in the island} {
    set figures {}
    foreach line [dict get [pair {type p w 2 l 1 nf 4 diode 1 inputs 1}] body] {
        if {[regexp {^XM([AB])(\d+) } $line -> s f]} {
            dict set figures $s$f [lsort [lsearch -all -inline -regexp $line {^(ad|as|pd|ps)=}]]
        }
    }
    set result {}
    foreach s {A B} {
        foreach output {0 1} diode {2 3} {
            set ours [dict get $figures $s$diode]
            lappend result [expr {[llength $ours] == 4 && $ours eq [dict get $figures $s$output]}]
        }
    }
    set result
} {1 1 1 1}

test diode-off-no-k {without diode devices no net K appears} {
    llength [lsearch -all -regexp [dict get [pair {type p nf 2 inputs 3}] body] {\mK[AB]\M}]
} 0

# refusals

test diode-nfet {diode devices on the nfet pair are refused} {
    pair_refused {type n w 2 l 0.5 nf 2 inputs 2 diode 1}
} {prim: bdpair: diode devices are drawn for the pfet pair only, not type n}

test diode-nfet-off {the nfet pair without diode devices is taken} {
    pair_refused {type n w 2 l 0.5 nf 2 inputs 2 diode 0}
} accepted

test diode-at-one {diode 1 on the pfet pair is taken} {
    pair_refused {type p nf 2 diode 1}
} accepted

test diode-two {diode 2 is refused} {
    pair_refused {diode 2}
} {prim: diode must be one of 0, 1, got '2'}

test diode-below {diode -1 is refused} {
    pair_refused {diode -1}
} {prim: diode must be one of 0, 1, got '-1'}

test diode-word {a diode value that is no 0 or 1 is refused} {
    pair_refused {diode yes}
} {prim: diode must be one of 0, 1, got 'yes'}

test diode-empty {an empty diode value is refused} {
    pair_refused {diode {}}
} {prim: diode must be one of 0, 1, got ''}

test diode-odd-fingers {diode devices keep the even-nf rule} {
    pair_refused {type p nf 3 diode 1}
} {prim: bdpair: a common-centroid pfet pair needs an even nf, got 3}

# diode 0 against the cells as they were before the option

test diode-off-default {diode 0 given and left out give the same cell} {
    expr {[pair {type p nf 4 inputs 2}] eq [pair {type p nf 4 inputs 2 diode 0}]}
} 1

test diode-off-spice {diode 0 writes the SPICE of every earlier sweep point as before, junction figures aside} {
    set changed {}
    foreach entry [split [string trim [read_case today.txt]] \n] {
        lassign $entry name params
        set cell [$sandbox eval [list prim::bdpair $name $params]]
        set text [join [concat [list ".subckt $name [join [dict get $cell ports]]"] [dict get $cell body]] \n]
        regsub -all { (ad|as|pd|ps)=\S+} $text {} text
        if {$text ne [string trimright [read_case $name.spice] \n]} {
            lappend changed $name
        }
    }
    set changed
} {}

test diode-off-drawing {diode 0 draws every earlier sweep point exactly as before} {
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

test diode-case-missing {a missing reference case fails with its path} {
    list [catch {read_case nothere.spice} msg] [string match "no case */nothere.spice" $msg]
} {1 1}

interp delete $sandbox
cleanupTests
