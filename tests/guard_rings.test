package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rules guard_shapes.tcl]

set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set ring_out [makeDirectory guard_rings]

# every case layout drawn once
set case_files [lsearch -all -inline -not [glob -directory [file join $root tests cases rings] *.tcl] */draw.tcl]
set env(PRIM_ROOT) $root
set env(PRIM_OUT) $ring_out
set env(RING_CASES) [lsort $case_files]
catch {exec {*}$magic [file join $root tests cases rings draw.tcl] 2>@1} draw_log
set drawn [regexp -all -inline -line {^drew \S+} $draw_log]

proc rule {gds} {
    global magic root ring_out
    set cell [file rootname [file tail $gds]]
    set ::env(RING_GDS) $gds
    set ::env(RING_WORK) [file join $ring_out work $cell]
    set status [catch {exec {*}$magic [file join $root rules guard_rings.tcl] 2>@1} log options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set lines {}
    foreach line [split $log \n] {
        if {[regsub "^guard-rings $cell: " $line {} said]} {
            lappend lines $said
        }
    }
    return [list $code {*}$lines]
}

proc case {name} {
    global ring_out
    return [rule [file join $ring_out $name.gds]]
}

test rings-drawn {every case layout is drawn} {
    llength $drawn
} [llength $case_files]

test rings-deleted {a MIM array whose ring was erased fails} {
    case ring_deleted
} {1 {MIM array of 20 units at (0.00, 7.50) to (84.00, 75.90) um has no closed tap ring}}

test rings-mim-noring {a MIM array drawn without a ring fails} {
    case mim_noring
} {1 {MIM array of 2 units at (0.00, 0.00) to (21.50, 10.00) um has no closed tap ring}}

test rings-nmos-dnw {an nfet pair in deep n-well with its seals but no ring fails} {
    lsort [lrange [case nmos_dnw_noring] 1 end]
} {{well of BA at (-3.28, -3.28) to (6.28, 4.28) um has no closed tap ring} {well of BB at (16.72, -3.28) to (26.28, 4.28) um has no closed tap ring}}

test rings-open {a ring with one side cut open fails} {
    case ring_open
} {1 {MIM array of 9 units at (0.00, 5.50) to (49.80, 56.30) um has no closed tap ring}}

test rings-pmos-vdd {a pfet whose well is tied to VDD needs no ring} {
    case pmos_vdd
} {0 {clean (MIM units 0, arrays 0, signal-bulk transistors 0, their wells 0, closed rings 0)}}

test rings-pmos-signal {the same pfet with its well on a signal net fails} {
    case pmos_signal
} {1 {well of BA at (-1.10, -0.40) to (2.40, 1.60) um has no closed tap ring}}

test rings-nested-a {a pair with its own ring under an array inside the array's ring passes, array drawn first} {
    case nested_ok_a
} {0 {clean (MIM units 9, arrays 1, signal-bulk transistors 1, their wells 1, closed rings 2)}}

test rings-nested-b {the same with the pair drawn first} {
    case nested_ok_b
} {0 {clean (MIM units 9, arrays 1, signal-bulk transistors 1, their wells 1, closed rings 2)}}

test rings-nested-noring {a pair without its own ring under an array fails, the array's ring does not count for it} {
    lindex [case nested_pair_noring] 2
} {well of BA at (18.90, 19.60) to (22.40, 21.60) um has no ring of its own, its innermost ring at (-3.50, -1.50) to (51.30, 57.80) um holds 2 objects}

test rings-gap-25p0 {a ring 25.0 um from its array passes} {
    lindex [case mim_gap_25p0] 0
} 0

test rings-gap-25p1 {a ring 25.1 um from its array fails} {
    case mim_gap_25p1
} {1 {MIM array of 1 units at (0.00, 0.00) to (10.00, 10.00) um lies 25.10 um inside its ring, more than 25.00 um}}

test rings-apart-3p0 {units 3.0 um apart are one array} {
    case mim_apart_3p0
} {0 {clean (MIM units 2, arrays 1, signal-bulk transistors 0, their wells 0, closed rings 1)}}

test rings-apart-3p1 {units 3.1 um apart are two arrays, which cannot share a ring} {
    llength [case mim_apart_3p1]
} 3

test rings-pair {the two sides of one pair share a ring} {
    lindex [case pair_ring] 0
} 0

test rings-three-nets {wells of three bulk nets in one ring hold more than one pair} {
    case three_nets
} {1 {wells of BA, BB, BC at (-1.10, -0.40) to (14.40, 1.60) um share the ring at (-3.00, -2.00) to (18.00, 3.00) um, more bulk nets than the two sides of one pair}}

test rings-count {a netlist with more MIM units than the layout fails} {
    case mim_count
} {1 {1 MIM units drawn, 1 in the extraction, 2 in the netlist}}

test rings-empty {an empty cell fails} {
    case empty
} [list 2 "error: [file join $ring_out empty.gds]: cell empty holds no shape"]

test rings-missing {a missing layout fails} {
    rule [file join $ring_out none.gds]
} [list 2 "error: no layout [file join $ring_out none.gds]"]

test rings-truncated {a truncated layout fails} -setup {
    set in [open [file join $ring_out pmos_vdd.gds] rb]
    set data [read $in]
    close $in
    set out [open [file join $ring_out cut.gds] wb]
    puts -nonewline $out [string range $data 0 [expr {[string length $data] / 2}]]
    close $out
    file copy -force [file join $ring_out pmos_vdd.spice] [file join $ring_out cut.spice]
} -body {
    lassign [rule [file join $ring_out cut.gds]] code said
    list $code [regexp {^error: .*cut.gds: broken record at byte \d+$} $said]
} -result {2 1}

test rings-netlist-missing {a layout without its netlist fails} -setup {
    file copy -force [file join $ring_out pmos_vdd.gds] [file join $ring_out alone.gds]
} -body {
    rule [file join $ring_out alone.gds]
} -result [list 2 "error: no netlist [file join $ring_out alone.spice]"]

test rings-netlist-garbled {a netlist cut inside its subcircuit fails} -setup {
    file copy -force [file join $ring_out pmos_vdd.gds] [file join $ring_out garbled.gds]
    set out [open [file join $ring_out garbled.spice] w]
    puts $out ".subckt garbled VDD\nXM0 D G S VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5"
    close $out
} -body {
    rule [file join $ring_out garbled.gds]
} -result [list 2 "error: [file join $ring_out garbled.spice]: .subckt garbled has no .ends"]

# shapes without Magic
test shapes-merge {a ring of tap with its contacts merges into four bands} {
    set rects {{0 0 100 20} {0 80 100 100} {0 20 20 80} {80 20 100 80} {5 5 15 15} {85 40 95 50}}
    lsort [guard::merge $rects]
} {{0 0 100 20} {0 20 20 80} {0 80 100 100} {80 20 100 80}}

test shapes-holes {a closed ring has one hole, its inner box} {
    lindex [guard::holes {{0 0 100 20} {0 80 100 100} {0 20 20 80} {80 20 100 80}}] 0 0
} {20 20 80 80}

test shapes-holes-open {a ring cut on one side has none} {
    guard::holes {{0 0 100 20} {0 80 100 100} {0 20 20 80} {80 20 100 50} {80 60 100 80}}
} {}

test shapes-near-order {boxes 600 apart group alike in either order, 601 apart do not} {
    list [llength [guard::groups {{0 0 100 100} {700 0 800 100}} {guard::near 600} 600]] \
        [llength [guard::groups {{700 0 800 100} {0 0 100 100}} {guard::near 600} 600]] \
        [llength [guard::groups {{0 0 100 100} {701 0 800 100}} {guard::near 600} 600]] \
        [llength [guard::groups {{701 0 800 100} {0 0 100 100}} {guard::near 600} 600]]
} {1 1 2 2}

proc nested {first second} {
    set unit {0 0 1000 1000}
    set inner {{-100 -100 1100 -50} {-100 1050 1100 1100} {-100 -50 -50 1050} {1050 -50 1100 1050}}
    set outer {{-6000 -6000 7000 -5900} {-6000 6900 7000 7000} {-6000 -5900 -5900 6900} {6900 -5900 7000 6900}}
    set layers [dict create mimcap [list $unit] psubdiff [concat [set $first] [set $second]]]
    return [lindex [guard::judge $layers {} 1 {mim 1 fet 0 signal 0}] 0]
}

test shapes-innermost {the inner of two rings is taken, in either order} {
    list [nested inner outer] [nested outer inner]
} {{} {}}

test shapes-scale {a layout in lambda units reads as the same 5 nm figures} -setup {
    set path [makeFile "magic\ntech sky130A\n<< mimcap >>\nrect 0 0 100 50\n<< end >>" lambda.mag]
} -body {
    guard::read_mag $path
} -result {mimcap {{0 0 200 100}}}

test shapes-mag-cut {a flattened layout without its end line fails} -setup {
    set path [makeFile "magic\ntech sky130A\nmagscale 1 2\n<< mimcap >>\nrect 0 0 100 50" cut.mag]
} -body {
    guard::read_mag $path
} -returnCodes error -match glob -result {*ends before << end >>}

test shapes-ext-garbled {an extraction with a garbled transistor fails} -setup {
    set path [makeFile "timestamp 0\ntech sky130A\nscale 1000 1 500000\ndevice msubckt sky130_fd_pr__pfet_01v8_lvt x 0 1 1 l=1" bad.ext]
} -body {
    guard::read_ext $path
} -returnCodes error -match glob -result {*unreadable device*}

test shapes-gds-header {a file that does not start with a HEADER record fails} -setup {
    set path [makeFile {} junk.gds]
    set out [open $path wb]
    puts -nonewline $out [binary format SccS 6 1 2 600]
    close $out
} -body {
    guard::check_gds $path
} -returnCodes error -match glob -result {*does not start with a HEADER record}

test shapes-gds-endlib {a stream of HEADER and ENDLIB alone is whole} -setup {
    set path [makeFile {} whole.gds]
    set out [open $path wb]
    puts -nonewline $out [binary format SccSScc 6 0 2 600 4 4 0]
    close $out
} -body {
    guard::check_gds $path
} -result 10

test shapes-signal {supply and well names are not signals, anything else is} {
    lmap net {VDD vss WELL x1/VDD BA a_12_34# VDD_SENSE} {guard::signal $net}
} {0 0 0 0 1 1 1}

test shapes-spice-hierarchy {bulks are followed through subcircuit ports} -setup {
    set path [makeFile [join {
        ".subckt half D G S B"
        "XM0 D G S B sky130_fd_pr__pfet_01v8_lvt"
        "+ w=1 l=1"
        ".ends"
        ".subckt top VDD BA"
        "X1 n1 n2 VDD VDD half"
        "X2 n3 n4 VDD BA half"
        "X3 n5 n6 VDD inner half"
        "XC0 BA VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
        ".ends"} \n] top.spice]
} -body {
    guard::read_spice $path top
} -result {mim 1 fet 3 signal 2}

test shapes-spice-ports {an instance with the wrong number of nets fails} -setup {
    set path [makeFile ".subckt half D G S B\nXM0 D G S B sky130_fd_pr__pfet_01v8_lvt\n.ends\n.subckt top A\nX1 A A A half\n.ends" ports.spice]
} -body {
    guard::read_spice $path top
} -returnCodes error -match glob -result {*X1 has 3 nets for the 4 ports of half}

test shapes-spice-params {parameters on a .subckt line are not ports} -setup {
    set path [makeFile ".subckt half D G S B mult=1\nXM0 D G S B sky130_fd_pr__pfet_01v8_lvt\n.ends\n.subckt top A\nX1 A A A A half mult=2\n.ends" params.spice]
} -body {
    guard::read_spice $path top
} -result {mim 0 fet 1 signal 1}

test shapes-spice-unknown {an instance of an unknown subcircuit fails} -setup {
    set path [makeFile ".subckt top A\nX1 A B other\n.ends" unknown.spice]
} -body {
    guard::read_spice $path top
} -returnCodes error -match glob -result {*neither a kit device nor a subcircuit}

test shapes-spice-top {a netlist without the layout's cell fails} -setup {
    set path [makeFile ".subckt other A\n.ends" other.spice]
} -body {
    guard::read_spice $path top
} -returnCodes error -match glob -result {*holds no subcircuit top}

removeDirectory guard_rings
cleanupTests
