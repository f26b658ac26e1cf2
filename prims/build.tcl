# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc prims/build.tcl
set here [file dirname [file normalize [info script]]]
foreach file {lib draw guardring mimarray rmos bdpair mirror sweep} {
    source [file join $here $file.tcl]
}

proc prim::write_spice {path name ports body} {
    set out [open $path w]
    puts $out "* $name, written by prims/build.tcl"
    puts $out ".subckt $name [join $ports]"
    foreach line $body {
        puts $out $line
    }
    puts $out ".ends"
    close $out
}

proc prim::build {proc name params dir} {
    set cell [prim::$proc $name $params]
    prim::cell_begin $name
    uplevel #0 [dict get $cell draw]
    prim::cell_end $name $dir
    prim::write_spice [file join $dir $name.spice] $name [dict get $cell ports] [dict get $cell body]
}

set dir [expr {[info exists env(PRIM_DIR)] ? $env(PRIM_DIR) : "build/prims"}]
set only [expr {[info exists env(PRIM_ONLY)] ? $env(PRIM_ONLY) : ""}]
set status 0
file mkdir $dir
set rings [open [file join $dir guardring.list] w]
foreach {proc name params} $prim::sweep {
    if {$only ne "" && ![string match $only $name]} {
        continue
    }
    if {[catch {prim::build $proc $name $params $dir} msg]} {
        puts stderr "$name: $msg"
        set status 1
    } else {
        puts "built $name"
        if {$proc eq "guardring"} {
            puts $rings $name
        }
    }
}
close $rings
exit $status
