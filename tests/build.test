package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc magic_case {script} {
    global root env
    set path [file join $root tests cases labels $script]
    if {![file readable $path]} {
        return "no case $path"
    }
    set out [makeDirectory build_case]
    set env(PRIM_ROOT) $root
    set env(PRIM_OUT) $out
    set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
    set status [catch {exec {*}$magic $path 2>@1} log]
    set saved [llength [glob -nocomplain -directory $out *.mag]]
    removeDirectory build_case
    set said [lsearch -inline -regexp [split $log \n] {^(saved|refused)}]
    return [list [expr {$status ? "fail" : "pass"}] $saved $said]
}

test label-on-metal {a cell whose labels sit on their metal is saved} {
    magic_case label_on.tcl
} {pass 1 saved}

test label-off-metal {a label with no metal under it stops the build} {
    magic_case label_off.tcl
} {fail 0 {refused: prim: label_off: labels off their metal: B (metal2)}}

cleanupTests
