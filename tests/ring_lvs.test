package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc ring_lvs {cells} {
    global root env
    set work [makeDirectory ring_lvs_work]
    set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
    set env(RING_CELLS) $cells
    set env(RING_DIR) [file join $root tests cases ring_lvs]
    set env(RING_WORK) $work
    set status [catch {exec {*}$magic [file join $root rules ring_lvs.tcl] 2>@1} out]
    set lines [lsearch -all -inline -regexp [split $out \n] {^ring-lvs }]
    removeDirectory ring_lvs_work
    return [list [expr {$status ? "fail" : "pass"}] {*}$lines]
}

test ring-ok {a closed ring with its one port matches} {
    ring_lvs ring_ok
} {pass {ring-lvs ring_ok: match}}

test ring-island {a stray metal island inside the ring fails} {
    ring_lvs ring_island
} {fail {ring-lvs ring_island: nets outside the ports: m1_500_500#}}

test ring-extra-port {a schematic port that the layout lacks fails} {
    ring_lvs ring_port
} {fail {ring-lvs ring_port: ports differ: layout {RING}, schematic {RING SUB}}}

test ring-no-label {a ring without its label fails} {
    lindex [ring_lvs ring_nolabel] 0
} fail

test ring-missing {a missing layout fails} {
    ring_lvs ring_nonet
} [list fail "ring-lvs ring_nonet: no layout [file join $root tests cases ring_lvs ring_nonet.mag]"]

test ring-garbled {a schematic with two subcircuits fails} {
    lindex [ring_lvs ring_garbled] 0
} fail

test ring-device {a schematic with a device is not taken as a ring} {
    ring_lvs ring_device
} {fail {ring-lvs ring_device: the schematic holds 1 devices, so this is not a ring cell}}

test ring-one-bad {one bad cell among good ones fails the run} {
    ring_lvs {ring_ok ring_island}
} {fail {ring-lvs ring_ok: match} {ring-lvs ring_island: nets outside the ports: m1_500_500#}}

cleanupTests
